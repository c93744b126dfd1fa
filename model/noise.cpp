// Seeded noise processes
#include "noise.hpp"

#include "laws.hpp"

#include <algorithm>
#include <cmath>

namespace lasma {

namespace {

constexpr double pi = 3.14159265358979323846;

const char* const source_names[source_count] = {"dco_white", "dco_flicker", "refrx", "tdc", "retime"};

// Mix a seed into a well spread one
std::uint64_t split_mix(std::uint64_t value)
{
    value += 0x9e3779b97f4a7c15ull;
    value = (value ^ (value >> 30)) * 0xbf58476d1ce4e5b9ull;
    value = (value ^ (value >> 27)) * 0x94d049bb133111ebull;
    return value ^ (value >> 31);
}

}  // namespace

const char* source_name(Source source)
{
    return source_names[static_cast<int>(source)];
}

bool source_from_name(const std::string& name, Source& source)
{
    for (int i = 0; i < source_count; ++i)
        if (name == source_names[i]) {
            source = static_cast<Source>(i);
            return true;
        }
    return false;
}

NoiseSources NoiseSources::none()
{
    NoiseSources sources;
    for (bool& on : sources.on)
        on = false;
    return sources;
}

NoiseSources NoiseSources::only(Source source)
{
    NoiseSources sources = none();
    sources.on[static_cast<int>(source)] = true;
    return sources;
}

bool NoiseSources::any() const
{
    for (bool source : on)
        if (source)
            return true;
    return false;
}

Uniform::Uniform(std::uint64_t seed)
{
    for (std::uint64_t& word : state_) {
        seed = split_mix(seed);
        word = seed;
    }
}

std::uint64_t Uniform::next()
{
    const auto rotate = [](std::uint64_t value, int bits) { return (value << bits) | (value >> (64 - bits)); };
    const std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
    const std::uint64_t shifted = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= shifted;
    state_[3] = rotate(state_[3], 45);
    return result;
}

Gaussian::Gaussian(std::uint64_t seed) : uniform_(seed) {}

double Gaussian::next()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    const double scale = 1.0 / 9007199254740992.0;
    double u, v, s;
    do {
        u = 2.0 * static_cast<double>(uniform_.next() >> 11) * scale - 1.0;
        v = 2.0 * static_cast<double>(uniform_.next() >> 11) * scale - 1.0;
        s = u * u + v * v;
    } while (s >= 1.0 || s == 0.0);
    const double factor = std::sqrt(-2.0 * std::log(s) / s);
    spare_ = v * factor;
    has_spare_ = true;
    return u * factor;
}

// Give each source its own stream
// A source switched off then leaves every other source's numbers unchanged.
std::uint64_t stream_seed(std::uint64_t seed, Source source)
{
    return split_mix(split_mix(seed) + static_cast<std::uint64_t>(source) + 1);
}

FlickerFm::FlickerFm(double pole_variance, double nominal_period_ps, std::uint64_t seed)
    : sigma_(std::sqrt(pole_variance)), gaussian_(seed)
{
    if (!(pole_variance > 0))
        return;

    // place the poles and draw their start values
    const int count = static_cast<int>(std::lround(std::log10(highest_pole_hz / lowest_pole_hz) * poles_per_decade)) + 1;
    for (int i = 0; i < count; ++i) {
        const double pole_hz = lowest_pole_hz * std::pow(10.0, i / poles_per_decade);
        Pole pole;
        pole.tau_ps = 1e12 / (2 * pi * pole_hz);
        pole.every = std::max(1L, static_cast<long>(pole.tau_ps / 8 / nominal_period_ps));
        pole.count = 0;
        pole.updated_ps = 0;
        pole.value = sigma_ * gaussian_.next();
        pole.elapsed_ps = -1;
        pole.decay = 0;
        pole.spread = 0;
        sum_ += pole.value;
        poles_.push_back(pole);
    }
}

double FlickerFm::fractional_frequency(double time_ps)
{
    // Exact first-order update over the time since the last one
    // The decay is kept while the interval moves by under 0.1% of the time
    // constant, which spares an exp a cycle for the fast poles.
    for (Pole& pole : poles_) {
        if (++pole.count < pole.every)
            continue;
        pole.count = 0;
        const double elapsed = time_ps - pole.updated_ps;
        if (std::fabs(elapsed - pole.elapsed_ps) > 1e-3 * pole.tau_ps) {
            pole.elapsed_ps = elapsed;
            pole.decay = std::exp(-elapsed / pole.tau_ps);
            pole.spread = sigma_ * std::sqrt(1 - pole.decay * pole.decay);
        }
        const double next = pole.decay * pole.value + pole.spread * gaussian_.next();
        sum_ += next - pole.value;
        pole.value = next;
        pole.updated_ps = time_ps;
    }
    return sum_;
}

DcoNoise::DcoNoise(const Fit& fit, const NoiseSources& sources, std::uint64_t seed)
    : white_kappa2_ps_(sources[Source::dco_white] ? std::pow(white_fm_period_sigma_ps(fit, 1.0), 2) : 0),
      white_(sources[Source::dco_white]),
      flicker_(sources[Source::dco_flicker] && fit.dco_flicker_corner_hz > 0),
      white_gaussian_(stream_seed(seed, Source::dco_white)),
      flicker_fm_(flicker_ ? flicker_fm_pole_variance(fit, FlickerFm::poles_per_decade) : 0, 1e12 / fit.dco_noise_hz,
                  stream_seed(seed, Source::dco_flicker))
{
}

double DcoNoise::period_offset_ps(double period_ps, double time_ps)
{
    double offset = 0;
    if (white_)
        offset += std::sqrt(white_kappa2_ps_ * period_ps) * white_gaussian_.next();
    if (flicker_)
        offset += period_ps * flicker_fm_.fractional_frequency(time_ps);
    return offset;
}

EdgeJitter::EdgeJitter(double sigma_ps, bool on, std::uint64_t seed)
    : sigma_ps_(on ? sigma_ps : 0), gaussian_(seed)
{
}

double EdgeJitter::next_ps()
{
    return sigma_ps_ > 0 ? sigma_ps_ * gaussian_.next() : 0;
}

}  // namespace lasma
