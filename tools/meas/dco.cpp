// DCO table figures
#include "commands.hpp"
#include "errors.hpp"
#include "wave.hpp"

#include <cmath>
#include <iostream>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>

namespace {

constexpr int top_code = 63;

struct Code {
    int coarse;
    int middle;
    int fine;
    bool operator<(const Code& other) const {
        if (coarse != other.coarse)
            return coarse < other.coarse;
        if (middle != other.middle)
            return middle < other.middle;
        return fine < other.fine;
    }
};

class Table {
public:
    explicit Table(const std::string& path);

    // Frequency or the first missing row
    double at(int coarse, int middle, int fine) const;

private:
    std::string path;
    std::map<Code, double> rows;
};

// Missing rows, kept apart from other input errors so --partial can skip them
struct MissingRow : InputError {
    explicit MissingRow(const std::string& message) : InputError(message) {}
};

std::string describe(int coarse, int middle, int fine) {
    return "(" + std::to_string(coarse) + "," + std::to_string(middle) + "," + std::to_string(fine) + ")";
}

Table::Table(const std::string& table_path) : path(table_path) {
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open");

    std::string line;
    std::size_t line_number = 0;
    bool first = true;
    while (std::getline(file, line)) {
        ++line_number;
        std::string where = path + ":" + std::to_string(line_number);
        std::istringstream stream(line);
        std::vector<std::string> fields;
        for (std::string field; stream >> field;)
            fields.push_back(field);
        if (fields.empty() || fields[0][0] == '#')
            continue;

        // Skip a header of column names
        bool header = fields == std::vector<std::string>{"coarse", "middle", "fine", "freq_hz"};
        if (header && first) {
            first = false;
            continue;
        }
        first = false;

        // Parse one row
        if (fields.size() != 4)
            throw InputError(where + ": " + std::to_string(fields.size()) + " fields, 4 needed (coarse middle fine freq_hz)");
        int codes[3];
        double frequency = 0.0;
        try {
            for (int i = 0; i < 3; ++i) {
                long code = parse_integer(fields[i], "code");
                if (code < 0 || code > top_code)
                    throw InputError(where + ": code " + fields[i] + " outside 0 to 63");
                codes[i] = static_cast<int>(code);
            }
            frequency = parse_number(fields[3], "freq_hz");
        } catch (const UsageError& error) {
            throw InputError(where + ": " + error.what());
        }
        if (!(frequency > 0.0))
            throw InputError(where + ": frequency " + fields[3] + " is not positive");
        Code code{codes[0], codes[1], codes[2]};
        if (!rows.emplace(code, frequency).second)
            throw InputError(where + ": codes " + describe(code.coarse, code.middle, code.fine) + " given twice");
    }
    if (file.bad())
        throw InputError(path + ": read error");
    if (rows.empty())
        throw InputError(path + ": no rows");
}

double Table::at(int coarse, int middle, int fine) const {
    auto found = rows.find(Code{coarse, middle, fine});
    if (found == rows.end())
        throw MissingRow(path + ": no row for codes " + describe(coarse, middle, fine));
    return found->second;
}

// Nearest span midpoint, ties to the lower code
template <typename Span>
int nearest_code(double target, Span span) {
    int best = 0;
    double best_distance = INFINITY;
    for (int code = 0; code <= top_code; ++code) {
        auto [high, low] = span(code);
        double distance = std::fabs(0.5 * (high + low) - target);
        if (distance < best_distance) {
            best = code;
            best_distance = distance;
        }
    }
    return best;
}

int coarse_nearest(const Table& table, double target) {
    return nearest_code(target, [&](int c) {
        return std::pair{table.at(c, 0, 0), table.at(c, top_code, top_code)};
    });
}

int middle_nearest(const Table& table, double target, int coarse) {
    return nearest_code(target, [&](int m) {
        return std::pair{table.at(coarse, m, 0), table.at(coarse, m, top_code)};
    });
}

double coarse_overlap(const Table& table) {
    double worst = INFINITY;
    for (int c = 0; c < top_code; ++c)
        worst = std::min(worst, table.at(c + 1, 0, 0) - table.at(c, top_code, top_code));
    return worst;
}

double middle_overlap(const Table& table, int coarse) {
    double worst = INFINITY;
    for (int m = 0; m < top_code; ++m)
        worst = std::min(worst, table.at(coarse, m + 1, 0) - table.at(coarse, m, top_code));
    return worst;
}

std::optional<int> coarse_option(const Options& options) {
    std::optional<long> coarse = options.maybe_integer("--coarse");
    if (coarse && (*coarse < 0 || *coarse > top_code))
        throw UsageError("--coarse must be 0 to 63");
    if (coarse)
        return static_cast<int>(*coarse);
    return std::nullopt;
}

double target_of(const Options& options) {
    double target = options.number("--target");
    if (!(target > 0.0))
        throw UsageError("--target must be a positive frequency in hertz");
    return target;
}

}  // namespace

void run_dco(const Options& options, std::ostream& out) {
    Table table(options.text("--table"));
    double target = target_of(options);
    std::optional<int> coarse_given = coarse_option(options);
    bool partial = options.has("--partial");

    // Collect figures, noting each missing one
    std::vector<std::pair<std::string, double>> figures;
    std::vector<std::string> missing;
    auto attempt = [&](const std::string& name, auto compute) -> std::optional<double> {
        try {
            double value = compute();
            figures.emplace_back(name, value);
            return value;
        } catch (const MissingRow& error) {
            missing.push_back(name + ": " + error.what());
            return std::nullopt;
        }
    };

    attempt("fmin_ghz", [&] { return table.at(top_code, top_code, top_code) / 1e9; });
    attempt("fmax_ghz", [&] { return table.at(0, 0, 0) / 1e9; });
    attempt("coarse_overlap_mhz", [&] { return coarse_overlap(table) / 1e6; });
    std::optional<double> coarse_near = attempt("coarse_near", [&] { return double(coarse_nearest(table, target)); });
    std::optional<int> coarse = coarse_given;
    if (!coarse && coarse_near)
        coarse = static_cast<int>(*coarse_near);
    if (coarse) {
        int c = *coarse;
        attempt("middle_overlap_mhz", [&] { return middle_overlap(table, c) / 1e6; });
        std::optional<double> middle_near =
            attempt("middle_near", [&] { return double(middle_nearest(table, target, c)); });
        if (middle_near) {
            int m = static_cast<int>(*middle_near);
            attempt("fine_step_khz", [&] { return (table.at(c, m, 0) - table.at(c, m, top_code)) / top_code / 1e3; });
        } else {
            missing.push_back("fine_step_khz: needs middle_near");
        }
    } else {
        missing.push_back("middle_overlap_mhz, middle_near, fine_step_khz: need coarse_near or --coarse");
    }

    // Refuse a partial set unless asked
    if (!missing.empty() && !partial)
        throw InputError(missing.front() + (missing.size() > 1 ? " (and " + std::to_string(missing.size() - 1) +
                                                                     " more figures missing)"
                                                               : ""));
    if (figures.empty())
        throw InputError(missing.front());
    for (const std::string& note : missing)
        std::cerr << "lasma_meas dco: not printed, " << note << '\n';
    for (const auto& [name, value] : figures)
        figure(out, name, value);
}

void run_nearest(const Options& options, std::ostream& out) {
    Table table(options.text("--table"));
    double target = target_of(options);
    std::string bank = options.text("--bank");
    std::optional<int> coarse = coarse_option(options);

    // Pick the code
    if (bank == "coarse") {
        if (coarse)
            throw UsageError("--coarse applies to --bank middle only");
        figure(out, "code", coarse_nearest(table, target));
    } else if (bank == "middle") {
        int c = coarse ? *coarse : coarse_nearest(table, target);
        figure(out, "code", middle_nearest(table, target, c));
    } else {
        throw UsageError("--bank must be coarse or middle");
    }
}
