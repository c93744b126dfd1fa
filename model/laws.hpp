// Block laws of the loop
#pragma once

#include "fit.hpp"

#include <cstdint>
#include <functional>

namespace lasma {

// Bank codes, real so that a law can be shifted by part of a code
struct Codes {
    double coarse = 32;
    double middle = 32;
    double fine = 32;
};

// DCO
double series_ff(double a, double b);
double fine_node_ff(const Fit& fit, const Codes& codes);
double middle_node_ff(const Fit& fit, const Codes& codes);
double ring_capacitance_ff(const Fit& fit, const Codes& codes);
double dco_period_ps(const Fit& fit, const Codes& codes);

// DCO noise
double white_fm_period_sigma_ps(const Fit& fit, double period_ps);
double flicker_fm_pole_variance(const Fit& fit, double poles_per_decade);

// Divider, retiming and code path
int divider_count(int div_s);
double feedback_delay_ps(const Fit& fit);
double code_delay_ps(const Fit& fit);

// TDC
using StartLevel = std::function<bool(double time_ps)>;
std::uint8_t tdc_word(const Fit& fit, double stop_ps, const StartLevel& start_high);
std::uint8_t tdc_word_for_phase(const Fit& fit, double stop_after_start_ps);
int tdc_error(std::uint8_t word);

}  // namespace lasma
