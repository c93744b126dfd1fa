// Discrete-time loop in closed form
#pragma once

#include "measure.hpp"

#include <complex>

namespace lasma {

// Linear loop with the logic's latency: the word sampled at reference edge
// k sets the code at edge k+1, which moves the phase seen at edge k+2.
struct LinearLoop {
    double plant_gain = 0;  // error units of phase per fine code per reference cycle
    double kp = 0;          // fine codes per error unit
    double ki = 0;          // fine codes per error unit per cycle
    double reference_hz = 0;
};

std::complex<double> closed_loop(const LinearLoop& loop, double frequency_hz);
Response linear_response(const LinearLoop& loop);

// Integrated jitter of white FM through the loop's high-pass, 1 - H
double white_fm_loop_jitter_ps(const LinearLoop& loop, double white_dbc_hz_at_1mhz, double carrier_hz,
                               double low_hz, double high_hz);

// Integrated jitter of free-running white FM
double white_fm_open_jitter_ps(double white_dbc_hz_at_1mhz, double carrier_hz, double low_hz, double high_hz);

}  // namespace lasma
