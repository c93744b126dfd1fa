// DCO law's probe, code sets and parts
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace {

constexpr long top_code = 63;

// Round to six significant digits, as the holds of dco_codes.sh take the ring constants
double six_digits(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return std::stod(text);
}

// Read the one row of a file that holds a single code set
NumberRow single_row(const std::string& path, std::size_t least_words, const std::string& layout) {
    std::vector<NumberRow> rows = read_rows(path);
    if (rows.size() != 1)
        throw InputError(path + ": " + std::to_string(rows.size()) + " rows, one code set expected");
    if (rows.front().words.size() < least_words)
        throw InputError(path + ":" + std::to_string(rows.front().line) + ": expected '" + layout + "'");
    return rows.front();
}

long code_of(const std::string& path, const NumberRow& row, std::size_t index) {
    double value = row_number(path, row, index, "code");
    if (value != std::floor(value) || value < 0 || value > top_code)
        throw InputError(path + ":" + std::to_string(row.line) + ": code " + row.words[index] +
                         " is not an integer from 0 to 63");
    return static_cast<long>(value);
}

long code_option(const Options& options, const std::string& name) {
    long code = options.integer(name);
    if (code < 0 || code > top_code)
        throw UsageError(name + " must be a code from 0 to 63");
    return code;
}

}  // namespace

void run_lawprobe(const Options& options, std::ostream& out) {
    double tolerance = options.number_or("--tolerance", 0.06);
    if (!(tolerance > 0.0 && tolerance < 1.0))
        throw UsageError("--tolerance must lie between 0 and 1");

    // Read the estimate, the measured probe and the constants behind the estimate
    std::string estimate_path = options.text("--estimate");
    std::string probe_path = options.text("--probe");
    std::string constants_path = options.text("--constants");
    NumberRow estimate = single_row(estimate_path, 5, "coarse middle fine node_ff period_s");
    NumberRow probe = single_row(probe_path, 4, "coarse middle fine freq_hz");
    for (std::size_t bank = 0; bank < 3; ++bank)
        if (code_of(estimate_path, estimate, bank) != code_of(probe_path, probe, bank))
            throw InputError(probe_path + ": the probe's codes differ from the estimate's in " + estimate_path);
    double period = row_number(estimate_path, estimate, 4, "period_s");
    double frequency = row_number(probe_path, probe, 3, "freq_hz");
    if (!(period > 0.0))
        throw InputError(estimate_path + ": the estimated period is not positive");
    if (!(frequency > 0.0))
        throw InputError(probe_path + ": the probe's frequency is not positive");
    NumberRow constants = single_row(constants_path, 2, "k_ps_per_ff d_ff");
    if (constants.words.size() != 2)
        throw InputError(constants_path + ": expected 'k_ps_per_ff d_ff'");
    double k = row_number(constants_path, constants, 0, "k_ps_per_ff");
    double d = row_number(constants_path, constants, 1, "d_ff");
    if (!(k > 0.0))
        throw InputError(constants_path + ": k is not positive");

    // Scale k by the measured period over the estimate when they differ by more than the tolerance
    // The ratio is taken at the six digits that the bench logs, and k is scaled by that figure.
    double ratio = six_digits(1.0 / frequency / period);
    bool scaled = ratio > 1.0 + tolerance || ratio < 1.0 - tolerance;
    figure(out, "ratio", ratio);
    figure(out, "scaled", scaled ? 1.0 : 0.0);
    figure(out, "k_ps_per_ff", six_digits(scaled ? k * ratio : k));
    figure(out, "d_ff", six_digits(d));
}

void run_lawsets(const Options& options, std::ostream& out) {
    long coarse = code_option(options, "--coarse");

    // Take the coarse codes on either side, or the two on the inner side at a bank end
    long low = coarse > 0 ? coarse - 1 : coarse + 2;
    long high = coarse < top_code ? coarse + 1 : coarse - 2;
    long lowest = std::min({low, coarse, high});
    long highest = std::max({low, coarse, high});
    figure(out, "low", static_cast<double>(low));
    figure(out, "high", static_cast<double>(high));
    figure(out, "lowest", static_cast<double>(lowest));
    figure(out, "highest", static_cast<double>(highest));

    // Judge a pick of the law fitted to those sets
    if (options.has("--pick")) {
        long pick = code_option(options, "--pick");
        figure(out, "in_sets", pick >= lowest && pick <= highest ? 1.0 : 0.0);
    }
}

void run_lawparts(const Options& options, std::ostream& out) {
    std::string path = options.text("--rows");
    long sweep = options.integer("--sweep");
    std::vector<NumberRow> rows = read_rows(path);
    if (sweep < 2 || sweep >= static_cast<long>(rows.size()))
        throw InputError(path + ": " + std::to_string(rows.size()) + " rows cannot hold a coarse sweep of " +
                         std::to_string(sweep) + " sets in two parts and the ends in a third");

    // Read each code set and the length of its hold
    std::vector<std::string> codes;
    std::vector<double> holds;
    double total = 0.0;
    for (const NumberRow& row : rows) {
        if (row.words.size() != 8)
            throw InputError(path + ":" + std::to_string(row.line) +
                             ": expected 'coarse middle fine node_ff period_s start_s stop_s period_s'");
        for (std::size_t column = 3; column < 8; ++column)
            row_number(path, row, column, "a number");
        codes.push_back(std::to_string(code_of(path, row, 0)) + " " + std::to_string(code_of(path, row, 1)) + " " +
                        std::to_string(code_of(path, row, 2)));
        double hold = row_number(path, row, 6, "stop_s") - row_number(path, row, 5, "start_s");
        if (!(hold > 0.0))
            throw InputError(path + ":" + std::to_string(row.line) + ": the hold does not end after its start");
        holds.push_back(hold);
        if (static_cast<long>(holds.size()) <= sweep)
            total += hold;
    }

    // Cut the sweep where half its hold time has gone, the first set always in the first part
    std::string parts[3];
    double sum = 0.0;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        std::size_t part = 2;
        if (static_cast<long>(i) < sweep) {
            part = sum < total / 2 || i == 0 ? 0 : 1;
            sum += holds[i];
        }
        parts[part] += (parts[part].empty() ? "" : " ") + codes[i];
    }
    if (parts[1].empty())
        throw InputError(path + ": the sweep's last code set holds more than half its time, so the second part is empty");
    for (const std::string& part : parts)
        out << "part = " << part << '\n';
}
