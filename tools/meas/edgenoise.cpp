// Edge jitter from the noise at switching points
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <cmath>

namespace {

// Mean slope magnitude of the crossings in one direction (V/s)
double mean_slope(const Wave& wave, const std::string& signal, double level, Edge edge) {
    const std::vector<double>& value = wave.column(signal);
    double sum = 0.0;
    std::size_t count = 0;
    for (std::size_t i = 1; i < wave.time.size(); ++i) {
        bool was_high = value[i - 1] >= level;
        bool is_high = value[i] >= level;
        if (was_high == is_high || is_high != (edge == Edge::rising))
            continue;
        sum += std::fabs(value[i] - value[i - 1]) / (wave.time[i] - wave.time[i - 1]);
        ++count;
    }
    if (count == 0)
        throw InputError(wave.path + ": no " + (edge == Edge::rising ? "rising" : "falling") + " crossing of '" +
                         signal + "' at " + format_number(level) + " V");
    return sum / static_cast<double>(count);
}

}  // namespace

void run_edgenoise(const Options& options, std::ostream& out) {
    std::string path = options.text("--stages");
    double fit_to = options.number_or("--fit-to", 1e6);
    if (!(fit_to > 0.0))
        throw UsageError("--fit-to must be positive");

    // Each stage: white output noise of its own devices over the output slew
    std::vector<std::pair<std::string, double>> stages;
    std::vector<std::pair<std::string, double>> details;
    double total = 0.0;
    for (const NumberRow& row : read_rows(path)) {
        std::string where = path + ":" + std::to_string(row.line);
        if (row.words.size() != 8)
            throw InputError(where + ": expected name spectrum columns wave signal level rise|fall|both count");
        const std::string& name = row.words[0];
        std::vector<std::string> columns = split_list(row.words[2], ',');
        double level = row_number(path, row, 5, "level");
        const std::string& direction = row.words[6];
        double count = row_number(path, row, 7, "count");
        if (direction != "rise" && direction != "fall" && direction != "both")
            throw InputError(where + ": direction must be rise, fall or both");
        if (count < 1.0 || count != std::floor(count))
            throw InputError(where + ": count must be a whole number of stages");

        std::vector<double> frequency;
        std::vector<double> density = summed_columns(row.words[1], columns, frequency);
        SpectrumParts parts = fit_white_flicker(frequency, density, 0.0, fit_to, row.words[1]);
        double variance = 0.0;
        for (std::size_t i = 1; i < frequency.size(); ++i) {
            auto white = [&](std::size_t j) { return density[j] * parts.white / (parts.white + parts.flicker / frequency[j]); };
            variance += 0.5 * (white(i) + white(i - 1)) * (frequency[i] - frequency[i - 1]);
        }

        Wave wave = read_wave(row.words[3], {row.words[4]});
        double inverse_square = 0.0;
        int directions = 0;
        if (direction != "fall") {
            double slope = mean_slope(wave, row.words[4], level, Edge::rising);
            inverse_square += 1.0 / (slope * slope);
            ++directions;
        }
        if (direction != "rise") {
            double slope = mean_slope(wave, row.words[4], level, Edge::falling);
            inverse_square += 1.0 / (slope * slope);
            ++directions;
        }
        double jitter = std::sqrt(count * variance * inverse_square / directions);
        stages.emplace_back(name + "_ps", jitter * 1e12);
        details.emplace_back(name + "_noise_mv", std::sqrt(variance) * 1e3);
        total += jitter * jitter;
    }

    figure(out, "jitter_ps", std::sqrt(total) * 1e12);
    for (const auto& [name, value] : stages)
        figure(out, name, value);
    for (const auto& [name, value] : details)
        figure(out, name, value);
}
