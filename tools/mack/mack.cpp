// MACK bank sizing
#include "mack.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace mack {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string trim(const std::string& text)
{
    const char* blanks = " \t\r\n";
    std::size_t first = text.find_first_not_of(blanks);
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(blanks);
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

std::string read_text(const std::string& path, const char* what)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error("can't read " + std::string(what) + " " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad())
        throw Error("can't read " + std::string(what) + " " + path);
    return text.str();
}

std::string format(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string format_fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

}  // namespace

// Bridges and banks

double series(double a, double b)
{
    if (a + b <= 0)
        return 0;
    return a * b / (a + b);
}

double shrink_factor(double bridge, double node)
{
    double ratio = bridge / (bridge + node);
    return ratio * ratio;
}

double shrink_step(double unit, double bridge, double node)
{
    return unit * shrink_factor(bridge, node);
}

double bank_capacitance(int code, double unit, double off_unit)
{
    if (code < 0 || code > code_max)
        throw Error("bank code " + std::to_string(code) + " outside 0 to " + std::to_string(code_max));
    int switched = code;
    int open = code_max - code;
    return switched * unit + open * series(unit, off_unit);
}

Nodes node_capacitance(const Banks& banks, const Codes& codes)
{
    Nodes nodes;
    nodes.fine = banks.c_fine_par + bank_capacitance(codes.fine, banks.cu_fine, banks.c_off_unit);
    nodes.middle = banks.c_mid_par + bank_capacitance(codes.middle, banks.cu_middle, banks.c_off_unit)
                   + series(banks.cb2, nodes.fine);
    nodes.ring = banks.c_node + bank_capacitance(codes.coarse, banks.cu_coarse, banks.c_off_unit)
                 + series(banks.cb1, nodes.middle);
    return nodes;
}

// Quantisation noise

double quantisation_noise(double step_hz, double reference_hz, double offset_hz)
{
    if (!(step_hz > 0) || !(reference_hz > 0) || !(offset_hz > 0))
        throw Error("quantisation noise needs a positive step, reference and offset");
    double x = offset_hz / reference_hz;
    double sinc = std::sin(pi * x) / (pi * x);
    double ratio = step_hz / offset_hz;
    return ratio * ratio / 12.0 / reference_hz * sinc * sinc;
}

double to_db(double ratio)
{
    return 10.0 * std::log10(ratio);
}

// Configuration

Config parse_config(const std::string& text, const std::string& source)
{
    Config config;
    double coarse_size = -1;
    std::map<std::string, double*> keys = {
        {"f_size", &config.f_size},         {"coarse_size", &coarse_size},
        {"c_node", &config.c_node},         {"cu_coarse", &config.cu_coarse},
        {"c_off_unit", &config.c_off_unit}, {"cb1", &config.cb1},
        {"cb2", &config.cb2},               {"c_mid_par", &config.c_mid_par},
        {"c_fine_par", &config.c_fine_par}, {"middle_span", &config.middle_span},
        {"fine_step_hz", &config.fine_step_hz},
    };
    std::map<std::string, int> seen;

    // Read key lines
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = source + ":" + std::to_string(number) + ": ";
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        line = trim(line);
        if (line.empty())
            continue;

        std::size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw Error(where + "expected key = value");
        std::string key = trim(line.substr(0, equals));
        std::string value_text = trim(line.substr(equals + 1));
        auto slot = keys.find(key);
        if (slot == keys.end())
            throw Error(where + "unknown key '" + key + "'");
        if (seen.count(key))
            throw Error(where + "key '" + key + "' repeated, first at line " + std::to_string(seen[key]));
        double value = 0;
        if (!parse_number(value_text, value))
            throw Error(where + "'" + value_text + "' is not a number for " + key);
        *slot->second = value;
        seen[key] = number;
    }

    // Check completeness
    for (const auto& key : keys)
        if (!seen.count(key.first))
            throw Error(source + ": missing key '" + key.first + "'");

    // Check ranges
    auto require = [&](bool condition, const std::string& key, const std::string& rule) {
        if (!condition)
            throw Error(source + ":" + std::to_string(seen[key]) + ": " + key + " must be " + rule);
    };
    require(config.f_size > 0, "f_size", "above 0");
    require(coarse_size >= 0 && coarse_size <= code_max && coarse_size == std::floor(coarse_size), "coarse_size",
            "an integer from 0 to 63");
    config.coarse_size = static_cast<int>(coarse_size);
    require(config.c_node > 0, "c_node", "above 0");
    require(config.cu_coarse > 0, "cu_coarse", "above 0");
    require(config.c_off_unit >= 0, "c_off_unit", "0 or above");
    require(config.cb1 > 0, "cb1", "above 0");
    require(config.cb2 > 0, "cb2", "above 0");
    require(config.c_mid_par >= 0, "c_mid_par", "0 or above");
    require(config.c_fine_par >= 0, "c_fine_par", "0 or above");
    require(config.middle_span > 0 && config.middle_span < 1, "middle_span", "between 0 and 1");
    require(config.fine_step_hz > 0, "fine_step_hz", "above 0");
    return config;
}

Config read_config(const std::string& path)
{
    return parse_config(read_text(path, "config"), path);
}

Banks banks_of(const Config& config, double cu_middle, double cu_fine)
{
    Banks banks;
    banks.c_node = config.c_node;
    banks.cu_coarse = config.cu_coarse;
    banks.c_off_unit = config.c_off_unit;
    banks.cb1 = config.cb1;
    banks.cb2 = config.cb2;
    banks.c_mid_par = config.c_mid_par;
    banks.c_fine_par = config.c_fine_par;
    banks.cu_middle = cu_middle;
    banks.cu_fine = cu_fine;
    return banks;
}

// Figures

Worst smallest_ratio(const std::vector<double>& numerators, const std::vector<double>& denominators)
{
    if (numerators.empty() || numerators.size() != denominators.size())
        throw Error("ratio lists are empty or of unequal length");
    Worst worst;
    for (std::size_t i = 0; i < numerators.size(); ++i) {
        if (!(denominators[i] > 0))
            throw Error("ratio with a denominator of 0 or below at " + std::to_string(i));
        double ratio = numerators[i] / denominators[i];
        if (i == 0 || ratio < worst.value) {
            worst.value = ratio;
            worst.index = i;
        }
    }
    return worst;
}

double frequency(const Config& config, const Banks& banks, const Codes& codes)
{
    Codes sizing{config.coarse_size, size_code, size_code};
    return config.f_size * node_capacitance(banks, sizing).ring / node_capacitance(banks, codes).ring;
}

namespace {

double middle_span_of(const Config& config, const Banks& banks)
{
    double low = frequency(config, banks, {config.coarse_size, 0, size_code});
    double high = frequency(config, banks, {config.coarse_size, code_max, size_code});
    return (low - high) / config.f_size;
}

double fine_step_of(const Config& config, const Banks& banks)
{
    double low = frequency(config, banks, {config.coarse_size, size_code, 0});
    double high = frequency(config, banks, {config.coarse_size, size_code, code_max});
    return (low - high) / bank_codes;
}

}  // namespace

Figures evaluate(const Config& config, const Banks& banks)
{
    Figures figures;
    figures.middle_span = middle_span_of(config, banks);
    figures.fine_step_hz = fine_step_of(config, banks);

    // Collect fine spans against middle steps
    std::vector<double> spans;
    std::vector<double> steps;
    for (int coarse = 0; coarse <= code_max; ++coarse)
        for (int middle = 0; middle < code_max; ++middle) {
            spans.push_back(frequency(config, banks, {coarse, middle, 0})
                            - frequency(config, banks, {coarse, middle, code_max}));
            steps.push_back(frequency(config, banks, {coarse, middle, size_code})
                            - frequency(config, banks, {coarse, middle + 1, size_code}));
        }
    Worst worst = smallest_ratio(spans, steps);
    figures.fine_span_middle_steps = worst.value;
    figures.worst_coarse = static_cast<int>(worst.index) / code_max;
    figures.worst_middle = static_cast<int>(worst.index) % code_max;

    figures.f_max = frequency(config, banks, {0, 0, 0});
    figures.f_min = frequency(config, banks, {code_max, code_max, code_max});
    figures.noise_dbc = to_db(quantisation_noise(figures.fine_step_hz, noise_reference_hz, noise_offset_hz));
    return figures;
}

// Sizing

namespace {

constexpr double unit_lowest = 1e-6;
constexpr double unit_highest = 1e3;
constexpr int scan_points = 271;
constexpr double solve_tolerance = 1e-7;

// Smallest unit on a log scan whose figure reaches the target, refined by bisection.
// A figure that can't be evaluated (NaN) counts as below the target.
bool first_crossing(const std::function<double(double)>& figure, double target, double& unit)
{
    double ratio = std::pow(unit_highest / unit_lowest, 1.0 / (scan_points - 1));
    if (figure(unit_lowest) >= target)
        return false;
    double below = unit_lowest;
    for (int i = 1; i < scan_points; ++i) {
        double trial = unit_lowest * std::pow(ratio, i);
        if (figure(trial) >= target) {
            double above = trial;
            for (int step = 0; step < 200 && above / below > 1 + 1e-14; ++step) {
                double middle = std::sqrt(below * above);
                if (figure(middle) >= target)
                    above = middle;
                else
                    below = middle;
            }
            unit = above;
            return true;
        }
        below = trial;
    }
    return false;
}

double solve_fine(const Config& config, double cu_middle)
{
    double cu_fine = 0;
    auto step = [&](double unit) { return fine_step_of(config, banks_of(config, cu_middle, unit)); };
    if (!first_crossing(step, config.fine_step_hz, cu_fine))
        return std::nan("");
    return cu_fine;
}

}  // namespace

Solution size(const Config& config)
{
    // Solve middle unit around the fine solve
    auto span = [&](double cu_middle) {
        double cu_fine = solve_fine(config, cu_middle);
        if (std::isnan(cu_fine))
            return std::nan("");
        return middle_span_of(config, banks_of(config, cu_middle, cu_fine));
    };
    Solution solution;
    if (!first_crossing(span, config.middle_span, solution.cu_middle))
        throw Error("no middle unit from " + format(unit_lowest) + " to " + format(unit_highest)
                    + " fF reaches middle_span " + format(config.middle_span) + " with the fine step met"
                    + " (cb1 or c_off_unit too small for the span)");
    solution.cu_fine = solve_fine(config, solution.cu_middle);
    if (std::isnan(solution.cu_fine))
        throw Error("no fine unit reaches fine_step_hz " + format(config.fine_step_hz));

    // Check targets on the exact equations
    solution.figures = evaluate(config, banks_of(config, solution.cu_middle, solution.cu_fine));
    double span_error = std::fabs(solution.figures.middle_span / config.middle_span - 1);
    double step_error = std::fabs(solution.figures.fine_step_hz / config.fine_step_hz - 1);
    if (span_error > solve_tolerance || step_error > solve_tolerance)
        throw Error("solution misses its targets: middle span " + format(solution.figures.middle_span)
                    + ", fine step " + format(solution.figures.fine_step_hz) + " Hz");
    return solution;
}

// Bank file

namespace {

const char* const capacitor_names[] = {"cu_coarse", "cb1", "cu_middle", "cb2", "cu_fine"};

}  // namespace

std::string bank_file_text(const Config& config, const Solution& solution, const std::string& config_path)
{
    const Figures& figures = solution.figures;
    std::ostringstream text;
    text << "* LASMA DCO bank values\n"
         << "* Generated by tools/mack from " << config_path << ". Do not edit by hand, run make banks.\n"
         << "* Sizing law at coarse " << config.coarse_size << ", " << format(config.f_size / 1e9)
         << " GHz: middle span " << format_fixed(figures.middle_span, 4) << " of f, fine step "
         << format_fixed(figures.fine_step_hz / 1e3, 1) << " kHz, fine span "
         << format_fixed(figures.fine_span_middle_steps, 2) << " middle steps\n";
    double values[] = {config.cu_coarse, config.cb1, solution.cu_middle, config.cb2, solution.cu_fine};
    for (int i = 0; i < 5; ++i)
        text << ".param " << capacitor_names[i] << "=" << format(values[i]) << "f\n";
    return text.str();
}

BankFile parse_bank_file(const std::string& text, const std::string& source)
{
    BankFile banks;
    std::map<std::string, double*> slots = {
        {"cu_coarse", &banks.cu_coarse}, {"cb1", &banks.cb1}, {"cu_middle", &banks.cu_middle},
        {"cb2", &banks.cb2},             {"cu_fine", &banks.cu_fine},
    };
    std::map<std::string, bool> seen;

    // Read parameter lines
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = source + ":" + std::to_string(number) + ": ";
        line = trim(line);
        if (line.empty() || line[0] == '*')
            continue;
        const std::string keyword = ".param ";
        std::size_t equals = line.find('=');
        if (line.compare(0, keyword.size(), keyword) != 0 || equals == std::string::npos)
            throw Error(where + "expected .param name=value");
        std::string name = trim(line.substr(keyword.size(), equals - keyword.size()));
        std::string value_text = trim(line.substr(equals + 1));
        auto slot = slots.find(name);
        if (slot == slots.end())
            throw Error(where + "unknown parameter '" + name + "'");
        if (seen.count(name))
            throw Error(where + "parameter '" + name + "' repeated");

        // Strip femto suffix
        if (value_text.empty() || value_text.back() != 'f')
            throw Error(where + name + " must carry the f suffix");
        value_text.pop_back();
        double value = 0;
        if (!parse_number(value_text, value) || !(value > 0))
            throw Error(where + "'" + value_text + "' is not a positive number for " + name);
        *slot->second = value;
        seen[name] = true;
    }

    for (const auto& slot : slots)
        if (!seen.count(slot.first))
            throw Error(source + ": missing parameter '" + slot.first + "'");
    return banks;
}

BankFile read_bank_file(const std::string& path)
{
    return parse_bank_file(read_text(path, "bank file"), path);
}

}  // namespace mack
