// Plain tables and noise arithmetic
#pragma once
#include <map>
#include <string>
#include <vector>

// Rows of numbers from a file, with blank lines and # comments skipped
struct NumberRow {
    std::size_t line;
    std::vector<std::string> words;
};
std::vector<NumberRow> read_rows(const std::string& path);
double row_number(const std::string& path, const NumberRow& row, std::size_t index, const std::string& what);

// "name value" lines, each name once
std::map<std::string, double> read_keys(const std::string& path);
double key_of(const std::map<std::string, double>& keys, const std::string& path, const std::string& name);

// Periodic samples over one cycle, phase in cycles
struct PeriodicSamples {
    std::vector<double> phase;
    std::vector<double> value;

    PeriodicSamples(std::vector<double> phases, std::vector<double> values);
    double at(double phase) const;
    double largest_gap() const;
};

// Mean over one cycle of samples at any phases, by the periodic trapezoid rule
double cycle_mean(const std::vector<double>& phase, const std::vector<double>& value);

// White and flicker parts of a spectrum, S(f) = white + flicker / f, fitted with relative weights
struct SpectrumParts {
    double white;
    double flicker;
};
SpectrumParts fit_white_flicker(const std::vector<double>& frequency, const std::vector<double>& density,
                                double from, double to, const std::string& what);

// Sum of named columns of a wrdata spectrum, frequency first
std::vector<double> summed_columns(const std::string& path, const std::vector<std::string>& columns,
                                   std::vector<double>& frequency);
