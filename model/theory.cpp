// Discrete-time loop in closed form
#include "theory.hpp"

#include <cmath>

namespace lasma {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

std::complex<double> closed_loop(const LinearLoop& loop, double frequency_hz)
{
    const std::complex<double> z = std::polar(1.0, 2 * pi * frequency_hz / loop.reference_hz);
    const std::complex<double> plant = loop.plant_gain / (z - 1.0);
    const std::complex<double> filter = (loop.kp + loop.ki / (1.0 - 1.0 / z)) / z;
    const std::complex<double> open = plant * filter;
    return open / (1.0 + open);
}

// Sweep to the -3 dB point
Response linear_response(const LinearLoop& loop)
{
    Response response{0, 0};
    const int points = 200000;
    const double top = loop.reference_hz / 2;
    for (int i = 1; i <= points; ++i) {
        const double frequency = top * i / points;
        const double gain_db = 20 * std::log10(std::abs(closed_loop(loop, frequency)));
        response.peaking_db = std::max(response.peaking_db, gain_db);
        if (gain_db < -3) {
            response.bandwidth_hz = frequency;
            return response;
        }
    }
    throw MeasureError("linear loop never falls below -3 dB");
}

// Time-deviation density of white FM, one-sided
// L(f) = L(1 MHz) (1 MHz / f)^2, and S_x = 2 L / (2 pi f0)^2.
double white_fm_loop_jitter_ps(const LinearLoop& loop, double white_dbc_hz_at_1mhz, double carrier_hz,
                               double low_hz, double high_hz)
{
    const double level = std::pow(10.0, white_dbc_hz_at_1mhz / 10);
    const int points = 20000;
    const double step = std::log(high_hz / low_hz) / points;
    double variance = 0;
    for (int i = 0; i < points; ++i) {
        const double frequency = low_hz * std::exp((i + 0.5) * step);
        const double single_sideband = level * 1e12 / (frequency * frequency);
        const double time_density = 2 * single_sideband / std::pow(2 * pi * carrier_hz, 2);
        const double high_pass = std::norm(1.0 - closed_loop(loop, frequency));
        variance += time_density * high_pass * frequency * step;
    }
    return std::sqrt(variance) * 1e12;
}

double white_fm_open_jitter_ps(double white_dbc_hz_at_1mhz, double carrier_hz, double low_hz, double high_hz)
{
    const double level = std::pow(10.0, white_dbc_hz_at_1mhz / 10);
    const double variance = 2 * level * 1e12 / std::pow(2 * pi * carrier_hz, 2) * (1 / low_hz - 1 / high_hz);
    return std::sqrt(variance) * 1e12;
}

}  // namespace lasma
