// Loop lock and settling
#include "commands.hpp"
#include "errors.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>

namespace {

std::vector<std::string> tdc_names(const Options& options) {
    std::vector<std::string> names = split_list(options.text("--q"), ',');
    if (names.size() != 8 || std::any_of(names.begin(), names.end(), [](const std::string& n) { return n.empty(); }))
        throw UsageError("--q needs eight column names q0,..,q7");
    return names;
}

long divide_ratio(const Options& options) {
    long ratio = options.integer("--n");
    if (ratio < 1)
        throw UsageError("--n must be positive");
    return ratio;
}

// Word in range: q0 high and q7 low
bool in_range(const Wave& wave, const std::vector<std::string>& tdc, double threshold, double at) {
    bool first = value_at(wave.time, wave.column(tdc.front()), at) >= threshold;
    bool last = value_at(wave.time, wave.column(tdc.back()), at) >= threshold;
    return first && !last;
}

std::size_t count_between(const std::vector<double>& times, double from, double to) {
    return std::lower_bound(times.begin(), times.end(), to) - std::lower_bound(times.begin(), times.end(), from);
}

}  // namespace

void run_lock(const Options& options, std::ostream& out) {
    std::string dco = options.text("--dco");
    std::string ref = options.text("--ref");
    std::string fb = options.text("--fb");
    std::vector<std::string> tdc = tdc_names(options);
    double threshold = options.number("--vth");
    long ratio = divide_ratio(options);
    long step_sign = options.integer("--step-sign");
    if (step_sign != 1 && step_sign != -1)
        throw UsageError("--step-sign must be +1 or -1");

    std::vector<std::string> signals{dco, ref, fb};
    signals.insert(signals.end(), tdc.begin(), tdc.end());
    Wave wave = read_wave(options.text("--wave"), signals);
    std::vector<double> ref_rising = crossings(wave, ref, threshold, Edge::rising);
    std::vector<double> ref_falling = crossings(wave, ref, threshold, Edge::falling);
    std::vector<double> dco_rising = crossings(wave, dco, threshold, Edge::rising);
    std::vector<double> fb_rising = crossings(wave, fb, threshold, Edge::rising);
    if (ref_rising.size() < 2)
        throw InputError(wave.path + ": fewer than two rising crossings of '" + ref + "'");

    // Count DCO edges a reference period
    bool count_ok = true;
    for (std::size_t i = 0; i + 1 < ref_rising.size(); ++i)
        if (count_between(dco_rising, ref_rising[i], ref_rising[i + 1]) != static_cast<std::size_t>(ratio))
            count_ok = false;

    // Check TDC words after the first
    if (ref_falling.size() < 2)
        throw InputError(wave.path + ": fewer than two falling crossings of '" + ref + "' to sample the TDC");
    bool range_ok = true;
    for (std::size_t i = 1; i < ref_falling.size(); ++i)
        if (!in_range(wave, tdc, threshold, ref_falling[i]))
            range_ok = false;

    // Collect phase errors
    double longest = 0.0;
    for (std::size_t i = 0; i + 1 < ref_rising.size(); ++i)
        longest = std::max(longest, ref_rising[i + 1] - ref_rising[i]);
    std::vector<double> errors;
    for (double t : fb_rising) {
        auto after = std::upper_bound(ref_rising.begin(), ref_rising.end(), t);
        if (after == ref_rising.begin())
            continue;

        // Feedback edges past the reference's last period have no reference edge of their own
        double error = t - *(after - 1);
        if (after == ref_rising.end() && error > longest)
            continue;
        errors.push_back(error);
    }
    if (errors.size() < 4)
        throw InputError(wave.path + ": " + std::to_string(errors.size()) +
                         " feedback edges after the first reference edge, at least 4 needed");

    // Judge the step response
    double first = errors.front();
    double last = errors.back();
    double settled = (errors[errors.size() - 1] + errors[errors.size() - 2] + errors[errors.size() - 3]) / 3.0;
    bool shrink_ok = static_cast<double>(step_sign) * (first - last) > 0.0 &&
                     std::fabs(last - settled) < std::fabs(first - settled);

    figure(out, "locked", count_ok && range_ok && shrink_ok ? 1 : 0);
    figure(out, "count_ok", count_ok ? 1 : 0);
    figure(out, "range_ok", range_ok ? 1 : 0);
    figure(out, "shrink_ok", shrink_ok ? 1 : 0);
    figure(out, "cycles", static_cast<double>(ref_rising.size() - 1));
    figure(out, "e_first_ps", first * 1e12);
    figure(out, "e_last_ps", last * 1e12);
}

void run_settle(const Options& options, std::ostream& out) {
    std::string ref = options.text("--ref");
    std::string fb = options.text("--fb");
    std::vector<std::string> tdc = tdc_names(options);
    double threshold = options.number("--vth");
    long ratio = divide_ratio(options);
    double reference = options.number("--fref");
    long cycles = options.integer("--cycles");
    if (!(reference > 0.0) || cycles < 1)
        throw UsageError("--fref and --cycles must be positive");

    std::vector<std::string> signals{ref, fb};
    signals.insert(signals.end(), tdc.begin(), tdc.end());
    Wave wave = read_wave(options.text("--wave"), signals);
    std::vector<double> ref_rising = crossings(wave, ref, threshold, Edge::rising);
    std::vector<double> ref_falling = crossings(wave, ref, threshold, Edge::falling);
    std::vector<double> fb_rising = crossings(wave, fb, threshold, Edge::rising);

    // Window the last K reference periods
    if (ref_rising.size() < static_cast<std::size_t>(cycles) + 1)
        throw InputError(wave.path + ": " + std::to_string(ref_rising.size()) + " rising crossings of '" + ref +
                         "', " + std::to_string(cycles + 1) + " needed for " + std::to_string(cycles) + " periods");
    Window window{ref_rising[ref_rising.size() - 1 - cycles], ref_rising.back()};

    // Compare DCO mean frequency with N fref
    double frequency = static_cast<double>(ratio) * edge_rate(inside(fb_rising, window));
    double target = static_cast<double>(ratio) * reference;
    double error_pct = 100.0 * (frequency - target) / target;

    // Count TDC words out of range
    std::vector<double> samples = inside(ref_falling, window);
    if (samples.empty())
        throw InputError(wave.path + ": no falling crossing of '" + ref + "' in the window");
    long out_of_range = 0;
    for (double t : samples)
        if (!in_range(wave, tdc, threshold, t))
            ++out_of_range;

    figure(out, "locked", std::fabs(error_pct) <= 0.1 && out_of_range == 0 ? 1 : 0);
    figure(out, "freq_error_pct", error_pct);
    figure(out, "out_of_range", static_cast<double>(out_of_range));
    figure(out, "dco_freq_hz", frequency);
}
