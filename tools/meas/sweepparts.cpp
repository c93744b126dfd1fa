// Sweep schedule in parts of whole periods
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>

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
