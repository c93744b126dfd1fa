// Model runs behind each figure
#pragma once

#include "fit.hpp"
#include "lasma_loop.hpp"
#include "measure.hpp"

#include <complex>
#include <functional>
#include <cstdint>
#include <stdexcept>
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
// Returns the time from the clk_ref edge that writes N to the edge that
// raises lock, or a negative number if lock never came within the limit or
// the logic gave up with cal_fail (it then waits in RESET for a restart).
double run_to_lock(Loop& loop, int n, long limit_cycles);

struct LockFigures {
    double worst_us = 0;
    int worst_n = 0;
    int worst_phase = 0;
    std::vector<double> worst_by_n_us;
    int missed = 0;
    double fastest_hz = 0;
};
LockFigures lock_figures(const Fit& fit, std::uint64_t seed);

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
double locked_jitter_ps(const Fit& fit, int n, std::uint64_t seed, const NoiseSources& sources);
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
