// MACK equation tests
#include "mack.hpp"

#include <cmath>
#include <cstdio>
#include <string>

namespace {

int failures = 0;

void report(const std::string& name, bool pass, const std::string& detail)
{
    std::fprintf(stderr, "mack_test: %s: %s\n", name.c_str(), detail.c_str());
    std::printf("%s %s\n", pass ? "PASS" : "FAIL", name.c_str());
    if (!pass)
        ++failures;
}

std::string show(const char* format, double a, double b)
{
    char text[160];
    std::snprintf(text, sizeof text, format, a, b);
    return text;
}

// One-stage closed form, figures from the specification
void one_stage(double node, double expected_af)
{
    double step_af = mack::shrink_step(4.0, 500.0, node) * 1e3;
    report("one_stage_" + std::to_string(static_cast<int>(node)), std::fabs(step_af - expected_af) <= 1.0,
           show("step %.3f aF, expected %.0f aF within 1 aF", step_af, expected_af));
}

// Exact series difference centred on the node, against the closed form
void one_stage_exact(double node)
{
    double unit = 4.0;
    double low = mack::series(500.0, node - unit / 2);
    double high = mack::series(500.0, node + unit / 2);
    double exact_af = (high - low) * 1e3;
    double closed_af = mack::shrink_step(unit, 500.0, node) * 1e3;
    report("one_stage_exact_" + std::to_string(static_cast<int>(node)), std::fabs(exact_af - closed_af) <= 1.0,
           show("series difference %.3f aF, closed form %.3f aF", exact_af, closed_af));
}

// Fine step through both bridges against the product of shrink factors
void two_stage_product()
{
    mack::Banks banks;
    banks.c_node = 100.0;
    banks.cu_coarse = 4.0;
    banks.cb1 = 500.0;
    banks.cb2 = 400.0;
    banks.c_mid_par = 1134.0;
    banks.c_fine_par = 1386.0;
    banks.cu_middle = 4.0;
    banks.cu_fine = 1e-3;

    // Step fine code by one unit
    mack::Codes low{10, 20, 31};
    mack::Codes high{10, 20, 32};
    mack::Nodes before = mack::node_capacitance(banks, low);
    mack::Nodes after = mack::node_capacitance(banks, high);
    double step = after.ring - before.ring;

    // Multiply factors at midpoint
    double fine_node = (before.fine + after.fine) / 2;
    double middle_node = (before.middle + after.middle) / 2;
    double product = banks.cu_fine * mack::shrink_factor(banks.cb2, fine_node)
                     * mack::shrink_factor(banks.cb1, middle_node);
    double single = banks.cu_fine * mack::shrink_factor(banks.cb2, fine_node);
    bool pass = std::fabs(step / product - 1) < 1e-4 && std::fabs(step / single - 1) > 0.5;
    report("two_stage_product", pass, show("ring step %.6e fF, product of factors %.6e fF", step, product));
}

// Nested stages in opposite bridge order
void two_stage_order()
{
    double unit = 1e-3;
    double inner = 1134.0;
    double outer = 900.0;
    double factors[2][2] = {{500.0, 200.0}, {200.0, 500.0}};
    bool pass = true;
    std::string detail;
    for (auto& bridges : factors) {
        double middle_low = outer + mack::series(bridges[1], inner);
        double middle_high = outer + mack::series(bridges[1], inner + unit);
        double step = mack::series(bridges[0], middle_high) - mack::series(bridges[0], middle_low);
        double product = unit * mack::shrink_factor(bridges[1], inner + unit / 2)
                         * mack::shrink_factor(bridges[0], (middle_low + middle_high) / 2);
        pass = pass && std::fabs(step / product - 1) < 1e-4;
        detail += show("cb1 %.0f: step/product %.8f; ", bridges[0], step / product);
    }
    report("two_stage_order", pass, detail);
}

// Quantisation noise, 7.3 kHz step at 50 MHz
void noise_paper()
{
    double level = mack::to_db(mack::quantisation_noise(7.3e3, 50e6, 1e6));
    report("noise_paper", std::fabs(level - (-131.0)) <= 1.0,
           show("%.3f dBc/Hz, expected %.0f dBc/Hz within 1 dB", level, -131.0));
}

// Normalised sinc at half the reference, sinc^2 = 4/pi^2
void noise_sinc()
{
    double level = mack::to_db(mack::quantisation_noise(7.3e3, 50e6, 25e6));
    report("noise_sinc", std::fabs(level - (-162.396)) <= 0.01,
           show("%.4f dBc/Hz, expected %.3f dBc/Hz", level, -162.396));
}

void noise_step_squared()
{
    double single = mack::to_db(mack::quantisation_noise(330e3, 250e6, 1e6));
    double twice = mack::to_db(mack::quantisation_noise(660e3, 250e6, 1e6));
    report("noise_step_squared", std::fabs(twice - single - 6.0206) <= 0.001,
           show("330 kHz %.3f dBc/Hz, 660 kHz %.3f dBc/Hz", single, twice));
}

void noise_garbled()
{
    bool thrown = false;
    try {
        mack::quantisation_noise(7.3e3, 0.0, 1e6);
    } catch (const mack::Error&) {
        thrown = true;
    }
    report("noise_garbled", thrown, thrown ? "zero reference refused" : "zero reference accepted");
}

// Open units add the unit in series with the off capacitance
void bank_known()
{
    double with_off = mack::bank_capacitance(5, 1.0, 1.0);
    double without_off = mack::bank_capacitance(5, 1.0, 0.0);
    bool pass = std::fabs(with_off - 34.0) < 1e-12 && std::fabs(without_off - 5.0) < 1e-12;
    report("bank_known", pass, show("code 5: %.6f fF with off 1 fF, %.6f fF with off 0", with_off, without_off));
}

// Worst pick in both orders
void worst_order()
{
    mack::Worst forward = mack::smallest_ratio({7.0, 3.1, 6.0}, {2.0, 1.0, 1.5});
    mack::Worst backward = mack::smallest_ratio({6.0, 3.1, 7.0}, {1.5, 1.0, 2.0});
    mack::Worst last = mack::smallest_ratio({7.0, 6.0, 3.1}, {2.0, 1.5, 1.0});
    bool pass = forward.index == 1 && backward.index == 1 && last.index == 2 && std::fabs(forward.value - 3.1) < 1e-12
                && std::fabs(last.value - 3.1) < 1e-12;
    report("worst_order", pass, show("forward %.3f, reversed %.3f", forward.value, backward.value));
}

// Sizer output fed back through the equations
void sizer_round_trip(const char* name, const std::string& text)
{
    bool pass = false;
    std::string detail;
    try {
        mack::Config config = mack::parse_config(text, name);
        mack::Solution solution = mack::size(config);
        mack::Banks banks = mack::banks_of(config, solution.cu_middle, solution.cu_fine);

        // Recompute span and step by hand
        auto ring = [&](int coarse, int middle, int fine) {
            double fine_node = config.c_fine_par + fine * solution.cu_fine
                               + (63 - fine) * mack::series(solution.cu_fine, config.c_off_unit);
            double middle_node = config.c_mid_par + middle * solution.cu_middle
                                 + (63 - middle) * mack::series(solution.cu_middle, config.c_off_unit)
                                 + mack::series(config.cb2, fine_node);
            return config.c_node + coarse * config.cu_coarse
                   + (63 - coarse) * mack::series(config.cu_coarse, config.c_off_unit)
                   + mack::series(config.cb1, middle_node);
        };
        double reference = config.f_size * ring(config.coarse_size, 32, 32);
        double span = (reference / ring(config.coarse_size, 0, 32) - reference / ring(config.coarse_size, 63, 32))
                      / config.f_size;
        double step = (reference / ring(config.coarse_size, 32, 0) - reference / ring(config.coarse_size, 32, 63))
                      / 64;
        double sized = mack::frequency(config, banks, {config.coarse_size, 32, 32});
        pass = std::fabs(span / config.middle_span - 1) < 1e-6 && std::fabs(step / config.fine_step_hz - 1) < 1e-6
               && std::fabs(sized / config.f_size - 1) < 1e-12;
        detail = show("middle span %.8f, fine step %.3f Hz", span, step);
    } catch (const mack::Error& error) {
        detail = error.what();
    }
    report(name, pass, detail);
}

}  // namespace

int main()
{
    one_stage(1134.0, 375.0);
    one_stage(1386.0, 281.0);
    one_stage_exact(1134.0);
    one_stage_exact(1386.0);
    two_stage_product();
    two_stage_order();
    noise_paper();
    noise_sinc();
    noise_step_squared();
    noise_garbled();
    bank_known();
    worst_order();
    sizer_round_trip("sizer_round_trip_off",
                     "f_size = 3.5e9\ncoarse_size = 8\nc_node = 3\ncu_coarse = 0.1\nc_off_unit = 0.02\n"
                     "cb1 = 3\ncb2 = 1\nc_mid_par = 0.3\nc_fine_par = 0.3\n"
                     "middle_span = 0.12\nfine_step_hz = 330e3\n");
    sizer_round_trip("sizer_round_trip_no_off",
                     "f_size = 2.5e9\ncoarse_size = 40\nc_node = 5\ncu_coarse = 0.15\nc_off_unit = 0\n"
                     "cb1 = 4\ncb2 = 1.5\nc_mid_par = 0.5\nc_fine_par = 0.2\n"
                     "middle_span = 0.06\nfine_step_hz = 250e3\n");
    return failures ? 1 : 0;
}
