// Spectra, tones and responses of model runs
#pragma once

#include <complex>
#include <cstddef>
#include <stdexcept>
#include <vector>

namespace lasma {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

void fft(std::vector<std::complex<double>>& data);
std::vector<double> detrend(const std::vector<double>& samples);

// Time deviation of edge times from their fitted mean period
struct EdgeDeviation {
    std::vector<double> deviation_ps;
    double rate_hz = 0;
};
EdgeDeviation edge_deviation(const std::vector<double>& edges_ps);

// One-sided density of the time deviation in ps^2/Hz, bin by bin over a band, first_bin counting from 0 Hz
struct BandSpectrum {
    std::vector<double> density_ps2_hz;
    std::size_t first_bin = 0;
    double resolution_hz = 0;
    double rate_hz = 0;
};
BandSpectrum band_spectrum(const std::vector<double>& edges_ps, double low_hz, double high_hz);
double band_jitter_ps(const std::vector<double>& edges_ps, double low_hz, double high_hz);
double phase_noise_dbc_hz(const std::vector<double>& edges_ps, double offset_hz);

// Complex amplitude c of a tone, samples ~ Re(c exp(j 2 pi k cycles_per_sample))
std::complex<double> tone(const std::vector<double>& samples, double cycles_per_sample);

struct Response {
    double bandwidth_hz = 0;
    double peaking_db = 0;
};
Response response_from_points(const std::vector<double>& frequencies_hz, const std::vector<double>& magnitudes);

struct Worst {
    double value = 0;
    std::size_t index = 0;
};
Worst largest(const std::vector<double>& values);

// Percentile by linear interpolation between the sorted values
double percentile(std::vector<double> values, double percent);

}  // namespace lasma
