// Model tests with known answers
#include "dco.hpp"
#include "fit.hpp"
#include "laws.hpp"
#include "lasma_loop.hpp"
#include "measure.hpp"
#include "runs.hpp"
#include "theory.hpp"

#include "../tools/mack/mack.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

using namespace lasma;

namespace {

constexpr double pi = 3.14159265358979323846;
const std::string cases = "tests/cases/model/known/";
int failures = 0;

void check(const std::string& name, bool passed, const std::string& detail)
{
    std::printf("%s %s\n", passed ? "PASS" : "FAIL", name.c_str());
    std::fprintf(stderr, "model_test: %s: %s\n", name.c_str(), detail.c_str());
    if (!passed)
        ++failures;
}

std::string text(const char* format, double a, double b = 0, double c = 0, double d = 0)
{
    char buffer[256];
    std::snprintf(buffer, sizeof buffer, format, a, b, c, d);
    return buffer;
}

// Run a case, turning an exception into a failure
void guarded(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::exception& error) {
        check(name, false, std::string("threw: ") + error.what());
    }
}

bool refused(const std::function<void()>& body, const std::string& expected, std::string& message)
{
    try {
        body();
    } catch (const InputError& error) {
        message = error.what();
        return message.find(expected) != std::string::npos;
    }
    message = "accepted";
    return false;
}

struct Refusal {
    const char* name;
    const char* input;
    const char* expected;
};

// Check that each input is refused with its reason
void check_refusals(const std::vector<Refusal>& refusals, const std::function<void(const std::string&)>& read)
{
    for (const Refusal& item : refusals) {
        std::string message;
        const bool caught = refused([&] { read(item.input); }, item.expected, message);
        check(item.name, caught, message);
    }
}

// Laws against mack and the dco bench's band ends
void test_laws(const Fit& fit)
{
    mack::Banks banks;
    banks.cu_coarse = fit.cu_coarse_ff;
    banks.cb1 = fit.cb1_ff;
    banks.cb2 = fit.cb2_ff;
    banks.c_mid_par = fit.c_mid_ff;
    banks.c_fine_par = fit.c_fine_ff;
    banks.cu_middle = fit.cu_middle_ff;
    banks.cu_fine = fit.cu_fine_ff;
    double worst = 0;
    for (int coarse : {0, 17, 63})
        for (int middle : {0, 31, 32, 63})
            for (int fine : {0, 33, 63}) {
                const mack::Nodes nodes = mack::node_capacitance(banks, mack::Codes{coarse, middle, fine});
                const Codes codes{double(coarse), double(middle), double(fine)};
                worst = std::max(worst, std::fabs(nodes.ring - ring_capacitance_ff(fit, codes)));
            }
    check("law_ring_capacitance_mack", worst < 1e-9, text("largest difference from mack %.3g fF", worst));

    const double fast = 1e3 / dco_period_ps(fit, Codes{0, 0, 0});
    const double slow = 1e3 / dco_period_ps(fit, Codes{63, 63, 63});
    check("law_band_ends", std::fabs(fast - 5.556) < 0.002 && std::fabs(slow - 1.369) < 0.002,
          text("codes 0 0 0 at %.4f GHz, 63 63 63 at %.4f GHz", fast, slow));

    // A larger code adds capacitance, so every bank must slow the ring.
    const Codes middle_codes{17, 28, 33};
    const double base = dco_period_ps(fit, middle_codes);
    const bool slower = dco_period_ps(fit, Codes{18, 28, 33}) > base && dco_period_ps(fit, Codes{17, 29, 33}) > base &&
                        dco_period_ps(fit, Codes{17, 28, 34}) > base;
    const double step_hz = 1e12 / base - 1e12 / dco_period_ps(fit, Codes{17, 28, 34});
    check("law_code_slows", slower && step_hz > 100e3 && step_hz < 200e3,
          text("fine step at 3.0 GHz %.1f kHz", step_hz / 1e3));

    check("law_divider_count", divider_count(0) == 8 && divider_count(4) == 12 && divider_count(6) == 14,
          "N = 8 + div_s");

    const double sigma = white_fm_period_sigma_ps(fit, 1e12 / fit.dco_noise_hz);
    const double expected = std::sqrt(std::pow(10.0, -9.2) * 1e12 / std::pow(3e9, 3)) * 1e12;
    check("law_white_fm_sigma", std::fabs(sigma / expected - 1) < 1e-6,
          text("period jitter %.5f ps a cycle, closed form %.5f ps", sigma, expected));
}

// TDC words, including the falling edge near half a period
void test_tdc(const Fit& fit)
{
    const double lock = fit.tdc_flip_ps[4];
    const int above = tdc_error(tdc_word_for_phase(fit, lock + 0.1));
    const int below = tdc_error(tdc_word_for_phase(fit, lock - 0.1));
    check("tdc_lock_point", above == 1 && below == -1, text("errors %.0f above and %.0f below flop 4's flip", above, below));

    const std::uint8_t late = tdc_word_for_phase(fit, 200);
    const std::uint8_t early = tdc_word_for_phase(fit, -20);
    check("tdc_saturated", late == 0xff && early == 0x00 && tdc_error(late) == 9 && tdc_error(early) == -9,
          text("words %.0f late and %.0f early", late, early));

    const std::uint8_t word = tdc_word_for_phase(fit, fit.ref_high_ps + lock + 0.1);
    check("tdc_falling_edge", word == 0xe0 && tdc_error(word) == -9,
          text("word %.0f one flip past the high time, error %.0f", word, tdc_error(word)));

    int wrong = 0;
    for (double phase = -1900; phase < 1900; phase += 1.0) {
        const int error = tdc_error(tdc_word_for_phase(fit, lock + phase + 0.05));
        if ((phase > 0 && error < 0) || (phase < 0 && error > 0))
            ++wrong;
    }
    check("tdc_sign_sweep", wrong == 0, text("%.0f samples of wrong sign within 1.9 ns of lock", wrong));
}

// Fit and preset refusals
void test_refusals()
{
    check_refusals({
        {"fit_missing_key", "fit_missing_key.txt", "missing key 'dco_d_ff'"},
        {"fit_garbled", "fit_garbled.txt", "expected 'name value'"},
        {"fit_not_number", "fit_not_number.txt", "is not a number"},
        {"fit_duplicate_key", "fit_duplicate_key.txt", "given twice"},
        {"fit_unknown_key", "fit_unknown_key.txt", "unknown key"},
        {"fit_out_of_range", "fit_out_of_range.txt", "outside"},
        {"fit_sign_period", "fit_sign_period.txt", "period would fall"},
        {"fit_sign_flips", "fit_sign_flips.txt", "flip points must increase"},
        {"fit_empty", "fit_empty.txt", "missing key"},
        {"fit_no_file", "no_such_fit.txt", "can't read"},
    }, [](const std::string& file) { read_fit(cases + file); });

    std::string message;
    const bool preset_caught = refused(
        [&] { parse_preset("coarse 17\nmiddle 28\nfine 64\nfraction 0\nn 12\nkp 1\nki 0.01\nkp_small 1\n"
                           "ki_small 0.01\nfb_start_ps 30\ndither 0\n", "preset"); },
        "fine = 64 is outside", message);
    check("preset_out_of_range", preset_caught, message);
}

// Tone and transfer of known sinusoids
void test_tone()
{
    const double cycles_per_sample = 37.0 / 4096;
    std::vector<double> input(4096), output(4096);
    for (std::size_t k = 0; k < input.size(); ++k) {
        input[k] = 2.0 * std::sin(2 * pi * cycles_per_sample * k) + 4000.0 * k;
        output[k] = 1.4 * std::sin(2 * pi * cycles_per_sample * k - 0.6) + 4000.0 * k + 7;
    }
    const std::complex<double> in = tone(input, cycles_per_sample);
    const std::complex<double> transfer = tone(output, cycles_per_sample) / in;
    check("tone_amplitude", std::fabs(std::abs(in) - 2.0) < 1e-3, text("amplitude %.5f of 2", std::abs(in)));
    check("tone_transfer", std::fabs(std::abs(transfer) - 0.7) < 1e-3 && std::fabs(std::arg(transfer) + 0.6) < 1e-3,
          text("transfer %.5f at %.5f rad, expected 0.7 at -0.6", std::abs(transfer), std::arg(transfer)));
}

// Band jitter of edges with a known sinusoidal deviation
void test_band_jitter()
{
    const double period = 1e12 / 3e9;
    const std::size_t count = (1u << 19) + 5;
    std::vector<double> edges(count);
    const auto edges_with = [&](double frequency_hz, double amplitude_ps) {
        for (std::size_t k = 0; k < count; ++k) {
            const double time = k * period;
            edges[k] = time + amplitude_ps * std::sin(2 * pi * frequency_hz * time * 1e-12);
        }
        return band_jitter_ps(edges, 10e3, 100e6);
    };
    const double inside = edges_with(1.3e6, 2.0);
    const double outside = edges_with(300e6, 2.0);
    check("jitter_band_inside", std::fabs(inside - 2.0 / std::sqrt(2.0)) < 0.01,
          text("2 ps tone at 1.3 MHz reads %.4f ps rms, expected %.4f", inside, 2.0 / std::sqrt(2.0)));
    check("jitter_band_outside", outside < 0.01, text("2 ps tone at 300 MHz reads %.4f ps rms", outside));

    bool short_refused = false;
    try {
        band_jitter_ps(std::vector<double>(edges.begin(), edges.begin() + 1000), 10e3, 100e6);
    } catch (const MeasureError&) {
        short_refused = true;
    }
    check("jitter_short_record", short_refused, "1000 edges can't resolve 10 kHz");
}

// Response from points, in both orders
void test_response()
{
    const LinearLoop loop{0.05, 1.8, 0.0281, 250e6};
    const Response exact = linear_response(loop);
    std::vector<double> frequencies, magnitudes;
    for (int i = 0; i < 16; ++i) {
        const double frequency = 0.4e6 * std::pow(80.0, i / 15.0);
        frequencies.push_back(frequency);
        magnitudes.push_back(std::abs(closed_loop(loop, frequency)));
    }
    const Response forward = response_from_points(frequencies, magnitudes);
    std::vector<double> reversed_frequencies(frequencies.rbegin(), frequencies.rend());
    std::vector<double> reversed_magnitudes(magnitudes.rbegin(), magnitudes.rend());
    const Response backward = response_from_points(reversed_frequencies, reversed_magnitudes);
    check("response_points",
          std::fabs(forward.bandwidth_hz - exact.bandwidth_hz) < 0.1e6 &&
              std::fabs(forward.peaking_db - exact.peaking_db) < 0.1,
          text("%.3f MHz, %.3f dB from 16 points; sweep %.3f MHz, %.3f dB", forward.bandwidth_hz / 1e6,
               forward.peaking_db, exact.bandwidth_hz / 1e6, exact.peaking_db));
    check("response_points_reversed",
          backward.bandwidth_hz == forward.bandwidth_hz && backward.peaking_db == forward.peaking_db,
          "points given high to low");

    const Worst first = largest({3.0, 1.0});
    const Worst second = largest({1.0, 3.0});
    check("largest_both_orders", first.value == 3 && first.index == 0 && second.value == 3 && second.index == 1,
          "largest of 3 and 1 in both orders");
}

// White FM and flicker FM of the free-running ring
void test_ring_noise(const Fit& fit)
{
    const Codes codes{17, 28, 33};
    const double carrier = 1e12 / dco_period_ps(fit, codes);
    const double scale_db = 20 * std::log10(carrier / fit.dco_noise_hz);
    const std::size_t count = (1u << 22) + 2;

    const std::vector<double> white = free_running_edges(fit, codes, 11, NoiseSources::only(Source::dco_white), count);
    const double white_1mhz = phase_noise_dbc_hz(white, 1e6);
    const double white_expected = fit.dco_white_dbc_hz + scale_db;
    check("ring_white_fm_1mhz", std::fabs(white_1mhz - white_expected) < 1.0,
          text("white FM alone %.2f dBc/Hz at 1 MHz, expected %.2f", white_1mhz, white_expected));

    const std::vector<double> flicker =
        free_running_edges(fit, codes, 12, NoiseSources::only(Source::dco_flicker), count);
    for (double offset : {300e3, 1e6}) {
        const double measured = phase_noise_dbc_hz(flicker, offset);
        const double expected = fit.dco_white_dbc_hz + scale_db - 20 * std::log10(offset / 1e6) +
                                10 * std::log10(fit.dco_flicker_corner_hz / offset);
        check(offset < 1e6 ? "ring_flicker_fm_300khz" : "ring_flicker_fm_1mhz", std::fabs(measured - expected) < 1.0,
              text("flicker FM alone %.2f dBc/Hz at %.0f kHz, expected %.2f", measured, offset / 1e3, expected));
    }

    // integrated jitter of white FM, closed form
    const double jitter = band_jitter_ps(white, 1e6, 100e6);
    const double closed = white_fm_open_jitter_ps(white_expected, carrier, 1e6, 100e6);
    check("ring_white_fm_jitter", std::fabs(jitter / closed - 1) < 0.1,
          text("white FM jitter 1 to 100 MHz %.3f ps, closed form %.3f ps", jitter, closed));
}

// Linear TDC loop against the discrete-time closed form
void test_linear_loop()
{
    const Fit fit = read_fit(cases + "fit_linear_tdc.txt");
    const ManualCodes codes = codes_for(fit, 3e9);
    const Codes at{double(codes.coarse), double(codes.middle), double(codes.fine)};
    const Codes next{at.coarse, at.middle, at.fine + 1};
    const double shift_ps = fit.reference_period_ps() * (dco_period_ps(fit, next) / dco_period_ps(fit, at) - 1);
    const double tap = (fit.tdc_flip_ps[7] - fit.tdc_flip_ps[0]) / 7;
    const double plant = shift_ps / (tap / 2);

    Preset preset;
    preset.coarse = codes.coarse;
    preset.middle = codes.middle;
    preset.fine = codes.fine;
    preset.fraction = codes.fraction;
    preset.n = 12;
    preset.kp = preset.kp_small = gain_register(0.09 / plant) / 4096.0;
    preset.ki = preset.ki_small = gain_register(0.09 * 0.09 / (4 * 1.2 * 1.2) / plant) / 4096.0;
    preset.fb_start_ps = fit.tdc_flip_ps[4];
    const Response closed = linear_response(LinearLoop{plant, preset.kp, preset.ki, fit.reference_hz});

    LoopOptions options;
    options.seed = 5;
    options.noise = NoiseSources::only(Source::tdc);
    options.dco_held = true;
    Loop modulated(fit, options);
    Loop plain(fit, options);
    for (Loop* loop : {&modulated, &plain}) {
        start_manual(*loop, fit, preset, false);
        loop->run_cycles(2000);
    }
    const BandwidthFigures model =
        sweep_transfer(modulated, plain, fit.reference_hz, [](double) { return 8.0; }, 32768);
    check("linear_loop_bandwidth", std::fabs(model.bandwidth_hz - closed.bandwidth_hz) < 0.2e6,
          text("model %.3f MHz, closed form %.3f MHz", model.bandwidth_hz / 1e6, closed.bandwidth_hz / 1e6));
    check("linear_loop_peaking", std::fabs(model.peaking_db - closed.peaking_db) < 0.2,
          text("model %.3f dB, closed form %.3f dB", model.peaking_db, closed.peaking_db));

    // a short window snaps several sweep points onto one frequency, each measured once
    const BandwidthFigures coarse =
        sweep_transfer(modulated, plain, fit.reference_hz, [](double) { return 8.0; }, 1024);
    std::vector<double> sorted = coarse.frequencies_hz;
    std::sort(sorted.begin(), sorted.end());
    check("linear_loop_snapped_points",
          std::adjacent_find(sorted.begin(), sorted.end()) == sorted.end() &&
              sorted.size() < std::size_t(16) && std::fabs(coarse.bandwidth_hz - closed.bandwidth_hz) < 0.5e6,
          text("%.0f points, model %.3f MHz, closed form %.3f MHz", double(sorted.size()), coarse.bandwidth_hz / 1e6,
               closed.bandwidth_hz / 1e6));
}

// Law changes and a stopped reference through the library
void test_library(const Fit& fit)
{
    LoopOptions options;
    options.noise = NoiseSources::none();
    Loop loop(fit, options);
    loop.run_cycles(4);
    const double base = loop.dco_frequency_hz();
    const double expected = 1e12 / dco_period_ps(fit, Codes{32, 32, 32});
    loop.set_drift_hz(1e6);
    const double drifted = loop.dco_frequency_hz();
    loop.set_drift_hz(0);
    loop.set_code_offset(Codes{0, 0, 1});
    const double offset = loop.dco_frequency_hz();
    const double one_code = 1e12 / dco_period_ps(fit, Codes{32, 32, 33});
    check("library_law_changes",
          std::fabs(base - expected) < 1 && std::fabs(drifted - base - 1e6) < 1 && std::fabs(offset - one_code) < 1,
          text("%.6f GHz, %.3f MHz drifted, %.6f GHz with one fine code more (law %.6f GHz)", base / 1e9,
               (drifted - base) / 1e6, offset / 1e9, one_code / 1e9));

    const double last = loop.reference_edge_ps();
    const double period = fit.reference_period_ps();
    loop.stop_reference();
    loop.run_cycles(10);
    const bool silent = loop.reference_edge_ps() == last && std::fabs(loop.now_ps() - (last + 10 * period)) < period;
    loop.start_reference();
    loop.run_cycles(1);
    const double resumed = loop.reference_edge_ps() - last;
    check("library_reference_stop", silent && resumed > 10 * period && resumed < 12.5 * period,
          text("no ref_clk edge for 10 cycles, next one %.1f periods after the last", resumed / period));
}

// Lock figures over seeds from unequal per-seed runs, in both orders
void test_lock_summary()
{
    const double period = 4000;
    const auto record = [](std::uint64_t seed, int n, int phase, double time_us) {
        LockRecord item;
        item.seed = seed;
        item.n = n;
        item.phase = phase;
        item.run.locked = time_us > 0;
        item.run.time_ps = time_us * 1e6;
        item.run.state_cycles[state_coarse] = 409;
        item.run.state_cycles[state_middle] = static_cast<long>(time_us * 100);
        item.fastest_hz = 3e9 + seed * 1e6;
        return item;
    };

    // Seeds 1 to 10 read 2.9 to 3.8 us at worst, seed 7 latest (N = 11, phase 5)
    std::vector<LockRecord> records;
    const double worst_of_seed[10] = {2.9, 3.0, 3.1, 3.3, 3.2, 3.4, 3.8, 2.95, 3.05, 3.5};
    for (int seed = 1; seed <= 10; ++seed)
        for (int n = n_lowest; n <= n_highest; ++n)
            for (int phase = 0; phase < 2; ++phase) {
                const bool worst = n == 11 && phase == (seed == 7 ? 1 : 0);
                records.push_back(record(seed, n, seed == 7 && worst ? 5 : phase,
                                         worst ? worst_of_seed[seed - 1] : 2.0 + 0.01 * n));
            }
    std::vector<LockRecord> reversed(records.rbegin(), records.rend());
    const LockFigures forward = summarise_lock(records, period);
    const LockFigures backward = summarise_lock(reversed, period);
    bool same = true;
    for (const LockFigures* figures : {&forward, &backward})
        same = same && figures->worst_us == 3.8 && figures->worst_seed == 7 && figures->worst_n == 11 &&
               figures->worst_phase == 5 && figures->worst_run.state_cycles[state_middle] == 380 &&
               figures->runs == 100 && figures->missed == 0 && figures->worst_by_seed_us.size() == 10 &&
               std::fabs(figures->fastest_hz - 3.01e9) < 1;
    check("lock_worst_both_orders", same,
          text("worst %.2f us on seed %.0f at N = %.0f, phase %.0f in record order", forward.worst_us,
               double(forward.worst_seed), forward.worst_n, forward.worst_phase) +
              text("; %.2f us on seed %.0f reversed", backward.worst_us, double(backward.worst_seed)));

    // median of the ten worsts 3.15, 90th percentile 3.53, four over 3.2 us, the best 2.9 us, and in 0.1 us bins
    // from 2.9 us: 2.9 and 2.95, 3.0 and 3.05, then one each up to 3.5, and 3.8
    bool spread = true;
    for (const LockFigures* figures : {&forward, &backward})
        spread = spread && std::fabs(figures->seed_median_us - 3.15) < 1e-9 &&
                 std::fabs(figures->seed_percentile_90_us - 3.53) < 1e-9 && figures->seeds_over_late == 4 &&
                 std::fabs(figures->worst_by_n_us[1] - 3.8) < 1e-9 && std::fabs(figures->worst_by_n_us[0] - 2.1) < 1e-9;
    const std::vector<int> histogram{2, 2, 1, 1, 1, 1, 1, 0, 0, 1};
    for (const LockFigures* figures : {&forward, &backward})
        spread = spread && figures->seed_best_us == 2.9 && figures->histogram_start_ns == 2900 &&
                 figures->seed_histogram == histogram;
    check("lock_seed_spread_both_orders", spread,
          text("median %.4f us, 90th percentile %.4f us, %.0f seeds over 3.2 us, N = 10 worst %.3f us",
               forward.seed_median_us, forward.seed_percentile_90_us, forward.seeds_over_late,
               forward.worst_by_n_us[0]));

    // a missed run counts as the 10000-cycle limit, whichever place it takes
    std::vector<LockRecord> with_miss = records;
    with_miss[1] = record(1, 10, 1, 0);
    const LockFigures missed = summarise_lock(with_miss, period);
    std::vector<LockRecord> miss_last(with_miss.rbegin(), with_miss.rend());
    const LockFigures missed_last = summarise_lock(miss_last, period);
    check("lock_missed_run", missed.worst_us == 40 && missed_last.worst_us == 40 && missed.worst_seed == 1 &&
                                 missed_last.worst_seed == 1 && missed.missed == 1 && missed.worst_n == 10 &&
                                 missed.worst_by_n_us[0] == 40 && missed.seeds_over_late == 5,
          text("worst %.1f and %.1f us, %.0f missed, %.0f seeds over 3.2 us", missed.worst_us, missed_last.worst_us,
               missed.missed, missed.seeds_over_late));

    bool empty_refused = false;
    try {
        summarise_lock({}, period);
    } catch (const RunError&) {
        empty_refused = true;
    }
    check("lock_no_runs", empty_refused, "no lock runs refused");

    const double p0 = percentile({5, 1, 3}, 0), p50 = percentile({5, 1, 3}, 50), p100 = percentile({1, 3, 5}, 100);
    const double p75 = percentile({4, 1, 3, 2}, 75);
    bool percentile_refused = false;
    try {
        percentile({}, 50);
    } catch (const MeasureError&) {
        percentile_refused = true;
    }
    check("percentile_known", p0 == 1 && p50 == 3 && p100 == 5 && std::fabs(p75 - 3.25) < 1e-12 && percentile_refused,
          text("0th %.2f, 50th %.2f, 100th %.2f, 75th of 1 to 4 %.3f", p0, p50, p100, p75));
}

// Seed lists and their refusals
void test_seed_lists()
{
    const std::vector<std::uint64_t> range = parse_seed_list("1-64");
    const std::vector<std::uint64_t> mixed = parse_seed_list("7,3,10-12,0");
    check("seed_list_range", range.size() == 64 && range.front() == 1 && range.back() == 64 && range[31] == 32,
          text("%.0f seeds, %.0f to %.0f", double(range.size()), double(range.front()), double(range.back())));
    check("seed_list_mixed", mixed == std::vector<std::uint64_t>{7, 3, 10, 11, 12, 0},
          text("%.0f seeds from '7,3,10-12,0'", double(mixed.size())));

    check_refusals({
        {"seed_list_empty", "", "no seeds"},
        {"seed_list_empty_item", "1,,3", "is not a seed"},
        {"seed_list_trailing_comma", "1-4,", "is not a seed"},
        {"seed_list_garbled", "1-6x", "is not a seed"},
        {"seed_list_sign", "-3", "is not a seed"},
        {"seed_list_space", "1, 2", "is not a seed"},
        {"seed_list_backwards", "64-1", "runs backwards"},
        {"seed_list_twice", "1-8,5", "given twice"},
        {"seed_list_too_large", "4294967296", "is not a seed"},
        {"seed_list_too_many", "1-1025", "more than 1024 seeds"},
    }, [](const std::string& list) { parse_seed_list(list); });
}

// Sequencer cycles of whole calibrations, noiseless
// The write of N takes one cycle to raise the restart, and RESET then holds 16. COARSE takes six decisions and one
// cycle for its done flag: the last decision counts its whole window (4 + 64 cycles), and each of the others at
// least 4 + 1 and at most 4 + 64, so a search lasts 94 to 409 cycles, and less than 409 once a trial is far from the
// target. A ring that can't reach N = 14 (the law's gain doubled, so every trial runs at about half the rate) fails
// at the end of each search, and the third failure raises cal_fail; the cycles to it are those of RESET and
// COARSE alone.
void test_lock_states(const Fit& fit)
{
    const long shortest_search = 5 * (4 + 1) + 4 + 64 + 1;
    const long longest_search = 6 * (4 + 64) + 1;
    LoopOptions options;
    options.noise = NoiseSources::none();
    Loop loop(fit, options);
    const LockRun run = run_to_lock(loop, 12, 10000);
    long sum = 0;
    for (long cycles : run.state_cycles)
        sum += cycles;
    check("lock_state_cycles",
          run.locked && run.attempts == 1 && run.state_cycles[state_reset] == 17 &&
              run.state_cycles[state_coarse] >= shortest_search && run.state_cycles[state_coarse] < longest_search &&
              run.state_cycles[state_middle] > 0 &&
              run.state_cycles[state_norm] > 0 && run.state_cycles[state_track] > 0 && sum == run.cycles &&
              run.time_ps == run.cycles * fit.reference_period_ps(),
          text("RESET %.0f, COARSE %.0f, MIDDLE %.0f, NORM %.0f", run.state_cycles[state_reset],
               run.state_cycles[state_coarse], run.state_cycles[state_middle], run.state_cycles[state_norm]) +
              text(", TRACK %.0f cycles, %.0f in all, %.3f us", run.state_cycles[state_track], run.cycles,
                   run.time_ps * 1e-6));

    Fit slow = fit;
    slow.dco_k_ps_per_ff *= 2;
    Loop failing(slow, options);
    const LockRun failed = run_to_lock(failing, 14, 10000);
    check("lock_state_cycles_cal_fail",
          !failed.locked && failed.attempts == 3 && failed.state_cycles[state_reset] == 49 &&
              failed.cycles == failed.state_cycles[state_reset] + failed.state_cycles[state_coarse] &&
              failed.state_cycles[state_coarse] >= 3 * shortest_search &&
              failed.state_cycles[state_coarse] < 3 * longest_search && failed.state_cycles[state_middle] == 0 &&
              failed.state_cycles[state_norm] == 0 && failed.state_cycles[state_track] == 0 && failing.status().cal_fail,
          text("%.0f attempts, RESET %.0f, COARSE %.0f, %.0f cycles to cal_fail", failed.attempts,
               failed.state_cycles[state_reset], failed.state_cycles[state_coarse], failed.cycles));
}

}  // namespace

int main()
{
    guarded("fit_synthetic", [] {
        const Fit fit = read_fit(cases + "fit_tt_synthetic.txt");
        check("fit_synthetic", true, "synthetic tt fit read");
        guarded("laws", [&] { test_laws(fit); });
        guarded("tdc", [&] { test_tdc(fit); });
        guarded("ring_noise", [&] { test_ring_noise(fit); });
        guarded("library", [&] { test_library(fit); });
        guarded("lock_states", [&] { test_lock_states(fit); });
    });
    guarded("refusals", test_refusals);
    guarded("tone", test_tone);
    guarded("band_jitter", test_band_jitter);
    guarded("response", test_response);
    guarded("lock_summary", test_lock_summary);
    guarded("seed_lists", test_seed_lists);
    guarded("linear_loop", test_linear_loop);
    return failures == 0 ? 0 : 1;
}
