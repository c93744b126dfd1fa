// Ring phase noise from the ISF and the node noise currents
#include "commands.hpp"
#include "errors.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace {

constexpr std::size_t least_bias_points = 16;
constexpr double total_tolerance = 1e-4;
constexpr double top_decade_rise = 1.25;
constexpr double default_faint_share = 1e-6;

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

// Harmonics that samples over the cycle resolve, below their Nyquist limit
long resolved_harmonics(double largest_gap) {
    return static_cast<long>(std::ceil(0.5 / largest_gap - 1e-9)) - 1;
}

struct Spectrum {
    std::string what;
    std::vector<double> frequency;
    std::vector<double> density;
    std::vector<double> whole;

    // Density between sweep points, interpolated on log scales
    double at(double f) const {
        if (!(f >= frequency.front() && f <= frequency.back()))
            throw InputError(what + ": " + format_number(f) + " Hz is outside the sweep, " +
                             format_number(frequency.front()) + " to " + format_number(frequency.back()) + " Hz");
        std::size_t upper = static_cast<std::size_t>(
            std::lower_bound(frequency.begin(), frequency.end(), f) - frequency.begin());
        if (frequency[upper] == f)
            return positive(upper);
        double f0 = frequency[upper - 1], f1 = frequency[upper];
        double s0 = positive(upper - 1), s1 = positive(upper);
        double x = std::log(f / f0) / std::log(f1 / f0);
        return std::exp(std::log(s0) + x * std::log(s1 / s0));
    }

    double positive(std::size_t i) const {
        if (!(frequency[i] > 0.0) || !(density[i] > 0.0))
            throw InputError(what + ": spectrum value at " + format_number(frequency[i]) + " Hz is not positive");
        return density[i];
    }
};

// Every column of the first spectrum file but its frequency and the total
std::vector<std::string> columns_of(const std::string& list_path, const std::vector<NumberRow>& list,
                                    const std::string& total) {
    if (list.empty() || list.front().words.size() != 2)
        throw InputError(list_path + ": expected phase_cycles spectrum_file");
    const std::string& path = list.front().words[1];
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open");
    std::string line;
    std::vector<std::string> header;
    while (header.empty() && std::getline(file, line)) {
        std::istringstream stream(line);
        for (std::string word; stream >> word;)
            header.push_back(word);
    }
    std::vector<std::string> columns;
    for (std::size_t c = 1; c < header.size(); ++c)
        if (header[c] != total)
            columns.push_back(header[c]);
    if (columns.empty())
        throw InputError(path + ": no column of noise");
    return columns;
}

// Instance of a source column: its name up to the first dot
std::string instance_of(const std::string& column) {
    return column.substr(0, column.find('.'));
}

// Density of a column at a frequency inside the sweep, interpolated linearly on a log frequency scale
// Linear in the density, so that a group that is zero at some points still gets a value.
double linear_at(const Wave& wave, const std::vector<double>& density, double f) {
    const std::vector<double>& frequency = wave.time;
    if (!(f >= frequency.front() && f <= frequency.back()) || !(frequency.front() > 0.0))
        throw InputError(wave.path + ": " + format_number(f) + " Hz is outside the sweep, " +
                         format_number(frequency.front()) + " to " + format_number(frequency.back()) + " Hz");
    std::size_t upper =
        static_cast<std::size_t>(std::lower_bound(frequency.begin(), frequency.end(), f) - frequency.begin());
    if (frequency[upper] == f)
        return density[upper];
    double x = std::log(f / frequency[upper - 1]) / std::log(frequency[upper] / frequency[upper - 1]);
    return density[upper - 1] + x * (density[upper] - density[upper - 1]);
}

// One Fourier coefficient's squared magnitude over the cycle, by the periodic trapezoid rule
double harmonic_power(const std::vector<double>& phases, const std::vector<double>& values, long k) {
    const double pi = std::acos(-1.0);
    std::vector<double> real(values.size()), imaginary(values.size());
    for (std::size_t i = 0; i < values.size(); ++i) {
        real[i] = values[i] * std::cos(2.0 * pi * static_cast<double>(k) * phases[i]);
        imaginary[i] = values[i] * std::sin(2.0 * pi * static_cast<double>(k) * phases[i]);
    }
    double a = cycle_mean(phases, real), b = cycle_mean(phases, imaginary);
    return a * a + b * b;
}

}  // namespace

void run_ringnoise(const Options& options, std::ostream& out) {
    std::string list_path = options.text("--spectra");
    std::string total = options.has("--total") ? options.text("--total") : "";
    if (options.has("--groups") == options.has("--every-column"))
        throw UsageError("give --groups or --every-column");
    if (options.has("--every-column") && total.empty())
        throw UsageError("--every-column needs --total, the column that it leaves out");
    std::vector<NumberRow> list = read_rows(list_path);
    std::vector<std::string> groups = options.has("--groups") ? split_list(options.text("--groups"), ',')
                                                              : columns_of(list_path, list, total);
    long nodes = options.integer("--nodes");
    double offset = options.number_or("--offset", 1e6);
    auto [band_low, band_high] = band_of(options);
    if (nodes < 1 || !(offset > 0.0))
        throw UsageError("--nodes and --offset must be positive");
    for (std::size_t g = 0; g < groups.size(); ++g) {
        if (groups[g].empty())
            throw UsageError("--groups has an empty name");
        if (std::count(groups.begin(), groups.end(), groups[g]) > 1)
            throw UsageError("--groups names " + groups[g] + " twice");
    }
    std::vector<bool> harmonic(groups.size(), false);
    if (options.has("--harmonic-groups") && options.has("--harmonic-rise"))
        throw UsageError("give --harmonic-groups or --harmonic-rise, not both");
    double rise = options.number_or("--harmonic-rise", 0.0);
    if (options.has("--harmonic-rise")) {
        if (!(rise > 1.0))
            throw UsageError("--harmonic-rise must be above 1");
        if (!options.has("--band"))
            throw UsageError("--harmonic-rise needs --band, whose top decade it reads");
        if (!options.has("--carrier"))
            throw UsageError("--harmonic-rise needs --carrier");
    }
    if (options.has("--harmonic-groups")) {
        for (const std::string& name : split_list(options.text("--harmonic-groups"), ',')) {
            auto found = std::find(groups.begin(), groups.end(), name);
            if (found == groups.end())
                throw UsageError("--harmonic-groups names " + name + ", which is not in --groups");
            harmonic[static_cast<std::size_t>(found - groups.begin())] = true;
        }
        if (!options.has("--carrier"))
            throw UsageError("--harmonic-groups needs --carrier");
    } else if (options.has("--carrier") && !options.has("--harmonic-rise")) {
        throw UsageError("--carrier is for --harmonic-groups or --harmonic-rise");
    }
    double faint_share = options.number_or("--faint-share", default_faint_share);
    if (!(faint_share > 0.0 && faint_share < 1.0))
        throw UsageError("--faint-share must lie between 0 and 1");
    if (options.has("--faint-share") && !options.has("--total"))
        throw UsageError("--faint-share needs --total, the noise it is a share of");
    double carrier = options.number_or("--carrier", 0.0);
    if (options.has("--carrier") && !(carrier > 0.0))
        throw UsageError("--carrier must be positive");
    if (!total.empty() && std::find(groups.begin(), groups.end(), total) != groups.end())
        throw UsageError("--total names a group");
    std::string isf_path = options.text("--isf");
    PeriodicSamples isf = read_isf(isf_path);

    // Read every bias point's spectra
    if (list.size() < least_bias_points)
        throw InputError(list_path + ": " + std::to_string(list.size()) + " bias points, at least " +
                         std::to_string(least_bias_points) + " needed");
    std::vector<double> phases, h;
    std::vector<Wave> waves;
    for (const NumberRow& row : list) {
        if (row.words.size() != 2)
            throw InputError(list_path + ":" + std::to_string(row.line) + ": expected phase_cycles spectrum_file");
        double phase = row_number(list_path, row, 0, "phase_cycles");
        phases.push_back(phase);
        h.push_back(isf.at(phase));
        std::vector<std::string> columns = groups;
        if (!total.empty())
            columns.push_back(total);
        waves.push_back(read_wave(row.words[1], columns));
    }
    std::vector<std::vector<const std::vector<double>*>> density_of(waves.size());
    for (std::size_t i = 0; i < waves.size(); ++i)
        for (const std::string& group : groups)
            density_of[i].push_back(&waves[i].column(group));

    // Leave out the groups that are zero at every frequency of every bias point
    std::vector<bool> silent(groups.size(), false);
    if (options.has("--drop-silent")) {
        for (std::size_t g = 0; g < groups.size(); ++g) {
            silent[g] = true;
            for (std::size_t i = 0; i < waves.size(); ++i)
                for (double value : *density_of[i][g])
                    silent[g] = silent[g] && value == 0.0;
            harmonic[g] = harmonic[g] && !silent[g];
        }
        if (std::find(silent.begin(), silent.end(), false) == silent.end())
            throw InputError(list_path + ": every group is zero at every bias point");
    }

    // Read at the harmonics each group whose cycle-mean density rises over the band's top decade
    std::vector<double> rise_of(groups.size(), 0.0);
    if (options.has("--harmonic-rise")) {
        for (std::size_t g = 0; g < groups.size(); ++g) {
            if (silent[g])
                continue;
            std::vector<double> top, below;
            for (std::size_t i = 0; i < waves.size(); ++i) {
                top.push_back(linear_at(waves[i], *density_of[i][g], band_high));
                below.push_back(linear_at(waves[i], *density_of[i][g], band_high / 10.0));
            }
            double mean_top = cycle_mean(phases, top), mean_below = cycle_mean(phases, below);
            rise_of[g] = mean_below > 0.0 ? mean_top / mean_below : INFINITY;
            harmonic[g] = rise_of[g] > rise;
        }
    }

    // Split every bias point's noise into white and flicker parts, one device group at a time
    std::vector<double> white_total(list.size(), 0.0), flicker_total(list.size(), 0.0);
    std::vector<std::vector<double>> white_weighted(groups.size(), std::vector<double>(list.size(), 0.0));
    std::vector<std::vector<double>> flicker_weighted(groups.size(), std::vector<double>(list.size(), 0.0));
    std::vector<std::vector<Spectrum>> spectra(groups.size());
    for (std::size_t i = 0; i < list.size(); ++i) {
        const NumberRow& row = list[i];
        const Wave& wave = waves[i];

        // The groups together must hold all the output noise, each device once
        if (!total.empty()) {
            const std::vector<double>& all = wave.column(total);
            for (std::size_t j = 0; j < wave.time.size(); ++j) {
                double sum = 0.0;
                for (const std::vector<double>* density : density_of[i])
                    sum += (*density)[j];
                if (!(std::fabs(sum - all[j]) <= total_tolerance * std::fabs(all[j])))
                    throw InputError(row.words[1] + ": the groups sum to " + format_number(sum) + " at " +
                                     format_number(wave.time[j]) + " Hz, and " + total + " is " +
                                     format_number(all[j]) + ": a device is in no group, or in two");
            }
        }

        for (std::size_t g = 0; g < groups.size(); ++g) {
            if (silent[g])
                continue;
            const std::vector<double>& density = *density_of[i][g];
            if (harmonic[g]) {
                spectra[g].push_back(Spectrum{row.words[1] + " " + groups[g], wave.time, density,
                                              total.empty() ? std::vector<double>{} : wave.column(total)});
                continue;
            }
            SpectrumParts parts =
                fit_white_flicker(wave.time, density, band_low, band_high, row.words[1] + " " + groups[g]);
            white_weighted[g][i] = h[i] * h[i] * parts.white;
            flicker_weighted[g][i] = h[i] * std::sqrt(parts.flicker);
            white_total[i] += parts.white;
            flicker_total[i] += parts.flicker;
        }
    }

    // Sum the nodes: white through the whole ISF, flicker through its mean alone
    std::vector<double> white_of(groups.size(), 0.0), flicker_of(groups.size(), 0.0);
    double white = 0.0, flicker = 0.0;
    for (std::size_t g = 0; g < groups.size(); ++g) {
        if (harmonic[g] || silent[g])
            continue;
        white_of[g] = static_cast<double>(nodes) * cycle_mean(phases, white_weighted[g]);
        double mean = cycle_mean(phases, flicker_weighted[g]);
        flicker_of[g] = static_cast<double>(nodes) * mean * mean;
        white += white_of[g];
        flicker += flicker_of[g];
    }

    // Groups read at the carrier's harmonics, each weighted by the ISF's power there
    // A noise current at k times the carrier moves the phase through the ISF's k-th Fourier coefficient, so a
    // group whose density rises with frequency, as one coupled through a capacitor does, is read where the ISF
    // takes it and not fitted over the band below the carrier. Its density at the offset goes through the ISF's
    // mean. Harmonics past those that the ISF and the bias points resolve take the group's highest density above
    // them, which bounds them from above once the sweep reaches the density's flat top.
    long harmonics = 0;
    if (std::find(harmonic.begin(), harmonic.end(), true) != harmonic.end()) {
        harmonics = std::min(resolved_harmonics(isf.largest_gap()),
                             resolved_harmonics(PeriodicSamples(phases, phases).largest_gap()));
        if (harmonics < 1)
            throw InputError(isf_path + ": the ISF's and the bias points' phases resolve no harmonic of the carrier");
    }
    std::vector<double> h_squared;
    for (double value : h)
        h_squared.push_back(value * value);
    double isf_power = cycle_mean(phases, h_squared);
    for (std::size_t g = 0; g < groups.size(); ++g) {
        if (!harmonic[g])
            continue;
        double edge = (static_cast<double>(harmonics) + 0.5) * carrier;
        std::vector<std::vector<double>> amplitude(static_cast<std::size_t>(harmonics) + 1,
                                                   std::vector<double>(list.size()));
        std::vector<double> top(list.size());
        for (std::size_t i = 0; i < list.size(); ++i) {
            const Spectrum& spectrum = spectra[g][i];
            double last = spectrum.frequency.back();
            if (last < edge)
                throw InputError(spectrum.what + ": the sweep ends at " + format_number(last) + " Hz, below " +
                                 format_number(edge) + " Hz, past harmonic " + std::to_string(harmonics) +
                                 " of the carrier");
            // A group under a small share of the node's whole noise at the sweep's end can't move a figure
            double end = spectrum.positive(spectrum.frequency.size() - 1);
            bool faint_here = !spectrum.whole.empty() && end < faint_share * spectrum.whole.back();
            if (!faint_here && end > top_decade_rise * spectrum.at(last / 10.0))
                throw InputError(spectrum.what + ": the density still rises over the sweep's last decade, so the "
                                 "harmonics past the sweep are not bounded; extend the sweep");
            for (long k = 0; k <= harmonics; ++k)
                amplitude[static_cast<std::size_t>(k)][i] =
                    h[i] * std::sqrt(spectrum.at(k == 0 ? offset : static_cast<double>(k) * carrier));
            for (std::size_t j = 0; j < spectrum.frequency.size(); ++j)
                if (spectrum.frequency[j] >= edge)
                    top[i] = std::max(top[i], spectrum.positive(j));
            top[i] = h[i] * std::sqrt(top[i]);
        }
        double sum = 0.0, resolved_top = 0.0;
        for (long k = 0; k <= harmonics; ++k) {
            double weight = k == 0 ? 1.0 : 2.0;
            sum += weight * harmonic_power(phases, amplitude[static_cast<std::size_t>(k)], k);
            resolved_top += weight * harmonic_power(phases, top, k);
        }
        std::vector<double> top_squared;
        for (double value : top)
            top_squared.push_back(value * value);
        double tail = std::max(0.0, cycle_mean(phases, top_squared) - resolved_top);
        white_of[g] = static_cast<double>(nodes) * (sum + tail);
        white += white_of[g];

        // At the node it counts as the white density that gives the same phase noise through the whole ISF
        if (isf_power > 0.0)
            for (double& value : white_total)
                value += white_of[g] / (static_cast<double>(nodes) * isf_power);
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
    if (harmonics > 0)
        figure(out, "noise_harmonics", static_cast<double>(harmonics));

    // Report each group, or each instance's sources together
    struct Share {
        double white = 0.0, flicker = 0.0, rise = 0.0;
        long sources = 0, at_harmonics = 0, silent = 0;
    };
    std::vector<std::string> order;
    std::map<std::string, Share> shares;
    for (std::size_t g = 0; g < groups.size(); ++g) {
        std::string name = options.has("--by-instance") ? instance_of(groups[g]) : groups[g];
        if (!shares.count(name))
            order.push_back(name);
        Share& share = shares[name];
        if (silent[g]) {
            ++share.silent;
            continue;
        }
        share.white += white_of[g];
        share.flicker += flicker_of[g];
        share.rise = std::max(share.rise, rise_of[g]);
        ++share.sources;
        share.at_harmonics += harmonic[g] ? 1 : 0;
    }
    for (const std::string& name : order) {
        const Share& share = shares[name];
        if (share.sources == 0) {
            figure(out, name + "_silent", 1.0);
            continue;
        }
        figure(out, name + "_white_share_pct", 100.0 * share.white / white);
        figure(out, name + "_flicker_share_pct", flicker > 0.0 ? 100.0 * share.flicker / flicker : 0.0);
        if (options.has("--by-instance")) {
            figure(out, name + "_sources", static_cast<double>(share.sources));
            figure(out, name + "_silent_sources", static_cast<double>(share.silent));
        }
        if (options.has("--harmonic-rise")) {
            figure(out, name + "_top_decade_rise", share.rise);
            figure(out, name + "_at_harmonics", static_cast<double>(share.at_harmonics));
        }
    }
}
