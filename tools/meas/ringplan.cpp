// Ring period estimate and hold layout of a code sweep
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>

namespace {

constexpr int bits = 6;

// Bank values in fF from the .param lines of the banks file
std::map<std::string, double> bank_values(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open");
    std::map<std::string, double> values;
    std::string line;
    while (std::getline(file, line)) {
        if (line.rfind(".param", 0) != 0)
            continue;
        std::size_t name_start = line.find_first_not_of(" \t", 6);
        std::size_t equals = line.find('=', name_start);
        if (name_start == std::string::npos || name_start == 6 || equals == std::string::npos)
            throw InputError(path + ": '" + line + "' is not '.param name=value'");
        std::string value = line.substr(equals + 1);
        value = value.substr(0, value.find_first_of(" \t\r"));
        if (!value.empty() && value.back() == 'f')
            value.pop_back();
        try {
            values[line.substr(name_start, equals - name_start)] = parse_number(value, "bank value");
        } catch (const UsageError& error) {
            throw InputError(path + ": " + error.what());
        }
    }
    return values;
}

struct RingModel {
    double cscale;
    double wscale;

    // Capacitance of one bank cell of unit W: its bottom plate through the switch when on, in series with the
    // switch's off capacitance when off
    double cell(double unit, int fins, bool on) const {
        double bottom = 0.15 + 0.0113 * fins;
        double drawn = cscale * 0.5 * (unit + std::sqrt(unit * unit + 4 * unit * bottom));
        if (on)
            return drawn;
        bottom = 0.15 * wscale + 0.0113 * fins;
        return drawn * bottom / (drawn + bottom);
    }

    double bank(long code, double unit, const int (&fins)[bits]) const {
        double sum = 0;
        for (int i = 0; i < bits; ++i)
            sum += cell(std::pow(2.0, i) * unit, fins[i], (code >> i) % 2 == 1);
        return sum;
    }
};

double series(double a, double b) {
    return a * b / (a + b);
}

}  // namespace

void run_ringestimate(const Options& options, std::ostream& out) {
    std::string banks_path = options.text("--banks");
    RingModel model{options.number("--cscale"), options.number("--wscale")};
    double k = options.number("--k");
    double d = options.number("--d");
    if (!(model.cscale > 0.0 && model.wscale > 0.0 && k > 0.0))
        throw UsageError("--cscale, --wscale and --k must be positive");
    std::map<std::string, double> values = bank_values(banks_path);
    for (const char* name : {"cu_coarse", "cb1", "cu_middle", "cb2", "cu_fine"})
        if (!values.count(name))
            throw InputError(banks_path + ": no " + name);

    // Add up the node load through the bridges and estimate the period as k (d + C)
    // The model mirrors the DCO's netlist: drawn cells, fixed loads of 0.3 cb1 and 4 cb2, switch fins per bit.
    static const int small_fins[bits] = {2, 2, 4, 8, 16, 32};
    static const int coarse_fins[bits] = {8, 16, 32, 64, 128, 256};
    std::string path = options.text("--codes");
    std::string rows;
    for (const NumberRow& row : read_rows(path)) {
        if (row.words.size() != 3)
            throw InputError(path + ":" + std::to_string(row.line) + ": expected 'coarse middle fine'");
        long code[3];
        for (std::size_t bank = 0; bank < 3; ++bank) {
            double value = row_number(path, row, bank, "code");
            if (value != std::floor(value) || value < 0 || value > 63)
                throw InputError(path + ":" + std::to_string(row.line) + ": code " + row.words[bank] +
                                 " is not an integer from 0 to 63");
            code[bank] = static_cast<long>(value);
        }
        double fine = 0.15 * model.wscale + model.cscale * 4 * values["cb2"] +
                      model.bank(code[2], values["cu_fine"], small_fins);
        double middle = 0.15 * model.wscale + model.cscale * 0.3 * values["cb1"] +
                        model.bank(code[1], values["cu_middle"], small_fins) +
                        series(model.cscale * values["cb2"], fine);
        double node = 0.15 * model.wscale + model.bank(code[0], values["cu_coarse"], coarse_fins) +
                      series(model.cscale * values["cb1"], middle);
        char line[160];
        std::snprintf(line, sizeof line, "%ld %ld %ld %.4f %.6e\n", code[0], code[1], code[2], node,
                      k * (d + node) * 1e-12);
        rows += line;
    }
    if (rows.empty())
        throw InputError(path + ": no code set");
    out << rows;
}

void run_codeholds(const Options& options, std::ostream& out) {
    double periods = options.number("--periods");
    double margin = options.number("--margin");
    double steps = options.number("--steps");
    double settle = options.number("--settle");
    double fixed = options.number_or("--hold", 0.0);
    if (!(periods > 0.0 && margin > 0.0 && steps > 0.0 && settle >= 0.0 && fixed >= 0.0))
        throw UsageError("--periods, --margin and --steps must be positive, --settle and --hold not negative");

    // Read each code set's estimated period
    std::string path = options.text("--estimate");
    std::vector<double> period;
    for (const NumberRow& row : read_rows(path)) {
        if (row.words.size() != 5)
            throw InputError(path + ":" + std::to_string(row.line) +
                             ": expected 'coarse middle fine node_ff period_s'");
        period.push_back(row_number(path, row, 4, "period_s"));
        if (!(period.back() > 0.0))
            throw InputError(path + ":" + std::to_string(row.line) + ": the period is not positive");
    }
    if (period.empty())
        throw InputError(path + ": no code set");

    // Lay the holds end to end after six cycles and half a nanosecond of start-up, or from zero at a fixed length
    double start = fixed > 0 ? 0 : 0.5e-9 + 6 * period.front();
    double shortest = period.front();
    std::string rows;
    for (double t : period) {
        double hold = fixed > 0 ? fixed : t * (settle + 0.5 + periods) * margin;
        char line[160];
        std::snprintf(line, sizeof line, "%.6e %.6e %.6e\n", start, start + hold, t);
        rows += line;
        start += hold;
        shortest = std::min(shortest, t);
    }
    char step[64];
    std::snprintf(step, sizeof step, "step %.4e\n", shortest / margin / steps);
    out << rows << step;
}
