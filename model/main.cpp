// lasma_model command line
#include "fit.hpp"
#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <limits>
#include <map>
#include <string>
#include <vector>

using namespace lasma;

namespace {

const char* const usage_text =
    "usage: lasma_model check --fit FIT\n"
    "       lasma_model lock --fit FIT --seed S\n"
    "       lasma_model bandwidth --fit FIT --seed S\n"
    "       lasma_model jitter --fit FIT --seed S\n"
    "       lasma_model figures --fit FIT --seed S\n"
    "       lasma_model step --fit FIT --preset PRESET --step-ps X --cycles K\n"
    "       lasma_model search --fit FIT --n N\n"
    "       lasma_model search --law LAW --n N\n";

class UsageError : public InputError {
public:
    using InputError::InputError;
};

constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

// The larger of two figures, where a figure that could not be measured (nan) is the worst
double worse(double a, double b)
{
    return std::isnan(a) || std::isnan(b) ? not_a_number : std::max(a, b);
}

void figure(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

// Options as "--name value" pairs
std::map<std::string, std::string> read_options(int argc, char** argv)
{
    std::map<std::string, std::string> options;
    for (int i = 2; i < argc; i += 2) {
        const std::string name = argv[i];
        if (name.rfind("--", 0) != 0 || i + 1 >= argc)
            throw UsageError("expected '--option value', got '" + name + "'");
        if (options.count(name.substr(2)))
            throw UsageError("option " + name + " given twice");
        options[name.substr(2)] = argv[i + 1];
    }
    return options;
}

void allow(const std::map<std::string, std::string>& options, std::initializer_list<const char*> names)
{
    for (const auto& option : options) {
        bool known = false;
        for (const char* name : names)
            known = known || option.first == name;
        if (!known)
            throw UsageError("unknown option --" + option.first);
    }
    for (const char* name : names)
        if (!options.count(name))
            throw UsageError(std::string("missing option --") + name);
}

double number_option(const std::map<std::string, std::string>& options, const char* name, double low, double high,
                     bool integer)
{
    const std::string& text = options.at(name);
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value) || value < low || value > high ||
        (integer && value != std::floor(value)))
        throw UsageError("bad value '" + text + "' for --" + name);
    return value;
}

std::uint64_t seed_option(const std::map<std::string, std::string>& options)
{
    return static_cast<std::uint64_t>(number_option(options, "seed", 0, 4294967295.0, true));
}

void print_lock(const Fit& fit, std::uint64_t seed)
{
    const LockFigures lock = lock_figures(fit, seed);
    figure("lock_time_us", lock.worst_us);
    for (std::size_t i = 0; i < lock.worst_by_n_us.size(); ++i)
        figure("lock_time_n" + std::to_string(n_lowest + i) + "_us", lock.worst_by_n_us[i]);
    figure("lock_worst_n", lock.worst_n);
    figure("lock_worst_phase", lock.worst_phase);
    figure("lock_missed", lock.missed);
    figure("fastest_visited_ghz", lock.fastest_hz / 1e9);
}

// Say why an N's figures can't be measured: the loop did not lock there
// They print as nan, which no row accepts, so a row fails rather than passing on the other N.
void not_measured(const std::string& what, int n, const NotLocked& error)
{
    std::fprintf(stderr, "lasma_model: %s at N = %d not measured, printed as nan: %s\n", what.c_str(), n, error.what());
}

void print_bandwidth(const Fit& fit, std::uint64_t seed)
{
    std::vector<BandwidthFigures> all;
    for (int n = n_lowest; n <= n_highest; ++n) {
        try {
            all.push_back(bandwidth_figures(fit, n, seed));
        } catch (const NotLocked& error) {
            not_measured("bandwidth", n, error);
            BandwidthFigures missing;
            missing.n = n;
            missing.bandwidth_hz = missing.peaking_db = missing.small_gain = missing.amplitude_ps = not_a_number;
            all.push_back(missing);
        }
        const BandwidthFigures& figures = all.back();
        const std::string tag = "_n" + std::to_string(n);
        figure("bandwidth" + tag + "_mhz", figures.bandwidth_hz / 1e6);
        figure("peaking" + tag + "_db", figures.peaking_db);
        figure("small_gain" + tag, figures.small_gain);
        figure("modulation" + tag + "_ps", figures.amplitude_ps);
    }

    // repeat each N under one name
    // A sign-off row judges every value printed under its name, so both bounds of the bandwidth hold at each N.
    for (const BandwidthFigures& figures : all)
        figure("bandwidth_mhz", figures.bandwidth_hz / 1e6);
    for (const BandwidthFigures& figures : all)
        figure("peaking_db", figures.peaking_db);
}

void print_jitter(const Fit& fit, std::uint64_t seed)
{
    double worst = 0;
    double worst_source[source_count] = {};
    for (int n : {10, 12, 14}) {
        JitterFigures figures;
        try {
            figures = jitter_figures(fit, n, seed);
        } catch (const NotLocked& error) {
            not_measured("jitter", n, error);
            figures.n = n;
            figures.total_ps = not_a_number;
            for (double& source : figures.source_ps)
                source = not_a_number;
        }
        const std::string tag = "jitter_n" + std::to_string(n);
        figure(tag + "_ps", figures.total_ps);
        for (int i = 0; i < source_count; ++i) {
            figure(tag + "_" + source_name(static_cast<Source>(i)) + "_ps", figures.source_ps[i]);
            worst_source[i] = worse(worst_source[i], figures.source_ps[i]);
        }
        worst = worse(worst, figures.total_ps);
    }
    figure("jitter_ps", worst);
    for (int i = 0; i < source_count; ++i)
        figure(std::string("jitter_") + source_name(static_cast<Source>(i)) + "_ps", worst_source[i]);

    const RingNoise ring = ring_phase_noise(fit, seed, NoiseSources());
    figure("ring_pn_1mhz_dbc_hz", ring.dbc_hz);
    figure("ring_pn_frequency_ghz", ring.frequency_hz / 1e9);
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command");
    const std::string command = argv[1];
    const std::map<std::string, std::string> options = read_options(argc, argv);

    if (command == "check") {
        allow(options, {"fit"});
        const Fit fit = read_fit(options.at("fit"));
        figure("dco_fastest_ghz", 1e3 / dco_period_ps(fit, Codes{0, 0, 0}));
        figure("dco_slowest_ghz", 1e3 / dco_period_ps(fit, Codes{63, 63, 63}));
        figure("tdc_tap_ps", (fit.tdc_flip_ps[7] - fit.tdc_flip_ps[0]) / 7);
        figure("tdc_lock_offset_ps", fit.tdc_flip_ps[4]);
        return 0;
    }
    if (command == "step") {
        allow(options, {"fit", "preset", "step-ps", "cycles"});
        const Fit fit = read_fit(options.at("fit"));
        const Preset preset = read_preset(options.at("preset"));
        const double step = number_option(options, "step-ps", -1e5, 1e5, false);
        const long cycles = static_cast<long>(number_option(options, "cycles", 1, 1e7, true));
        for (const StepSample& sample : step_response(fit, preset, step, cycles))
            std::printf("%ld %.4f\n", sample.cycle, sample.phase_error_ps);
        return 0;
    }
    if (command == "search") {
        // The search needs only the DCO law, so a law file can stand for the whole fit
        const bool law_only = options.count("law") != 0;
        allow(options, {law_only ? "law" : "fit", "n"});
        const Fit fit = law_only ? read_law(options.at("law")) : read_fit(options.at("fit"));
        const int n = static_cast<int>(number_option(options, "n", 8, 15, true));
        const SearchFigures search = search_figures(fit, n);
        for (std::size_t i = 0; i < search.coarse_visited.size(); ++i)
            figure("coarse_visit_" + std::to_string(i + 1), search.coarse_visited[i]);
        figure("coarse_visits", static_cast<double>(search.coarse_visited.size()));
        figure("final_coarse", search.final_coarse);
        figure("fastest_visited_hz", search.fastest_hz);
        return 0;
    }

    allow(options, {"fit", "seed"});
    const Fit fit = read_fit(options.at("fit"));
    const std::uint64_t seed = seed_option(options);
    std::fprintf(stderr, "lasma_model: %s of %s, seed %llu; every figure is a model estimate\n", command.c_str(),
                 options.at("fit").c_str(), static_cast<unsigned long long>(seed));
    if (command == "lock")
        print_lock(fit, seed);
    else if (command == "bandwidth")
        print_bandwidth(fit, seed);
    else if (command == "jitter")
        print_jitter(fit, seed);
    else if (command == "figures") {
        print_lock(fit, seed);
        print_bandwidth(fit, seed);
        print_jitter(fit, seed);
    } else
        throw UsageError("unknown command '" + command + "'");
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::clock_t start = std::clock();
    int status = 0;
    try {
        status = run(argc, argv);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "lasma_model: error: %s\n%s", error.what(), usage_text);
        return 1;
    } catch (const InputError& error) {
        std::fprintf(stderr, "lasma_model: error: %s\n", error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lasma_model: error: %s\n", error.what());
        return 2;
    }
    std::fprintf(stderr, "lasma_model: %.1f s of CPU\n", double(std::clock() - start) / CLOCKS_PER_SEC);
    return status;
}
