// Edge timing commands
#include "commands.hpp"
#include "errors.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

namespace {

Window window_of(const Options& options, const Wave& wave) {
    Window window{options.number_or("--from", wave.start()), options.number_or("--to", wave.stop())};
    check_window(wave, window);
    return window;
}

bool blank_or_comment(const std::string& line) {
    std::size_t first = line.find_first_not_of(" \t\r");
    return first == std::string::npos || line[first] == '#';
}

}  // namespace

std::vector<double> paired_delays(const Wave& wave, const SignalEdge& from, const SignalEdge& to, double threshold,
                                  const Window& window) {
    std::vector<double> starts = inside(crossings(wave, from.signal, threshold, from.edge), window);
    std::vector<double> stops = crossings(wave, to.signal, threshold, to.edge);
    std::vector<double> delays;
    for (double start : starts) {
        auto next = std::lower_bound(stops.begin(), stops.end(), start);
        if (next != stops.end())
            delays.push_back(*next - start);
    }
    if (delays.empty())
        throw InputError(wave.path + ": no crossing of '" + from.signal + "' in the window is followed by one of '" +
                         to.signal + "'");
    return delays;
}

void run_edges(const Options& options, std::ostream& out) {
    std::string signal = options.text("--signal");
    double threshold = options.number("--vth");
    Wave wave = read_wave(options.text("--wave"), {signal});
    Window window = window_of(options, wave);

    // List crossings
    Edge edge = options.has("--fall") ? Edge::falling : Edge::rising;
    std::vector<double> times = inside(crossings(wave, signal, threshold, edge), window);
    if (times.empty())
        throw InputError(wave.path + ": no crossing of '" + signal + "' in the window");
    for (double t : times)
        out << format_number(t) << '\n';
}

void run_freq(const Options& options, std::ostream& out) {
    std::string signal = options.text("--signal");
    double threshold = options.number("--vth");
    Wave wave = read_wave(options.text("--wave"), {signal});
    Window window = window_of(options, wave);

    // Count rising edges
    std::vector<double> rising = inside(crossings(wave, signal, threshold, Edge::rising), window);
    figure(out, "freq_hz", edge_rate(rising));
}

void run_windows(const Options& options, std::ostream& out) {
    std::string signal = options.text("--signal");
    double threshold = options.number("--vth");
    std::string schedule_path = options.text("--schedule");
    Wave wave = read_wave(options.text("--wave"), {signal});
    std::vector<double> rising = crossings(wave, signal, threshold, Edge::rising);

    // Read schedule
    std::ifstream schedule(schedule_path);
    if (!schedule)
        throw InputError(schedule_path + ": cannot open");
    std::string line;
    std::size_t line_number = 0;
    std::size_t count = 0;
    while (std::getline(schedule, line)) {
        ++line_number;
        if (blank_or_comment(line))
            continue;
        std::vector<std::string> fields;
        std::size_t position = 0;
        while ((position = line.find_first_not_of(" \t\r", position)) != std::string::npos) {
            std::size_t end = line.find_first_of(" \t\r", position);
            fields.push_back(line.substr(position, end - position));
            position = end;
        }
        std::string where = schedule_path + ":" + std::to_string(line_number);
        if (fields.size() < 3)
            throw InputError(where + ": needs t_start t_stop and a label");

        // Measure one window
        Window window{0.0, 0.0};
        try {
            window = {parse_number(fields[0], "t_start"), parse_number(fields[1], "t_stop")};
        } catch (const UsageError& error) {
            throw InputError(where + ": " + error.what());
        }
        double frequency = 0.0;
        try {
            check_window(wave, window);
            frequency = edge_rate(inside(rising, window));
        } catch (const InputError& error) {
            throw InputError(where + ": " + error.what());
        }
        for (std::size_t i = 2; i < fields.size(); ++i)
            out << fields[i] << ' ';
        out << format_number(frequency) << '\n';
        ++count;
    }
    if (count == 0)
        throw InputError(schedule_path + ": no windows");
}

void run_delay(const Options& options, std::ostream& out) {
    std::string from_signal = options.text("--from-signal");
    std::string to_signal = options.text("--to-signal");
    double threshold = options.number("--vth");
    Wave wave = read_wave(options.text("--wave"), {from_signal, to_signal});
    Window window = window_of(options, wave);

    // Pair each start with the next stop
    Edge from_edge = options.has("--from-fall") ? Edge::falling : Edge::rising;
    Edge to_edge = options.has("--to-fall") ? Edge::falling : Edge::rising;
    std::vector<double> delays = paired_delays(wave, {from_signal, from_edge}, {to_signal, to_edge}, threshold, window);

    // Report mean and extremes
    double sum = 0.0;
    for (double delay : delays)
        sum += delay;
    figure(out, "delay_s", sum / static_cast<double>(delays.size()));
    figure(out, "delay_min_s", *std::min_element(delays.begin(), delays.end()));
    figure(out, "delay_max_s", *std::max_element(delays.begin(), delays.end()));
    figure(out, "delay_count", static_cast<double>(delays.size()));
}

void run_spacing(const Options& options, std::ostream& out) {
    std::string from_signal = options.text("--from-signal");
    std::string to_signal = options.text("--to-signal");
    double threshold = options.number("--vth");
    Wave wave = read_wave(options.text("--wave"), {from_signal, to_signal});
    Window window = window_of(options, wave);
    std::vector<double> starts = inside(crossings(wave, from_signal, threshold, Edge::rising), window);
    std::vector<double> stops = crossings(wave, to_signal, threshold, Edge::rising);

    // Take the period from the first signal and check the second runs at its rate
    double period = 1.0 / edge_rate(starts);
    double other = 1.0 / edge_rate(inside(stops, window));
    if (std::fabs(other - period) > 0.01 * period)
        throw InputError(wave.path + ": '" + to_signal + "' has a period of " + format_number(other) + " s and '" +
                         from_signal + "' one of " + format_number(period) + " s");

    // Pair each start with the stop within half a period of it
    // A stop that leads its start gives a negative spacing, so phases in the wrong order read far below T/4.
    std::vector<double> spacings;
    for (double start : starts) {
        auto stop = std::upper_bound(stops.begin(), stops.end(), start - 0.5 * period);
        if (stop != stops.end() && *stop <= start + 0.5 * period)
            spacings.push_back(*stop - start);
    }
    if (spacings.empty())
        throw InputError(wave.path + ": no crossing of '" + from_signal + "' in the window has one of '" + to_signal +
                         "' within half a period");

    // Report against a quarter period
    double sum = 0.0;
    for (double spacing : spacings)
        sum += spacing;
    double mean = sum / static_cast<double>(spacings.size());
    double error = mean - 0.25 * period;
    figure(out, "period_ps", 1e12 * period);
    figure(out, "spacing_ps", 1e12 * mean);
    figure(out, "spacing_min_ps", 1e12 * *std::min_element(spacings.begin(), spacings.end()));
    figure(out, "spacing_max_ps", 1e12 * *std::max_element(spacings.begin(), spacings.end()));
    figure(out, "error_ps", 1e12 * error);
    figure(out, "abs_error_ps", 1e12 * std::fabs(error));
    figure(out, "spacing_count", static_cast<double>(spacings.size()));
}

void run_duty(const Options& options, std::ostream& out) {
    std::string signal = options.text("--signal");
    double threshold = options.number("--vth");
    Wave wave = read_wave(options.text("--wave"), {signal});
    Window window = window_of(options, wave);
    std::vector<double> rising = inside(crossings(wave, signal, threshold, Edge::rising), window);
    std::vector<double> falling = crossings(wave, signal, threshold, Edge::falling);

    // Sum whole cycles
    double high = 0.0;
    double period = 0.0;
    std::size_t cycles = 0;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[i]);
        if (fall == falling.end() || *fall >= rising[i + 1])
            throw InputError(wave.path + ": no falling crossing between rising crossings at " +
                             format_number(rising[i]) + " and " + format_number(rising[i + 1]));
        high += *fall - rising[i];
        period += rising[i + 1] - rising[i];
        ++cycles;
    }
    if (cycles == 0)
        throw InputError(wave.path + ": no whole cycle of '" + signal + "' in the window");
    figure(out, "duty_pct", 100.0 * high / period);
    figure(out, "duty_cycles", static_cast<double>(cycles));
}

void run_power(const Options& options, std::ostream& out) {
    std::vector<std::string> supplies = options.all("--supply");
    if (supplies.empty())
        throw UsageError("option --supply is required");

    // Split NAME:VOLTS at the last colon
    std::vector<std::string> names;
    std::vector<double> volts;
    for (const std::string& supply : supplies) {
        std::size_t colon = supply.rfind(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == supply.size())
            throw UsageError("--supply '" + supply + "' is not I_NAME:VOLTS");
        names.push_back(supply.substr(0, colon));
        volts.push_back(parse_number(supply.substr(colon + 1), "--supply " + supply));
    }
    Wave wave = read_wave(options.text("--wave"), names);
    Window window{options.number("--from"), options.number("--to")};
    check_window(wave, window);

    // Build summed power
    std::vector<double> power(wave.time.size(), 0.0);
    for (std::size_t s = 0; s < names.size(); ++s) {
        const std::vector<double>& current = wave.column(names[s]);
        for (std::size_t i = 0; i < power.size(); ++i)
            power[i] += volts[s] * current[i];
    }

    // Integrate by trapezoid
    std::vector<double> times{window.from};
    std::vector<double> values{value_at(wave.time, power, window.from)};
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (wave.time[i] > window.from && wave.time[i] < window.to) {
            times.push_back(wave.time[i]);
            values.push_back(power[i]);
        }
    }
    times.push_back(window.to);
    values.push_back(value_at(wave.time, power, window.to));
    double energy = 0.0;
    for (std::size_t i = 1; i < times.size(); ++i)
        energy += 0.5 * (values[i] + values[i - 1]) * (times[i] - times[i - 1]);
    figure(out, "power_mw", 1e3 * energy / (window.to - window.from));
}
