// lasma_model command line
#include "fit.hpp"
#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/times.h>
#include <sys/wait.h>
#include <unistd.h>

using namespace lasma;

namespace {

const char* const usage_text =
    "usage: lasma_model check --fit FIT\n"
    "       lasma_model lock --fit FIT --lock-seeds LIST\n"
    "       lasma_model bandwidth --fit FIT --seed S\n"
    "       lasma_model jitter --fit FIT --seed S\n"
    "       lasma_model figures --fit FIT --seed S --lock-seeds LIST\n"
    "       lasma_model step --fit FIT --preset PRESET --step-ps X --cycles K\n"
    "       lasma_model search --fit FIT --n N\n"
    "       lasma_model search --law LAW --n N\n"
    "       lasma_model trace --fit FIT --n N --seed S\n"
    "       lasma_model spectrum --fit FIT --n N --seed S\n";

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

void print_lock(const Fit& fit, const std::vector<std::uint64_t>& seeds)
{
    const LockFigures lock = lock_figures(fit, seeds);
    figure("lock_time_us", lock.worst_us);
    for (std::size_t i = 0; i < lock.worst_by_n_us.size(); ++i)
        figure("lock_time_n" + std::to_string(n_lowest + i) + "_us", lock.worst_by_n_us[i]);
    figure("lock_seeds", static_cast<double>(lock.worst_by_seed_us.size()));
    figure("lock_runs", lock.runs);
    figure("lock_seed_best_us", lock.seed_best_us);
    figure("lock_seed_median_us", lock.seed_median_us);
    figure("lock_seed_p90_us", lock.seed_percentile_90_us);
    figure("lock_late_seeds", lock.seeds_over_late);
    std::printf("lock_worst_seed = %llu\n", static_cast<unsigned long long>(lock.worst_seed));
    figure("lock_worst_n", lock.worst_n);
    figure("lock_worst_phase", lock.worst_phase);
    figure("lock_worst_attempts", lock.worst_run.attempts);
    for (int state = 0; state < state_count; ++state)
        figure(std::string("lock_worst_") + state_name(state) + "_cycles",
               static_cast<double>(lock.worst_run.state_cycles[state]));
    for (int state = 0; state < state_count; ++state)
        figure(std::string("lock_longest_") + state_name(state) + "_cycles",
               static_cast<double>(lock.longest_state_cycles[state]));
    figure("lock_missed", lock.missed);
    figure("fastest_visited_ghz", lock.fastest_hz / 1e9);
    std::string bins;
    for (int count : lock.seed_histogram)
        bins += " " + std::to_string(count);
    std::fprintf(stderr, "lasma_model: seeds by their worst lock, in bins of %ld ns from %.1f us:%s\n", lock_bin_ns,
                 lock.histogram_start_ns / 1000.0, bins.c_str());
}

// Say why an N's figures can't be measured: the loop did not lock there
// They print as nan, which no row accepts, so a row fails rather than passing on the other N.
void not_measured(const std::string& what, int n, const NotLocked& error)
{
    std::fprintf(stderr, "lasma_model: %s at N = %d not measured, printed as nan: %s\n", what.c_str(), n, error.what());
}

// Run each job in a child process of its own, side by side, and return the numbers that each wrote, in the jobs'
// order
// The runs at different N share nothing and each is seeded by its N, so their figures are those of a run one after
// another. A job that throws, a child that does not end normally, and a short or garbled answer each end the model
// with an error; a job answers for an N that does not lock itself.
std::vector<std::vector<double>> run_apart(const std::vector<std::function<std::vector<double>()>>& jobs,
                                           std::size_t count)
{
    struct Child {
        pid_t pid;
        int fd;
    };
    std::fflush(nullptr);
    std::vector<Child> children;
    for (const auto& job : jobs) {
        int ends[2];
        if (pipe(ends) != 0)
            throw std::runtime_error("can't open a pipe to a child run");
        const pid_t pid = fork();
        if (pid < 0)
            throw std::runtime_error("can't start a child run");
        if (pid == 0) {
            close(ends[0]);
            std::string text;
            try {
                text = "ok";
                char number[64];
                for (double value : job()) {
                    std::snprintf(number, sizeof number, " %a", value);
                    text += number;
                }
            } catch (const std::exception& error) {
                text = std::string("error ") + error.what();
            }
            text += "\n";
            std::size_t done = 0;
            while (done < text.size()) {
                const ssize_t wrote = write(ends[1], text.data() + done, text.size() - done);
                if (wrote <= 0)
                    _exit(2);
                done += static_cast<std::size_t>(wrote);
            }
            std::fflush(nullptr);
            _exit(0);
        }
        close(ends[1]);
        children.push_back({pid, ends[0]});
    }

    std::vector<std::string> answers;
    bool failed = false;
    for (const Child& child : children) {
        std::string text;
        char buffer[4096];
        ssize_t got;
        while ((got = read(child.fd, buffer, sizeof buffer)) > 0)
            text.append(buffer, static_cast<std::size_t>(got));
        close(child.fd);
        int status = 0;
        if (waitpid(child.pid, &status, 0) != child.pid || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
            failed = true;
        answers.push_back(text);
    }
    if (failed)
        throw std::runtime_error("a child run did not end normally");

    std::vector<std::vector<double>> results;
    for (const std::string& text : answers) {
        if (text.rfind("ok", 0) != 0 || text.empty() || text.back() != '\n')
            throw std::runtime_error("a child run answered '" + text + "'");
        std::vector<double> values;
        const char* cursor = text.c_str() + 2;
        while (*cursor == ' ') {
            char* end = nullptr;
            values.push_back(std::strtod(cursor + 1, &end));
            if (end == cursor + 1)
                throw std::runtime_error("a child run answered '" + text + "'");
            cursor = end;
        }
        if (*cursor != '\n' || values.size() != count)
            throw std::runtime_error("a child run answered '" + text + "'");
        results.push_back(values);
    }
    return results;
}

void print_bandwidth(const Fit& fit, std::uint64_t seed)
{
    // run every N side by side, then print them in order
    std::vector<std::vector<double>> answers(n_highest - n_lowest + 1);
    std::vector<std::string> refused(answers.size());
    {
        std::vector<std::function<std::vector<double>()>> jobs;
        for (int n = n_lowest; n <= n_highest; ++n)
            jobs.push_back([&fit, n, seed] {
                try {
                    const BandwidthFigures figures = bandwidth_figures(fit, n, seed);
                    return std::vector<double>{1, figures.bandwidth_hz, figures.peaking_db, figures.small_gain,
                                               figures.amplitude_ps};
                } catch (const NotLocked& error) {
                    // an N that does not lock is an answer, not a failure of the run; its reason is known here alone
                    not_measured("bandwidth", n, error);
                    return std::vector<double>{0, 0, 0, 0, 0};
                }
            });
        const auto results = run_apart(jobs, 5);
        for (std::size_t i = 0; i < results.size(); ++i)
            answers[i] = results[i];
    }

    std::vector<BandwidthFigures> all;
    for (int n = n_lowest; n <= n_highest; ++n) {
        const std::vector<double>& answer = answers[n - n_lowest];
        BandwidthFigures figures;
        figures.n = n;
        if (answer[0] == 1) {
            figures.bandwidth_hz = answer[1];
            figures.peaking_db = answer[2];
            figures.small_gain = answer[3];
            figures.amplitude_ps = answer[4];
        } else {
            figures.bandwidth_hz = figures.peaking_db = figures.small_gain = figures.amplitude_ps = not_a_number;
        }
        all.push_back(figures);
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

// Print one lock run's cycles as a table
void print_trace(const Fit& fit, int n, std::uint64_t seed)
{
    const LockTrace trace = lock_trace(fit, n, seed, 0);
    std::printf("# lasma_model trace, N = %d, seed %llu, starting phase 0 (model)\n", n,
                static_cast<unsigned long long>(seed));
    std::printf("# lock after %ld cycles, %.4f us, %d attempts\n", trace.run.cycles, trace.run.time_ps * 1e-6,
                trace.run.attempts);
    std::printf("cycle time_ns state coarse middle fine lock frequency_ghz\n");
    for (const TraceSample& sample : trace.samples)
        std::printf("%ld %.3f %s %d %d %d %d %.6f\n", sample.cycle, sample.time_ps * 1e-3,
                    state_name(sample.state), sample.status.coarse, sample.status.middle, sample.status.fine,
                    sample.status.lock ? 1 : 0, sample.frequency_hz * 1e-9);
}

// Print the output spectrum by source as L(f) in each band
void print_spectrum(const Fit& fit, int n, std::uint64_t seed)
{
    const JitterSpectrum spectrum = jitter_spectrum(fit, n, seed);
    const double radians_per_ps = 2 * 3.14159265358979323846 * spectrum.rate_hz * 1e-12;
    std::printf("# lasma_model spectrum, N = %d, seed %llu, output at %.6e Hz (model)\n", n,
                static_cast<unsigned long long>(seed), spectrum.rate_hz);
    std::printf("# L(f) in dBc/Hz, each band's mean; 'total' has every source on, each other column one source alone\n");
    std::printf("low_hz high_hz total");
    for (int i = 0; i < source_count; ++i)
        std::printf(" %s", source_name(static_cast<Source>(i)));
    std::printf(" none\n");
    for (const SpectrumBand& band : spectrum.bands) {
        std::printf("%.6e %.6e", band.low_hz, band.high_hz);
        for (double density : band.density_ps2_hz)
            std::printf(" %.4f", 10 * std::log10(radians_per_ps * radians_per_ps * density / 2));
        std::printf("\n");
    }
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
        // the step response runs without noise, so its fit may leave the noise keys out
        const Fit fit = read_noiseless_fit(options.at("fit"));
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

    if (command == "trace" || command == "spectrum") {
        allow(options, {"fit", "n", "seed"});
        const Fit fit = read_fit(options.at("fit"));
        const int n = static_cast<int>(number_option(options, "n", n_lowest, n_highest, true));
        const std::uint64_t seed = seed_option(options);
        if (command == "trace")
            print_trace(fit, n, seed);
        else
            print_spectrum(fit, n, seed);
        return 0;
    }

    if (command != "lock" && command != "bandwidth" && command != "jitter" && command != "figures")
        throw UsageError("unknown command '" + command + "'");
    const bool locks = command == "lock" || command == "figures";
    const bool seeded = command != "lock";
    if (command == "figures")
        allow(options, {"fit", "seed", "lock-seeds"});
    else
        allow(options, {"fit", locks ? "lock-seeds" : "seed"});
    const Fit fit = read_fit(options.at("fit"));
    const std::uint64_t seed = seeded ? seed_option(options) : 0;
    std::vector<std::uint64_t> lock_seeds;
    if (locks) {
        try {
            lock_seeds = parse_seed_list(options.at("lock-seeds"));
        } catch (const InputError& error) {
            throw UsageError(std::string(error.what()) + " for --lock-seeds");
        }
    }
    std::fprintf(stderr, "lasma_model: %s of %s", command.c_str(), options.at("fit").c_str());
    if (seeded)
        std::fprintf(stderr, ", seed %llu", static_cast<unsigned long long>(seed));
    if (locks)
        std::fprintf(stderr, ", lock on %zu seeds (%s)", lock_seeds.size(), options.at("lock-seeds").c_str());
    std::fprintf(stderr, "; every figure is a model estimate\n");
    if (command == "lock")
        print_lock(fit, lock_seeds);
    else if (command == "bandwidth")
        print_bandwidth(fit, seed);
    else if (command == "jitter")
        print_jitter(fit, seed);
    else {
        print_lock(fit, lock_seeds);
        print_bandwidth(fit, seed);
        print_jitter(fit, seed);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    // Count the child runs too, which the bandwidth waits for, so that the figure is the command's whole CPU
    const auto cpu_s = [] {
        struct tms used;
        times(&used);
        return double(used.tms_utime + used.tms_stime + used.tms_cutime + used.tms_cstime) / sysconf(_SC_CLK_TCK);
    };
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
    std::fprintf(stderr, "lasma_model: %.1f s of CPU\n", cpu_s());
    return status;
}
