// Block laws of the loop
#include "laws.hpp"

#include <cmath>

namespace lasma {

double series_ff(double a, double b)
{
    return a + b > 0 ? a * b / (a + b) : 0;
}

double fine_node_ff(const Fit& fit, const Codes& codes)
{
    return fit.c_fine_ff + codes.fine * fit.cu_fine_ff;
}

double middle_node_ff(const Fit& fit, const Codes& codes)
{
    return fit.c_mid_ff + codes.middle * fit.cu_middle_ff + series_ff(fit.cb2_ff, fine_node_ff(fit, codes));
}

double ring_capacitance_ff(const Fit& fit, const Codes& codes)
{
    return codes.coarse * fit.cu_coarse_ff + series_ff(fit.cb1_ff, middle_node_ff(fit, codes));
}

double dco_period_ps(const Fit& fit, const Codes& codes)
{
    return fit.dco_k_ps_per_ff * (fit.dco_d_ff + ring_capacitance_ff(fit, codes));
}

// White FM period jitter
// L(1 MHz) = f0^3 sigma^2 / (1 MHz)^2 at the fit's frequency f0, and the
// variance a cycle scales with the period (constant kappa^2 = sigma^2 / T).
double white_fm_period_sigma_ps(const Fit& fit, double period_ps)
{
    const double offset_hz = 1e6;
    const double level = std::pow(10.0, fit.dco_white_dbc_hz / 10.0);
    const double f0 = fit.dco_noise_hz;
    const double sigma0_s2 = level * offset_hz * offset_hz / (f0 * f0 * f0);
    const double kappa2_s = sigma0_s2 * f0;
    return std::sqrt(kappa2_s * period_ps * 1e-12) * 1e12;
}

// Flicker FM pole variance
// Equal first-order processes spaced evenly in log frequency sum to a
// two-sided S_y(f) = rho beta / (2 f), rho poles per unit of ln f. Setting
// that to kappa^2 fc / f puts the 1/f^3 line through the white one at fc.
double flicker_fm_pole_variance(const Fit& fit, double poles_per_decade)
{
    const double offset_hz = 1e6;
    const double level = std::pow(10.0, fit.dco_white_dbc_hz / 10.0);
    const double f0 = fit.dco_noise_hz;
    const double kappa2_s = level * offset_hz * offset_hz / (f0 * f0);
    const double rho = poles_per_decade / std::log(10.0);
    return 2.0 * kappa2_s * fit.dco_flicker_corner_hz / rho;
}

int divider_count(int div_s)
{
    return 8 + div_s;
}

double feedback_delay_ps(const Fit& fit)
{
    return fit.fb_delay_ps;
}

double code_delay_ps(const Fit& fit)
{
    return fit.code_delay_ps;
}

// TDC word
// Flop i holds the level that the start pin had flip_i before the stop edge,
// so the reference's falling edge runs down the line as well as its rise.
std::uint8_t tdc_word(const Fit& fit, double stop_ps, const StartLevel& start_high)
{
    std::uint8_t word = 0;
    for (int i = 0; i < tdc_flops; ++i)
        if (start_high(stop_ps - fit.tdc_flip_ps[i]))
            word |= static_cast<std::uint8_t>(1u << i);
    return word;
}

std::uint8_t tdc_word_for_phase(const Fit& fit, double stop_after_start_ps)
{
    const double period = fit.reference_period_ps();
    const StartLevel periodic = [&](double time_ps) {
        const double into_cycle = time_ps - period * std::floor(time_ps / period);
        return into_cycle < fit.ref_high_ps;
    };
    return tdc_word(fit, stop_after_start_ps, periodic);
}

// Decoded error, as the logic reads it
int tdc_error(std::uint8_t word)
{
    const bool q0 = word & 1u;
    const bool q7 = word & 0x80u;
    if (!q0)
        return -9;
    if (q7)
        return 9;
    int ones = 0;
    for (int i = 0; i < tdc_flops; ++i)
        ones += (word >> i) & 1;
    return 2 * ones - 9;
}

}  // namespace lasma
