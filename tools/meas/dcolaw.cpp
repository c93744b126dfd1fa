// DCO capacitance law
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <array>
#include <cmath>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

namespace {

constexpr int top_code = 63;
constexpr int least_points = 6;

// Bank values as the ring sees them (fF)
struct Banks {
    double cu_coarse;
    double cb1;
    double c_mid;
    double cu_middle;
    double cb2;
    double c_fine;
    double cu_fine;
};

struct Law {
    Banks banks;
    double k_ps_per_ff;
    double d_ff;
};

// Switched cell of spice/lasma_dco.sp: drawn capacitor, open switch and bottom wire in series when off
struct Cell {
    double on;
    double off;
};

Cell cell(double weight, int fins, double cscale, double wscale) {
    double drawn = cscale * 0.5 * (weight + std::sqrt(weight * weight + 4.0 * weight * (0.15 + 0.0113 * fins)));
    double bottom = 0.15 * wscale + 0.0113 * fins;
    return {drawn, drawn * bottom / (drawn + bottom)};
}

// Mean step of one code and the load of the open bank
std::pair<double, double> bank(double unit, const std::array<int, 6>& fins, double cscale, double wscale) {
    double steps = 0.0;
    double open = 0.0;
    for (int bit = 0; bit < 6; ++bit) {
        Cell c = cell(unit * (1 << bit), fins[bit], cscale, wscale);
        steps += c.on - c.off;
        open += c.off;
    }
    return {steps / top_code, open};
}

// Read the sizing parameters of the bank file
std::map<std::string, double> bank_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open");
    std::map<std::string, double> values;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream stream(line);
        std::string word;
        if (!(stream >> word) || word != ".param")
            continue;
        std::string assignment;
        stream >> assignment;
        std::size_t equals = assignment.find('=');
        if (equals == std::string::npos)
            throw InputError(path + ":" + std::to_string(number) + ": no '=' in the .param line");
        std::string name = assignment.substr(0, equals);
        std::string text = assignment.substr(equals + 1);
        if (!text.empty() && (text.back() == 'f' || text.back() == 'F'))
            text.pop_back();
        try {
            values[name] = parse_number(text, name);
        } catch (const UsageError& error) {
            throw InputError(path + ":" + std::to_string(number) + ": " + error.what());
        }
    }
    return values;
}

Banks banks_of(const std::string& path, double cscale, double wscale) {
    std::map<std::string, double> p = bank_parameters(path);
    for (const char* name : {"cu_coarse", "cb1", "cu_middle", "cb2", "cu_fine"})
        if (!p.count(name))
            throw InputError(path + ": no .param " + name);
    const std::array<int, 6> coarse_fins{8, 16, 32, 64, 128, 256};
    const std::array<int, 6> bridged_fins{2, 2, 4, 8, 16, 32};
    auto [cu_coarse, coarse_open] = bank(p["cu_coarse"], coarse_fins, cscale, wscale);
    auto [cu_middle, middle_open] = bank(p["cu_middle"], bridged_fins, cscale, wscale);
    auto [cu_fine, fine_open] = bank(p["cu_fine"], bridged_fins, cscale, wscale);
    (void)coarse_open;

    // Fixed loads of the bridged nodes: drawn load, wire and the open cells
    Banks banks{};
    banks.cu_coarse = cu_coarse;
    banks.cb1 = cscale * p["cb1"];
    banks.c_mid = cscale * 0.3 * p["cb1"] + 0.15 * wscale + middle_open;
    banks.cu_middle = cu_middle;
    banks.cb2 = cscale * p["cb2"];
    banks.c_fine = cscale * 4.0 * p["cb2"] + 0.15 * wscale + fine_open;
    banks.cu_fine = cu_fine;
    return banks;
}

double series(double a, double b) {
    return a * b / (a + b);
}

// Ring node load at a code set, bridges in series
double ring_capacitance(const Banks& b, int coarse, int middle, int fine) {
    double fine_node = b.c_fine + fine * b.cu_fine;
    double middle_node = b.c_mid + middle * b.cu_middle + series(b.cb2, fine_node);
    return coarse * b.cu_coarse + series(b.cb1, middle_node);
}

double law_frequency(const Law& law, int coarse, int middle, int fine) {
    return 1e12 / (law.k_ps_per_ff * (law.d_ff + ring_capacitance(law.banks, coarse, middle, fine)));
}

struct Point {
    int coarse;
    int middle;
    int fine;
    double frequency;
};

std::vector<Point> read_points(const std::string& path) {
    std::vector<Point> points;
    std::set<std::array<int, 3>> seen;
    for (const NumberRow& row : read_rows(path)) {
        std::string where = path + ":" + std::to_string(row.line);
        if (row.words.size() != 4)
            throw InputError(where + ": " + std::to_string(row.words.size()) +
                             " fields, 4 needed (coarse middle fine freq_hz)");
        std::array<int, 3> codes{};
        for (int i = 0; i < 3; ++i) {
            double code = row_number(path, row, i, "code");
            if (code != std::floor(code) || code < 0 || code > top_code)
                throw InputError(where + ": code " + row.words[i] + " is not an integer from 0 to 63");
            codes[i] = static_cast<int>(code);
        }
        double frequency = row_number(path, row, 3, "freq_hz");
        if (!(frequency > 0.0))
            throw InputError(where + ": frequency " + row.words[3] + " is not positive");
        if (!seen.insert(codes).second)
            throw InputError(where + ": code set given twice");
        points.push_back({codes[0], codes[1], codes[2], frequency});
    }
    return points;
}

// Fit period = k (d + C) with relative weights, and report the largest residual
void fit_law(const Options& options, std::ostream& out) {
    double cscale = options.number("--cscale");
    double wscale = options.number("--wscale");
    if (!(cscale > 0.0) || !(wscale >= 0.0))
        throw UsageError("--cscale must be positive and --wscale not negative");
    Banks banks = banks_of(options.text("--banks"), cscale, wscale);
    std::string table = options.text("--table");
    std::vector<Point> points = read_points(table);
    if (points.size() < static_cast<std::size_t>(least_points))
        throw InputError(table + ": " + std::to_string(points.size()) + " code sets, at least " +
                         std::to_string(least_points) + " needed");

    double s00 = 0.0, s01 = 0.0, s11 = 0.0, s0y = 0.0, s1y = 0.0;
    for (const Point& p : points) {
        double period = 1e12 / p.frequency;
        double c = ring_capacitance(banks, p.coarse, p.middle, p.fine);
        double weight = 1.0 / (period * period);
        s00 += weight * c * c;
        s01 += weight * c;
        s11 += weight;
        s0y += weight * c * period;
        s1y += weight * period;
    }
    double determinant = s00 * s11 - s01 * s01;
    if (!(determinant > 1e-12 * s00 * s11))
        throw InputError(table + ": the code sets span no range of capacitance");
    double k = (s0y * s11 - s1y * s01) / determinant;
    double offset = (s00 * s1y - s01 * s0y) / determinant;
    if (!(k > 0.0))
        throw InputError(table + ": period does not rise with capacitance");
    Law law{banks, k, offset / k};

    double worst = 0.0;
    for (const Point& p : points) {
        double measured = 1e12 / p.frequency;
        double fitted = 1e12 / law_frequency(law, p.coarse, p.middle, p.fine);
        worst = std::max(worst, std::fabs(fitted - measured) / measured * 100.0);
    }

    figure(out, "cu_coarse_ff", banks.cu_coarse);
    figure(out, "cb1_ff", banks.cb1);
    figure(out, "c_mid_ff", banks.c_mid);
    figure(out, "cu_middle_ff", banks.cu_middle);
    figure(out, "cb2_ff", banks.cb2);
    figure(out, "c_fine_ff", banks.c_fine);
    figure(out, "cu_fine_ff", banks.cu_fine);
    figure(out, "dco_k_ps_per_ff", law.k_ps_per_ff);
    figure(out, "dco_d_ff", law.d_ff);
    figure(out, "dco_fit_points", static_cast<double>(points.size()));
    figure(out, "dco_residual_pct", worst);
}

// Code nearest the target with the other codes held, ties to the lower code
template <typename Frequency>
int nearest(double target, Frequency frequency) {
    int best = 0;
    double distance = INFINITY;
    for (int code = 0; code <= top_code; ++code) {
        double d = std::fabs(frequency(code) - target);
        if (d < distance) {
            distance = d;
            best = code;
        }
    }
    return best;
}

// Local gain of one bank, centred where the code allows
template <typename Frequency>
double gain(int code, Frequency frequency) {
    int low = code > 0 ? code - 1 : code;
    int high = code < top_code ? code + 1 : code;
    return (frequency(high) - frequency(low)) / (high - low);
}

void pick_codes(const Options& options, std::ostream& out) {
    std::string path = options.text("--fit");
    bool given = options.has("--codes");
    if (given == options.has("--target"))
        throw UsageError("give either --target or --codes with --fit");
    int coarse = 0, middle = 0, fine = 0;
    if (given) {
        std::vector<std::string> words = split_list(options.text("--codes"), ',');
        if (words.size() != 3)
            throw UsageError("--codes must be C,M,F");
        int* code[3] = {&coarse, &middle, &fine};
        for (std::size_t i = 0; i < 3; ++i) {
            long value = parse_integer(words[i], "--codes");
            if (value < 0 || value > top_code)
                throw UsageError("--codes: " + words[i] + " is not a code from 0 to 63");
            *code[i] = static_cast<int>(value);
        }
    }
    double target = given ? 0.0 : options.number("--target");
    if (!given && !(target > 0.0))
        throw UsageError("--target must be a positive frequency in hertz");
    std::map<std::string, double> keys = read_keys(path);
    Law law{{key_of(keys, path, "cu_coarse_ff"), key_of(keys, path, "cb1_ff"), key_of(keys, path, "c_mid_ff"),
             key_of(keys, path, "cu_middle_ff"), key_of(keys, path, "cb2_ff"), key_of(keys, path, "c_fine_ff"),
             key_of(keys, path, "cu_fine_ff")},
            key_of(keys, path, "dco_k_ps_per_ff"),
            key_of(keys, path, "dco_d_ff")};
    const Banks& b = law.banks;
    for (double value : {b.cu_coarse, b.cb1, b.c_mid, b.cu_middle, b.cb2, b.c_fine, b.cu_fine, law.k_ps_per_ff})
        if (!(value > 0.0))
            throw InputError(path + ": bank values and dco_k_ps_per_ff must be positive");
    double slowest = law_frequency(law, top_code, top_code, top_code);
    double fastest = law_frequency(law, 0, 0, 0);
    if (!(slowest > 0.0) || !(fastest > 0.0))
        throw InputError(path + ": the law gives no positive frequency");

    // Search coarse, then middle, then fine, the others at mid code
    if (!given) {
        if (target < slowest || target > fastest)
            throw InputError("target " + format_number(target) + " Hz is outside the law's " +
                             format_number(slowest) + " to " + format_number(fastest) + " Hz");
        coarse = nearest(target, [&](int c) { return law_frequency(law, c, 32, 32); });
        middle = nearest(target, [&](int m) { return law_frequency(law, coarse, m, 32); });
        fine = nearest(target, [&](int f) { return law_frequency(law, coarse, middle, f); });
    }

    figure(out, "coarse", coarse);
    figure(out, "middle", middle);
    figure(out, "fine", fine);
    figure(out, "freq_hz", law_frequency(law, coarse, middle, fine));
    figure(out, "hz_per_fine", gain(fine, [&](int f) { return law_frequency(law, coarse, middle, f); }));
    figure(out, "hz_per_coarse", gain(coarse, [&](int c) { return law_frequency(law, c, middle, fine); }));
    figure(out, "hz_per_middle", gain(middle, [&](int m) { return law_frequency(law, coarse, m, fine); }));
}

}  // namespace

void run_dcolaw(const Options& options, std::ostream& out) {
    bool fitting = options.has("--table") || options.has("--banks") || options.has("--cscale") ||
                   options.has("--wscale");
    if (options.has("--fit") == fitting)
        throw UsageError("give either --table, --banks, --cscale and --wscale, or --fit with --target or --codes");
    if (fitting) {
        if (options.has("--target") || options.has("--codes"))
            throw UsageError("--target and --codes go with --fit");
        fit_law(options, out);
    } else {
        pick_codes(options, out);
    }
}
