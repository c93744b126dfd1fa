// MACK bank sizing
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace mack {

constexpr int bank_codes = 64;
constexpr int code_max = bank_codes - 1;
constexpr int size_code = 32;

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Capacitances in fF, frequencies in Hz
double series(double a, double b);
double shrink_factor(double bridge, double node);
double shrink_step(double unit, double bridge, double node);
double bank_capacitance(int code, double unit, double off_unit);

struct Banks {
    double c_node = 0;
    double cu_coarse = 0;
    double c_off_unit = 0;
    double cb1 = 0;
    double cb2 = 0;
    double c_mid_par = 0;
    double c_fine_par = 0;
    double cu_middle = 0;
    double cu_fine = 0;
};

struct Codes {
    int coarse = size_code;
    int middle = size_code;
    int fine = size_code;
};

struct Nodes {
    double fine = 0;
    double middle = 0;
    double ring = 0;
};

Nodes node_capacitance(const Banks& banks, const Codes& codes);

double quantisation_noise(double step_hz, double reference_hz, double offset_hz);
double to_db(double ratio);

struct Config {
    double f_size = 0;
    int coarse_size = 0;
    double c_node = 0;
    double cu_coarse = 0;
    double c_off_unit = 0;
    double cb1 = 0;
    double cb2 = 0;
    double c_mid_par = 0;
    double c_fine_par = 0;
    double middle_span = 0;
    double fine_step_hz = 0;
};

Config parse_config(const std::string& text, const std::string& source);
Config read_config(const std::string& path);
Banks banks_of(const Config& config, double cu_middle, double cu_fine);

struct Worst {
    double value = 0;
    std::size_t index = 0;
};

Worst smallest_ratio(const std::vector<double>& numerators, const std::vector<double>& denominators);

struct Figures {
    double middle_span = 0;
    double fine_step_hz = 0;
    double fine_span_middle_steps = 0;
    int worst_coarse = 0;
    int worst_middle = 0;
    double f_max = 0;
    double f_min = 0;
    double noise_dbc = 0;
};

constexpr double noise_reference_hz = 250e6;
constexpr double noise_offset_hz = 1e6;
constexpr double fine_span_minimum = 3.0;

double frequency(const Config& config, const Banks& banks, const Codes& codes);
Figures evaluate(const Config& config, const Banks& banks);

struct Solution {
    double cu_middle = 0;
    double cu_fine = 0;
    Figures figures;
};

Solution size(const Config& config);

struct BankFile {
    double cu_coarse = 0;
    double cb1 = 0;
    double cu_middle = 0;
    double cb2 = 0;
    double cu_fine = 0;
};

std::string bank_file_text(const Config& config, const Solution& solution, const std::string& config_path);
BankFile parse_bank_file(const std::string& text, const std::string& source);
BankFile read_bank_file(const std::string& path);

}  // namespace mack
