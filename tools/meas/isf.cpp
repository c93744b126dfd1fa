// Impulse sensitivity from charge kicks in one transient
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>

namespace {

struct Kick {
    double start;
    double stop;
    double charge;
};

std::vector<Kick> read_kicks(const std::string& path) {
    std::vector<Kick> kicks;
    for (const NumberRow& row : read_rows(path)) {
        std::string where = path + ":" + std::to_string(row.line);
        if (row.words.size() != 3)
            throw InputError(where + ": expected start_s stop_s charge_c");
        Kick kick{row_number(path, row, 0, "start_s"), row_number(path, row, 1, "stop_s"),
                  row_number(path, row, 2, "charge_c")};
        if (!(kick.stop > kick.start) || kick.charge == 0.0)
            throw InputError(where + ": a kick needs stop after start and a charge");
        kicks.push_back(kick);
    }
    std::sort(kicks.begin(), kicks.end(), [](const Kick& a, const Kick& b) { return a.start < b.start; });
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (kicks[k].start < kicks[k - 1].stop)
            throw InputError(path + ": kicks overlap");
    return kicks;
}

// Solve a symmetric positive system in place by Gaussian elimination with pivoting
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b) {
    std::size_t n = b.size();
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t row = col + 1; row < n; ++row)
            if (std::fabs(a[row][col]) > std::fabs(a[pivot][col]))
                pivot = row;
        if (!(std::fabs(a[pivot][col]) > 1e-12 * std::fabs(a[0][0])))
            throw InputError("the edge train does not determine every kick's shift");
        std::swap(a[col], a[pivot]);
        std::swap(b[col], b[pivot]);
        for (std::size_t row = col + 1; row < n; ++row) {
            double factor = a[row][col] / a[col][col];
            for (std::size_t j = col; j < n; ++j)
                a[row][j] -= factor * a[col][j];
            b[row] -= factor * b[col];
        }
    }
    std::vector<double> x(n);
    for (std::size_t i = n; i-- > 0;) {
        double sum = b[i];
        for (std::size_t j = i + 1; j < n; ++j)
            sum -= a[i][j] * x[j];
        x[i] = sum / a[i][i];
    }
    return x;
}

struct Crossing {
    double time;
    std::size_t stream;
    long cycle;
};

}  // namespace

void run_isf(const Options& options, std::ostream& out) {
    std::vector<std::string> signals = split_list(options.text("--signal"), ',');
    double threshold = options.number("--vth");
    double settle = options.number_or("--settle", 1.0);
    double most_gap = options.number_or("--max-gap", 0.125);
    std::string table_path = options.text("--out");
    if (!(settle >= 0.0) || !(most_gap > 0.0))
        throw UsageError("--settle must not be negative and --max-gap must be positive");
    for (const std::string& signal : signals)
        if (signal.empty())
            throw UsageError("--signal has an empty name");
    Wave wave = read_wave(options.text("--wave"), signals);
    Window window{options.number_or("--from", wave.start()), options.number_or("--to", wave.stop())};
    check_window(wave, window);
    std::vector<Kick> kicks = read_kicks(options.text("--kicks"));

    // Number each signal's crossings by its own cycles, rising and falling apart
    // The first signal's rising crossings are the phase reference.
    std::vector<Crossing> all;
    std::vector<double> reference;
    for (std::size_t s = 0; s < signals.size(); ++s) {
        std::vector<double> rising =
            inside(crossings(wave, signals[s], threshold, Edge::rising), window);
        std::vector<double> falling =
            inside(crossings(wave, signals[s], threshold, Edge::falling), window);
        for (std::size_t i = 0; i < rising.size(); ++i)
            all.push_back({rising[i], 2 * s, static_cast<long>(i)});
        for (double t : falling) {
            long cycle = static_cast<long>(std::upper_bound(rising.begin(), rising.end(), t) - rising.begin()) - 1;
            if (cycle >= 0)
                all.push_back({t, 2 * s + 1, cycle});
        }
        if (s == 0)
            reference = rising;
    }
    std::vector<double> before_kicks;
    for (double t : reference)
        if (t < kicks.front().start)
            before_kicks.push_back(t);
    if (before_kicks.size() < 3)
        throw InputError(wave.path + ": fewer than three rising crossings before the first kick");
    double period_guess = (before_kicks.back() - before_kicks.front()) / static_cast<double>(before_kicks.size() - 1);
    if (kicks.back().stop + settle * period_guess > window.to)
        throw InputError(wave.path + ": the window ends before the last kick has settled");

    // Keep crossings clear of every kick and its settling
    std::size_t count = kicks.size();
    std::vector<Crossing> kept;
    std::vector<std::size_t> after_kick(count, 0);
    for (const Crossing& c : all) {
        bool clear = true;
        std::size_t passed = 0;
        for (std::size_t k = 0; k < count; ++k) {
            if (c.time >= kicks[k].start && c.time <= kicks[k].stop + settle * period_guess)
                clear = false;
            if (c.time > kicks[k].stop)
                passed = k + 1;
        }
        if (!clear)
            continue;
        kept.push_back(c);
        if (passed > 0)
            ++after_kick[passed - 1];
    }
    for (std::size_t k = 0; k < count; ++k)
        if (after_kick[k] == 0)
            throw InputError(wave.path + ": no settled crossing between kick " + std::to_string(k + 1) +
                             " and the next");

    // Fit t = a_stream + cycle T + sum of earlier shifts, in ps from the first reference crossing
    std::size_t offsets = 2 * signals.size();
    std::size_t unknowns = offsets + 1 + count;
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns, 0.0));
    std::vector<double> right(unknowns, 0.0);
    double origin = reference.front();
    auto row_of = [&](const Crossing& c) {
        std::vector<double> row(unknowns, 0.0);
        row[c.stream] = 1.0;
        row[offsets] = static_cast<double>(c.cycle);
        for (std::size_t k = 0; k < count; ++k)
            if (c.time > kicks[k].stop)
                row[offsets + 1 + k] = 1.0;
        return row;
    };
    for (const Crossing& c : kept) {
        std::vector<double> row = row_of(c);
        double y = (c.time - origin) * 1e12;
        for (std::size_t i = 0; i < unknowns; ++i) {
            right[i] += row[i] * y;
            for (std::size_t j = 0; j < unknowns; ++j)
                normal[i][j] += row[i] * row[j];
        }
    }
    std::vector<double> x;
    try {
        x = solve(normal, right);
    } catch (const InputError& error) {
        throw InputError(wave.path + ": " + error.what());
    }
    double period_ps = x[offsets];
    if (!(period_ps > 0.0))
        throw InputError(wave.path + ": no positive period in the edge train");
    double residual = 0.0;
    for (const Crossing& c : kept) {
        std::vector<double> row = row_of(c);
        double fitted = std::inner_product(row.begin(), row.end(), x.begin(), 0.0);
        double error = (c.time - origin) * 1e12 - fitted;
        residual += error * error;
    }
    residual = std::sqrt(residual / static_cast<double>(kept.size()));

    // Place each kick in the cycle of the reference train before it
    const double pi = std::acos(-1.0);
    std::vector<double> phases, sensitivities, shifts;
    double shifted = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        double centre = 0.5 * (kicks[k].start + kicks[k].stop);
        double cycles = ((centre - origin) * 1e12 - x[0] - shifted) / period_ps;
        double shift = x[offsets + 1 + k];
        phases.push_back(cycles - std::floor(cycles));
        sensitivities.push_back(-2.0 * pi * shift / period_ps / kicks[k].charge);
        shifts.push_back(shift);
        shifted += shift;
    }
    PeriodicSamples samples(phases, sensitivities);
    double gap = samples.largest_gap();
    if (gap > most_gap)
        throw InputError(wave.path + ": the kicks leave a gap of " + format_number(gap) + " cycle in the phase");

    // Take the mean and rms over the cycle
    std::vector<double> squares;
    for (double h : sensitivities)
        squares.push_back(h * h);
    double mean = cycle_mean(phases, sensitivities);
    double rms = std::sqrt(cycle_mean(phases, squares));

    std::ofstream table(table_path);
    if (!table)
        throw InputError(table_path + ": cannot write");
    table << "# phase_cycles isf_rad_per_c shift_ps\n";
    for (std::size_t k = 0; k < count; ++k)
        table << format_number(phases[k]) << ' ' << format_number(sensitivities[k]) << ' ' << format_number(shifts[k])
              << '\n';
    if (!table)
        throw InputError(table_path + ": write error");

    figure(out, "isf_kicks", static_cast<double>(count));
    figure(out, "isf_freq_hz", 1e12 / period_ps);
    figure(out, "isf_residual_ps", residual);
    figure(out, "isf_gap_cycles", gap);
    figure(out, "isf_rms_rad_per_c", rms);
    figure(out, "isf_dc_rad_per_c", mean);
}
