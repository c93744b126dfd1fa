// Windows of whole cycles in the holds of a code sweep
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>

void run_holdwindows(const Options& options, std::ostream& out) {
    double periods = options.number("--periods");
    if (!(periods > 0.0) || 2.0 * periods != std::floor(2.0 * periods))
        throw UsageError("--periods must be a positive whole number of half cycles");
    double settle = options.number("--settle");
    if (!(settle >= 0.0))
        throw UsageError("--settle must not be negative");
    std::size_t crossings_a_window = static_cast<std::size_t>(2.0 * periods);

    // Read the probe's crossings, two a cycle
    std::string edges_path = options.text("--edges");
    std::vector<double> edges;
    for (const NumberRow& row : read_rows(edges_path)) {
        if (row.words.size() != 1)
            throw InputError(edges_path + ":" + std::to_string(row.line) + ": expected one crossing time a line");
        edges.push_back(row_number(edges_path, row, 0, "crossing time"));
        if (edges.size() > 1 && !(edges.back() > edges[edges.size() - 2]))
            throw InputError(edges_path + ":" + std::to_string(row.line) + ": crossing times do not increase");
    }

    // Take the first crossing after each hold's settling time and the whole cycles after it
    std::string rows_path = options.text("--rows");
    std::string schedule;
    std::size_t windows = 0;
    std::size_t short_holds = 0;
    std::vector<std::string> first_short;
    for (const NumberRow& row : read_rows(rows_path)) {
        if (row.words.size() != 8)
            throw InputError(rows_path + ":" + std::to_string(row.line) +
                             ": expected 'coarse middle fine node_ff period_s start_s stop_s period_s'");
        for (std::size_t column = 0; column < 8; ++column)
            row_number(rows_path, row, column, "a number");
        double start = row_number(rows_path, row, 5, "start_s");
        double stop = row_number(rows_path, row, 6, "stop_s");
        double period = row_number(rows_path, row, 7, "period_s");
        double settled = start + settle * period;
        auto first = std::lower_bound(edges.begin(), edges.end(), settled);
        std::size_t index = static_cast<std::size_t>(first - edges.begin());
        if (first == edges.end() || index + crossings_a_window >= edges.size() ||
            edges[index + crossings_a_window] > stop) {
            if (++short_holds == 1)
                first_short = {row.words[0], row.words[1], row.words[2]};
            continue;
        }
        char line[160];
        std::snprintf(line, sizeof line, "%.9e %.9e %s %s %s\n", edges[index] - 1e-12,
                      edges[index + crossings_a_window] + 1e-12, row.words[0].c_str(), row.words[1].c_str(),
                      row.words[2].c_str());
        schedule += line;
        ++windows;
    }
    if (windows + short_holds == 0)
        throw InputError(rows_path + ": no hold");

    // Write the schedule only when every hold has its cycles
    if (short_holds == 0) {
        std::string out_path = options.text("--out");
        std::ofstream file(out_path);
        if (!(file << schedule))
            throw InputError(out_path + ": cannot write");
    }
    figure(out, "windows", static_cast<double>(windows));
    figure(out, "short_holds", static_cast<double>(short_holds));
    if (short_holds > 0) {
        figure(out, "short_coarse", parse_number(first_short[0], "code"));
        figure(out, "short_middle", parse_number(first_short[1], "code"));
        figure(out, "short_fine", parse_number(first_short[2], "code"));
    }
}
