// Lock point on the fine bank
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>

namespace {

constexpr int top_code = 63;

struct Measured {
    double fine;
    double freq_hz;
    double hz_per_fine;
};

// Read the three rows of a code check: low, centre and high fine code on one coarse and middle code
Measured read_check(const std::string& path) {
    std::vector<NumberRow> rows = read_rows(path);
    if (rows.size() != 3)
        throw InputError(path + ": " + std::to_string(rows.size()) + " rows, 3 expected (low, centre, high fine code)");
    double code[3][3];
    double frequency[3];
    for (std::size_t i = 0; i < 3; ++i) {
        const NumberRow& row = rows[i];
        std::string where = path + ":" + std::to_string(row.line);
        if (row.words.size() != 4)
            throw InputError(where + ": expected 'coarse middle fine freq_hz'");
        for (std::size_t bank = 0; bank < 3; ++bank) {
            double value = row_number(path, row, bank, "code");
            if (value != std::floor(value) || value < 0 || value > top_code)
                throw InputError(where + ": code " + row.words[bank] + " is not an integer from 0 to 63");
            code[i][bank] = value;
        }
        frequency[i] = row_number(path, row, 3, "freq_hz");
        if (!(frequency[i] > 0.0))
            throw InputError(where + ": frequency " + row.words[3] + " is not positive");
    }
    for (std::size_t i = 1; i < 3; ++i)
        if (code[i][0] != code[0][0] || code[i][1] != code[0][1])
            throw InputError(path + ": the rows differ in coarse or middle code");
    if (!(code[0][2] <= code[1][2] && code[1][2] <= code[2][2] && code[0][2] < code[2][2]))
        throw InputError(path + ": the fine codes are not low, centre and high");
    return {code[1][2], frequency[1], (frequency[2] - frequency[0]) / (code[2][2] - code[0][2])};
}

}  // namespace

void run_lockpoint(const Options& options, std::ostream& out) {
    bool numbers = options.has("--fine") || options.has("--freq-hz") || options.has("--hz-per-fine");
    if (options.has("--check") == numbers)
        throw UsageError("give either --check, or --fine, --freq-hz and --hz-per-fine");
    double target = options.number("--target");
    if (!(target > 0.0))
        throw UsageError("--target must be a positive frequency in hertz");
    std::vector<std::string> window = split_list(options.text("--window"), ':');
    if (window.size() != 2)
        throw UsageError("--window must be LOW:HIGH");
    double low = parse_number(window[0], "--window");
    double high = parse_number(window[1], "--window");
    if (!(low >= 0.0 && low < high && high <= top_code))
        throw UsageError("--window must lie in the fine bank, 0 to 63, with LOW below HIGH");

    // Read the measurement
    Measured measured{};
    if (numbers) {
        measured = {options.number("--fine"), options.number("--freq-hz"), options.number("--hz-per-fine")};
        if (measured.fine != std::floor(measured.fine) || measured.fine < 0 || measured.fine > top_code)
            throw UsageError("--fine must be an integer from 0 to 63");
        if (!(measured.freq_hz > 0.0))
            throw UsageError("--freq-hz must be a positive frequency in hertz");
        if (measured.hz_per_fine == 0.0)
            throw UsageError("--hz-per-fine must not be zero");
    } else {
        measured = read_check(options.text("--check"));
        if (measured.hz_per_fine == 0.0)
            throw InputError(options.text("--check") + ": the fine codes give no change of frequency");
    }

    // Place the lock point
    double lock = measured.fine + (target - measured.freq_hz) / measured.hz_per_fine;
    bool in_window = lock >= low && lock <= high;

    // Step the middle code towards the window
    // One middle step moves the lock point by hz_per_middle / hz_per_fine fine codes, whatever the signs of the two
    // gains. A step wider than the window could jump over it, so it is refused.
    int middle_step = 0;
    double next_fine = measured.fine;
    if (options.has("--hz-per-middle")) {
        double hz_per_middle = options.number("--hz-per-middle");
        if (hz_per_middle == 0.0)
            throw UsageError("--hz-per-middle must not be zero");
        double shift = hz_per_middle / measured.hz_per_fine;
        if (std::fabs(shift) > high - low)
            throw InputError("a middle step moves the lock point by " + format_number(std::fabs(shift)) +
                             " fine codes, more than the window's " + format_number(high - low));
        if (!in_window) {
            int towards = lock > high ? -1 : 1;
            middle_step = shift > 0.0 ? -towards : towards;
            next_fine = std::clamp(std::round(lock - middle_step * shift), 0.0, static_cast<double>(top_code));
        }
    }

    figure(out, "fine", measured.fine);
    figure(out, "freq_hz", measured.freq_hz);
    figure(out, "hz_per_fine", measured.hz_per_fine);
    figure(out, "lock_fine", lock);
    if (lock >= 0.0 && lock < top_code) {
        double code = std::floor(lock);
        figure(out, "lock_code", code);
        figure(out, "lock_fraction_lsb", std::floor((lock - code) * 4096.0));
    }
    figure(out, "in_window", in_window ? 1.0 : 0.0);
    if (options.has("--hz-per-middle")) {
        figure(out, "middle_step", middle_step);
        figure(out, "next_fine", next_fine);
    }
}
