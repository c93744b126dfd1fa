// DCO edge generator
#include "dco.hpp"

#include <cmath>
#include <sstream>

namespace lasma {

Dco::Dco(const Fit& fit, const NoiseSources& sources, std::uint64_t seed) : fit_(fit), noise_(fit, sources, seed) {}

// Period at a code set, with the law's drift and offset
double Dco::period_ps(const Codes& codes) const
{
    const Codes shifted{codes.coarse + offset_.coarse, codes.middle + offset_.middle, codes.fine + offset_.fine};
    const double law_ps = dco_period_ps(fit_, shifted);
    const double period = 1e12 / (1e12 / law_ps + drift_hz_);
    if (!(law_ps > 0) || !(period > 0) || !std::isfinite(period)) {
        std::ostringstream text;
        text << "DCO law gives no positive period at codes " << shifted.coarse << " " << shifted.middle << " "
             << shifted.fine << " with a drift of " << drift_hz_ << " Hz";
        throw InputError(text.str());
    }
    return period;
}

void Dco::start(double first_edge_ps, const Codes& codes)
{
    codes_ = codes;
    law_ps_ = period_ps(codes_);
    running_ = true;
    last_edge_ps_ = first_edge_ps;
    next_edge_ps_ = first_edge_ps;
}

// Start as if an edge had just passed
void Dco::start_after(double edge_ps, const Codes& codes)
{
    codes_ = codes;
    law_ps_ = period_ps(codes_);
    running_ = true;
    begin_cycle(edge_ps);
}

void Dco::begin_cycle(double time_ps)
{
    last_edge_ps_ = time_ps;
    cycle_noise_ps_ = noise_.period_offset_ps(law_ps_, time_ps);
    next_edge_ps_ = time_ps + law_ps_ + cycle_noise_ps_;
}

double Dco::take_edge()
{
    const double edge = next_edge_ps_;
    begin_cycle(edge);
    return edge;
}

// Change codes part way through a cycle
// The ring's delay changes where the switches act, so the rest of the cycle
// runs at the new period.
void Dco::change_codes(double time_ps, const Codes& codes)
{
    if (running_ && time_ps > last_edge_ps_ && time_ps < next_edge_ps_) {
        const double done = (time_ps - last_edge_ps_) / (next_edge_ps_ - last_edge_ps_);
        codes_ = codes;
        law_ps_ = period_ps(codes_);
        next_edge_ps_ = time_ps + (1 - done) * (law_ps_ + cycle_noise_ps_);
        return;
    }
    codes_ = codes;
    law_ps_ = period_ps(codes_);
}

// Change the law from the next cycle on
void Dco::set_drift_hz(double drift_hz)
{
    drift_hz_ = drift_hz;
    law_ps_ = period_ps(codes_);
}

void Dco::set_code_offset(const Codes& offset)
{
    offset_ = offset;
    law_ps_ = period_ps(codes_);
}

}  // namespace lasma
