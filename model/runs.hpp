// Model runs behind each figure
#pragma once

#include "fit.hpp"
#include "lasma_loop.hpp"
#include "measure.hpp"

#include <complex>
#include <functional>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace lasma {

class RunError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A run that needed lock and did not get it, so its figure can't be measured
class NotLocked : public RunError {
public:
    using RunError::RunError;
};

constexpr int n_lowest = 10;
constexpr int n_highest = 14;

// Codes and integrator fraction nearest a frequency, by the DCO law
struct ManualCodes {
    int coarse = 32;
    int middle = 32;
    int fine = 32;
    int fraction = 0;
};
ManualCodes codes_for(const Fit& fit, double frequency_hz);

// Start in TRACK from a preset, the DCO held until then
// The DCO starts so that its first feedback edge comes fb_start_ps after
// the ref_clk edge on which the logic enters TRACK.
void start_manual(Loop& loop, const Fit& fit, const Preset& preset, bool dither);
std::uint16_t gain_register(double gain);

// Calibrate from reset at one N
// Times from the clk_ref edge that writes N to the edge that raises lock.
// A run that has not locked within the limit, or whose logic gave up with
// cal_fail (it then waits in RESET for a restart), is not locked.
struct LockRun {
    bool locked = false;
    double time_ps = 0;
    long cycles = 0;
    long state_cycles[state_count] = {};
    int attempts = 0;
};
// observe, if given, sees every cycle counted, with its time from the write of N, the state it is counted under and
// the logic's status after it
using CycleObserver = std::function<void(long cycle, double time_ps, int state, const Status& status)>;
LockRun run_to_lock(Loop& loop, int n, long limit_cycles, const CycleObserver& observe = nullptr);

// Seed lists such as "1-64" or "3,7,10-12"
constexpr std::size_t most_lock_seeds = 1024;
std::vector<std::uint64_t> parse_seed_list(const std::string& text);

struct LockRecord {
    std::uint64_t seed = 0;
    int n = 0;
    int phase = 0;
    LockRun run;
    double fastest_hz = 0;
};

struct LockFigures {
    double worst_us = 0;
    std::uint64_t worst_seed = 0;
    int worst_n = 0;
    int worst_phase = 0;
    LockRun worst_run;
    std::vector<double> worst_by_n_us;
    std::vector<double> worst_by_seed_us;
    double seed_best_us = 0;
    double seed_median_us = 0;
    double seed_percentile_90_us = 0;
    // Seeds by their worst lock in bins of lock_bin_ns, the first bin starting at histogram_start_ns
    long histogram_start_ns = 0;
    std::vector<int> seed_histogram;
    int seeds_over_late = 0;
    long longest_state_cycles[state_count] = {};
    int runs = 0;
    int missed = 0;
    double fastest_hz = 0;
};

// Worst and spread over the runs, each seed's worst taken over its N and phases
// A lock later than lock_late_us leaves less than a fifth of the 4 us bound.
constexpr double lock_late_us = 3.2;
constexpr long lock_bin_ns = 100;
LockFigures summarise_lock(const std::vector<LockRecord>& records, double reference_period_ps);
LockFigures lock_figures(const Fit& fit, const std::vector<std::uint64_t>& seeds);
LoopOptions lock_options(const Fit& fit, std::uint64_t seed, int n, int phase);

// One lock run of the lock figures, cycle by cycle: the state that each cycle is counted under, and the codes and
// their law frequency at its end
struct TraceSample {
    long cycle = 0;
    double time_ps = 0;
    int state = 0;
    Status status;
    double frequency_hz = 0;
};
struct LockTrace {
    LockRun run;
    std::vector<TraceSample> samples;
};
LockTrace lock_trace(const Fit& fit, int n, std::uint64_t seed, int phase);

// Reference-to-output transfer at one frequency, by correlation
// The modulated loop and a plain twin with the same seed and history draw
// the same noise, so the difference of their DCO phases holds the response
// to the modulation with the common noise taken out.
std::complex<double> measure_transfer(Loop& modulated, Loop& plain, double cycles_per_sample, double amplitude_ps,
                                      long settle_cycles, long window_cycles);

struct BandwidthFigures {
    int n = 0;
    double bandwidth_hz = 0;
    double peaking_db = 0;
    double small_gain = 0;
    double sigma_ps = 0;
    double amplitude_ps = 0;
    std::vector<double> frequencies_hz;
    std::vector<double> magnitudes;
    std::vector<double> small_gains;
};
using Amplitude = std::function<double(double frequency_hz)>;
BandwidthFigures sweep_transfer(Loop& modulated, Loop& plain, double reference_hz, const Amplitude& amplitude_ps,
                                long window_cycles);
BandwidthFigures bandwidth_figures(const Fit& fit, int n, std::uint64_t seed);

struct JitterFigures {
    int n = 0;
    double total_ps = 0;
    double source_ps[source_count] = {};
};
std::vector<double> locked_edges(const Fit& fit, int n, std::uint64_t seed, const NoiseSources& sources);
double locked_jitter_ps(const Fit& fit, int n, std::uint64_t seed, const NoiseSources& sources);

// Mean density of the output's time deviation in each band, all sources first, then each source alone
struct SpectrumBand {
    double low_hz = 0;
    double high_hz = 0;
    std::vector<double> density_ps2_hz;
};
struct JitterSpectrum {
    int n = 0;
    double rate_hz = 0;
    std::vector<SpectrumBand> bands;
};
JitterSpectrum jitter_spectrum(const Fit& fit, int n, std::uint64_t seed);
JitterFigures jitter_figures(const Fit& fit, int n, std::uint64_t seed);

struct RingNoise {
    double frequency_hz = 0;
    double dbc_hz = 0;
};
RingNoise ring_phase_noise(const Fit& fit, std::uint64_t seed, const NoiseSources& sources);
std::vector<double> free_running_edges(const Fit& fit, const Codes& codes, std::uint64_t seed,
                                       const NoiseSources& sources, std::size_t count);

struct StepSample {
    long cycle = 0;
    double phase_error_ps = 0;
};
std::vector<StepSample> step_response(const Fit& fit, const Preset& preset, double step_ps, long cycles);

struct SearchFigures {
    std::vector<int> coarse_visited;
    double fastest_hz = 0;
    int final_coarse = 0;
};
SearchFigures search_figures(const Fit& fit, int n);

}  // namespace lasma
