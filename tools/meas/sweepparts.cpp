// TDC sweep schedule
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>

namespace {

constexpr std::size_t most_stops = 100000;

struct Target {
    std::string text;
    double value;
};

// Print an offset at three decimals and read it back, as the schedule's file holds it
Target target_of(double offset) {
    char text[64];
    std::snprintf(text, sizeof text, "%.3f", offset);
    return {text, std::stod(text)};
}

}  // namespace

void run_tdcschedule(const Options& options, std::ostream& out) {
    double first_flip = options.number("--flip-first-ps");
    double last_flip = options.number("--flip-last-ps");
    double tap_min = options.number("--tap-min-ps");
    double tap_max = options.number("--tap-max-ps");
    double period = options.number("--period-ps");
    double shift = options.number("--shift-ps");
    double gap = options.number("--gap-ps");
    double first = options.number("--first-ps");
    if (!(tap_min > 0.0 && tap_max >= tap_min))
        throw UsageError("--tap-min-ps must be positive and --tap-max-ps at least as large");
    if (!(period > 0.0 && gap > 0.0 && last_flip > first_flip))
        throw UsageError("--period-ps and --gap-ps must be positive, and the last flip must follow the first");

    // Place targets one step of 0.8 of the smallest tap apart where either start edge crosses the line, two taps
    // beyond the flips on the rising edge and four on the falling one, and every 100 ps elsewhere
    std::vector<Target> targets;
    double step = 0.8 * tap_min;
    double a = first_flip - 2 * tap_max;
    double b = last_flip + 2 * tap_max;
    double c = period / 2 + first_flip - 4 * tap_max;
    double d = period / 2 + last_flip + 4 * tap_max;
    if ((b - a) / step + (d - c) / step + period / 100 > static_cast<double>(most_stops))
        throw UsageError("the taps are too small for a sweep of at most " + std::to_string(most_stops) + " stops");
    for (double offset = a; offset <= b; offset += step)
        targets.push_back(target_of(offset - shift));
    for (double offset = c; offset <= d; offset += step)
        targets.push_back(target_of(offset - shift));
    for (double offset = -200; offset < period - 200; offset += 100)
        if ((offset < a || offset > b) && (offset < c || offset > d))
            targets.push_back(target_of(offset - shift));
    std::stable_sort(targets.begin(), targets.end(), [](const Target& x, const Target& y) {
        return x.value < y.value || (x.value == y.value && x.text < y.text);
    });

    // Give each target a stop edge in the first period where it falls a gap after the last one placed
    struct Stop {
        long period;
        const Target* target;
        double time;
    };
    std::vector<Stop> stops;
    std::vector<bool> used(targets.size(), false);
    double cursor = 100;
    for (long k = 0; stops.size() < targets.size(); ++k) {
        for (std::size_t i = 0; i < targets.size(); ++i) {
            if (used[i])
                continue;
            double time = first + k * period + targets[i].value;
            if (time >= cursor) {
                stops.push_back({k, &targets[i], time});
                used[i] = true;
                cursor = time + gap;
            }
        }
    }
    std::stable_sort(stops.begin(), stops.end(), [](const Stop& x, const Stop& y) { return x.time < y.time; });

    // Write 'period target time_ps' lines
    std::string path = options.text("--out");
    std::ofstream file(path);
    for (const Stop& stop : stops) {
        char line[160];
        std::snprintf(line, sizeof line, "%ld %s %.3f\n", stop.period, stop.target->text.c_str(), stop.time);
        file << line;
    }
    if (!file)
        throw InputError(path + ": cannot write");
    figure(out, "stops", static_cast<double>(stops.size()));
    figure(out, "periods", static_cast<double>(stops.back().period + 1));
}

void run_sweepparts(const Options& options, std::ostream& out) {
    std::string path = options.text("--schedule");
    long parts = options.integer("--parts");
    if (parts < 1)
        throw UsageError("--parts must be positive");
    double period = options.number("--period-ps");
    if (!(period > 0.0))
        throw UsageError("--period-ps must be a positive time");
    std::string prefix = options.text("--out-prefix");

    // Read 'period target time_ps' lines
    struct Stop {
        long period;
        std::string target;
        double time;
    };
    std::vector<Stop> stops;
    long periods = 0;
    for (const NumberRow& row : read_rows(path)) {
        std::string where = path + ":" + std::to_string(row.line);
        if (row.words.size() != 3)
            throw InputError(where + ": expected 'period target_ps time_ps'");
        double index = row_number(path, row, 0, "period");
        if (index != std::floor(index) || index < 0)
            throw InputError(where + ": period " + row.words[0] + " is not a whole number from 0");
        row_number(path, row, 1, "target_ps");
        stops.push_back({static_cast<long>(index), row.words[1], row_number(path, row, 2, "time_ps")});
        periods = std::max(periods, stops.back().period + 1);
    }
    if (stops.empty())
        throw InputError(path + ": no stop edge");

    // Give each part an equal share of the periods, and move its times back by its first period
    std::vector<long> first(parts, -1);
    std::vector<std::string> lines(parts);
    std::vector<long> counts(parts, 0);
    for (const Stop& stop : stops) {
        long part = stop.period * parts / periods;
        if (first[part] < 0 || stop.period < first[part])
            first[part] = stop.period;
    }
    for (const Stop& stop : stops) {
        long part = stop.period * parts / periods;
        char line[160];
        std::snprintf(line, sizeof line, "%ld %s %.3f\n", stop.period - first[part], stop.target.c_str(),
                      stop.time - static_cast<double>(first[part]) * period);
        lines[part] += line;
        ++counts[part];
    }
    for (long part = 0; part < parts; ++part)
        if (counts[part] == 0)
            throw InputError(path + ": sweep part " + std::to_string(part + 1) + " has no stop edge");

    // Write one schedule a part
    for (long part = 0; part < parts; ++part) {
        std::string name = prefix + std::to_string(part + 1) + ".schedule";
        std::ofstream file(name);
        if (!(file << lines[part]))
            throw InputError(name + ": cannot write");
        figure(out, "part_" + std::to_string(part + 1) + "_edges", static_cast<double>(counts[part]));
        figure(out, "part_" + std::to_string(part + 1) + "_first_period", static_cast<double>(first[part]));
    }
}
