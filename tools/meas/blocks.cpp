// Divider pulse and flop requirement checks
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace {

struct Extremes {
    double least;
    double most;
};

Extremes extremes(const std::vector<double>& values) {
    auto [least, most] = std::minmax_element(values.begin(), values.end());
    return {*least, *most};
}

// Least offset of one sweep at which clock to q stays within the tolerance of its value at the loosest offset
double requirement_of(const std::string& path, double late, double tolerance) {
    std::vector<NumberRow> rows = read_rows(path);
    if (rows.empty())
        throw InputError(path + ": no sweep point");
    double reference = 0.0;
    double least = std::numeric_limits<double>::quiet_NaN();
    bool passing = true;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const NumberRow& row = rows[i];
        if (row.words.size() != 2)
            throw InputError(path + ":" + std::to_string(row.line) + ": expected 'offset_s clk_q_s' or 'offset_s none'");
        double offset = row_number(path, row, 0, "offset_s");
        bool missed = row.words[1] == "none";
        double clk_q = missed ? 0.0 : row_number(path, row, 1, "clk_q_s");

        // A missed edge, or one past the late limit, ends the passing points
        if (!missed && clk_q > late)
            missed = true;
        if (i == 0) {
            if (missed)
                throw InputError(path + ": the flop fails at the loosest point");
            reference = clk_q;
        }
        if (passing && (missed || std::fabs(clk_q - reference) > tolerance))
            passing = false;
        if (passing)
            least = offset;
    }
    return least;
}

}  // namespace

void run_pulse(const Options& options, std::ostream& out) {
    std::string signal = options.text("--signal");
    double threshold = options.number("--vth");
    std::string level = options.text("--level");
    if (level != "high" && level != "low")
        throw UsageError("--level must be high or low");
    long ratio = options.integer("--n");
    if (ratio < 2)
        throw UsageError("--n must be at least 2");
    double clock = options.number("--fclk");
    if (!(clock > 0.0))
        throw UsageError("--fclk must be a positive frequency in hertz");
    Wave wave = read_wave(options.text("--wave"), {signal});
    Window window{options.number_or("--from", wave.start()), options.number_or("--to", wave.stop())};
    check_window(wave, window);

    // Measure the pulses and the rests between them, in clock periods
    // A signal that never makes the pulse in the window is a failed count, not an unreadable run.
    Edge into = level == "high" ? Edge::rising : Edge::falling;
    Edge out_of = level == "high" ? Edge::falling : Edge::rising;
    std::vector<double> pulses;
    std::vector<double> rests;
    try {
        pulses = paired_delays(wave, {signal, into}, {signal, out_of}, threshold, window);
        rests = paired_delays(wave, {signal, out_of}, {signal, into}, threshold, window);
    } catch (const InputError&) {
        figure(out, "pulse_ok", 0.0);
        figure(out, "pulse_count", 0.0);
        return;
    }
    for (double& pulse : pulses)
        pulse *= clock;
    for (double& rest : rests)
        rest *= clock;

    // Judge one period on and N - 1 off, each within 0.3 of a period
    Extremes pulse = extremes(pulses);
    Extremes rest = extremes(rests);
    double n = static_cast<double>(ratio);
    bool ok = pulse.least > 0.7 && pulse.most < 1.3 && rest.least > n - 1.3 && rest.most < n - 0.7;
    figure(out, "pulse_ok", ok ? 1.0 : 0.0);
    figure(out, "pulse_count", static_cast<double>(pulses.size()));
    figure(out, "pulse_min_cycles", pulse.least);
    figure(out, "pulse_max_cycles", pulse.most);
    figure(out, "rest_min_cycles", rest.least);
    figure(out, "rest_max_cycles", rest.most);
}

void run_requirement(const Options& options, std::ostream& out) {
    std::vector<std::string> tables = split_list(options.text("--tables"), ',');
    double late = options.number("--late");
    if (!(late > 0.0))
        throw UsageError("--late must be a positive time in seconds");
    double tolerance = options.number_or("--tolerance", 1e-12);
    if (!(tolerance > 0.0))
        throw UsageError("--tolerance must be a positive time in seconds");
    std::vector<double> slacks;
    if (options.has("--slacks")) {
        for (const std::string& slack : split_list(options.text("--slacks"), ','))
            slacks.push_back(parse_number(slack, "--slacks"));
        if (slacks.size() != tables.size())
            throw UsageError("--slacks needs one slack for each table");
    }

    // Take each sweep's requirement, then the largest, and the least slack left over it
    double need = -std::numeric_limits<double>::infinity();
    double margin = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < tables.size(); ++i) {
        double own = requirement_of(tables[i], late, tolerance);
        need = std::max(need, own);
        if (!slacks.empty())
            margin = std::min(margin, slacks[i] - own);
    }
    figure(out, "need_s", need);
    if (!slacks.empty())
        figure(out, "margin_s", margin);
}
