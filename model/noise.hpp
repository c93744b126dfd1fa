// Seeded noise processes
#pragma once

#include "fit.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace lasma {

enum class Source { dco_white, dco_flicker, refrx, tdc, retime };
constexpr int source_count = 5;
const char* source_name(Source source);
bool source_from_name(const std::string& name, Source& source);

// Sources switched on, every one by default
struct NoiseSources {
    bool on[source_count] = {true, true, true, true, true};

    static NoiseSources none();
    static NoiseSources only(Source source);
    bool operator[](Source source) const { return on[static_cast<int>(source)]; }
    bool any() const;
};

// Uniform 64-bit numbers, xoshiro256**
class Uniform {
public:
    explicit Uniform(std::uint64_t seed);
    std::uint64_t next();

private:
    std::uint64_t state_[4];
};

// Unit normal numbers, polar method, one stream a seed
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed);
    double next();

private:
    Uniform uniform_;
    double spare_ = 0;
    bool has_spare_ = false;
};

std::uint64_t stream_seed(std::uint64_t seed, Source source);

// Flicker FM as first-order processes, two a decade from 1 kHz to 1 GHz
// Each pole is updated every so many DCO cycles, about an eighth of its time
// constant at the nominal period, so the slow ones cost almost nothing a
// cycle. Counting cycles rather than time keeps two runs with one seed on the
// same random numbers even when their edges differ slightly.
class FlickerFm {
public:
    FlickerFm(double pole_variance, double nominal_period_ps, std::uint64_t seed);
    double fractional_frequency(double time_ps);

    static constexpr double lowest_pole_hz = 1e3;
    static constexpr double highest_pole_hz = 1e9;
    static constexpr double poles_per_decade = 2;

private:
    struct Pole {
        double tau_ps;
        long every;
        long count;
        double updated_ps;
        double value;
        double elapsed_ps;
        double decay;
        double spread;
    };
    std::vector<Pole> poles_;
    double sigma_;
    double sum_ = 0;
    Gaussian gaussian_;
};

// DCO period noise over one cycle
class DcoNoise {
public:
    DcoNoise(const Fit& fit, const NoiseSources& sources, std::uint64_t seed);
    double period_offset_ps(double period_ps, double time_ps);

private:
    double white_kappa2_ps_;
    bool white_;
    bool flicker_;
    Gaussian white_gaussian_;
    FlickerFm flicker_fm_;
};

// White edge jitter of one block
class EdgeJitter {
public:
    EdgeJitter(double sigma_ps, bool on, std::uint64_t seed);
    double next_ps();

private:
    double sigma_ps_;
    Gaussian gaussian_;
};

}  // namespace lasma
