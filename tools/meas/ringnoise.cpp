// Ring phase noise from the ISF and the node noise currents
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <cmath>

namespace {

constexpr std::size_t least_bias_points = 16;

PeriodicSamples read_isf(const std::string& path) {
    std::vector<double> phases, values;
    for (const NumberRow& row : read_rows(path)) {
        if (row.words.size() < 2)
            throw InputError(path + ":" + std::to_string(row.line) + ": expected phase_cycles isf_rad_per_c");
        phases.push_back(row_number(path, row, 0, "phase_cycles"));
        values.push_back(row_number(path, row, 1, "isf_rad_per_c"));
    }
    try {
        return PeriodicSamples(phases, values);
    } catch (const InputError& error) {
        throw InputError(path + ": " + error.what());
    }
}

std::pair<double, double> band_of(const Options& options) {
    if (!options.has("--band"))
        return {0.0, INFINITY};
    std::vector<std::string> ends = split_list(options.text("--band"), ':');
    if (ends.size() != 2)
        throw UsageError("--band must be F_LOW:F_HIGH");
    double low = parse_number(ends[0], "--band");
    double high = parse_number(ends[1], "--band");
    if (!(low < high))
        throw UsageError("--band must have F_LOW below F_HIGH");
    return {low, high};
}

}  // namespace

void run_ringnoise(const Options& options, std::ostream& out) {
    std::string list_path = options.text("--spectra");
    std::vector<std::string> groups = split_list(options.text("--groups"), ',');
    long nodes = options.integer("--nodes");
    double offset = options.number_or("--offset", 1e6);
    auto [band_low, band_high] = band_of(options);
    if (nodes < 1 || !(offset > 0.0))
        throw UsageError("--nodes and --offset must be positive");
    for (const std::string& group : groups)
        if (group.empty())
            throw UsageError("--groups has an empty name");
    std::string isf_path = options.text("--isf");
    PeriodicSamples isf = read_isf(isf_path);

    // Split every bias point's noise into white and flicker parts, one device group at a time
    std::vector<NumberRow> list = read_rows(list_path);
    if (list.size() < least_bias_points)
        throw InputError(list_path + ": " + std::to_string(list.size()) + " bias points, at least " +
                         std::to_string(least_bias_points) + " needed");
    std::vector<double> phases;
    std::vector<double> white_weighted(list.size(), 0.0), white_total(list.size(), 0.0),
        flicker_total(list.size(), 0.0);
    std::vector<std::vector<double>> flicker_weighted(groups.size(), std::vector<double>(list.size(), 0.0));
    for (std::size_t i = 0; i < list.size(); ++i) {
        const NumberRow& row = list[i];
        if (row.words.size() != 2)
            throw InputError(list_path + ":" + std::to_string(row.line) + ": expected phase_cycles spectrum_file");
        double phase = row_number(list_path, row, 0, "phase_cycles");
        phases.push_back(phase);
        double h = isf.at(phase);
        for (std::size_t g = 0; g < groups.size(); ++g) {
            std::vector<double> frequency;
            std::vector<double> density = summed_columns(row.words[1], {groups[g]}, frequency);
            SpectrumParts parts =
                fit_white_flicker(frequency, density, band_low, band_high, row.words[1] + " " + groups[g]);
            white_weighted[i] += h * h * parts.white;
            flicker_weighted[g][i] = h * std::sqrt(parts.flicker);
            white_total[i] += parts.white;
            flicker_total[i] += parts.flicker;
        }
    }

    // Sum the nodes: white through the whole ISF, flicker through its mean alone
    double white = static_cast<double>(nodes) * cycle_mean(phases, white_weighted);
    double flicker = 0.0;
    for (std::size_t g = 0; g < groups.size(); ++g) {
        double mean = cycle_mean(phases, flicker_weighted[g]);
        flicker += static_cast<double>(nodes) * mean * mean;
    }
    if (!(white > 0.0))
        throw InputError(isf_path + ": the ISF and the white noise give no phase noise");
    const double pi = std::acos(-1.0);
    double omega = 2.0 * pi * offset;
    double white_dbc = 10.0 * std::log10(white / (2.0 * omega * omega));

    figure(out, "dco_white_dbc_hz", white_dbc);
    figure(out, "dco_flicker_corner_hz", flicker / white);
    figure(out, "noise_points", static_cast<double>(list.size()));
    figure(out, "node_white_a2_per_hz", cycle_mean(phases, white_total));
    figure(out, "node_flicker_corner_hz", cycle_mean(phases, flicker_total) / cycle_mean(phases, white_total));
}
