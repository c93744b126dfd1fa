// DCO edge generator
#pragma once

#include "fit.hpp"
#include "laws.hpp"
#include "noise.hpp"

namespace lasma {

class Dco {
public:
    Dco(const Fit& fit, const NoiseSources& sources, std::uint64_t seed);

    void start(double first_edge_ps, const Codes& codes);
    void start_after(double edge_ps, const Codes& codes);
    bool running() const { return running_; }
    double next_edge_ps() const { return next_edge_ps_; }
    double take_edge();
    void change_codes(double time_ps, const Codes& codes);

    void set_drift_hz(double drift_hz);
    void set_code_offset(const Codes& offset);
    double period_ps(const Codes& codes) const;
    double frequency_hz() const { return 1e12 / period_ps(codes_); }
    const Codes& codes() const { return codes_; }

private:
    void begin_cycle(double time_ps);

    const Fit& fit_;
    DcoNoise noise_;
    Codes codes_;
    Codes offset_{0, 0, 0};
    double drift_hz_ = 0;
    bool running_ = false;
    double last_edge_ps_ = 0;
    double next_edge_ps_ = 0;
    double cycle_noise_ps_ = 0;
    double law_ps_ = 0;
};

}  // namespace lasma
