// Model fit and preset files
#pragma once

#include <array>
#include <stdexcept>
#include <string>

namespace lasma {

class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int tdc_flops = 8;

struct Fit {
    // corner, informational
    double corner_temp_c = 0;
    double vdd_v = 0;
    double vdda_v = 0;
    double cscale = 0;

    // reference and receiver
    double reference_hz = 0;
    double ref_high_ps = 0;
    double refrx_delay_ps = 0;

    // banks (fF)
    double cu_coarse_ff = 0;
    double cb1_ff = 0;
    double c_mid_ff = 0;
    double cu_middle_ff = 0;
    double cb2_ff = 0;
    double c_fine_ff = 0;
    double cu_fine_ff = 0;

    // DCO law
    double dco_k_ps_per_ff = 0;
    double dco_d_ff = 0;
    double dco_fit_points = 0;
    double dco_residual_pct = 0;

    // TDC and delays
    std::array<double, tdc_flops> tdc_flip_ps{};
    double fb_delay_ps = 0;
    double code_delay_ps = 0;

    // noise
    double dco_noise_hz = 0;
    double dco_white_dbc_hz = 0;
    double dco_flicker_corner_hz = 0;
    double refrx_jitter_ps = 0;
    double tdc_jitter_ps = 0;
    double retime_jitter_ps = 0;

    double reference_period_ps() const { return 1e12 / reference_hz; }
};

struct Preset {
    int coarse = 0;
    int middle = 0;
    int fine = 0;
    int fraction = 0;
    int n = 0;
    double kp = 0;
    double ki = 0;
    double kp_small = 0;
    double ki_small = 0;
    double fb_start_ps = 0;
    bool dither = false;
};

Fit parse_fit(const std::string& text, const std::string& source);
Fit read_fit(const std::string& path);

// A fit for noiseless runs (the step response), which may leave out all six noise keys together
// The loop bench fits its comparison without the ring's kicks and noise runs. Its noise fields then stay zero, and a
// fit that gives some noise keys but not all is refused as garbled.
Fit parse_noiseless_fit(const std::string& text, const std::string& source);
Fit read_noiseless_fit(const std::string& path);

// The DCO law alone, as benches/lib/dco_law.sh writes it, for the coarse search
// The reference is the specification's 250 MHz; the TDC, delays and noise take stated neutral values, since the
// search counts feedback edges over whole reference cycles and none of them moves a count.
constexpr double law_reference_hz = 250e6;
Fit parse_law(const std::string& text, const std::string& source);
Fit read_law(const std::string& path);
Preset parse_preset(const std::string& text, const std::string& source);
Preset read_preset(const std::string& path);

}  // namespace lasma
