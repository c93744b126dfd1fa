// Plain tables and noise arithmetic
#include "tables.hpp"
#include "errors.hpp"
#include "options.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>
#include <sstream>

std::vector<NumberRow> read_rows(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open");
    std::vector<NumberRow> rows;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream stream(line);
        NumberRow row{number, {}};
        for (std::string word; stream >> word;)
            row.words.push_back(word);
        if (row.words.empty() || row.words[0][0] == '#')
            continue;
        rows.push_back(row);
    }
    if (file.bad())
        throw InputError(path + ": read error");
    if (rows.empty())
        throw InputError(path + ": no rows");
    return rows;
}

double row_number(const std::string& path, const NumberRow& row, std::size_t index, const std::string& what) {
    std::string where = path + ":" + std::to_string(row.line);
    if (index >= row.words.size())
        throw InputError(where + ": no " + what);
    try {
        return parse_number(row.words[index], what);
    } catch (const UsageError& error) {
        throw InputError(where + ": " + error.what());
    }
}

std::map<std::string, double> read_keys(const std::string& path) {
    std::map<std::string, double> keys;
    for (const NumberRow& row : read_rows(path)) {
        if (row.words.size() != 2)
            throw InputError(path + ":" + std::to_string(row.line) + ": expected 'name value'");
        double value = row_number(path, row, 1, row.words[0]);
        if (!keys.emplace(row.words[0], value).second)
            throw InputError(path + ":" + std::to_string(row.line) + ": " + row.words[0] + " given twice");
    }
    return keys;
}

double key_of(const std::map<std::string, double>& keys, const std::string& path, const std::string& name) {
    auto found = keys.find(name);
    if (found == keys.end())
        throw InputError(path + ": no " + name);
    return found->second;
}

PeriodicSamples::PeriodicSamples(std::vector<double> phases, std::vector<double> values) {
    if (phases.size() != values.size() || phases.size() < 2)
        throw InputError("at least two samples over the cycle are needed");

    // Wrap into [0, 1) and sort by phase
    std::vector<std::size_t> order(phases.size());
    std::iota(order.begin(), order.end(), 0);
    for (double& x : phases)
        x -= std::floor(x);
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return phases[a] < phases[b]; });
    for (std::size_t i : order) {
        phase.push_back(phases[i]);
        value.push_back(values[i]);
    }
}

double PeriodicSamples::at(double x) const {
    x -= std::floor(x);
    std::size_t n = phase.size();
    std::size_t upper = static_cast<std::size_t>(std::upper_bound(phase.begin(), phase.end(), x) - phase.begin());

    // Interpolate across the wrap from the last sample to the first
    std::size_t before = upper == 0 ? n - 1 : upper - 1;
    std::size_t after = upper == n ? 0 : upper;
    double x0 = phase[before];
    double x1 = phase[after];
    if (after <= before)
        x1 += 1.0;
    if (x < x0)
        x += 1.0;
    if (x1 - x0 <= 0.0)
        return 0.5 * (value[before] + value[after]);
    return value[before] + (value[after] - value[before]) * (x - x0) / (x1 - x0);
}

double PeriodicSamples::largest_gap() const {
    double gap = phase.front() + 1.0 - phase.back();
    for (std::size_t i = 1; i < phase.size(); ++i)
        gap = std::max(gap, phase[i] - phase[i - 1]);
    return gap;
}

double cycle_mean(const std::vector<double>& phases, const std::vector<double>& values) {
    PeriodicSamples samples(phases, values);
    std::size_t n = samples.phase.size();
    double sum = 0.0;
    for (std::size_t i = 0; i < n; ++i) {
        std::size_t next = (i + 1) % n;
        double width = samples.phase[next] - samples.phase[i];
        if (next == 0)
            width += 1.0;
        sum += 0.5 * (samples.value[i] + samples.value[next]) * width;
    }
    return sum;
}

SpectrumParts fit_white_flicker(const std::vector<double>& frequency, const std::vector<double>& density,
                                double from, double to, const std::string& what) {
    // Solve the 2x2 normal equations of (white + flicker / f) / S = 1
    double saa = 0.0, sab = 0.0, sbb = 0.0, sa1 = 0.0, sb1 = 0.0;
    std::size_t used = 0;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        double f = frequency[i];
        if (f < from || f > to)
            continue;
        if (!(f > 0.0) || !(density[i] > 0.0))
            throw InputError(what + ": spectrum value at " + format_number(f) + " Hz is not positive");
        double a = 1.0 / density[i];
        double b = 1.0 / (f * density[i]);
        saa += a * a;
        sab += a * b;
        sbb += b * b;
        sa1 += a;
        sb1 += b;
        ++used;
    }
    if (used < 3)
        throw InputError(what + ": fewer than three spectrum points in the fit band");
    double determinant = saa * sbb - sab * sab;
    SpectrumParts parts{0.0, 0.0};
    if (determinant > 0.0) {
        parts.white = (sa1 * sbb - sb1 * sab) / determinant;
        parts.flicker = (saa * sb1 - sab * sa1) / determinant;
    }

    // Fall back to white alone when the slope is not resolved
    if (!(determinant > 0.0) || parts.flicker < 0.0) {
        parts.flicker = 0.0;
        parts.white = sa1 / saa;
    }
    if (parts.white < 0.0) {
        parts.white = 0.0;
        parts.flicker = sb1 / sbb;
    }
    if (!(parts.white > 0.0) && !(parts.flicker > 0.0))
        throw InputError(what + ": no noise in the spectrum");
    return parts;
}

std::vector<double> summed_columns(const std::string& path, const std::vector<std::string>& columns,
                                   std::vector<double>& frequency) {
    Wave wave = read_wave(path, columns);
    frequency = wave.time;
    std::vector<double> sum(wave.time.size(), 0.0);
    for (const std::string& name : columns) {
        const std::vector<double>& column = wave.column(name);
        for (std::size_t i = 0; i < sum.size(); ++i)
            sum[i] += column[i];
    }
    return sum;
}
