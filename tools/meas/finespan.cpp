// Fine span against middle steps
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"

#include <cmath>
#include <map>
#include <optional>
#include <utility>

namespace {

constexpr int top_code = 63;

// Frequencies of one coarse code by (middle, fine)
struct MiddleSweep {
    std::string path;
    int coarse = -1;
    std::map<std::pair<int, int>, double> rows;

    double at(int middle, int fine) const {
        auto found = rows.find({middle, fine});
        if (found == rows.end())
            throw InputError(path + ": no row for middle " + std::to_string(middle) + ", fine " + std::to_string(fine));
        return found->second;
    }
};

int code_of(const std::string& path, const NumberRow& row, std::size_t index) {
    double value = row_number(path, row, index, "code");
    if (value != std::floor(value) || value < 0 || value > top_code)
        throw InputError(path + ":" + std::to_string(row.line) + ": code " + row.words[index] + " is not 0 to 63");
    return static_cast<int>(value);
}

MiddleSweep read_sweep(const std::string& path) {
    MiddleSweep sweep{path, -1, {}};
    bool first = true;
    for (const NumberRow& row : read_rows(path)) {
        std::string where = path + ":" + std::to_string(row.line);

        // Skip a header of column names
        if (first && row.words == std::vector<std::string>{"coarse", "middle", "fine", "freq_hz"}) {
            first = false;
            continue;
        }
        first = false;
        if (row.words.size() != 4)
            throw InputError(where + ": " + std::to_string(row.words.size()) +
                             " fields, 4 needed (coarse middle fine freq_hz)");

        // Keep one coarse code and each code set once
        int coarse = code_of(path, row, 0);
        int middle = code_of(path, row, 1);
        int fine = code_of(path, row, 2);
        double frequency = row_number(path, row, 3, "freq_hz");
        if (!(frequency > 0.0))
            throw InputError(where + ": frequency " + row.words[3] + " is not positive");
        if (sweep.coarse >= 0 && coarse != sweep.coarse)
            throw InputError(where + ": coarse code " + row.words[0] + " where the table holds coarse " +
                             std::to_string(sweep.coarse));
        sweep.coarse = coarse;
        if (!sweep.rows.emplace(std::pair{middle, fine}, frequency).second)
            throw InputError(where + ": middle " + std::to_string(middle) + ", fine " + std::to_string(fine) +
                             " given twice");
    }
    if (sweep.rows.empty())
        throw InputError(path + ": no rows");
    return sweep;
}

// Spans, middle steps and their ratios over a run of middle codes
struct SpanFigures {
    int low = 0;
    int high = 0;
    std::map<int, double> span;
    std::map<int, double> step;  // from m to m + 1
    std::map<std::pair<int, int>, double> ratio;  // span at m over the step from m to a neighbour
};

SpanFigures span_figures(const MiddleSweep& sweep, int step_fine) {
    SpanFigures figures;
    figures.low = sweep.rows.begin()->first.first;
    figures.high = sweep.rows.rbegin()->first.first;
    if (figures.high == figures.low)
        throw InputError(sweep.path + ": one middle code, two or more are needed");

    // Take each span and each step, both positive
    for (int m = figures.low; m <= figures.high; ++m) {
        double span = sweep.at(m, 0) - sweep.at(m, top_code);
        if (!(span > 0.0))
            throw InputError(sweep.path + ": fine span at middle " + std::to_string(m) + " is not positive");
        figures.span[m] = span;
        if (m == figures.high)
            continue;
        double step = sweep.at(m, step_fine) - sweep.at(m + 1, step_fine);
        if (!(step > 0.0))
            throw InputError(sweep.path + ": middle step from " + std::to_string(m) + " to " + std::to_string(m + 1) +
                             " is not positive");
        figures.step[m] = step;
    }

    // Divide each span by the steps on either side
    for (auto [m, span] : figures.span) {
        if (m > figures.low)
            figures.ratio[{m, m - 1}] = span / figures.step.at(m - 1);
        if (m < figures.high)
            figures.ratio[{m, m + 1}] = span / figures.step.at(m);
    }
    return figures;
}

// Largest magnitude of the differences of two maps at their common keys
template <typename Key>
std::optional<double> largest_change(const std::map<Key, double>& a, const std::map<Key, double>& b) {
    std::optional<double> largest;
    for (const auto& [key, value] : b) {
        auto found = a.find(key);
        if (found != a.end())
            largest = std::max(largest.value_or(0.0), std::fabs(value - found->second));
    }
    return largest;
}

}  // namespace

void run_finespan(const Options& options, std::ostream& out) {
    MiddleSweep sweep = read_sweep(options.text("--table"));
    long step_fine = options.integer("--step-fine");
    if (step_fine < 0 || step_fine > top_code)
        throw UsageError("--step-fine must be 0 to 63");
    double minimum = options.number("--minimum");
    if (!(minimum > 0.0))
        throw UsageError("--minimum must be a positive number of middle steps");
    SpanFigures figures = span_figures(sweep, static_cast<int>(step_fine));

    // Find the smallest ratio, the first code where it falls on ties
    auto worst = figures.ratio.begin();
    for (auto it = figures.ratio.begin(); it != figures.ratio.end(); ++it)
        if (it->second < worst->second)
            worst = it;
    int below = 0;
    for (auto [m, span] : figures.span) {
        bool short_here = false;
        for (int neighbour : {m - 1, m + 1}) {
            auto found = figures.ratio.find({m, neighbour});
            short_here = short_here || (found != figures.ratio.end() && found->second < minimum);
        }
        below += short_here;
    }
    double span_sum = 0.0, step_sum = 0.0, span_low = INFINITY, span_high = 0.0, step_low = INFINITY, step_high = 0.0;
    for (auto [m, span] : figures.span) {
        span_sum += span;
        span_low = std::min(span_low, span);
        span_high = std::max(span_high, span);
    }
    for (auto [m, step] : figures.step) {
        step_sum += step;
        step_low = std::min(step_low, step);
        step_high = std::max(step_high, step);
    }

    // Compare rows read again and a run at a finer step
    std::optional<double> repeat_change, span_change, step_change, ratio_change, check_at_worst;
    std::size_t repeat_rows = 0, check_codes = 0;
    if (options.has("--repeat")) {
        MiddleSweep repeat = read_sweep(options.text("--repeat"));
        if (repeat.coarse != sweep.coarse)
            throw InputError(repeat.path + ": coarse code " + std::to_string(repeat.coarse) + ", not " +
                             std::to_string(sweep.coarse));
        for (const auto& [codes, frequency] : repeat.rows)
            sweep.at(codes.first, codes.second);
        repeat_change = largest_change(sweep.rows, repeat.rows);
        repeat_rows = repeat.rows.size();
    }
    if (options.has("--check")) {
        MiddleSweep check = read_sweep(options.text("--check"));
        if (check.coarse != sweep.coarse)
            throw InputError(check.path + ": coarse code " + std::to_string(check.coarse) + ", not " +
                             std::to_string(sweep.coarse));
        SpanFigures finer = span_figures(check, static_cast<int>(step_fine));
        span_change = largest_change(figures.span, finer.span);
        step_change = largest_change(figures.step, finer.step);
        ratio_change = largest_change(figures.ratio, finer.ratio);
        auto found = finer.ratio.find(worst->first);
        if (found == finer.ratio.end())
            throw InputError(check.path + ": no ratio at middle " + std::to_string(worst->first.first) +
                             " towards " + std::to_string(worst->first.second) + ", where the smallest falls");
        check_at_worst = found->second;
        check_codes = finer.span.size();
    }

    // Print the figures
    figure(out, "coarse", sweep.coarse);
    figure(out, "middle_codes", static_cast<double>(figures.span.size()));
    figure(out, "step_fine", static_cast<double>(step_fine));
    figure(out, "span_min_mhz", span_low / 1e6);
    figure(out, "span_max_mhz", span_high / 1e6);
    figure(out, "middle_step_min_mhz", step_low / 1e6);
    figure(out, "middle_step_max_mhz", step_high / 1e6);
    figure(out, "ratio_of_means", (span_sum / figures.span.size()) / (step_sum / figures.step.size()));
    figure(out, "ratio_min", worst->second);
    figure(out, "ratio_min_middle", worst->first.first);
    figure(out, "ratio_min_towards", worst->first.second);
    figure(out, "codes_below_minimum", below);
    std::optional<double> scatter;
    for (const std::optional<double>& change : {repeat_change, span_change, step_change})
        if (change)
            scatter = std::max(scatter.value_or(0.0), *change);
    if (repeat_change) {
        figure(out, "repeat_rows", static_cast<double>(repeat_rows));
        figure(out, "repeat_change_mhz", *repeat_change / 1e6);
    }
    if (check_at_worst) {
        figure(out, "check_codes", static_cast<double>(check_codes));
        figure(out, "check_span_change_mhz", span_change.value_or(0.0) / 1e6);
        figure(out, "check_step_change_mhz", step_change.value_or(0.0) / 1e6);
        figure(out, "check_ratio_change", ratio_change.value_or(0.0));
        figure(out, "check_ratio_at_min", *check_at_worst);
    }
    if (scatter)
        figure(out, "scatter_steps", *scatter / step_low);
}
