// Logic cycle log
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"

#include <cmath>

namespace {

constexpr int top_code = 63;
constexpr int track_state = 4;
constexpr std::size_t log_columns = 12;

int whole_number(const std::string& path, const NumberRow& row, std::size_t index, const std::string& what, int most) {
    double value = row_number(path, row, index, what);
    if (value != std::floor(value) || value < 0 || value > most)
        throw InputError(path + ":" + std::to_string(row.line) + ": " + what + " " + row.words[index] +
                         " is not an integer from 0 to " + std::to_string(most));
    return static_cast<int>(value);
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
        for (std::size_t flag = 4; flag < 8; ++flag)
            whole_number(path, row, flag, "flag", 1);
        int next_coarse = whole_number(path, row, 8, "coarse", top_code);
        int next_middle = whole_number(path, row, 9, "middle", top_code);
        whole_number(path, row, 10, "fine", top_code);
        whole_number(path, row, 11, "n", 15);

        ++cycles;
        if (state != track_state)
            ++out_of_track;
        if (next_coarse != coarse)
            ++coarse_changes;
        if (next_middle != middle)
            ++middle_changes;
        coarse = next_coarse;
        middle = next_middle;
    }

    figure(out, "logged_cycles", cycles);
    figure(out, "cycles_out_of_track", out_of_track);
    figure(out, "coarse_changes", coarse_changes);
    figure(out, "middle_changes", middle_changes);
}
