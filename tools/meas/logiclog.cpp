// Logic cycle log
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <cmath>

namespace {

constexpr int top_code = 63;
constexpr int track_state = 4;
constexpr std::size_t log_columns = 12;

// One line of the cycle log
struct LogLine {
    std::size_t line;
    double time_ps;
    int state;
    int lock;
    int coarse;
    int middle;
};

int whole_number(const std::string& path, const NumberRow& row, std::size_t index, const std::string& what, int most) {
    double value = row_number(path, row, index, what);
    if (value != std::floor(value) || value < 0 || value > most)
        throw InputError(path + ":" + std::to_string(row.line) + ": " + what + " " + row.words[index] +
                         " is not an integer from 0 to " + std::to_string(most));
    return static_cast<int>(value);
}

// Read and check every line of the log
std::vector<LogLine> read_log(const std::string& path) {
    std::vector<LogLine> lines;
    double last_time = -INFINITY;
    for (const NumberRow& row : read_rows(path)) {
        std::string where = path + ":" + std::to_string(row.line);
        if (row.words.size() != log_columns)
            throw InputError(where + ": " + std::to_string(row.words.size()) + " fields, " +
                             std::to_string(log_columns) + " expected");
        double time = row_number(path, row, 0, "time_ps");
        row_number(path, row, 1, "fb_ps");
        if (!(time > last_time))
            throw InputError(where + ": time_ps does not increase");
        last_time = time;
        const std::string& word = row.words[2];
        if (word.size() != 8 || word.find_first_not_of("01") != std::string::npos)
            throw InputError(where + ": word " + word + " is not 8 bits");
        int state = whole_number(path, row, 3, "state", 7);
        int lock = whole_number(path, row, 4, "flag", 1);
        for (std::size_t flag = 5; flag < 8; ++flag)
            whole_number(path, row, flag, "flag", 1);
        int coarse = whole_number(path, row, 8, "coarse", top_code);
        int middle = whole_number(path, row, 9, "middle", top_code);
        whole_number(path, row, 10, "fine", top_code);
        whole_number(path, row, 11, "n", 15);
        lines.push_back({row.line, time, state, lock, coarse, middle});
    }
    return lines;
}

}  // namespace

void run_logiclog(const Options& options, std::ostream& out) {
    std::string path = options.text("--log");
    long preset_coarse = options.integer("--coarse");
    long preset_middle = options.integer("--middle");
    if (preset_coarse < 0 || preset_coarse > top_code || preset_middle < 0 || preset_middle > top_code)
        throw UsageError("--coarse and --middle must be codes from 0 to 63");

    // Count the cycles and the code changes, the first cycle against the preset
    int coarse = static_cast<int>(preset_coarse);
    int middle = static_cast<int>(preset_middle);
    int cycles = 0, out_of_track = 0, coarse_changes = 0, middle_changes = 0;
    for (const LogLine& line : read_log(path)) {
        ++cycles;
        if (line.state != track_state)
            ++out_of_track;
        if (line.coarse != coarse)
            ++coarse_changes;
        if (line.middle != middle)
            ++middle_changes;
        coarse = line.coarse;
        middle = line.middle;
    }

    figure(out, "logged_cycles", cycles);
    figure(out, "cycles_out_of_track", out_of_track);
    figure(out, "coarse_changes", coarse_changes);
    figure(out, "middle_changes", middle_changes);
}

void run_locklog(const Options& options, std::ostream& out) {
    std::string path = options.text("--log");
    double start_ps = options.number("--start-ps");
    double period_ps = options.number("--period-ps");
    long cycles = options.integer("--cycles");
    long window = options.integer("--window");
    if (!(period_ps > 0.0))
        throw UsageError("--period-ps must be positive");
    if (cycles < 1 || window < 1 || window > cycles)
        throw UsageError("--cycles and --window must be positive, with the window no longer than the run");

    // Number each line by its reference edge
    // The logic sees an edge a receiver delay and up to a step after the reference's own edge, so a line more
    // than a quarter period off the grid belongs to no edge.
    std::vector<LogLine> lines = read_log(path);
    std::vector<long> edge;
    for (const LogLine& line : lines) {
        double position = (line.time_ps - start_ps) / period_ps;
        double nearest = std::round(position);
        std::string where = path + ":" + std::to_string(line.line);
        if (std::fabs(position - nearest) > 0.25)
            throw InputError(where + ": time_ps " + format_number(line.time_ps) +
                             " lies between reference edges");
        if (!edge.empty() && static_cast<long>(nearest) != edge.back() + 1)
            throw InputError(where + ": reference cycle " + format_number(nearest) + " follows cycle " +
                             std::to_string(edge.back()) + "; the log skips or repeats cycles");
        edge.push_back(static_cast<long>(nearest));
    }

    // Check that the log reaches the run's end and covers the window
    if (edge.back() != cycles)
        throw InputError(path + ": the log ends at reference cycle " + std::to_string(edge.back()) +
                         ", the run at cycle " + std::to_string(cycles));
    long first_judged = cycles - window + 1;
    if (edge.front() > first_judged)
        throw InputError(path + ": the log starts at reference cycle " + std::to_string(edge.front()) +
                         ", after the window's first cycle " + std::to_string(first_judged));

    // Find the rise that holds to the end, and count the rises
    int rises = 0;
    std::size_t held_from = lines.size();
    for (std::size_t i = 0; i < lines.size(); ++i) {
        bool rose = lines[i].lock == 1 && (i == 0 || lines[i - 1].lock == 0);
        if (rose) {
            ++rises;
            held_from = i;
        }
        if (lines[i].lock == 0)
            held_from = lines.size();
    }

    // Judge the window
    int lock_low = 0, out_of_track = 0;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (edge[i] < first_judged)
            continue;
        if (lines[i].lock == 0)
            ++lock_low;
        if (lines[i].state != track_state)
            ++out_of_track;
    }

    bool held = held_from < lines.size();
    figure(out, "lock_rises", rises);
    figure(out, "lock_rise_cycle", held ? static_cast<double>(edge[held_from]) : -1.0);
    figure(out, "lock_rise_ns", held ? (lines[held_from].time_ps - start_ps) / 1000.0 : -1.0);
    figure(out, "window_cycles", static_cast<double>(window));
    figure(out, "window_lock_low", lock_low);
    figure(out, "window_out_of_track", out_of_track);
    figure(out, "lock_held", lock_low == 0 && out_of_track == 0 ? 1 : 0);
}
