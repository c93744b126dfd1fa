// Model runs behind each figure
#include "runs.hpp"

#include "dco.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

namespace lasma {

namespace {

constexpr double pi = 3.14159265358979323846;

// Counts that size every run
constexpr int starting_phases = 16;
constexpr long lock_limit_cycles = 10000;
constexpr long refinement_cycles = 16384;
constexpr long sigma_cycles = 4096;
constexpr long transfer_settle_cycles = 1024;
constexpr long transfer_window_cycles = 131072;
constexpr int transfer_points = 12;
constexpr double transfer_lowest_hz = 0.4e6;
constexpr double transfer_highest_hz = 32e6;
constexpr double amplitude_of_sigma = 0.5;
constexpr std::size_t jitter_edges = (1u << 19) + 16;
constexpr double jitter_low_hz = 10e3;
constexpr double jitter_high_hz = 100e6;
constexpr std::size_t ring_edges = (1u << 20) + 16;
constexpr long manual_entry_limit = 64;
constexpr long search_limit_cycles = 2000;

// Small-signal gain in use after the refinement (KP_SMALL_USE in rtl/README.md)
constexpr int small_gain_address = 18;

std::uint64_t run_seed(std::uint64_t seed, int n, int index)
{
    return seed * 1000003u + static_cast<std::uint64_t>(n) * 1009u + static_cast<std::uint64_t>(index);
}

void progress(const std::string& text)
{
    std::fprintf(stderr, "lasma_model: %s\n", text.c_str());
}

// Real fine code that puts the law on a period
double fine_for(const Fit& fit, int coarse, int middle, double period_ps)
{
    double low = 0, high = 63 + 4095.0 / 4096;
    for (int step = 0; step < 60; ++step) {
        const double mid = (low + high) / 2;
        if (dco_period_ps(fit, Codes{double(coarse), double(middle), mid}) < period_ps)
            low = mid;
        else
            high = mid;
    }
    return (low + high) / 2;
}

}  // namespace

// Nearest codes by the law, coarse and middle first with fine at 32
ManualCodes codes_for(const Fit& fit, double frequency_hz)
{
    const double period = 1e12 / frequency_hz;
    ManualCodes codes;
    double best = 1e300;
    for (int coarse = 0; coarse < 64; ++coarse)
        for (int middle = 0; middle < 64; ++middle) {
            const double miss = std::fabs(dco_period_ps(fit, Codes{double(coarse), double(middle), 32}) - period);
            if (miss < best) {
                best = miss;
                codes.coarse = coarse;
                codes.middle = middle;
            }
        }
    const double fine = fine_for(fit, codes.coarse, codes.middle, period);
    codes.fine = static_cast<int>(std::floor(fine));
    codes.fraction = std::min(4095, static_cast<int>(std::lround((fine - codes.fine) * 4096)));
    return codes;
}

std::uint16_t gain_register(double gain)
{
    const long value = std::lround(gain * 4096);
    return static_cast<std::uint16_t>(std::clamp(value, 0L, 65535L));
}

void start_manual(Loop& loop, const Fit& fit, const Preset& preset, bool dither)
{
    // write the preset, then restart into TRACK
    loop.write_register(address::divider, static_cast<std::uint16_t>(preset.n - 8));
    loop.write_register(address::coarse, static_cast<std::uint16_t>(preset.coarse));
    loop.write_register(address::middle, static_cast<std::uint16_t>(preset.middle));
    loop.write_register(address::fine, static_cast<std::uint16_t>(preset.fine));
    loop.write_register(address::fraction, static_cast<std::uint16_t>(preset.fraction));
    loop.write_register(address::kp, gain_register(preset.kp));
    loop.write_register(address::ki, gain_register(preset.ki));
    loop.write_register(address::kp_small, gain_register(preset.kp_small));
    loop.write_register(address::ki_small, gain_register(preset.ki_small));
    std::uint16_t command = control::enable | control::restart;
    command |= static_cast<std::uint16_t>(state_track << control::start_state_shift);
    if (dither)
        command |= control::dither;
    loop.write_register(address::control, command);

    // wait for TRACK and start the DCO
    for (long cycle = 0; loop.status().state != state_track; ++cycle) {
        if (cycle >= manual_entry_limit)
            throw RunError("the logic did not reach TRACK within " + std::to_string(manual_entry_limit) +
                           " cycles of a manual start");
        loop.run_cycles(1);
    }
    if (preset.fb_start_ps >= fit.reference_period_ps())
        throw InputError("fb_start_ps is not below the reference period");
    loop.start_dco(loop.reference_edge_ps() + preset.fb_start_ps - feedback_delay_ps(fit));
}

LockRun run_to_lock(Loop& loop, int n, long limit_cycles, const CycleObserver& observe)
{
    loop.write_register(address::divider, static_cast<std::uint16_t>(n - 8));
    const double start = loop.reference_edge_ps();
    LockRun run;
    int state = loop.status().state;
    while (run.cycles < limit_cycles) {
        // count each cycle under the state that its opening edge set
        if (state < 0 || state >= state_count)
            throw RunError("the logic reported state " + std::to_string(state));
        loop.run_cycles(1);
        ++run.state_cycles[state];
        ++run.cycles;

        const Status status = loop.status();
        if (observe)
            observe(run.cycles, loop.reference_edge_ps() - start, state, status);
        if (state == state_reset && status.state != state_reset)
            ++run.attempts;
        state = status.state;
        if (status.lock) {
            run.locked = true;
            run.time_ps = loop.reference_edge_ps() - start;
            return run;
        }
        if (status.cal_fail)
            return run;
    }
    return run;
}

std::vector<std::uint64_t> parse_seed_list(const std::string& text)
{
    const auto bad = [&](const std::string& why) {
        return InputError("bad seed list '" + text + "': " + why);
    };
    const auto number = [&](const std::string& digits) {
        if (digits.empty() || digits.size() > 10 || digits.find_first_not_of("0123456789") != std::string::npos)
            throw bad("'" + digits + "' is not a seed from 0 to 4294967295");
        const std::uint64_t value = std::stoull(digits);
        if (value > 4294967295u)
            throw bad("'" + digits + "' is not a seed from 0 to 4294967295");
        return value;
    };
    if (text.empty())
        throw bad("no seeds");

    // read items, each a seed or an inclusive range
    std::vector<std::uint64_t> seeds;
    std::size_t begin = 0;
    while (true) {
        const std::size_t comma = text.find(',', begin);
        const std::string item = text.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin);
        const std::size_t dash = item.find('-');
        const std::uint64_t low = number(item.substr(0, dash));
        const std::uint64_t high = dash == std::string::npos ? low : number(item.substr(dash + 1));
        if (high < low)
            throw bad("range '" + item + "' runs backwards");
        if (high - low >= most_lock_seeds || seeds.size() + (high - low + 1) > most_lock_seeds)
            throw bad("more than " + std::to_string(most_lock_seeds) + " seeds");
        for (std::uint64_t seed = low; seed <= high; ++seed) {
            if (std::find(seeds.begin(), seeds.end(), seed) != seeds.end())
                throw bad("seed " + std::to_string(seed) + " given twice");
            seeds.push_back(seed);
        }
        if (comma == std::string::npos)
            return seeds;
        begin = comma + 1;
    }
}

LockFigures summarise_lock(const std::vector<LockRecord>& records, double reference_period_ps)
{
    if (records.empty())
        throw RunError("no lock runs to summarise");
    LockFigures figures;
    figures.worst_by_n_us.assign(n_highest - n_lowest + 1, std::numeric_limits<double>::quiet_NaN());
    std::vector<std::uint64_t> seeds;
    bool first = true;
    for (const LockRecord& record : records) {
        if (record.n < n_lowest || record.n > n_highest)
            throw RunError("a lock run at N = " + std::to_string(record.n));

        // A run that never locks counts as the whole limit, a bound that the true time exceeds
        const double time_us =
            record.run.locked ? record.run.time_ps * 1e-6 : lock_limit_cycles * reference_period_ps * 1e-6;
        if (first || time_us > figures.worst_us) {
            figures.worst_us = time_us;
            figures.worst_seed = record.seed;
            figures.worst_n = record.n;
            figures.worst_phase = record.phase;
            figures.worst_run = record.run;
            first = false;
        }
        double& by_n = figures.worst_by_n_us[record.n - n_lowest];
        by_n = std::isnan(by_n) ? time_us : std::max(by_n, time_us);
        const std::size_t at = std::find(seeds.begin(), seeds.end(), record.seed) - seeds.begin();
        if (at == seeds.size()) {
            seeds.push_back(record.seed);
            figures.worst_by_seed_us.push_back(time_us);
        } else {
            figures.worst_by_seed_us[at] = std::max(figures.worst_by_seed_us[at], time_us);
        }

        ++figures.runs;
        if (!record.run.locked)
            ++figures.missed;
        else
            for (int state = 0; state < state_count; ++state)
                figures.longest_state_cycles[state] =
                    std::max(figures.longest_state_cycles[state], record.run.state_cycles[state]);
        figures.fastest_hz = std::max(figures.fastest_hz, record.fastest_hz);
    }

    figures.seed_best_us = *std::min_element(figures.worst_by_seed_us.begin(), figures.worst_by_seed_us.end());
    figures.histogram_start_ns = std::lround(figures.seed_best_us * 1000) / lock_bin_ns * lock_bin_ns;
    for (double time_us : figures.worst_by_seed_us) {
        const std::size_t bin = (std::lround(time_us * 1000) - figures.histogram_start_ns) / lock_bin_ns;
        if (figures.seed_histogram.size() <= bin)
            figures.seed_histogram.resize(bin + 1, 0);
        ++figures.seed_histogram[bin];
    }
    figures.seed_median_us = percentile(figures.worst_by_seed_us, 50);
    figures.seed_percentile_90_us = percentile(figures.worst_by_seed_us, 90);
    for (double time_us : figures.worst_by_seed_us)
        if (time_us > lock_late_us)
            ++figures.seeds_over_late;
    return figures;
}

// One lock run, as the lock figures start it
LoopOptions lock_options(const Fit& fit, std::uint64_t seed, int n, int phase)
{
    LoopOptions options;
    options.seed = run_seed(seed, n, phase);
    options.dco_start_ps = fit.reference_period_ps() * phase / starting_phases;
    return options;
}

// Lock runs over seeds, N and starting phases
LockFigures lock_figures(const Fit& fit, const std::vector<std::uint64_t>& seeds)
{
    if (seeds.empty())
        throw InputError("no seeds for the lock runs");
    const double period = fit.reference_period_ps();
    std::vector<LockRecord> records;
    for (std::uint64_t seed : seeds) {
        double worst_us = 0;
        int missed = 0;
        for (int n = n_lowest; n <= n_highest; ++n)
            for (int phase = 0; phase < starting_phases; ++phase) {
                Loop loop(fit, lock_options(fit, seed, n, phase));
                LockRecord record;
                record.seed = seed;
                record.n = n;
                record.phase = phase;
                record.run = run_to_lock(loop, n, lock_limit_cycles);
                record.fastest_hz = loop.fastest_hz();
                records.push_back(record);
                if (record.run.locked) {
                    worst_us = std::max(worst_us, record.run.time_ps * 1e-6);
                } else {
                    ++missed;
                    progress("lock: seed " + std::to_string(seed) + ", N = " + std::to_string(n) + ", phase " +
                             std::to_string(phase) + (loop.status().cal_fail ? " ended in cal_fail" : " did not lock") +
                             " within " + std::to_string(lock_limit_cycles) + " cycles");
                }
            }
        char text[128];
        std::snprintf(text, sizeof text, "lock: seed %llu, worst of %d runs %.3f us, %d missed",
                      static_cast<unsigned long long>(seed), (n_highest - n_lowest + 1) * starting_phases, worst_us,
                      missed);
        progress(text);
    }
    return summarise_lock(records, period);
}

// Transfer from reference phase to DCO phase
// The modulation starts at zero phase on the next reference cycle. Samples
// pair each reference cycle's DCO edge (the one that ended the divider's
// count) in the two loops with the shift of that cycle.
std::complex<double> measure_transfer(Loop& modulated, Loop& plain, double cycles_per_sample, double amplitude_ps,
                                      long settle_cycles, long window_cycles)
{
    if (modulated.reference_slot() != plain.reference_slot())
        throw RunError("the modulated and plain loops are not at the same reference cycle");
    const long base = modulated.reference_slot() + 1;
    const auto shift = [=](long slot) {
        return slot < base ? 0.0 : amplitude_ps * std::sin(2 * pi * cycles_per_sample * (slot - base));
    };
    modulated.set_reference_shift(shift);
    modulated.run_cycles(settle_cycles);
    plain.run_cycles(settle_cycles);

    // collect one window of DCO edges by reference cycle
    const long first = modulated.reference_slot() + 1;
    std::vector<double> edges[2];
    std::vector<int> counts[2];
    Loop* loops[2] = {&modulated, &plain};
    bool lost = false;
    for (int i = 0; i < 2; ++i) {
        edges[i].assign(window_cycles, 0);
        counts[i].assign(window_cycles, 0);
        Loop& loop = *loops[i];
        loop.on_feedback([&, i](const Cycle& cycle) {
            const long index = cycle.reference_slot - first;
            if (index < 0 || index >= window_cycles)
                return;
            edges[i][index] = cycle.dco_edge_ps;
            ++counts[i][index];
            lost = lost || !loop.status().lock;
        });
        loop.run_cycles(window_cycles + 2);
        loop.on_feedback(nullptr);
    }
    if (lost)
        throw NotLocked("lock dropped while measuring the transfer");

    std::vector<double> difference(window_cycles), input(window_cycles);
    for (long k = 0; k < window_cycles; ++k) {
        if (counts[0][k] != 1 || counts[1][k] != 1)
            throw RunError("a reference cycle without exactly one feedback edge while measuring the transfer");
        difference[k] = edges[0][k] - edges[1][k];
        input[k] = shift(first + k);
    }
    return tone(difference, cycles_per_sample) / tone(input, cycles_per_sample);
}

// Sweep the transfer, then add points at the -3 dB point and the peak
BandwidthFigures sweep_transfer(Loop& modulated, Loop& plain, double reference_hz, const Amplitude& amplitude_ps,
                                long window_cycles)
{
    BandwidthFigures figures;
    const auto measure = [&](double frequency_hz) {
        // snap to a whole number of periods in the window
        const double periods = std::max(1.0, std::round(frequency_hz / reference_hz * window_cycles));
        const double cycles_per_sample = periods / window_cycles;

        // A point that snaps onto one already measured adds nothing, so it is not measured again
        for (double measured_hz : figures.frequencies_hz)
            if (measured_hz == cycles_per_sample * reference_hz)
                return;
        const std::complex<double> transfer =
            measure_transfer(modulated, plain, cycles_per_sample, amplitude_ps(frequency_hz), transfer_settle_cycles,
                             window_cycles);
        figures.frequencies_hz.push_back(cycles_per_sample * reference_hz);
        figures.magnitudes.push_back(std::abs(transfer));
        figures.small_gains.push_back(plain.read_register(small_gain_address) / 4096.0);
        char text[128];
        std::snprintf(text, sizeof text, "transfer at %.3f MHz: %.3f dB, %.1f degrees",
                      cycles_per_sample * reference_hz / 1e6, 20 * std::log10(std::abs(transfer)),
                      std::arg(transfer) * 180 / pi);
        progress(text);
    };

    for (int i = 0; i < transfer_points; ++i)
        measure(transfer_lowest_hz * std::pow(transfer_highest_hz / transfer_lowest_hz, i / (transfer_points - 1.0)));
    const Response first = response_from_points(figures.frequencies_hz, figures.magnitudes);
    const std::size_t top = largest(figures.magnitudes).index;
    const double peak_hz = figures.frequencies_hz[top];
    for (double factor : {0.88, 1.12})
        measure(first.bandwidth_hz * factor);
    for (double factor : {0.8, 1.25})
        measure(peak_hz * factor);
    modulated.set_reference_shift(nullptr);

    const Response response = response_from_points(figures.frequencies_hz, figures.magnitudes);
    figures.bandwidth_hz = response.bandwidth_hz;
    figures.peaking_db = response.peaking_db;
    return figures;
}

// Lock, let the refinement settle, then sweep below the jitter's sigma
BandwidthFigures bandwidth_figures(const Fit& fit, int n, std::uint64_t seed)
{
    LoopOptions options;
    options.seed = run_seed(seed, n, 100);
    Loop modulated(fit, options);
    Loop plain(fit, options);
    for (Loop* loop : {&modulated, &plain}) {
        if (!run_to_lock(*loop, n, lock_limit_cycles).locked)
            throw NotLocked("bandwidth run at N = " + std::to_string(n) + " did not lock");
        loop->run_cycles(refinement_cycles);
    }

    // measure the phase error's spread at the TDC
    std::vector<double> errors;
    for (Loop* loop : {&modulated, &plain}) {
        loop->on_feedback([&](const Cycle& cycle) {
            if (loop == &plain)
                errors.push_back(cycle.phase_error_ps);
        });
        loop->run_cycles(sigma_cycles);
        loop->on_feedback(nullptr);
    }
    double mean = 0, square = 0;
    for (double error : errors)
        mean += error;
    mean /= errors.size();
    for (double error : errors)
        square += (error - mean) * (error - mean);
    const double sigma = std::sqrt(square / errors.size());

    char text[128];
    std::snprintf(text, sizeof text, "bandwidth: N = %d, phase error sigma %.3f ps, modulation %.3f ps", n, sigma,
                  amplitude_of_sigma * sigma);
    progress(text);
    const double amplitude = amplitude_of_sigma * sigma;
    BandwidthFigures figures = sweep_transfer(modulated, plain, fit.reference_hz,
                                              [=](double) { return amplitude; }, transfer_window_cycles);
    figures.amplitude_ps = amplitude;
    figures.n = n;
    figures.sigma_ps = sigma;
    double gain_sum = 0;
    for (double gain : figures.small_gains)
        gain_sum += gain;
    figures.small_gain = gain_sum / figures.small_gains.size();
    return figures;
}

// DCO edges of a locked run with chosen sources, after the refinement
std::vector<double> locked_edges(const Fit& fit, int n, std::uint64_t seed, const NoiseSources& sources)
{
    LoopOptions options;
    options.seed = run_seed(seed, n, 200);
    options.noise = sources;
    Loop loop(fit, options);
    if (!run_to_lock(loop, n, lock_limit_cycles).locked)
        throw NotLocked("jitter run at N = " + std::to_string(n) + " did not lock");
    loop.run_cycles(refinement_cycles);

    std::vector<double> edges;
    edges.reserve(jitter_edges + 64);
    loop.record_dco_edges(&edges);
    while (edges.size() < jitter_edges)
        loop.run_cycles(static_cast<long>((jitter_edges - edges.size()) / n) + 1);
    loop.record_dco_edges(nullptr);
    if (!loop.status().lock)
        throw NotLocked("jitter run at N = " + std::to_string(n) + " lost lock while recording");
    return edges;
}

double locked_jitter_ps(const Fit& fit, int n, std::uint64_t seed, const NoiseSources& sources)
{
    return band_jitter_ps(locked_edges(fit, n, seed, sources), jitter_low_hz, jitter_high_hz);
}

JitterFigures jitter_figures(const Fit& fit, int n, std::uint64_t seed)
{
    JitterFigures figures;
    figures.n = n;
    figures.total_ps = locked_jitter_ps(fit, n, seed, NoiseSources());
    char text[128];
    std::snprintf(text, sizeof text, "jitter: N = %d, all sources %.3f ps", n, figures.total_ps);
    progress(text);
    for (int i = 0; i < source_count; ++i) {
        const Source source = static_cast<Source>(i);
        figures.source_ps[i] = locked_jitter_ps(fit, n, seed, NoiseSources::only(source));
        std::snprintf(text, sizeof text, "jitter: N = %d, %s alone %.3f ps", n, source_name(source),
                      figures.source_ps[i]);
        progress(text);
    }
    return figures;
}

// Output spectrum of the jitter runs at one N, in bands a tenth of a decade wide
// Each band holds whole bins of the jitter's band, so the bands' powers add up to the printed jitter.
JitterSpectrum jitter_spectrum(const Fit& fit, int n, std::uint64_t seed)
{
    std::vector<BandSpectrum> runs;
    runs.push_back(band_spectrum(locked_edges(fit, n, seed, NoiseSources()), jitter_low_hz, jitter_high_hz));
    for (int i = 0; i < source_count; ++i)
        runs.push_back(band_spectrum(locked_edges(fit, n, seed, NoiseSources::only(static_cast<Source>(i))),
                                     jitter_low_hz, jitter_high_hz));
    runs.push_back(band_spectrum(locked_edges(fit, n, seed, NoiseSources::none()), jitter_low_hz, jitter_high_hz));
    progress("spectrum: N = " + std::to_string(n) + ", all sources, each alone and none");
    const BandSpectrum& total = runs.front();
    for (const BandSpectrum& run : runs)
        if (run.first_bin != total.first_bin || run.density_ps2_hz.size() != total.density_ps2_hz.size())
            throw RunError("the jitter runs at N = " + std::to_string(n) + " resolve different bins");

    // group the bins by tenth of a decade
    JitterSpectrum spectrum;
    spectrum.n = n;
    spectrum.rate_hz = total.rate_hz;
    const auto band_of = [&](std::size_t k) {
        return static_cast<long>(std::floor(10 * std::log10((total.first_bin + k) * total.resolution_hz)));
    };
    for (std::size_t k = 0; k < total.density_ps2_hz.size();) {
        std::size_t end = k;
        while (end < total.density_ps2_hz.size() && band_of(end) == band_of(k))
            ++end;
        SpectrumBand band;
        band.low_hz = (total.first_bin + k - 0.5) * total.resolution_hz;
        band.high_hz = (total.first_bin + end - 0.5) * total.resolution_hz;
        for (const BandSpectrum& run : runs) {
            double sum = 0;
            for (std::size_t i = k; i < end; ++i)
                sum += run.density_ps2_hz[i];
            band.density_ps2_hz.push_back(sum / (end - k));
        }
        spectrum.bands.push_back(band);
        k = end;
    }
    return spectrum;
}

// Cycle by cycle record of one lock run
LockTrace lock_trace(const Fit& fit, int n, std::uint64_t seed, int phase)
{
    Loop loop(fit, lock_options(fit, seed, n, phase));
    LockTrace trace;
    trace.run = run_to_lock(loop, n, lock_limit_cycles, [&](long cycle, double time_ps, int state, const Status& status) {
        const Codes codes{double(status.coarse), double(status.middle), double(status.fine)};
        trace.samples.push_back({cycle, time_ps, state, status, 1e12 / dco_period_ps(fit, codes)});
    });
    if (!trace.run.locked)
        throw NotLocked("the lock run at N = " + std::to_string(n) + ", seed " + std::to_string(seed) +
                        " did not lock within " + std::to_string(lock_limit_cycles) + " cycles");
    return trace;
}

std::vector<double> free_running_edges(const Fit& fit, const Codes& codes, std::uint64_t seed,
                                       const NoiseSources& sources, std::size_t count)
{
    Dco dco(fit, sources, seed);
    dco.start(0, codes);
    std::vector<double> edges(count);
    for (double& edge : edges)
        edge = dco.take_edge();
    return edges;
}

// Free-running ring at the codes nearest the fit's noise frequency
RingNoise ring_phase_noise(const Fit& fit, std::uint64_t seed, const NoiseSources& sources)
{
    const ManualCodes manual = codes_for(fit, fit.dco_noise_hz);
    const Codes codes{double(manual.coarse), double(manual.middle), double(manual.fine)};
    RingNoise noise;
    noise.frequency_hz = 1e12 / dco_period_ps(fit, codes);
    const std::vector<double> edges = free_running_edges(fit, codes, run_seed(seed, 0, 300), sources, ring_edges);
    noise.dbc_hz = phase_noise_dbc_hz(edges, 1e6);
    return noise;
}

std::vector<StepSample> step_response(const Fit& fit, const Preset& preset, double step_ps, long cycles)
{
    LoopOptions options;
    options.noise = NoiseSources::none();
    options.dco_held = true;
    Loop loop(fit, options);
    start_manual(loop, fit, preset, preset.dither);

    // step the reference from the next cycle on
    const long base = loop.reference_slot() + 1;
    loop.set_reference_shift([=](long slot) { return slot < base ? 0.0 : step_ps; });
    std::vector<StepSample> samples;
    long first = -1;
    loop.on_feedback([&](const Cycle& cycle) {
        if (first < 0)
            first = cycle.index;
        if (static_cast<long>(samples.size()) < cycles)
            samples.push_back({cycle.index - first, cycle.phase_error_ps});
    });
    for (long guard = 0; static_cast<long>(samples.size()) < cycles; ++guard) {
        if (guard > 2 * cycles + 16)
            throw RunError("the step run stopped giving feedback edges");
        loop.run_cycles(1);
    }
    loop.on_feedback(nullptr);
    return samples;
}

// Coarse codes the search drives, noiseless, from reset
SearchFigures search_figures(const Fit& fit, int n)
{
    LoopOptions options;
    options.noise = NoiseSources::none();
    Loop loop(fit, options);
    SearchFigures figures;
    loop.write_register(address::divider, static_cast<std::uint16_t>(n - 8));
    bool searching = false;
    for (long cycle = 0; cycle < search_limit_cycles; ++cycle) {
        loop.run_cycles(1);
        const Status status = loop.status();
        if (status.state == state_coarse) {
            searching = true;
            if (figures.coarse_visited.empty() || figures.coarse_visited.back() != status.coarse)
                figures.coarse_visited.push_back(status.coarse);
            const Codes codes{double(status.coarse), double(status.middle), double(status.fine)};
            figures.fastest_hz = std::max(figures.fastest_hz, 1e12 / dco_period_ps(fit, codes));
        } else if (searching) {
            figures.final_coarse = status.coarse;
            return figures;
        }
    }
    throw RunError("the coarse search did not end within " + std::to_string(search_limit_cycles) + " cycles");
}

}  // namespace lasma
