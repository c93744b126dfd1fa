// LASMA logic bench around the loop model
#include "fit.hpp"
#include "lasma_loop.hpp"
#include "laws.hpp"
#include "measure.hpp"
#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

using namespace lasma;

namespace {

// Counts and limits of the checks
// The sequencer's own counts are those of the logic's user guide.
constexpr long lock_limit_cycles = 1000;
constexpr long hold_cycles = 200;
constexpr int start_phases = 8;
constexpr int bank_top = 63;
constexpr int central_low = 16;
constexpr int central_high = 47;
constexpr int synchroniser_edges = 2;
constexpr int watchdog_edges = 4;
constexpr int flag_edges = synchroniser_edges + watchdog_edges;
// One attempt is at most RESET, COARSE, MIDDLE's two tries, NORM and TRACK's limits.
constexpr long middle_try_cycles = 256;
constexpr long attempt_cycles = 16 + 6 * 68 + 2 * middle_try_cycles + 384 + 512;
constexpr int failed_attempts = 3;
constexpr long cal_fail_limit_cycles = failed_attempts * attempt_cycles;
constexpr double quarter_span_codes = 16;
constexpr double track_start_codes = 3;
constexpr long settle_window = 128;
constexpr double bandwidth_low_hz = 3e6;
constexpr double bandwidth_high_hz = 8e6;
constexpr double peaking_limit_db = 1.5;

// Registers beyond the fixed set
constexpr int events_address = 11;
constexpr std::uint16_t events_refined = 1u << 5;
constexpr std::uint16_t events_retries = 3u << 6;
constexpr int events_retries_shift = 6;
constexpr int integrator_address = 14;
constexpr double integrator_scale = 1024;
constexpr int override_address = 15;
constexpr int kp_use_address = 16;
constexpr int ki_use_address = 17;
constexpr int kp_small_use_address = 18;
constexpr double small_gain_low = 205 / 4096.0;
constexpr double small_gain_high = 16384 / 4096.0;

// Disturbances
constexpr double band_miss = 0.03;
constexpr long ramp_cycles_a_step = 4000;
constexpr int ramp_steps = 4;
constexpr int carry_steps = 3;
constexpr double carry_step_ratio = 15.0 / 19.25;
constexpr long hit_window = 64;
constexpr int freeze_offsets = 16;
constexpr double crossing_ps_a_cycle = 16;
constexpr double misread = 0.3;
constexpr double step_taps = 2.5;
constexpr long refinement_cycles = 16384;
constexpr int refinement_seeds = 4;
constexpr long transfer_window = 65536;
constexpr double modulation_of_sigma = 0.5;
constexpr double target_alpha = 0.09;
constexpr double pi = 3.14159265358979323846;

// Population of DCO laws
constexpr double population_scale_low = 0.99;
constexpr double population_scale_high = 1.01;
constexpr int population_seed_step = 100;

struct PopulationSize {
    int scales;
    int offsets;
    int phases;
    int seed_sets;
};

constexpr PopulationSize population_bench{21, 4, 4, 1};
constexpr PopulationSize population_wide{41, 8, 8, 2};
PopulationSize population_size = population_bench;

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

void progress(const std::string& text)
{
    std::fprintf(stderr, "logic_bench: %s\n", text.c_str());
}

class Report {
public:
    void check(const std::string& name, bool pass, const std::string& what)
    {
        ++checks;
        if (!pass)
            ++failures;
        std::fprintf(stderr, "CHECK %s %s: %s\n", pass ? "PASS" : "FAIL", name.c_str(), what.c_str());
    }

    int checks = 0;
    int failures = 0;
};

struct FitFile {
    std::string corner;
    std::string path;
    Fit fit;
};

// Seed of one run, from the corner's name so that a fit's runs do not
// depend on which other fits are present
std::uint64_t run_seed(int case_index, const std::string& corner, int n, int index)
{
    std::uint64_t hash = 14695981039346656037u;
    for (char letter : corner)
        hash = (hash ^ static_cast<unsigned char>(letter)) * 1099511628211u;
    return (hash % 1000003u) * 1000033u + 7919u * static_cast<std::uint64_t>(case_index) +
           1009u * static_cast<std::uint64_t>(n) + static_cast<std::uint64_t>(index) + 1;
}

// Law of the DCO with the bench's disturbances
double law_hz(const Fit& fit, const Codes& codes, const Codes& offset, double drift_hz)
{
    const Codes shifted{codes.coarse + offset.coarse, codes.middle + offset.middle, codes.fine + offset.fine};
    return 1e12 / dco_period_ps(fit, shifted) + drift_hz;
}

// Fine code (real) that puts the law on a frequency, clamped to the bank
double settled_fine(const Fit& fit, int coarse, int middle, const Codes& offset, double drift_hz, double target_hz)
{
    double low = 0, high = bank_top;
    for (int step = 0; step < 60; ++step) {
        const double mid = (low + high) / 2;
        if (law_hz(fit, Codes{double(coarse), double(middle), mid}, offset, drift_hz) > target_hz)
            low = mid;
        else
            high = mid;
    }
    return (low + high) / 2;
}

double fine_step_hz(const Fit& fit, int coarse, int middle)
{
    const Codes none{0, 0, 0};
    return (law_hz(fit, Codes{double(coarse), double(middle), 0}, none, 0) -
            law_hz(fit, Codes{double(coarse), double(middle), double(bank_top)}, none, 0)) /
           bank_top;
}

double middle_step_hz(const Fit& fit, int coarse, int middle)
{
    const Codes none{0, 0, 0};
    return law_hz(fit, Codes{double(coarse), double(middle), 32}, none, 0) -
           law_hz(fit, Codes{double(coarse), double(middle + 1), 32}, none, 0);
}

// Recorded traces
struct Sample {
    long slot = 0;
    double time_ps = 0;
    Status status;
};

struct Edge {
    Cycle cycle;
    Status status;
};

// Phase error of a feedback edge within half a reference period of ref_clk
// An edge just before a reference rise belongs to that rise, not the last.
double wrapped_phase(const Cycle& cycle, double period_ps)
{
    return cycle.phase_error_ps - period_ps * std::round(cycle.phase_error_ps / period_ps);
}

bool in_range(std::uint8_t word)
{
    return (word & 1u) && !(word & 0x80u);
}

bool off_rails(const Status& status)
{
    for (int code : {status.coarse, status.middle, status.fine})
        if (code <= 0 || code >= bank_top)
            return false;
    return true;
}

// Judges on traces
// First sample from an index on with lock high, or -1
long first_lock(const std::vector<Sample>& samples, std::size_t from)
{
    for (std::size_t i = from; i < samples.size(); ++i)
        if (samples[i].status.lock)
            return static_cast<long>(i);
    return -1;
}

// Samples in [from, from + count) that break a condition, -1 if none
long first_breach(const std::vector<Sample>& samples, std::size_t from, long count,
                  const std::function<bool(const Status&)>& condition)
{
    if (from + count > samples.size())
        return static_cast<long>(samples.size());
    for (std::size_t i = from; i < from + count; ++i)
        if (!condition(samples[i].status))
            return static_cast<long>(i);
    return -1;
}

// Feedback edges whose reference cycle lies in [first_slot, last_slot]
long edges_in(const std::vector<Edge>& edges, long first_slot, long last_slot)
{
    long count = 0;
    for (const Edge& edge : edges)
        if (edge.cycle.reference_slot >= first_slot && edge.cycle.reference_slot <= last_slot)
            ++count;
    return count;
}

// Where TRACK moves the middle or coarse bank, and the phase hit after it
struct Recentring {
    long sample = 0;
    long slot = 0;
    int middle_before = 0;
    int middle_after = 0;
    int coarse_before = 0;
    int coarse_after = 0;
    double hit_ps = 0;
    double before_ps = 0;
    bool in_range = true;
};

std::vector<Recentring> recentrings(const std::vector<Sample>& samples, const std::vector<Edge>& edges,
                                    double lock_point_ps, double period_ps, std::size_t from)
{
    std::vector<Recentring> found;
    for (std::size_t i = std::max<std::size_t>(from, 1); i < samples.size(); ++i) {
        const Status& before = samples[i - 1].status;
        const Status& after = samples[i].status;
        if (before.state != state_track || after.state != state_track)
            continue;
        if (before.middle == after.middle && before.coarse == after.coarse)
            continue;
        Recentring event;
        event.sample = static_cast<long>(i);
        event.slot = samples[i].slot;
        event.middle_before = before.middle;
        event.middle_after = after.middle;
        event.coarse_before = before.coarse;
        event.coarse_after = after.coarse;
        for (const Edge& edge : edges) {
            const long slot = edge.cycle.reference_slot;
            const double away = std::fabs(wrapped_phase(edge.cycle, period_ps) - lock_point_ps);
            if (slot >= event.slot - hit_window && slot < event.slot)
                event.before_ps = std::max(event.before_ps, away);
            if (slot < event.slot || slot > event.slot + hit_window)
                continue;
            event.hit_ps = std::max(event.hit_ps, away);
            event.in_range = event.in_range && in_range(edge.cycle.tdc_word);
        }
        found.push_back(event);
    }
    return found;
}

// Index of the largest hit, or -1 for none
long worst_hit(const std::vector<Recentring>& events)
{
    long worst = -1;
    for (std::size_t i = 0; i < events.size(); ++i)
        if (worst < 0 || events[i].hit_ps > events[worst].hit_ps)
            worst = static_cast<long>(i);
    return worst;
}

// One loop with its traces
class Run {
public:
    Run(const Fit& fit_in, const LoopOptions& options) : fit(fit_in), loop(fit_in, options)
    {
        loop.on_feedback([this](const Cycle& cycle) { edges.push_back({cycle, loop.status()}); });
        samples.push_back({loop.reference_slot(), loop.now_ps(), loop.status()});
    }

    void step(long count = 1)
    {
        for (long i = 0; i < count; ++i) {
            loop.run_cycles(1);
            samples.push_back({loop.reference_slot(), loop.now_ps(), loop.status()});
            if (each_cycle)
                each_cycle(*this);
        }
    }

    // Write a register and return the index of the sample at its edge
    std::size_t write(int address, std::uint16_t value)
    {
        loop.write_register(address, value);
        samples.push_back({loop.reference_slot(), loop.now_ps(), loop.status()});
        if (each_cycle)
            each_cycle(*this);
        return samples.size() - 1;
    }

    // Step until lock rises or the limit passes; the lock sample or -1
    long step_to_lock(std::size_t from, long limit)
    {
        while (static_cast<long>(samples.size() - from) <= limit) {
            if (samples.back().status.lock && samples.size() - 1 >= from)
                return static_cast<long>(samples.size() - 1);
            step();
        }
        return -1;
    }

    const Status& now() const { return samples.back().status; }

    const Fit& fit;
    Loop loop;
    std::vector<Sample> samples;
    std::vector<Edge> edges;
    std::function<void(Run&)> each_cycle;
    Codes offset{0, 0, 0};
    double drift_hz = 0;

    void set_offset(const Codes& codes)
    {
        offset = codes;
        loop.set_code_offset(codes);
    }

    void set_drift(double hz)
    {
        drift_hz = hz;
        loop.set_drift_hz(hz);
    }
};

// One calibration from the write of N
struct Calibration {
    std::size_t write = 0;
    long lock = -1;
    long lock_cycles = -1;
    long freeze = -1;
    Status frozen;
    long track = -1;
    Status track_codes;
    double track_integrator = 0;
    double freeze_drift_codes = 0;
    int restarts = 0;
    bool reached_lock() const { return lock >= 0; }
};

std::unique_ptr<Run> new_run(const Fit& fit, std::uint64_t seed, int phase, int phases)
{
    LoopOptions options;
    options.seed = seed;
    options.dco_start_ps = fit.reference_period_ps() * phase / phases;
    return std::make_unique<Run>(fit, options);
}

// Drift at MIDDLE's freeze in fine codes, positive when the DCO runs fast
// MIDDLE settles with the fine bank at 32, so the drift is taken there.
double freeze_drift(const Run& run, const Status& frozen, double target_hz)
{
    const Codes codes{double(frozen.coarse), double(frozen.middle), 32};
    const double miss = law_hz(run.fit, codes, run.offset, run.drift_hz) - target_hz;
    return miss / fine_step_hz(run.fit, frozen.coarse, frozen.middle);
}

Calibration calibrate(Run& run, int n)
{
    Calibration result;
    const double target = n * run.fit.reference_hz;
    result.write = run.write(address::divider, static_cast<std::uint16_t>(n - 8));
    int previous = run.now().state;
    while (static_cast<long>(run.samples.size() - 1 - result.write) < lock_limit_cycles && !run.now().lock) {
        run.step();
        const Status& status = run.now();
        if (previous == state_middle && status.state != state_middle && result.freeze < 0 &&
            status.state != state_reset) {
            result.freeze = static_cast<long>(run.samples.size() - 1);
            result.frozen = status;
            result.freeze_drift_codes = freeze_drift(run, status, target);
        }
        if (status.state == state_reset && previous != state_reset)
            ++result.restarts;
        if (status.state == state_track && previous != state_track && result.track < 0) {
            result.track = static_cast<long>(run.samples.size() - 1);
            result.track_codes = status;
            result.track_integrator = run.loop.read_register(integrator_address) / integrator_scale;
        }
        previous = status.state;
    }
    if (run.now().lock) {
        result.lock = static_cast<long>(run.samples.size() - 1);
        result.lock_cycles = result.lock - static_cast<long>(result.write);
    }
    return result;
}

std::string codes_text(const Status& status)
{
    return format("%d %d %d", status.coarse, status.middle, status.fine);
}

// Case context
struct Context {
    Report& report;
    const std::vector<FitFile>& fits;
    int case_index;
};

// Case 1: lock from reset
void lock_from_reset(Context& context)
{
    const std::string name = "lock_from_reset";
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];
        for (int n = n_lowest; n <= n_highest; ++n) {
            long worst = -1;
            int worst_phase = 0, unlocked = 0, dropped = 0, railed = 0, miscounted = 0;
            std::string rails_text, count_text;
            for (int phase = 0; phase < start_phases; ++phase) {
                auto run = new_run(file.fit, run_seed(context.case_index, file.corner, n, phase), phase, start_phases);
                const Calibration calibration = calibrate(*run, n);
                if (!calibration.reached_lock()) {
                    ++unlocked;
                    progress(format("%s %s N = %d phase %d: no lock within %ld cycles, state %d codes %s", name.c_str(),
                                    file.corner.c_str(), n, phase, lock_limit_cycles, run->now().state,
                                    codes_text(run->now()).c_str()));
                    continue;
                }
                if (calibration.lock_cycles > worst) {
                    worst = calibration.lock_cycles;
                    worst_phase = phase;
                }

                // hold lock
                run->step(hold_cycles);
                const std::size_t from = calibration.lock + 1;
                if (first_breach(run->samples, from, hold_cycles, [](const Status& s) { return s.lock; }) >= 0)
                    ++dropped;
                const long rail = first_breach(run->samples, from, hold_cycles, off_rails);
                if (rail >= 0) {
                    ++railed;
                    rails_text = format(", codes %s at phase %d", codes_text(run->samples[rail].status).c_str(), phase);
                }
                const long first_slot = run->samples[from].slot;
                const long last_slot = run->samples[from + hold_cycles - 1].slot;
                const long count = edges_in(run->edges, first_slot, last_slot);
                const bool divider_right = run->now().div_s == n - 8;
                if (std::labs(count - (last_slot - first_slot + 1)) > 1 || !divider_right) {
                    ++miscounted;
                    count_text = format(", %ld edges in %ld cycles, div_s %d at phase %d", count,
                                        last_slot - first_slot + 1, run->now().div_s, phase);
                }
                progress(format("%s %s N = %d phase %d: lock at cycle %ld, frozen %d %d, codes at lock %s",
                                name.c_str(), file.corner.c_str(), n, phase, calibration.lock_cycles,
                                calibration.frozen.coarse, calibration.frozen.middle,
                                codes_text(run->samples[calibration.lock].status).c_str()));
            }
            const std::string where = format("%s N = %d", file.corner.c_str(), n);
            context.report.check(name, unlocked == 0,
                                 format("%s lock within %ld cycles at %d phases (worst %ld at phase %d, %d without)",
                                        where.c_str(), lock_limit_cycles, start_phases, worst, worst_phase, unlocked));
            context.report.check(name, unlocked == 0 && dropped == 0,
                                 format("%s lock held %ld cycles after it rose (%d dropped)", where.c_str(),
                                        hold_cycles, dropped + unlocked));
            context.report.check(name, unlocked == 0 && railed == 0,
                                 format("%s codes off the rails while held (%d railed%s)", where.c_str(),
                                        railed + unlocked, rails_text.c_str()));
            context.report.check(name, unlocked == 0 && miscounted == 0,
                                 format("%s one feedback edge a reference cycle at N = %d (%d off%s)", where.c_str(), n,
                                        miscounted + unlocked, count_text.c_str()));
        }
    }
}

// Case 2: a DCO that can't reach N times the reference
// Coarse offset that puts a code set on a frequency
double slow_offset(const Fit& fit, const Codes& codes, double frequency_hz)
{
    double low = 0, high = 256;
    for (int step = 0; step < 60; ++step) {
        const double mid = (low + high) / 2;
        if (law_hz(fit, codes, Codes{mid, 0, 0}, 0) > frequency_hz)
            low = mid;
        else
            high = mid;
    }
    return high;
}

void cal_fail(Context& context)
{
    const std::string name = "cal_fail";
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];
        for (int direction = 0; direction < 3; ++direction) {
            const int n = direction == 1 ? n_lowest : n_highest;
            const double target = n * file.fit.reference_hz;
            auto run = new_run(file.fit, run_seed(context.case_index, file.corner, n, direction), 0, 1);
            std::string how;
            if (direction == 0) {
                const double offset = slow_offset(file.fit, Codes{0, 0, 0}, (1 - band_miss) * target);
                run->set_offset(Codes{offset, 0, 0});
                how = format("band %.0f%% below %.2f GHz (coarse offset %.1f)", band_miss * 100, target / 1e9, offset);
            } else if (direction == 2) {
                // Put half of N times the reference at coarse 0 with the
                // middle and fine banks centred, where MIDDLE can settle on it.
                const double offset = slow_offset(file.fit, Codes{0, 32, 32}, target / 2);
                run->set_offset(Codes{offset, 0, 0});
                how = format("band top %.2f GHz, half of %.2f GHz at coarse 0 (coarse offset %.1f)",
                             law_hz(file.fit, Codes{0, 0, 0}, run->offset, 0) / 1e9, target / 1e9, offset);
            } else {
                const double drift =
                    (1 + band_miss) * target - law_hz(file.fit, Codes{63, 63, 63}, Codes{0, 0, 0}, 0);
                run->set_drift(drift);
                how = format("band %.0f%% above %.2f GHz (drift %.0f MHz)", band_miss * 100, target / 1e9, drift / 1e6);
            }

            // run past the limit and watch
            const std::size_t write = run->write(address::divider, static_cast<std::uint16_t>(n - 8));
            long rose = -1;
            while (static_cast<long>(run->samples.size() - 1 - write) < cal_fail_limit_cycles + hold_cycles) {
                run->step();
                if (rose < 0 && run->now().cal_fail)
                    rose = static_cast<long>(run->samples.size() - 1);
            }
            const bool locked = first_lock(run->samples, write) >= 0;
            const long cycles = rose < 0 ? -1 : rose - static_cast<long>(write);
            bool waiting = rose >= 0;
            for (long i = std::max(rose, 0L); rose >= 0 && i < static_cast<long>(run->samples.size()); ++i)
                waiting = waiting && run->samples[i].status.cal_fail && run->samples[i].status.state == state_reset;
            const char* const kinds[3] = {"slow", "fast", "half"};
            const std::string where = format("%s N = %d %s", file.corner.c_str(), n, kinds[direction]);
            progress(format("%s %s: %s, cal_fail at cycle %ld, state %d codes %s", name.c_str(), where.c_str(),
                            how.c_str(), cycles, run->now().state, codes_text(run->now()).c_str()));
            context.report.check(name, rose >= 0 && cycles <= cal_fail_limit_cycles,
                                 format("%s cal_fail within %ld cycles (%ld)", where.c_str(), cal_fail_limit_cycles,
                                        cycles));
            context.report.check(name, !locked, format("%s lock never high", where.c_str()));
            context.report.check(name, waiting,
                                 format("%s waits in RESET with cal_fail high after it rose", where.c_str()));
        }
    }
}

// Case 3: the reference stopped in TRACK, and a power-up without one
// Index of the first edge after a time at which lock is low and ref_lost
// high for good, counted from 1, or -1
long flags_edge(const std::vector<Edge>& edges, double after_ps)
{
    long count = 0, flagged = -1;
    for (const Edge& edge : edges) {
        if (edge.cycle.fb_ps <= after_ps)
            continue;
        ++count;
        const bool set = !edge.status.lock && edge.status.ref_lost;
        if (set && flagged < 0)
            flagged = count;
        else if (!set)
            flagged = -1;
    }
    return flagged;
}

void reference_loss(Context& context)
{
    const std::string name = "reference_loss";
    const int n = 12;
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];
        const std::string where = file.corner;

        // stop the reference in lock
        {
            auto run = new_run(file.fit, run_seed(context.case_index, file.corner, n, 0), 0, 1);
            const Calibration calibration = calibrate(*run, n);
            const bool locked = calibration.reached_lock();
            if (locked)
                run->step(hold_cycles);
            const bool tracking = locked && run->now().lock && run->now().state == state_track;
            // Count from the middle of the last reference high time, so that
            // cycle's own feedback edge, just after its rise, is not counted.
            const double last_ps = run->loop.reference_edge_ps() + file.fit.ref_high_ps / 2;
            run->loop.stop_reference();
            const std::size_t stopped = run->samples.size();
            run->step(hold_cycles);
            const long flagged = flags_edge(run->edges, last_ps);
            double flagged_ps = 0;
            long count = 0;
            for (const Edge& edge : run->edges)
                if (edge.cycle.fb_ps > last_ps && ++count == flagged)
                    flagged_ps = edge.cycle.fb_ps;
            bool quiet = flagged >= 1;
            for (std::size_t i = stopped; i < run->samples.size(); ++i)
                if (run->samples[i].time_ps >= flagged_ps)
                    quiet = quiet && !run->samples[i].status.lock;
            context.report.check(name, tracking && flagged >= 1 && flagged <= flag_edges,
                                 format("%s stopped in TRACK: lock low and ref_lost high by feedback edge %d after the "
                                        "last reference edge (edge %ld)",
                                        where.c_str(), flag_edges, flagged));
            context.report.check(name, tracking && quiet,
                                 format("%s lock low from then on while the reference is away", where.c_str()));

            // bring it back
            run->loop.start_reference();
            const std::size_t back = run->samples.size();
            run->step();
            const long relock = run->step_to_lock(back, lock_limit_cycles);
            bool through_reset = false;
            for (std::size_t i = back; relock >= 0 && i <= std::size_t(relock); ++i)
                through_reset = through_reset || run->samples[i].status.state == state_reset;
            const long cycles = relock < 0 ? -1 : relock - static_cast<long>(back);
            progress(format("%s %s: flags at feedback edge %ld, relock %ld cycles after the return, codes %s",
                            name.c_str(), where.c_str(), flagged, cycles, codes_text(run->now()).c_str()));
            context.report.check(name, tracking && relock >= 0 && through_reset,
                                 format("%s relock through RESET within %ld cycles of the return (%ld)", where.c_str(),
                                        lock_limit_cycles, cycles));
            context.report.check(name, tracking && relock >= 0 && !run->now().ref_lost,
                                 format("%s ref_lost low at the relock", where.c_str()));
        }

        // power up with no reference
        {
            LoopOptions options;
            options.seed = run_seed(context.case_index, file.corner, n, 1);
            options.reference_on = false;
            Run run(file.fit, options);
            run.step(hold_cycles);
            bool idle = true, locked = false;
            for (const Sample& sample : run.samples) {
                const Status& s = sample.status;
                locked = locked || s.lock;
                idle = idle && s.state == state_reset && s.coarse == 32 && s.middle == 32 && s.fine == 32 &&
                       s.div_s == 4 && !s.cal_fail;
            }
            const long flagged = flags_edge(run.edges, 0);
            const std::uint16_t control = run.loop.read_register(address::control);
            const std::uint16_t divider = run.loop.read_register(address::divider);
            const bool registers = control == 0x0111 && divider == 4;
            context.report.check(name, idle && !locked,
                                 format("%s no reference: lock low, RESET with codes 32 32 32 and N = 12", where.c_str()));
            context.report.check(name, flagged >= 1 && flagged <= flag_edges,
                                 format("%s no reference: ref_lost high by feedback edge %d (edge %ld)", where.c_str(),
                                        flag_edges, flagged));
            context.report.check(name, registers,
                                 format("%s no reference: CONTROL reads 0x0111 and DIVIDER 4 (0x%04x, %u)",
                                        where.c_str(), control, divider));

            // the reference arrives
            run.loop.start_reference();
            const std::size_t back = run.samples.size();
            run.step();
            const long lock = run.step_to_lock(back, lock_limit_cycles);
            const long cycles = lock < 0 ? -1 : lock - static_cast<long>(back);
            progress(format("%s %s: no reference, ref_lost at feedback edge %ld, lock %ld cycles after it came",
                            name.c_str(), where.c_str(), flagged, cycles));
            context.report.check(name, lock >= 0 && !run.now().ref_lost,
                                 format("%s late reference: lock within %ld cycles with ref_lost low (%ld)",
                                        where.c_str(), lock_limit_cycles, cycles));
        }

        // run the feedback clock at a half and a quarter of the reference
        // A slow DCO during the search still sees a reference edge between
        // any two feedback edges, so ref_lost must stay low.
        for (int ratio : {2, 4}) {
            LoopOptions options;
            options.seed = run_seed(context.case_index, file.corner, n, 2 + ratio);
            Run run(file.fit, options);
            run.write(address::control, 0);
            const double reset_hz = law_hz(file.fit, Codes{32, 32, 32}, Codes{0, 0, 0}, 0);
            run.set_drift(n * file.fit.reference_hz / ratio - reset_hz);
            run.step(hold_cycles);
            long lost = 0;
            for (std::size_t i = 8; i < run.samples.size(); ++i)
                lost += run.samples[i].status.ref_lost ? 1 : 0;
            context.report.check(name, lost == 0,
                                 format("%s feedback at 1/%d of the reference: ref_lost low (high in %ld of %ld cycles)",
                                        where.c_str(), ratio, lost, hold_cycles - 7));
        }
    }
}

// Case 4: a write of N while locked, and loss of lock in TRACK
void divider_write(Context& context)
{
    const std::string name = "divider_write";
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];
        auto run = new_run(file.fit, run_seed(context.case_index, file.corner, 12, 0), 0, 1);
        const Calibration calibration = calibrate(*run, 12);
        bool locked = calibration.reached_lock();
        if (locked)
            run->step(hold_cycles);

        for (int n : {14, 10, 11}) {
            const bool ready = locked && run->now().lock;
            const std::size_t write = run->write(address::divider, static_cast<std::uint16_t>(n - 8));
            long reset_at = -1;
            for (int i = 0; i < 4 && reset_at < 0; ++i) {
                run->step();
                if (run->now().state == state_reset && !run->now().lock)
                    reset_at = static_cast<long>(run->samples.size() - 1);
            }
            const bool through_reset = reset_at >= 0;
            const long lock = through_reset ? run->step_to_lock(reset_at, lock_limit_cycles - (reset_at - long(write)))
                                            : -1;
            const long cycles = lock < 0 ? -1 : lock - static_cast<long>(write);
            bool counted = false;
            if (lock >= 0) {
                run->step(hold_cycles);
                const long first_slot = run->samples[lock + 1].slot;
                const long count = edges_in(run->edges, first_slot, run->samples.back().slot);
                counted = std::labs(count - (run->samples.back().slot - first_slot + 1)) <= 1 &&
                          run->now().div_s == n - 8 && run->now().lock;
            }
            progress(format("%s %s: N = %d written, relock at cycle %ld, codes %s", name.c_str(), file.corner.c_str(),
                            n, cycles, codes_text(run->now()).c_str()));
            const std::string where = format("%s N = %d", file.corner.c_str(), n);
            context.report.check(name, ready && through_reset && lock >= 0,
                                 format("%s written in lock: RESET with lock low within 4 cycles, relock within %ld cycles (%ld)",
                                        where.c_str(), lock_limit_cycles, cycles));
            context.report.check(name, ready && counted,
                                 format("%s one feedback edge a reference cycle after the relock", where.c_str()));
            locked = lock >= 0;
        }

        // knock the DCO out of the fine and middle banks' reach
        const bool ready = locked && run->now().lock;
        const std::size_t kick = run->samples.size();
        run->set_drift(0.04 * run->loop.dco_frequency_hz());
        long reset_at = -1;
        for (long i = 0; i < lock_limit_cycles && reset_at < 0; ++i) {
            run->step();
            if (run->now().state == state_reset)
                reset_at = static_cast<long>(run->samples.size() - 1);
        }
        bool banks_reset = reset_at >= 0;
        if (reset_at >= 0) {
            run->step(2);
            const Status& s = run->now();
            banks_reset = s.state == state_reset && s.coarse == 32 && s.middle == 32 && s.fine == 32;
        }
        const long lock = reset_at < 0 ? -1 : run->step_to_lock(reset_at, lock_limit_cycles);
        progress(format("%s %s: 4%% frequency step, RESET after %ld cycles, relock %ld cycles after it",
                        name.c_str(), file.corner.c_str(), reset_at < 0 ? -1 : reset_at - long(kick),
                        lock < 0 ? -1 : lock - reset_at));
        context.report.check(name, ready && banks_reset,
                             format("%s 4%% frequency step in TRACK: lock lost, RESET with banks at 32",
                                    file.corner.c_str()));
        context.report.check(name, ready && lock >= 0,
                             format("%s relock within %ld cycles of that RESET (%ld)", file.corner.c_str(),
                                    lock_limit_cycles, lock < 0 ? -1 : lock - reset_at));
    }
}

// Case 5: slow drift across middle steps and the middle bank's major carry
// Ramp the drift in straight lines through the given levels
void ramp(Run& run, const std::vector<double>& levels_hz, long cycles_a_level)
{
    for (std::size_t level = 1; level < levels_hz.size(); ++level)
        for (long k = 1; k <= cycles_a_level; ++k) {
            const double share = double(k) / cycles_a_level;
            run.set_drift(levels_hz[level - 1] + share * (levels_hz[level] - levels_hz[level - 1]));
            run.step();
        }
}

void judge_drift(Context& context, const std::string& name, const std::string& where, Run& run,
                 std::size_t from, bool ready, int least, bool carry)
{
    const std::vector<Recentring> events = recentrings(run.samples, run.edges, run.fit.tdc_flip_ps[4], run.fit.reference_period_ps(), from);
    const long dropped = first_breach(run.samples, from, long(run.samples.size() - from),
                                      [](const Status& s) { return s.lock; });
    long outside = 0;
    for (const Edge& edge : run.edges)
        if (edge.cycle.reference_slot >= run.samples[from].slot && !in_range(edge.cycle.tdc_word))
            ++outside;
    bool down = false, up = false;
    for (std::size_t i = 0; i < events.size(); ++i) {
        const Recentring& e = events[i];
        progress(format("%s %s: re-centring %zu at cycle %ld, coarse %d to %d, middle %d to %d, hit %.1f ps (%.1f "
                        "before)%s",
                        name.c_str(), where.c_str(), i + 1, e.sample - long(from), e.coarse_before, e.coarse_after,
                        e.middle_before, e.middle_after, e.hit_ps, e.before_ps, e.in_range ? "" : ", out of range"));
        down = down || (e.middle_before == 32 && e.middle_after == 31);
        up = up || (e.middle_before == 31 && e.middle_after == 32);
    }
    const long worst = worst_hit(events);
    const double half_range =
        std::min(run.fit.tdc_flip_ps[4] - run.fit.tdc_flip_ps[0], run.fit.tdc_flip_ps[7] - run.fit.tdc_flip_ps[4]);
    context.report.check(name, ready && dropped < 0,
                         format("%s lock held over the ramp (dropped at cycle %ld)", where.c_str(),
                                dropped < 0 ? -1 : dropped - long(from)));
    context.report.check(name, ready && int(events.size()) >= least,
                         format("%s at least %d re-centrings (%zu)", where.c_str(), least, events.size()));
    context.report.check(name, ready && outside == 0 && worst >= 0,
                         format("%s every sample in the TDC's range (worst hit %.1f ps of %.1f, %ld outside)",
                                where.c_str(), worst < 0 ? 0.0 : events[worst].hit_ps, half_range, outside));
    if (carry)
        context.report.check(name, ready && down && up,
                             format("%s crossed middle 31/32 both ways (down %d, up %d)", where.c_str(), down, up));
}

void drift(Context& context)
{
    const std::string name = "drift";
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];

        // drift several middle steps from the codes the calibration froze
        {
            const int n = n_highest;
            auto run = new_run(file.fit, run_seed(context.case_index, file.corner, n, 0), 0, 1);
            const Calibration calibration = calibrate(*run, n);
            const bool ready = calibration.reached_lock() && calibration.freeze >= 0;
            const double step = ready ? middle_step_hz(file.fit, calibration.frozen.coarse, calibration.frozen.middle)
                                      : 0;
            const std::size_t from = run->samples.size();
            const std::string where = format("%s N = %d from %d %d", file.corner.c_str(), n,
                                             calibration.frozen.coarse, calibration.frozen.middle);
            progress(format("%s %s: middle step %.2f MHz, ramp to +%d then -%d steps", name.c_str(), where.c_str(),
                            step / 1e6, ramp_steps, ramp_steps));
            if (ready)
                ramp(*run, {0, ramp_steps * step, -ramp_steps * step}, ramp_steps * ramp_cycles_a_step);
            else
                run->step();
            judge_drift(context, name, where, *run, from, ready, 2 * ramp_steps, false);
        }

        // track from the major carry and drift across it
        // The 31 to 32 middle step is set to 15/19.25 of its neighbours, the
        // bank's own figure at that carry, by an offset that follows the
        // driven middle code. NORM can move the frozen middle code by one
        // before TRACK, so the code judged is the one TRACK starts from.
        {
            const int n = 12;
            const double carry_error = carry_step_ratio - 1;
            double middle_offset = 0;
            std::unique_ptr<Run> run;
            Calibration calibration;
            for (int attempt = 0; attempt < 4; ++attempt) {
                run = new_run(file.fit, run_seed(context.case_index, file.corner, n, 10 + attempt), 0, 1);
                run->each_cycle = [middle_offset, carry_error](Run& r) {
                    const double wanted = middle_offset + (r.now().middle >= 32 ? carry_error : 0);
                    if (wanted != r.offset.middle)
                        r.set_offset(Codes{0, wanted, 0});
                };
                run->each_cycle(*run);
                calibration = calibrate(*run, n);
                if (calibration.freeze < 0)
                    break;
                progress(format("%s %s: middle offset %.2f froze %d %d, TRACK from %d %d", name.c_str(),
                                file.corner.c_str(), middle_offset, calibration.frozen.coarse,
                                calibration.frozen.middle, calibration.track_codes.coarse,
                                calibration.track_codes.middle));
                if (calibration.track < 0 || calibration.track_codes.middle == 31 ||
                    calibration.track_codes.middle == 32)
                    break;
                middle_offset += calibration.track_codes.middle - 31.5;
            }
            const Status& start = calibration.track_codes;
            const bool at_carry =
                calibration.track >= 0 && (start.middle == 31 || start.middle == 32);
            const bool ready = calibration.reached_lock() && at_carry;
            const std::string where = format("%s N = %d carry", file.corner.c_str(), n);
            context.report.check(name, ready,
                                 format("%s TRACK started at middle 31 or 32 and locked (from %d %d)",
                                        where.c_str(), start.coarse, start.middle));
            const std::size_t from = run->samples.size();
            if (ready) {
                const double step = middle_step_hz(file.fit, start.coarse, 32);
                const double sign = start.middle == 32 ? -1 : 1;
                ramp(*run, {0, sign * carry_steps * step, -sign * carry_steps * step},
                     carry_steps * ramp_cycles_a_step);
            } else {
                run->step();
            }
            judge_drift(context, name, where, *run, from, ready, 2 * carry_steps, true);
        }
    }
}

// Case 6: frozen codes at the fast corner, N = 14 (with 10 and 11)
void ff_freeze(Context& context)
{
    const std::string name = "ff_freeze";
    bool ff_found = false;
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];
        ff_found = ff_found || file.corner == "ff";
        for (int n : {14, 10, 11}) {
            int outside = 0, missing = 0;
            std::string codes;
            for (int phase = 0; phase < 4; ++phase) {
                auto run = new_run(file.fit, run_seed(context.case_index, file.corner, n, phase), phase, 4);
                const Calibration calibration = calibrate(*run, n);
                if (calibration.freeze < 0) {
                    ++missing;
                    continue;
                }
                const int middle = calibration.frozen.middle;
                if (middle < central_low || middle > central_high)
                    ++outside;
                const std::string at_lock =
                    calibration.reached_lock() ? codes_text(run->samples[calibration.lock].status) : "none";
                codes += format(" %d %d", calibration.frozen.coarse, middle);
                progress(format("%s %s N = %d phase %d: frozen coarse %d middle %d, codes at lock %s", name.c_str(),
                                file.corner.c_str(), n, phase, calibration.frozen.coarse, middle, at_lock.c_str()));
            }
            context.report.check(name, outside == 0 && missing == 0,
                                 format("%s N = %d middle frozen in %d..%d at 4 phases (frozen%s, %d never froze)",
                                        file.corner.c_str(), n, central_low, central_high, codes.c_str(), missing));
        }
    }
    context.report.check(name, ff_found, "fit of the ff corner present");
}

// Case 7: MIDDLE frozen at the largest drift it allows
void freeze_drift_case(Context& context)
{
    const std::string name = "middle_drift_freeze";
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];
        for (int n : {10, 14}) {
            const double target = n * file.fit.reference_hz;
            double largest = 0, worst_start = -1;
            int missed = 0, beyond = 0;
            for (int index = 0; index < freeze_offsets; ++index) {
                const double offset = double(index) / freeze_offsets;
                auto run = new_run(file.fit, run_seed(context.case_index, file.corner, n, index), 0, 1);
                run->set_offset(Codes{0, offset, 0});
                const Calibration calibration = calibrate(*run, n);
                if (!calibration.reached_lock() || calibration.track < 0 || calibration.freeze < 0) {
                    ++missed;
                    progress(format("%s %s N = %d offset %.3f: no lock, state %d", name.c_str(), file.corner.c_str(),
                                    n, offset, run->now().state));
                    continue;
                }

                // average the fine code just after lock
                run->step(settle_window);
                double settled = 0;
                for (long i = 0; i < settle_window; ++i)
                    settled += run->samples[calibration.lock + i].status.fine;
                settled /= settle_window;
                const double start = std::fabs(calibration.track_integrator - settled);
                const double drift_codes = calibration.freeze_drift_codes;
                if (std::fabs(drift_codes) > std::fabs(largest))
                    largest = drift_codes;
                worst_start = std::max(worst_start, start);
                if (std::fabs(drift_codes) > quarter_span_codes)
                    ++beyond;
                const Status& track = calibration.track_codes;
                const double law_fine = settled_fine(file.fit, track.coarse, track.middle, run->offset, run->drift_hz,
                                                     target);
                progress(format("%s %s N = %d offset %.3f: frozen %d %d, drift %.1f fine codes, TRACK at %d %d starts "
                                "at %.2f, settles at %.2f (law %.2f), lock at cycle %ld",
                                name.c_str(), file.corner.c_str(), n, offset, calibration.frozen.coarse,
                                calibration.frozen.middle, drift_codes, track.coarse, track.middle,
                                calibration.track_integrator, settled, law_fine, calibration.lock_cycles));
            }
            const std::string where = format("%s N = %d", file.corner.c_str(), n);
            const double ratio = middle_step_hz(file.fit, 32, 32) / fine_step_hz(file.fit, 32, 32);
            progress(format("%s %s: largest drift at a freeze %.1f fine codes, middle step about %.1f fine codes",
                            name.c_str(), where.c_str(), largest, ratio));
            context.report.check(name, missed == 0,
                                 format("%s lock within %ld cycles at %d middle offsets (%d without)", where.c_str(),
                                        lock_limit_cycles, freeze_offsets, missed));
            context.report.check(name, missed == 0 && worst_start <= track_start_codes,
                                 format("%s TRACK starts within %.0f fine codes of its settled code (worst %.2f, "
                                        "largest drift %.1f codes)",
                                        where.c_str(), track_start_codes, worst_start, largest));
            context.report.check(name, missed == 0 && beyond == 0,
                                 format("%s every freeze within a quarter of the fine span (%d beyond)", where.c_str(),
                                        beyond));
        }
    }
}

// Case 8: the phase crossing the TDC's range fast
void fast_crossing(Context& context)
{
    const std::string name = "fast_crossing";
    const int n = 12;
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];
        const double target = n * file.fit.reference_hz;
        const double step = crossing_ps_a_cycle / file.fit.reference_period_ps() * target;
        for (int kind = 0; kind < 3; ++kind) {
            const double shift = kind == 0 ? 0 : kind == 1 ? step : -step;
            const int phases = kind == 0 ? 16 : 8;
            int beyond = 0, missed = 0;
            double worst = 0, fastest_slew = 0;
            for (int phase = 0; phase < phases; ++phase) {
                auto run = new_run(file.fit, run_seed(context.case_index, file.corner, kind, phase), phase, phases);
                if (shift != 0)
                    run->each_cycle = [shift](Run& r) {
                        if (r.now().state == state_middle && r.drift_hz != shift)
                            r.set_drift(shift);
                    };
                const Calibration calibration = calibrate(*run, n);

                // slew of the phase across in-range samples in MIDDLE
                const Edge* previous = nullptr;
                for (const Edge& edge : run->edges) {
                    const bool usable = edge.status.state == state_middle && in_range(edge.cycle.tdc_word);
                    const double period = file.fit.reference_period_ps();
                    if (usable && previous)
                        fastest_slew = std::max(fastest_slew, std::fabs(wrapped_phase(edge.cycle, period) -
                                                                        wrapped_phase(previous->cycle, period)));
                    previous = usable ? &edge : nullptr;
                }
                if (calibration.freeze < 0 || !calibration.reached_lock()) {
                    ++missed;
                    continue;
                }
                const double drift_codes = calibration.freeze_drift_codes;
                worst = std::max(worst, std::fabs(drift_codes));
                if (std::fabs(drift_codes) > quarter_span_codes)
                    ++beyond;
                progress(format("%s %s shift %+.1f MHz phase %d: frozen %d %d with %.1f fine codes of drift, lock "
                                "at cycle %ld",
                                name.c_str(), file.corner.c_str(), shift / 1e6, phase, calibration.frozen.coarse,
                                calibration.frozen.middle, drift_codes, calibration.lock_cycles));
            }
            const std::string where = format("%s N = %d, %+.1f MHz in MIDDLE", file.corner.c_str(), n, shift / 1e6);
            context.report.check(name, missed == 0 && beyond == 0,
                                 format("%s no freeze beyond a quarter of the fine span at %d phases (worst %.1f "
                                        "codes, fastest slew in range %.1f ps a cycle, %d without lock)",
                                        where.c_str(), phases, worst, fastest_slew, missed));
        }
    }
}

// Case 9: NORM's gain misread
// A misread of m leaves the large-error gains 1/(1 + m) of the measured
// ones. The bench writes them through the override, so NORM's small-signal
// start is misread too and the refinement must bring it back.
// Phase error of one run less its twin's, a reference cycle a sample
std::vector<double> phase_difference(const Run& run, const Run& twin, const std::size_t marks[2], long base,
                                     long cycles)
{
    std::vector<double> phases[2];
    const Run* runs[2] = {&run, &twin};
    for (int i = 0; i < 2; ++i) {
        phases[i].assign(cycles, std::nan(""));
        for (std::size_t e = marks[i]; e < runs[i]->edges.size(); ++e) {
            const Cycle& cycle = runs[i]->edges[e].cycle;
            const long index = cycle.reference_slot - base;
            if (index >= 0 && index < cycles)
                phases[i][index] = wrapped_phase(cycle, run.fit.reference_period_ps());
        }
    }
    std::vector<double> difference;
    for (long k = 0; k < cycles; ++k) {
        if (!std::isfinite(phases[0][k]) || !std::isfinite(phases[1][k]))
            return {};
        difference.push_back(phases[0][k] - phases[1][k]);
    }
    return difference;
}

double phase_sigma_ps(const Run& run, long edges)
{
    double mean = 0, square = 0;
    const std::size_t first = run.edges.size() > std::size_t(edges) ? run.edges.size() - edges : 0;
    for (std::size_t e = first; e < run.edges.size(); ++e) {
        const double phase = wrapped_phase(run.edges[e].cycle, run.fit.reference_period_ps());
        mean += phase;
        square += phase * phase;
    }
    const double count = double(run.edges.size() - first);
    if (count < 2)
        return 0;
    mean /= count;
    return std::sqrt(std::max(0.0, square / count - mean * mean));
}

void gain_misread(Context& context)
{
    const std::string name = "gain_misread";
    const int n = 12;
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];
        const double tap = (file.fit.tdc_flip_ps[7] - file.fit.tdc_flip_ps[0]) / 7;
        const double step = step_taps * tap;

        // read NORM's own gains
        auto probe = new_run(file.fit, run_seed(context.case_index, file.corner, n, 0), 0, 1);
        const bool measured = calibrate(*probe, n).reached_lock();
        const double kp_measured = probe->loop.read_register(kp_use_address) / 4096.0;
        const double ki_measured = probe->loop.read_register(ki_use_address) / 4096.0;
        progress(format("%s %s: NORM's gains KP %.4f KI %.5f", name.c_str(), file.corner.c_str(), kp_measured,
                        ki_measured));

        for (double error : {misread, -misread}) {
            const std::string where = format("%s misread %+.0f%%", file.corner.c_str(), error * 100);
            const std::uint16_t kp = gain_register(kp_measured / (1 + error));
            const std::uint16_t ki = gain_register(ki_measured / (1 + error));
            const std::uint64_t seed = run_seed(context.case_index, file.corner, n, error > 0 ? 1 : 2);
            std::unique_ptr<Run> runs[2];
            bool ready = measured;
            for (auto& run : runs) {
                run = new_run(file.fit, seed, 0, 1);
                run->write(address::kp, kp);
                run->write(address::ki, ki);
                run->write(override_address, 1);
                const Calibration calibration = calibrate(*run, n);
                ready = ready && calibration.reached_lock() && run->loop.read_register(kp_use_address) == kp;
                const std::size_t from = run->samples.size();
                run->step(refinement_cycles);
                ready = ready && first_breach(run->samples, from, refinement_cycles,
                                              [](const Status& s) { return s.lock; }) < 0;
            }
            const double small = runs[0]->loop.read_register(kp_small_use_address) / 4096.0;
            const double sigma = phase_sigma_ps(*runs[1], 4096);
            context.report.check(name, ready,
                                 format("%s lock from reset with KP %.4f KI %.5f, held over %ld refinement cycles "
                                        "(KP_SMALL in use %.4f)",
                                        where.c_str(), kp / 4096.0, ki / 4096.0, refinement_cycles, small));

            // step the reference, where the large-error gains act
            // The plain twin draws the same noise, so the difference of the
            // two phase errors is the step response with the noise taken out.
            bool held = ready;
            double overshoot = 0;
            long settled_after = -1;
            for (double shift : {step, -step}) {
                const long base = runs[0]->loop.reference_slot() + 1;
                const std::size_t marks[2] = {runs[0]->edges.size(), runs[1]->edges.size()};
                runs[0]->loop.set_reference_shift([=](long slot) { return slot < base ? 0.0 : shift; });
                for (auto& run : runs)
                    run->step(hold_cycles);
                // The last cycle's feedback edge comes just after the run stops.
                const std::vector<double> response =
                    phase_difference(*runs[0], *runs[1], marks, base, hold_cycles - 1);
                for (std::size_t e = marks[0]; e < runs[0]->edges.size(); ++e)
                    held = held && runs[0]->edges[e].status.lock;
                long last_outside = response.empty() ? hold_cycles : 0;
                for (std::size_t k = 0; k < response.size(); ++k) {
                    if (std::fabs(response[k]) > tap)
                        last_outside = long(k) + 1;
                    overshoot = std::max(overshoot, response[k] * (shift > 0 ? 1 : -1) / step);
                }
                settled_after = std::max(settled_after, last_outside);
                runs[0]->loop.set_reference_shift(nullptr);
                for (auto& run : runs)
                    run->step(hold_cycles);
            }
            progress(format("%s %s: %.1f ps reference steps, within a tap after %ld cycles, overshoot %.0f%%",
                            name.c_str(), where.c_str(), step, settled_after, overshoot * 100));
            context.report.check(name, held && settled_after < hold_cycles / 2,
                                 format("%s lock held through %.1f ps reference steps both ways, back within a tap "
                                        "in %ld cycles (%ld)",
                                        where.c_str(), step, hold_cycles / 2, settled_after));

            // take the small-signal transfer as the model's bandwidth run does
            BandwidthFigures figures;
            bool transfer_held = held;
            if (held) {
                try {
                    const double amplitude = modulation_of_sigma * sigma;
                    figures = sweep_transfer(runs[0]->loop, runs[1]->loop, file.fit.reference_hz,
                                             [=](double) { return amplitude; }, transfer_window);
                } catch (const RunError& failure) {
                    transfer_held = false;
                    progress(format("%s %s: %s", name.c_str(), where.c_str(), failure.what()));
                }
            }
            progress(format("%s %s: phase sigma %.2f ps, bandwidth %.2f MHz, peaking %.2f dB", name.c_str(),
                            where.c_str(), sigma, figures.bandwidth_hz / 1e6, figures.peaking_db));
            context.report.check(name, transfer_held && figures.bandwidth_hz >= bandwidth_low_hz &&
                                           figures.bandwidth_hz <= bandwidth_high_hz,
                                 format("%s small-signal bandwidth in %.0f..%.0f MHz (%.2f)", where.c_str(),
                                        bandwidth_low_hz / 1e6, bandwidth_high_hz / 1e6, figures.bandwidth_hz / 1e6));
            context.report.check(name, transfer_held && figures.peaking_db <= peaking_limit_db,
                                 format("%s peaking at most %.1f dB (%.2f)", where.c_str(), peaking_limit_db,
                                        figures.peaking_db));
        }
    }
}

// Case 10: the small-signal refinement under 1 and 2.5 ps of TDC jitter
void refinement_jitter(Context& context)
{
    const std::string name = "refinement_jitter";
    const int n = 12;
    for (std::size_t f = 0; f < context.fits.size(); ++f) {
        const FitFile& file = context.fits[f];
        double means[2] = {0, 0};
        bool readies[2] = {true, true};
        const double jitters[2] = {1.0, 2.5};
        for (int j = 0; j < 2; ++j) {
            Fit fit = file.fit;
            fit.tdc_jitter_ps = jitters[j];
            const std::string where = format("%s %.1f ps", file.corner.c_str(), jitters[j]);
            int unheld = 0, outside = 0;
            double lowest = 1e9, highest = 0;
            for (int seed = 0; seed < refinement_seeds; ++seed) {
                auto run = new_run(fit, run_seed(context.case_index, file.corner, n, 10 * j + seed), 0, 1);
                const Calibration calibration = calibrate(*run, n);
                const double start = run->loop.read_register(kp_small_use_address) / 4096.0;
                run->step(refinement_cycles);
                const bool held = calibration.reached_lock() &&
                                  first_breach(run->samples, calibration.lock, refinement_cycles,
                                               [](const Status& s) { return s.lock; }) < 0;
                const bool refined = run->loop.read_register(events_address) & events_refined;
                const double gain = run->loop.read_register(kp_small_use_address) / 4096.0;
                const double large = run->loop.read_register(kp_use_address) / 4096.0;
                const double sigma = phase_sigma_ps(*run, 4096);
                if (!held || !refined)
                    ++unheld;
                if (!(gain > small_gain_low && gain < small_gain_high))
                    ++outside;
                lowest = std::min(lowest, gain);
                highest = std::max(highest, gain);
                means[j] += gain / refinement_seeds;

                // Compare with a sign detector under Gaussian jitter, whose gain
                // is sqrt(2/pi)/sigma error units a ps for the TDC's jitter and
                // the loop's own wander together.
                const Status& codes = run->now();
                const double shift_ps = fit.reference_period_ps() * fine_step_hz(fit, codes.coarse, codes.middle) /
                                        (n * fit.reference_hz);
                const double detector_sigma = std::hypot(sigma, jitters[j]);
                const double gaussian = target_alpha * detector_sigma / (std::sqrt(2 / pi) * shift_ps);
                progress(format("%s %s seed %d: KP_SMALL in use %.4f (%.4f at lock, %.4f for a Gaussian sign "
                                "detector), KP in use %.4f, phase sigma %.2f ps, lock at cycle %ld",
                                name.c_str(), where.c_str(), seed, gain, start, gaussian, large, sigma,
                                calibration.lock_cycles));
            }
            readies[j] = unheld == 0;
            context.report.check(name, unheld == 0,
                                 format("%s lock held over %ld cycles and the refinement done at %d seeds (%d not)",
                                        where.c_str(), refinement_cycles, refinement_seeds, unheld));
            context.report.check(name, unheld == 0 && outside == 0,
                                 format("%s refined KP_SMALL inside its clamp, %.4f to %.4f, at %d seeds (%.4f to "
                                        "%.4f)",
                                        where.c_str(), small_gain_low, small_gain_high, refinement_seeds, lowest,
                                        highest));
        }
        context.report.check(name, readies[0] && readies[1] && means[0] < means[1],
                             format("%s refined gain lower at 1 ps than at 2.5 ps (means %.4f, %.4f)",
                                    file.corner.c_str(), means[0], means[1]));
    }
}

struct Case {
    const char* name;
    void (*run)(Context&);
};

// Case 11: lock from reset on laws a little off each fit
// A half-code step in MIDDLE rounded back onto the held code, so with the lock point
// about half a middle code from it the hold repeated until MIDDLE's limit and
// calibration restarted. Which law shows it depends on where the lock point falls
// between middle codes, so the case scales each corner's DCO gain by 0.05% to 0.3%
// either way and needs every run to lock at its first attempt.
void law_offsets(Context& context)
{
    const std::string name = "law_offsets";
    const int phases = 16;
    const double scales[] = {0.997, 0.998, 0.999, 0.9995, 1.0005, 1.001, 1.002, 1.003};
    for (const FitFile& file : context.fits) {
        for (int s = 0; s < 8; ++s) {
            Fit fit = file.fit;
            fit.dco_k_ps_per_ff *= scales[s];
            long worst = -1;
            int unlocked = 0, restarted = 0;
            for (int n = n_lowest; n <= n_highest; ++n) {
                for (int phase = 0; phase < phases; ++phase) {
                    auto run = new_run(fit, run_seed(context.case_index, file.corner, n, phases * s + phase), phase,
                                       phases);
                    const Calibration calibration = calibrate(*run, n);
                    if (calibration.restarts > 0) {
                        ++restarted;
                        progress(format("%s %s law x%.4f N = %d phase %d: %d restarts", name.c_str(),
                                        file.corner.c_str(), scales[s], n, phase, calibration.restarts));
                    }
                    if (!calibration.reached_lock()) {
                        ++unlocked;
                        const int retries =
                            (run->loop.read_register(events_address) & events_retries) >> events_retries_shift;
                        progress(format("%s %s law x%.4f N = %d phase %d: no lock within %ld cycles, state %d, "
                                        "%d MIDDLE retries",
                                        name.c_str(), file.corner.c_str(), scales[s], n, phase, lock_limit_cycles,
                                        run->now().state, retries));
                    } else {
                        worst = std::max(worst, calibration.lock_cycles);
                    }
                }
            }
            context.report.check(name, unlocked == 0 && restarted == 0,
                                 format("%s law x%.4f: lock at the first attempt within %ld cycles, N = 10 to 14 "
                                        "at %d phases (worst %ld, %d without, %d restarted)",
                                        file.corner.c_str(), scales[s], lock_limit_cycles, phases, worst,
                                        unlocked, restarted));
        }
    }
}

// Coarse search with the whole window at every bit
// A count over the 64-cycle window lies within one edge of 64·r, r the
// trial's rate over N·fref (middle and fine at 32). So a trial at r >= 1
// keeps its bit, one at r <= 63/64 clears it, and one between can go either
// way. The outcomes are every code on which such a search can end; a search
// that decides a bit early, on a count two away from its cycles, must end on
// one of them. The tolerance stands for the DCO's noise over a window.
constexpr double window_counts = 64;
constexpr double window_tolerance = 1e-4;

void full_window_outcomes(const Fit& fit, const Codes& offset, double target_hz, int result, int bit,
                          std::vector<int>& outcomes)
{
    if (bit < 0) {
        if (std::find(outcomes.begin(), outcomes.end(), result) == outcomes.end())
            outcomes.push_back(result);
        return;
    }
    const int trial = result | (1 << bit);
    const double r = law_hz(fit, Codes{double(trial), 32, 32}, offset, 0) / target_hz;
    if (r > (window_counts - 1) / window_counts - window_tolerance)
        full_window_outcomes(fit, offset, target_hz, trial, bit - 1, outcomes);
    if (r < 1 + window_tolerance)
        full_window_outcomes(fit, offset, target_hz, result, bit - 1, outcomes);
}

std::vector<int> full_window_search(const Fit& fit, const Codes& offset, double target_hz)
{
    std::vector<int> outcomes;
    full_window_outcomes(fit, offset, target_hz, 0, 5, outcomes);
    std::sort(outcomes.begin(), outcomes.end());
    return outcomes;
}

// Frequency error of a search's code, middle and fine at 32, in percent of N·fref
double search_error_pct(const Fit& fit, const Codes& offset, double target_hz, int code)
{
    return 100 * (law_hz(fit, Codes{double(code), 32, 32}, offset, 0) / target_hz - 1);
}

// Case 12: lock from reset over a population of DCO laws
// Each corner's fit is scaled in gain and shifted by fractions of a coarse
// step, so the lock point falls anywhere between middle and coarse codes.
// A run above the lock limit is listed as a miss, not failed, since no
// population of laws is expected to lock at the first try everywhere.
struct PopulationRun {
    std::string corner;
    double scale = 1;
    double offset = 0;
    int n = 0;
    int phase = 0;
    long lock_cycles = -1;
    int retries = 0;
    int restarts = 0;
    long middle_success = -1;
    int search_final = -1;
    long coarse_cycles = -1;
};

struct PopulationTally {
    long runs = 0;
    long retries = 0;
    long restarts = 0;
    long misses = 0;
    long unlocked = 0;
    long worst_lock = -1;
    long longest_middle = -1;
    std::vector<PopulationRun> missed;

    void add(const PopulationRun& run)
    {
        ++runs;
        retries += run.retries;
        restarts += run.restarts;
        if (run.lock_cycles < 0)
            ++unlocked;
        else
            worst_lock = std::max(worst_lock, run.lock_cycles);
        if (run.lock_cycles < 0 || run.lock_cycles > lock_limit_cycles) {
            ++misses;
            missed.push_back(run);
        }
        longest_middle = std::max(longest_middle, run.middle_success);
    }
};

// The search's end over the population, against the whole-window search
struct SearchTally {
    long runs = 0;
    long outside = 0;
    long ambiguous = 0;
    double worst_error_pct = 0;
    double worst_full_window_error_pct = 0;
    long longest_cycles = -1;

    // outcomes: the whole-window search's codes; errors: theirs and the run's, in percent
    void add(int final_code, const std::vector<int>& outcomes, double error_pct,
             const std::vector<double>& outcome_errors_pct, long cycles)
    {
        ++runs;
        if (std::find(outcomes.begin(), outcomes.end(), final_code) == outcomes.end())
            ++outside;
        if (outcomes.size() > 1)
            ++ambiguous;
        worst_error_pct = std::max(worst_error_pct, std::fabs(error_pct));
        for (double error : outcome_errors_pct)
            worst_full_window_error_pct = std::max(worst_full_window_error_pct, std::fabs(error));
        longest_cycles = std::max(longest_cycles, cycles);
    }
};

PopulationRun population_run(const Fit& fit, double offset, std::uint64_t seed, int n, int phase, int phases)
{
    PopulationRun result;
    result.offset = offset;
    result.n = n;
    result.phase = phase;
    auto run = new_run(fit, seed, phase, phases);
    run->set_offset(Codes{offset, 0, 0});
    const std::size_t write = run->write(address::divider, static_cast<std::uint16_t>(n - 8));
    int previous = run->now().state;
    int retries_seen = 0;
    long try_start = -1;
    long coarse_cycles = 0;
    while (static_cast<long>(run->samples.size() - 1 - write) < cal_fail_limit_cycles && !run->now().lock &&
           !run->now().cal_fail) {
        run->step();
        const long cycle = static_cast<long>(run->samples.size() - 1 - write);
        const int state = run->now().state;
        if (state == state_reset && previous != state_reset)
            ++result.restarts;
        if (state == state_middle && previous != state_middle)
            try_start = cycle;
        if (previous == state_coarse && state != state_coarse && result.search_final < 0) {
            result.search_final = run->now().coarse;
            result.coarse_cycles = coarse_cycles;
        }
        if (state == state_coarse)
            ++coarse_cycles;
        if (state == state_middle) {
            const int retries = (run->loop.read_register(events_address) & events_retries) >> events_retries_shift;
            if (retries != retries_seen)
                try_start = cycle;
            retries_seen = retries;
        }
        if (previous == state_middle && state == state_norm)
            result.middle_success = std::max(result.middle_success, cycle - try_start);
        previous = state;
    }
    if (run->now().lock)
        result.lock_cycles = static_cast<long>(run->samples.size() - 1 - write);
    result.retries = (run->loop.read_register(events_address) & events_retries) >> events_retries_shift;
    return result;
}

void population(Context& context)
{
    const std::string name = "population";
    PopulationTally tally;
    SearchTally search;
    long planned = 0;
    const PopulationSize& size = population_size;

    // list each fit once for every set of seeds
    std::vector<std::pair<int, const FitFile*>> passes;
    for (int set = 0; set < size.seed_sets; ++set)
        for (const FitFile& file : context.fits)
            passes.push_back({context.case_index + population_seed_step * set, &file});

    for (const auto& [seed_index, fit_file] : passes) {
        const FitFile& file = *fit_file;
        int index = 0;
        for (int s = 0; s < size.scales; ++s) {
            const double scale = population_scale_low +
                                 (population_scale_high - population_scale_low) * s / (size.scales - 1);
            Fit fit = file.fit;
            fit.dco_k_ps_per_ff *= scale;
            for (int o = 0; o < size.offsets; ++o) {
                const double offset = double(o) / size.offsets;
                long worst = -1;
                int retries = 0, restarts = 0, unlocked = 0;
                for (int n = n_lowest; n <= n_highest; ++n) {
                    // whole-window search on this law, the same at every phase
                    const Codes shift{offset, 0, 0};
                    const double target = n * fit.reference_hz;
                    const std::vector<int> outcomes = full_window_search(fit, shift, target);
                    std::vector<double> errors;
                    for (int code : outcomes)
                        errors.push_back(search_error_pct(fit, shift, target, code));

                    for (int phase = 0; phase < size.phases; ++phase, ++index) {
                        ++planned;
                        PopulationRun run = population_run(fit, offset, run_seed(seed_index, file.corner, n, index), n,
                                                           phase, size.phases);
                        run.corner = file.corner;
                        run.scale = scale;
                        tally.add(run);
                        if (run.search_final >= 0)
                            search.add(run.search_final, outcomes, search_error_pct(fit, shift, target, run.search_final),
                                       errors, run.coarse_cycles);
                        worst = std::max(worst, run.lock_cycles);
                        unlocked += run.lock_cycles < 0 ? 1 : 0;
                        retries += run.retries;
                        restarts += run.restarts;
                    }
                }
                progress(format("%s %s law x%.4f coarse offset %.3f: worst lock %ld cycles, %d retries, %d restarts, "
                                "%d without lock",
                                name.c_str(), file.corner.c_str(), scale, offset, worst, retries, restarts, unlocked));
            }
        }
    }
    for (const PopulationRun& run : tally.missed)
        progress(format("MISS %s %s law x%.4f coarse offset %.3f N = %d phase %d: lock at cycle %ld, %d retries, %d "
                        "restarts",
                        name.c_str(), run.corner.c_str(), run.scale, run.offset, run.n, run.phase, run.lock_cycles,
                        run.retries, run.restarts));
    context.report.check(name, tally.runs == planned && planned > 0,
                         format("every run of the population done (%ld of %ld)", tally.runs, planned));
    context.report.check(name, tally.unlocked == 0,
                         format("every run locks before cal_fail (%ld without lock)", tally.unlocked));
    context.report.check(name, search.runs == tally.runs && search.outside == 0,
                         format("every search ends where the whole-window search can (%ld of %ld runs outside, "
                                "%ld searched)",
                                search.outside, tally.runs, search.runs));
    std::printf("population_runs = %ld\n", tally.runs);
    std::printf("population_retries = %ld\n", tally.retries);
    std::printf("population_restarts = %ld\n", tally.restarts);
    std::printf("population_worst_lock_cycles = %ld\n", tally.worst_lock);
    std::printf("population_misses = %ld\n", tally.misses);
    std::printf("population_unlocked = %ld\n", tally.unlocked);
    std::printf("population_middle_longest_cycles = %ld\n", tally.longest_middle);
    std::printf("population_search_outside = %ld\n", search.outside);
    std::printf("population_search_ambiguous = %ld\n", search.ambiguous);
    std::printf("population_search_error_worst_pct = %.3f\n", search.worst_error_pct);
    std::printf("population_full_window_error_worst_pct = %.3f\n", search.worst_full_window_error_pct);
    std::printf("population_coarse_longest_cycles = %ld\n", search.longest_cycles);
}

// Case 13: the target within one count of a trial code
// The law is shifted along the coarse bank so that a trial code, with middle
// and fine at 32, runs 0.4 of a count (0.6%) fast or slow of N·fref: code 32,
// the first bit's trial, code 30, the trial of bit 1, and code 31, the last
// bit's. No such count can decide early. The whole window keeps a trial
// that runs fast, and can go either way on one that runs slow, so the search
// must end on a code where the whole-window search can (at ff, where a coarse
// step is under 2%, that can be the code above the trial), and the run must
// lock at its first attempt within the lock limit.
constexpr double near_trial_counts = 0.4;

double trial_offset(const Fit& fit, int code, double frequency_hz)
{
    double low = -32, high = 64;
    for (int step = 0; step < 60; ++step) {
        const double mid = (low + high) / 2;
        if (law_hz(fit, Codes{double(code), 32, 32}, Codes{mid, 0, 0}, 0) > frequency_hz)
            low = mid;
        else
            high = mid;
    }
    return (low + high) / 2;
}

void coarse_near_trial(Context& context)
{
    const std::string name = "coarse_near_trial";
    const int trials[] = {32, 30, 31};
    const int phases = 4;
    for (const FitFile& file : context.fits) {
        for (int trial : trials) {
            for (int sign = -1; sign <= 1; sign += 2) {
                const double ratio = 1 + sign * near_trial_counts / window_counts;
                long worst = -1;
                int outside = 0, unlocked = 0, restarted = 0, index = 0;
                for (int n = n_lowest; n <= n_highest; ++n) {
                    const double target = n * file.fit.reference_hz;
                    const double offset = trial_offset(file.fit, trial, ratio * target);
                    const double placed = law_hz(file.fit, Codes{double(trial), 32, 32}, Codes{offset, 0, 0}, 0);
                    if (std::fabs(placed / target - ratio) > 1e-6)
                        throw std::runtime_error(format("%s N = %d: no coarse offset puts code %d at %.4f of N·fref",
                                                        file.corner.c_str(), n, trial, ratio));
                    const std::vector<int> outcomes = full_window_search(file.fit, Codes{offset, 0, 0}, target);
                    for (int phase = 0; phase < phases; ++phase, ++index) {
                        const PopulationRun run =
                            population_run(file.fit, offset,
                                           run_seed(context.case_index, file.corner, n, index + 100 * (trial + sign)),
                                           n, phase, phases);
                        if (std::find(outcomes.begin(), outcomes.end(), run.search_final) == outcomes.end()) {
                            ++outside;
                            progress(format("%s %s code %d at %.4f, N = %d phase %d: the search ends on %d",
                                            name.c_str(), file.corner.c_str(), trial, ratio, n, phase,
                                            run.search_final));
                        }
                        if (run.lock_cycles < 0 || run.lock_cycles > lock_limit_cycles)
                            ++unlocked;
                        restarted += run.restarts > 0 ? 1 : 0;
                        worst = std::max(worst, run.lock_cycles);
                    }
                }
                context.report.check(name, outside == 0 && unlocked == 0 && restarted == 0,
                                     format("%s code %d at %.4f of N·fref: the search ends where the whole-window "
                                            "search can, lock at the first attempt within %ld cycles, N = 10 to 14 at "
                                            "%d phases (%d ended elsewhere, %d without lock, %d restarted, worst %ld)",
                                            file.corner.c_str(), trial, ratio, lock_limit_cycles, phases, outside,
                                            unlocked, restarted, worst));
            }
        }
    }
}

const Case cases[] = {
    {"lock_from_reset", lock_from_reset},
    {"cal_fail", cal_fail},
    {"reference_loss", reference_loss},
    {"divider_write", divider_write},
    {"drift", drift},
    {"ff_freeze", ff_freeze},
    {"middle_drift_freeze", freeze_drift_case},
    {"fast_crossing", fast_crossing},
    {"gain_misread", gain_misread},
    {"refinement_jitter", refinement_jitter},
    {"law_offsets", law_offsets},
    {"population", population},
    {"coarse_near_trial", coarse_near_trial},
};

// Law of the synthetic tt fit, band 1.369 to 5.556 GHz
Fit synthetic_law()
{
    Fit law;
    law.reference_hz = 250e6;
    law.cu_coarse_ff = 2.168;
    law.cb1_ff = 52;
    law.c_mid_ff = 16.88;
    law.cu_middle_ff = 0.2831213216;
    law.cb2_ff = 24;
    law.c_fine_ff = 97.32;
    law.cu_fine_ff = 0.4869763503;
    law.dco_k_ps_per_ff = 3.87721;
    law.dco_d_ff = 25.1026;
    return law;
}

// Known answers of the judges
int self_test()
{
    int failed = 0;
    const auto expect = [&](const char* name, bool pass) {
        std::printf("%s %s\n", pass ? "PASS" : "FAIL", name);
        failed += pass ? 0 : 1;
    };
    const auto trace = [](long length, long lock_from, long lock_to) {
        std::vector<Sample> samples(length);
        for (long i = 0; i < length; ++i) {
            samples[i].slot = i;
            samples[i].status.state = state_track;
            samples[i].status.coarse = samples[i].status.middle = samples[i].status.fine = 32;
            samples[i].status.lock = i >= lock_from && i < lock_to;
        }
        return samples;
    };
    const auto locked = [](const Status& s) { return s.lock; };

    // lock rising at 500 and dropping at 650
    std::vector<Sample> samples = trace(1000, 500, 650);
    expect("judge_first_lock", first_lock(samples, 0) == 500 && first_lock(samples, 700) == -1);
    expect("judge_hold_dropped", first_breach(samples, 501, 200, locked) == 650);
    samples = trace(1000, 500, 1000);
    expect("judge_hold_kept", first_breach(samples, 501, 200, locked) == -1);
    expect("judge_hold_short_trace", first_breach(samples, 900, 200, locked) >= 0);

    // rails at both ends
    Status status;
    status.coarse = status.middle = status.fine = 32;
    bool rails = off_rails(status);
    status.fine = 0;
    rails = rails && !off_rails(status);
    status.fine = 63;
    rails = rails && !off_rails(status);
    status.fine = 1;
    status.middle = 62;
    expect("judge_rails", rails && off_rails(status));

    // words at the edges of the range
    expect("judge_tdc_range", in_range(0x0f) && !in_range(0x0e) && !in_range(0xff) && in_range(0x7f));

    // re-centring hits in both orders
    Fit fit;
    fit.tdc_flip_ps = {-2.46, 6.10, 14.35, 22.63, 30.90, 39.24, 47.60, 55.92};
    for (int order = 0; order < 2; ++order) {
        samples = trace(400, 0, 400);
        std::vector<Edge> edges;
        for (long i = 0; i < 400; ++i) {
            Edge edge;
            edge.cycle.reference_slot = i;
            edge.cycle.phase_error_ps = 30.9;
            edge.cycle.tdc_word = 0x0f;
            edges.push_back(edge);
        }
        const long first = order == 0 ? 100 : 250;
        const long second = order == 0 ? 250 : 100;
        for (long i = first; i < 400; ++i)
            samples[i].status.middle = 33;
        for (long i = second; i < 400; ++i)
            samples[i].status.middle += 1;
        edges[first + 10].cycle.phase_error_ps = 30.9 + 12;
        edges[second + 5].cycle.phase_error_ps = 30.9 - 20;
        edges[second + 5].cycle.tdc_word = 0x03;
        const std::vector<Recentring> events = recentrings(samples, edges, fit.tdc_flip_ps[4], 4000, 0);
        const long worst = worst_hit(events);
        expect(order == 0 ? "judge_worst_hit_second" : "judge_worst_hit_first",
               events.size() == 2 && worst >= 0 && events[worst].slot == second &&
                   std::fabs(events[worst].hit_ps - 20) < 1e-9 && events[worst].in_range);
    }
    {
        samples = trace(200, 0, 200);
        std::vector<Edge> edges(200);
        for (long i = 0; i < 200; ++i) {
            edges[i].cycle.reference_slot = i;
            edges[i].cycle.phase_error_ps = 30.9;
            edges[i].cycle.tdc_word = 0x0f;
        }
        for (long i = 50; i < 200; ++i)
            samples[i].status.middle = 31;
        edges[60].cycle.tdc_word = 0xff;
        edges[60].cycle.phase_error_ps = 60;
        edges[40].cycle.phase_error_ps = 30.9 - 7;
        edges[120].cycle.phase_error_ps = 4000 + 30.9 + 3;
        const std::vector<Recentring> events = recentrings(samples, edges, fit.tdc_flip_ps[4], 4000, 0);
        expect("judge_hit_out_of_range", events.size() == 1 && !events[0].in_range &&
                                             std::fabs(events[0].hit_ps - 29.1) < 1e-9 &&
                                             std::fabs(events[0].before_ps - 7) < 1e-9);
        expect("judge_phase_wrapped", std::fabs(wrapped_phase(edges[120].cycle, 4000) - 33.9) < 1e-9);
    }

    // feedback edges by reference cycle
    {
        std::vector<Edge> edges;
        for (long i = 0; i < 100; ++i) {
            Edge edge;
            edge.cycle.reference_slot = i + i / 12;
            edges.push_back(edge);
        }
        expect("judge_edges_per_cycle", edges_in(edges, 0, 11) == 12 && edges_in(edges, 0, 107) == 100);
    }

    // watchdog flags held from the fourth edge, not before
    {
        std::vector<Edge> edges(10);
        for (int i = 0; i < 10; ++i) {
            edges[i].cycle.fb_ps = 1000.0 * i;
            edges[i].status.lock = i < 5;
            edges[i].status.ref_lost = i >= 5;
        }
        expect("judge_watchdog_edge", flags_edge(edges, 1500) == 4 && flags_edge(edges, 0) == 5);
        edges[7].status.ref_lost = false;
        expect("judge_watchdog_relapse", flags_edge(edges, 1500) == 7);
    }

    // population tally in both orders, with a miss above the limit and a run without lock
    {
        const auto tallied = [](const std::vector<long>& locks) {
            PopulationTally tally;
            for (std::size_t i = 0; i < locks.size(); ++i) {
                PopulationRun run;
                run.lock_cycles = locks[i];
                run.retries = locks[i] > 900 ? 1 : 0;
                run.restarts = locks[i] > 1100 || locks[i] < 0 ? 2 : 0;
                run.middle_success = 100 + 10 * static_cast<long>(i);
                tally.add(run);
            }
            return tally;
        };
        const PopulationTally up = tallied({700, 950, 1200, -1});
        const PopulationTally down = tallied({-1, 1200, 950, 700});
        const auto known = [](const PopulationTally& tally) {
            return tally.runs == 4 && tally.worst_lock == 1200 && tally.misses == 2 && tally.unlocked == 1 &&
                   tally.retries == 2 && tally.restarts == 4 && tally.longest_middle == 130 &&
                   tally.missed.size() == 2;
        };
        expect("population_tally_rising", known(up));
        expect("population_tally_falling", known(down));
        const PopulationTally edge = tallied({1000, 999});
        expect("population_tally_limit", edge.misses == 0 && edge.worst_lock == 1000);
    }

    // law helpers at the synthetic tt point
    {
        const Fit law = synthetic_law();
        const Codes none{0, 0, 0};
        const double fastest = law_hz(law, Codes{0, 0, 0}, none, 0);
        const double fine = settled_fine(law, 17, 28, none, 0, 3e9);
        const double back = law_hz(law, Codes{17, 28, fine}, none, 0);
        const double offset = slow_offset(law, Codes{0, 0, 0}, 0.97 * 3.5e9);
        expect("law_band_end", std::fabs(fastest - 5.556e9) < 0.01e9);
        expect("law_settled_fine", fine > 0 && fine < 63 && std::fabs(back - 3e9) < 1e3);
        expect("law_slow_offset",
               std::fabs(law_hz(law, Codes{0, 0, 0}, Codes{offset, 0, 0}, 0) - 0.97 * 3.5e9) < 1e5);
        expect("law_steps_signs", fine_step_hz(law, 17, 28) > 0 && middle_step_hz(law, 17, 28) > 0 &&
                                      middle_step_hz(law, 17, 28) > 5 * fine_step_hz(law, 17, 28));
    }

    // whole-window search: a target 0.2% below code 17 (code 18 runs 2.4% slower), one on code 18's own rate
    {
        const Fit law = synthetic_law();
        const Codes none{0, 0, 0};
        const double f17 = law_hz(law, Codes{17, 32, 32}, none, 0);
        const double f18 = law_hz(law, Codes{18, 32, 32}, none, 0);
        const std::vector<int> between = full_window_search(law, none, 0.998 * f17);
        const std::vector<int> on_code = full_window_search(law, none, f18);
        const std::vector<int> faster = full_window_search(law, none, 1.2 * law_hz(law, Codes{0, 32, 32}, none, 0));
        expect("search_between_codes", between == std::vector<int>{17});
        expect("search_on_a_code", on_code == (std::vector<int>{17, 18}));
        expect("search_beyond_band", faster == std::vector<int>{0});
        expect("search_error_sign", search_error_pct(law, none, f18, 17) > 1 &&
                                        search_error_pct(law, none, f17, 18) < -1 &&
                                        std::fabs(search_error_pct(law, none, f17, 17)) < 1e-9);
    }

    // search tally in both orders: one run outside, one ambiguous, worst errors 3 and 4%
    {
        const auto tallied = [](bool reverse) {
            SearchTally tally;
            std::vector<int> order{0, 1, 2};
            if (reverse)
                std::reverse(order.begin(), order.end());
            for (int i : order) {
                if (i == 0)
                    tally.add(17, {17}, 1.0, {1.0}, 200);
                else if (i == 1)
                    tally.add(18, {17, 18}, -3.0, {1.5, -4.0}, 260);
                else
                    tally.add(20, {19}, 2.0, {-0.5}, 150);
            }
            return tally;
        };
        for (bool reverse : {false, true}) {
            const SearchTally tally = tallied(reverse);
            expect(reverse ? "search_tally_falling" : "search_tally_rising",
                   tally.runs == 3 && tally.outside == 1 && tally.ambiguous == 1 &&
                       std::fabs(tally.worst_error_pct - 3.0) < 1e-12 &&
                       std::fabs(tally.worst_full_window_error_pct - 4.0) < 1e-12 && tally.longest_cycles == 260);
        }
    }
    return failed == 0 ? 0 : 1;
}

const char* const usage_text = "usage: lasma_logic_bench [--fits DIR] [--case NAME] [--wide]\n"
                               "       lasma_logic_bench --list\n"
                               "       lasma_logic_bench --self-test\n";

}  // namespace

int main(int argc, char** argv)
{
    std::string directory = "tests/cases/model";
    std::string only;
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (option == "--self-test" && argc == 2)
            return self_test();
        if (option == "--list" && argc == 2) {
            for (const Case& entry : cases)
                std::printf("%s\n", entry.name);
            return 0;
        }
        if (option == "--wide") {
            population_size = population_wide;
            continue;
        }
        if ((option == "--fits" || option == "--case") && i + 1 < argc) {
            (option == "--fits" ? directory : only) = argv[++i];
            continue;
        }
        std::fprintf(stderr, "lasma_logic_bench: bad option '%s'\n%s", option.c_str(), usage_text);
        return 1;
    }
    bool known = only.empty();
    for (const Case& entry : cases)
        known = known || only == entry.name;
    if (!known) {
        std::fprintf(stderr, "lasma_logic_bench: unknown case '%s'\n", only.c_str());
        return 1;
    }

    // read every fit in the folder
    std::vector<FitFile> fits;
    try {
        std::vector<std::filesystem::path> paths;
        for (const auto& entry : std::filesystem::directory_iterator(directory)) {
            const std::string file = entry.path().filename().string();
            if (entry.is_regular_file() && file.rfind("fit_", 0) == 0 && entry.path().extension() == ".txt")
                paths.push_back(entry.path());
        }
        std::sort(paths.begin(), paths.end());
        for (const auto& path : paths) {
            const std::string stem = path.stem().string();
            fits.push_back({stem.substr(4), path.string(), read_fit(path.string())});
            progress("fit " + fits.back().corner + " from " + path.string());
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lasma_logic_bench: %s\n", error.what());
        return 1;
    }
    if (fits.empty()) {
        std::fprintf(stderr, "lasma_logic_bench: no fit_*.txt in %s\n", directory.c_str());
        return 1;
    }

    // run the cases
    // A case that stops on an error counts as a failed check and the bench
    // goes on, so every other case still reports.
    Report report;
    int broken = 0;
    const std::clock_t begin = std::clock();
    for (std::size_t index = 0; index < sizeof cases / sizeof cases[0]; ++index) {
        const Case& entry = cases[index];
        if (!only.empty() && only != entry.name)
            continue;
        progress(std::string("case ") + entry.name);
        const std::clock_t start = std::clock();
        Context context{report, fits, int(index) + 1};
        try {
            entry.run(context);
        } catch (const std::exception& error) {
            ++broken;
            report.check(entry.name, false, std::string("ran to its end (") + error.what() + ")");
        }
        progress(format("case %s took %.1f s of CPU", entry.name, double(std::clock() - start) / CLOCKS_PER_SEC));
    }
    progress(format("%d checks, %d failures, %.1f s of CPU", report.checks, report.failures,
                    double(std::clock() - begin) / CLOCKS_PER_SEC));
    std::printf("failures = %d\n", report.failures);
    std::printf("checks = %d\n", report.checks);
    return broken == 0 ? 0 : 1;
}
