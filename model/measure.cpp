// Spectra, tones and responses of model runs
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <string>

namespace lasma {

namespace {

constexpr double pi = 3.14159265358979323846;

std::vector<double> hann(std::size_t count)
{
    std::vector<double> window(count);
    for (std::size_t k = 0; k < count; ++k)
        window[k] = 0.5 - 0.5 * std::cos(2 * pi * (k + 0.5) / count);
    return window;
}

std::size_t power_of_two_below(std::size_t count)
{
    std::size_t size = 1;
    while (size * 2 <= count)
        size *= 2;
    return size;
}

// One-sided power spectral density of a record, Hann window
std::vector<double> density(const std::vector<double>& samples, double rate_hz)
{
    const std::size_t count = samples.size();
    const std::vector<double> window = hann(count);
    std::vector<std::complex<double>> data(count);
    double power = 0;
    for (std::size_t k = 0; k < count; ++k) {
        data[k] = samples[k] * window[k];
        power += window[k] * window[k];
    }
    fft(data);
    std::vector<double> result(count / 2 + 1);
    for (std::size_t k = 0; k < result.size(); ++k)
        result[k] = 2 * std::norm(data[k]) / (rate_hz * power);
    return result;
}

// Least-squares line through samples at k = 0, 1, ...
struct Line {
    double mean;
    double slope;
};

Line fit_line(const std::vector<double>& samples)
{
    const std::size_t count = samples.size();
    if (count < 2)
        throw MeasureError("need at least two samples to remove a trend");
    const double middle = (count - 1) / 2.0;
    double mean = 0;
    for (double value : samples)
        mean += value;
    mean /= count;
    double covariance = 0, spread = 0;
    for (std::size_t k = 0; k < count; ++k) {
        covariance += (k - middle) * (samples[k] - mean);
        spread += (k - middle) * (k - middle);
    }
    return {mean, covariance / spread};
}

}  // namespace

void fft(std::vector<std::complex<double>>& data)
{
    const std::size_t count = data.size();
    if (count == 0 || (count & (count - 1)) != 0)
        throw MeasureError("fft length " + std::to_string(count) + " is not a power of two");

    // reorder by bit reversal
    for (std::size_t i = 1, j = 0; i < count; ++i) {
        std::size_t bit = count >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }

    // combine butterflies
    for (std::size_t length = 2; length <= count; length <<= 1) {
        const double angle = -2 * pi / static_cast<double>(length);
        const std::complex<double> step(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < count; start += length) {
            std::complex<double> twiddle(1, 0);
            for (std::size_t k = 0; k < length / 2; ++k) {
                const std::complex<double> even = data[start + k];
                const std::complex<double> odd = data[start + k + length / 2] * twiddle;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                twiddle *= step;
            }
        }
    }
}

std::vector<double> detrend(const std::vector<double>& samples)
{
    const Line line = fit_line(samples);
    const double middle = (samples.size() - 1) / 2.0;
    std::vector<double> result(samples.size());
    for (std::size_t k = 0; k < samples.size(); ++k)
        result[k] = samples[k] - line.mean - line.slope * (k - middle);
    return result;
}

EdgeDeviation edge_deviation(const std::vector<double>& edges_ps)
{
    if (edges_ps.size() < 16)
        throw MeasureError("need at least 16 edges, got " + std::to_string(edges_ps.size()));
    for (std::size_t k = 1; k < edges_ps.size(); ++k)
        if (!(edges_ps[k] > edges_ps[k - 1]))
            throw MeasureError("edge times do not increase at edge " + std::to_string(k));
    EdgeDeviation result;
    result.deviation_ps = detrend(edges_ps);
    result.rate_hz = 1e12 / fit_line(edges_ps).slope;
    return result;
}

// Density of an edge train's time deviation over a band
// The last power-of-two edges are used, and the record must span 1/low_hz.
BandSpectrum band_spectrum(const std::vector<double>& edges_ps, double low_hz, double high_hz)
{
    if (!(low_hz > 0) || !(high_hz > low_hz))
        throw MeasureError("bad jitter band");
    const std::size_t count = power_of_two_below(edges_ps.size());
    const std::vector<double> used(edges_ps.end() - count, edges_ps.end());
    const EdgeDeviation deviation = edge_deviation(used);
    const double resolution_hz = deviation.rate_hz / count;
    if (resolution_hz > low_hz)
        throw MeasureError("record of " + std::to_string(count) + " edges resolves " +
                           std::to_string(resolution_hz) + " Hz, coarser than the band's low end");
    if (high_hz > deviation.rate_hz / 2)
        throw MeasureError("band's high end is above half the edge rate");

    const std::vector<double> spectrum = density(deviation.deviation_ps, deviation.rate_hz);
    BandSpectrum band;
    band.rate_hz = deviation.rate_hz;
    band.resolution_hz = resolution_hz;
    for (std::size_t k = 1; k < spectrum.size(); ++k) {
        const double frequency = k * resolution_hz;
        if (frequency < low_hz || frequency > high_hz)
            continue;
        if (band.density_ps2_hz.empty())
            band.first_bin = k;
        band.density_ps2_hz.push_back(spectrum[k]);
    }
    return band;
}

// Integrated jitter of an edge train over a band
double band_jitter_ps(const std::vector<double>& edges_ps, double low_hz, double high_hz)
{
    const BandSpectrum band = band_spectrum(edges_ps, low_hz, high_hz);
    double variance = 0;
    for (double density : band.density_ps2_hz)
        variance += density * band.resolution_hz;
    return std::sqrt(variance);
}

// Phase noise of a free-running edge train
// The spectrum is taken of the period deviations and divided by the
// difference's gain, so a 1/f^3 phase spectrum leaks nothing into the bins.
double phase_noise_dbc_hz(const std::vector<double>& edges_ps, double offset_hz)
{
    const std::size_t count = power_of_two_below(edges_ps.size() - 1);
    const std::vector<double> used(edges_ps.end() - count - 1, edges_ps.end());
    const EdgeDeviation deviation = edge_deviation(used);
    std::vector<double> periods(count);
    for (std::size_t k = 0; k < count; ++k)
        periods[k] = deviation.deviation_ps[k + 1] - deviation.deviation_ps[k];
    const double rate = deviation.rate_hz;
    const double resolution_hz = rate / count;
    if (offset_hz / 1.25 < 8 * resolution_hz || offset_hz * 1.25 > rate / 2)
        throw MeasureError("offset " + std::to_string(offset_hz) + " Hz is outside the record's span");

    // average f^2 S_phi over a band around the offset
    const std::vector<double> spectrum = density(detrend(periods), rate);
    double sum = 0;
    int bins = 0;
    for (std::size_t k = 1; k < spectrum.size(); ++k) {
        const double frequency = k * resolution_hz;
        if (frequency < offset_hz / 1.25 || frequency > offset_hz * 1.25)
            continue;
        const double difference_gain = 4 * std::pow(std::sin(pi * frequency / rate), 2);
        const double time_density = spectrum[k] / difference_gain * 1e-24;
        const double phase_density = std::pow(2 * pi * rate, 2) * time_density;
        sum += phase_density * frequency * frequency;
        ++bins;
    }
    const double single_sideband = sum / bins / (offset_hz * offset_hz) / 2;
    return 10 * std::log10(single_sideband);
}

std::complex<double> tone(const std::vector<double>& samples, double cycles_per_sample)
{
    const std::vector<double> flat = detrend(samples);
    const std::vector<double> window = hann(flat.size());
    std::complex<double> sum(0, 0);
    double weight = 0;
    for (std::size_t k = 0; k < flat.size(); ++k) {
        sum += window[k] * flat[k] * std::polar(1.0, -2 * pi * cycles_per_sample * k);
        weight += window[k];
    }
    return 2.0 * sum / weight;
}

// Bandwidth and peaking from measured points
// The -3 dB point is interpolated in log frequency between the first pair
// that brackets it, and the peak by a parabola through the largest point.
Response response_from_points(const std::vector<double>& frequencies_hz, const std::vector<double>& magnitudes)
{
    if (frequencies_hz.size() != magnitudes.size() || frequencies_hz.size() < 3)
        throw MeasureError("need at least three response points");
    std::vector<std::size_t> order(frequencies_hz.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        return frequencies_hz[a] < frequencies_hz[b];
    });
    std::vector<double> x, y;
    for (std::size_t i : order) {
        if (!(frequencies_hz[i] > 0) || !(magnitudes[i] > 0))
            throw MeasureError("response point with no positive frequency or magnitude");
        x.push_back(std::log(frequencies_hz[i]));
        y.push_back(20 * std::log10(magnitudes[i]));
    }
    for (std::size_t i = 1; i < x.size(); ++i)
        if (x[i] == x[i - 1])
            throw MeasureError("two response points at one frequency");

    Response response;
    const std::size_t top = static_cast<std::size_t>(std::max_element(y.begin(), y.end()) - y.begin());
    response.peaking_db = y[top];
    if (top > 0 && top + 1 < y.size()) {
        // fit a parabola in log frequency through the three points
        const double x0 = x[top - 1], x1 = x[top], x2 = x[top + 1];
        const double y0 = y[top - 1], y1 = y[top], y2 = y[top + 1];
        const double d01 = (y1 - y0) / (x1 - x0), d12 = (y2 - y1) / (x2 - x1);
        const double curvature = (d12 - d01) / (x2 - x0);
        if (curvature < 0) {
            const double vertex = (x0 + x1) / 2 - d01 / (2 * curvature);
            const double slope_at_x1 = d01 + curvature * (x1 - x0);
            response.peaking_db = y1 + slope_at_x1 * (vertex - x1) + curvature * (vertex - x1) * (vertex - x1);
            response.peaking_db = std::max(response.peaking_db, y1);
        }
    }
    response.peaking_db = std::max(response.peaking_db, 0.0);

    if (y.front() < -3)
        throw MeasureError("response is below -3 dB at the lowest frequency");
    for (std::size_t i = 1; i < y.size(); ++i) {
        if (y[i] < -3) {
            const double fraction = (-3 - y[i - 1]) / (y[i] - y[i - 1]);
            response.bandwidth_hz = std::exp(x[i - 1] + fraction * (x[i] - x[i - 1]));
            return response;
        }
    }
    throw MeasureError("response never falls below -3 dB over the measured points");
}

Worst largest(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("no values to pick the largest of");
    Worst worst{values[0], 0};
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i] > worst.value)
            worst = {values[i], i};
    return worst;
}

double percentile(std::vector<double> values, double percent)
{
    if (values.empty())
        throw MeasureError("no values to take a percentile of");
    if (!(percent >= 0 && percent <= 100))
        throw MeasureError("percentile outside 0 to 100");
    for (double value : values)
        if (std::isnan(value))
            throw MeasureError("a value to take a percentile of is nan");
    std::sort(values.begin(), values.end());
    const double position = percent / 100 * (values.size() - 1);
    const std::size_t below = static_cast<std::size_t>(std::floor(position));
    if (below + 1 >= values.size())
        return values.back();
    return values[below] + (position - below) * (values[below + 1] - values[below]);
}

}  // namespace lasma
