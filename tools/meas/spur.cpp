// Reference spur from edge times
#include "commands.hpp"
#include "errors.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

void run_spur(const Options& options, std::ostream& out) {
    std::string signal = options.text("--signal");
    double threshold = options.number("--vth");
    double reference = options.number("--fref");
    long cycles = options.integer("--cycles");
    if (!(reference > 0.0) || cycles < 1)
        throw UsageError("--fref and --cycles must be positive");
    Wave wave = read_wave(options.text("--wave"), {signal});
    std::vector<double> rising = crossings(wave, signal, threshold, Edge::rising);

    // Take the last K reference periods of edges
    double rate = edge_rate(rising);
    long count = std::lround(static_cast<double>(cycles) * rate / reference);
    if (count < 4)
        throw InputError(wave.path + ": " + std::to_string(count) + " edges in " + std::to_string(cycles) +
                         " reference periods, at least 4 needed");
    if (static_cast<long>(rising.size()) < count + 1)
        throw InputError(wave.path + ": " + std::to_string(rising.size()) + " rising crossings span fewer than " +
                         std::to_string(cycles) + " whole reference periods (" + std::to_string(count + 1) +
                         " crossings needed)");
    std::vector<double> edges(rising.end() - count, rising.end());

    // Fit the linear phase trend
    double origin = edges.front();
    double index_mean = 0.5 * static_cast<double>(count - 1);
    double time_mean = 0.0;
    for (double t : edges)
        time_mean += t - origin;
    time_mean /= static_cast<double>(count);
    double covariance = 0.0;
    double variance = 0.0;
    for (long k = 0; k < count; ++k) {
        double index = static_cast<double>(k) - index_mean;
        covariance += index * (edges[k] - origin - time_mean);
        variance += index * index;
    }
    double period = covariance / variance;
    double intercept = time_mean - period * index_mean;

    // Project residual phase on the reference
    const double pi = std::acos(-1.0);
    std::complex<double> sum{0.0, 0.0};
    for (long k = 0; k < count; ++k) {
        double residual = edges[k] - origin - intercept - period * static_cast<double>(k);
        double phase = 2.0 * pi * residual / period;
        double angle = -2.0 * pi * std::fmod(reference * (edges[k] - origin), 1.0);
        sum += phase * std::polar(1.0, angle);
    }
    double amplitude = 2.0 / static_cast<double>(count) * std::abs(sum);

    // Floor at -300 dBc so a clean ramp prints a number
    double dbc = amplitude > 0.0 ? 20.0 * std::log10(amplitude / 2.0) : -300.0;
    figure(out, "spur_dbc", std::max(dbc, -300.0));
    figure(out, "spur_edges", static_cast<double>(count));
}
