// Model fit and preset files
#include "fit.hpp"

#include "laws.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <vector>

namespace lasma {

namespace {

struct Key {
    std::string name;
    double* value;
    double low;
    double high;
    bool integer;
};

std::string read_text(const std::string& path, const char* what)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw InputError("can't read " + std::string(what) + " " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

bool parse_number(const std::string& text, double& value)
{
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

std::string format(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

// Read "name value" lines into the key table
// Every key must appear exactly once, with a number inside its range.
void read_keys(const std::string& text, const std::string& source, const std::vector<Key>& keys)
{
    std::map<std::string, const Key*> table;
    for (const Key& key : keys)
        table[key.name] = &key;
    std::map<std::string, int> seen;

    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number) + ": ";
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word)
            words.push_back(word);
        if (words.empty())
            continue;
        if (words.size() != 2)
            throw InputError(where + "expected 'name value', got '" + line + "'");

        const auto found = table.find(words[0]);
        if (found == table.end())
            throw InputError(where + "unknown key '" + words[0] + "'");
        const Key& key = *found->second;
        if (seen.count(key.name))
            throw InputError(where + "key '" + key.name + "' given twice (first on line " +
                             std::to_string(seen[key.name]) + ")");
        seen[key.name] = number;

        double value = 0;
        if (!parse_number(words[1], value))
            throw InputError(where + "'" + words[1] + "' is not a number for " + key.name);
        if (key.integer && value != std::floor(value))
            throw InputError(where + key.name + " must be a whole number, got " + words[1]);
        if (value < key.low || value > key.high)
            throw InputError(where + key.name + " = " + words[1] + " is outside " + format(key.low) + " to " +
                             format(key.high));
        *key.value = value;
    }

    for (const Key& key : keys)
        if (!seen.count(key.name))
            throw InputError(source + ": missing key '" + key.name + "'");
}

// Check the laws' signs and spans
void check_fit(const Fit& fit, const std::string& source)
{
    const double period = fit.reference_period_ps();
    if (!(fit.ref_high_ps < period))
        throw InputError(source + ": ref_high_ps " + format(fit.ref_high_ps) + " is not below the reference period " +
                         format(period) + " ps");
    if (!(fit.fb_delay_ps < period))
        throw InputError(source + ": fb_delay_ps is not below the reference period");
    if (!(fit.code_delay_ps < period / 2))
        throw InputError(source + ": code_delay_ps is not below half the reference period");

    for (int i = 1; i < tdc_flops; ++i) {
        const double tap = fit.tdc_flip_ps[i] - fit.tdc_flip_ps[i - 1];
        if (!(tap > 0))
            throw InputError(source + ": tdc_flip" + std::to_string(i) + "_ps is not above tdc_flip" +
                             std::to_string(i - 1) + "_ps (flip points must increase)");
        if (tap > 50)
            throw InputError(source + ": tap " + std::to_string(i) + " is " + format(tap) + " ps, over 50 ps");
    }
    if (!(fit.tdc_flip_ps[tdc_flops - 1] < fit.ref_high_ps))
        throw InputError(source + ": the last flip point is not inside the reference's high time");

    const Codes fastest{0, 0, 0};
    const Codes slowest{63, 63, 63};
    const double fast = dco_period_ps(fit, fastest);
    const double slow = dco_period_ps(fit, slowest);
    if (!(fast > 10))
        throw InputError(source + ": the DCO period at codes 0 0 0 is " + format(fast) + " ps, not above 10 ps");
    if (!(slow > fast))
        throw InputError(source + ": the DCO period falls as capacitance rises (check the sign of dco_k_ps_per_ff)");
    if (slow > 1e5)
        throw InputError(source + ": the DCO period at codes 63 63 63 is over 100 ns");
}

// The DCO law's keys, in the fit file and in the law file alike
std::vector<Key> law_keys(Fit& fit)
{
    return {
        {"cu_coarse_ff", &fit.cu_coarse_ff, 1e-3, 1000, false},
        {"cb1_ff", &fit.cb1_ff, 1e-3, 1e4, false},
        {"c_mid_ff", &fit.c_mid_ff, 0, 1e4, false},
        {"cu_middle_ff", &fit.cu_middle_ff, 1e-4, 1000, false},
        {"cb2_ff", &fit.cb2_ff, 1e-3, 1e4, false},
        {"c_fine_ff", &fit.c_fine_ff, 0, 1e4, false},
        {"cu_fine_ff", &fit.cu_fine_ff, 1e-4, 1000, false},
        {"dco_k_ps_per_ff", &fit.dco_k_ps_per_ff, -1000, 1000, false},
        {"dco_d_ff", &fit.dco_d_ff, -1e4, 1e4, false},
        {"dco_fit_points", &fit.dco_fit_points, 6, 1e6, true},
        {"dco_residual_pct", &fit.dco_residual_pct, 0, 5, false},
    };
}

void check_law_sign(const Fit& fit, const std::string& source)
{
    if (fit.dco_k_ps_per_ff <= 0)
        throw InputError(source + ": dco_k_ps_per_ff = " + format(fit.dco_k_ps_per_ff) +
                         " is not positive, so the DCO period would fall as capacitance rises");
}

}  // namespace

namespace {

// The noise keys, which a noiseless fit may leave out together
std::vector<Key> noise_keys(Fit& fit)
{
    return {
        {"dco_noise_hz", &fit.dco_noise_hz, 1e8, 2e10, false},
        {"dco_white_dbc_hz", &fit.dco_white_dbc_hz, -200, -40, false},
        {"dco_flicker_corner_hz", &fit.dco_flicker_corner_hz, 0, 1e9, false},
        {"refrx_jitter_ps", &fit.refrx_jitter_ps, 0, 50, false},
        {"tdc_jitter_ps", &fit.tdc_jitter_ps, 0, 50, false},
        {"retime_jitter_ps", &fit.retime_jitter_ps, 0, 50, false},
    };
}

// Whether any line of a fit names a noise key
bool names_noise(const std::string& text, Fit& fit)
{
    std::istringstream lines(text);
    std::string line, word;
    while (std::getline(lines, line)) {
        std::istringstream fields(line.substr(0, line.find('#')));
        if (!(fields >> word))
            continue;
        for (const Key& key : noise_keys(fit))
            if (word == key.name)
                return true;
    }
    return false;
}

Fit parse_fit_keys(const std::string& text, const std::string& source, bool noise)
{
    Fit fit;
    std::vector<Key> keys = {
        {"corner_temp_c", &fit.corner_temp_c, -60, 175, false},
        {"vdd_v", &fit.vdd_v, 0.3, 1.5, false},
        {"vdda_v", &fit.vdda_v, 0.3, 1.5, false},
        {"cscale", &fit.cscale, 0.5, 2, false},
        {"reference_hz", &fit.reference_hz, 1e6, 2e9, false},
        {"ref_high_ps", &fit.ref_high_ps, 1, 1e6, false},
        {"refrx_delay_ps", &fit.refrx_delay_ps, 0, 1000, false},
        {"fb_delay_ps", &fit.fb_delay_ps, 0, 1e5, false},
        {"code_delay_ps", &fit.code_delay_ps, 0, 1e5, false},
    };
    if (noise)
        for (const Key& key : noise_keys(fit))
            keys.push_back(key);
    for (const Key& key : law_keys(fit))
        keys.push_back(key);
    for (int i = 0; i < tdc_flops; ++i)
        keys.push_back({"tdc_flip" + std::to_string(i) + "_ps", &fit.tdc_flip_ps[i], -500, 1000, false});

    read_keys(text, source, keys);
    check_law_sign(fit, source);
    check_fit(fit, source);
    return fit;
}

}  // namespace

Fit parse_fit(const std::string& text, const std::string& source)
{
    return parse_fit_keys(text, source, true);
}

Fit parse_noiseless_fit(const std::string& text, const std::string& source)
{
    Fit probe;
    return parse_fit_keys(text, source, names_noise(text, probe));
}

Fit parse_law(const std::string& text, const std::string& source)
{
    Fit fit;
    read_keys(text, source, law_keys(fit));
    check_law_sign(fit, source);

    // Stated values for the rest, which the coarse search's edge counts don't depend on
    fit.corner_temp_c = 25;
    fit.vdd_v = fit.vdda_v = 0.7;
    fit.cscale = 1;
    fit.reference_hz = law_reference_hz;
    fit.ref_high_ps = fit.reference_period_ps() / 2;
    for (int i = 0; i < tdc_flops; ++i)
        fit.tdc_flip_ps[i] = 10.0 * (i + 1);
    fit.dco_noise_hz = 3e9;
    fit.dco_white_dbc_hz = -200;
    check_fit(fit, source);
    return fit;
}

Fit read_law(const std::string& path)
{
    return parse_law(read_text(path, "law file"), path);
}

Fit read_fit(const std::string& path)
{
    return parse_fit(read_text(path, "fit file"), path);
}

Fit read_noiseless_fit(const std::string& path)
{
    return parse_noiseless_fit(read_text(path, "fit file"), path);
}

Preset parse_preset(const std::string& text, const std::string& source)
{
    double coarse = 0, middle = 0, fine = 0, fraction = 0, n = 0, dither = 0;
    Preset preset;
    const double gain_max = 65535.0 / 4096.0;
    const std::vector<Key> keys = {
        {"coarse", &coarse, 0, 63, true},
        {"middle", &middle, 0, 63, true},
        {"fine", &fine, 0, 63, true},
        {"fraction", &fraction, 0, 4095, true},
        {"n", &n, 8, 15, true},
        {"kp", &preset.kp, 0, gain_max, false},
        {"ki", &preset.ki, 0, gain_max, false},
        {"kp_small", &preset.kp_small, 0, gain_max, false},
        {"ki_small", &preset.ki_small, 0, gain_max, false},
        {"fb_start_ps", &preset.fb_start_ps, 0, 1e6, false},
        {"dither", &dither, 0, 1, true},
    };
    read_keys(text, source, keys);
    preset.coarse = static_cast<int>(coarse);
    preset.middle = static_cast<int>(middle);
    preset.fine = static_cast<int>(fine);
    preset.fraction = static_cast<int>(fraction);
    preset.n = static_cast<int>(n);
    preset.dither = dither != 0;
    return preset;
}

Preset read_preset(const std::string& path)
{
    return parse_preset(read_text(path, "preset file"), path);
}

}  // namespace lasma
