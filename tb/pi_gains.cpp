// PI gain calculation

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>

namespace {

constexpr double pi = 3.14159265358979323846;

struct Loop {
    double plant_gain;  // error units of phase per fine code per reference cycle
    double kp;          // fine codes per error unit
    double ki;          // fine codes per error unit per cycle
    double reference_hz;
};

struct Response {
    double bandwidth_hz;
    double peaking_db;
};

// Closed loop with the RTL's latency: the word sampled at reference edge k
// sets the code at edge k+1, which moves the phase seen at edge k+2.
std::complex<double> closed_loop(const Loop& loop, double frequency_hz) {
    const std::complex<double> z = std::polar(1.0, 2.0 * pi * frequency_hz / loop.reference_hz);
    const std::complex<double> plant = loop.plant_gain / (z - 1.0);
    const std::complex<double> filter = (loop.kp + loop.ki / (1.0 - 1.0 / z)) / z;
    const std::complex<double> open = plant * filter;
    return open / (1.0 + open);
}

// sweep the response
Response measure(const Loop& loop) {
    Response result{0.0, -1e9};
    const int points = 200000;
    const double top = loop.reference_hz / 2.0;
    for (int i = 1; i <= points; ++i) {
        const double frequency = top * i / points;
        const double gain_db = 20.0 * std::log10(std::abs(closed_loop(loop, frequency)));
        if (gain_db > result.peaking_db) result.peaking_db = gain_db;
        if (gain_db < -3.0) {
            result.bandwidth_hz = frequency;
            break;
        }
    }
    return result;
}

// size gains from alpha and zeta
Loop size_loop(double plant_gain, double alpha, double zeta, double reference_hz) {
    Loop loop;
    loop.plant_gain = plant_gain;
    loop.kp = alpha / plant_gain;
    loop.ki = alpha * alpha / (4.0 * zeta * zeta) / plant_gain;
    loop.reference_hz = reference_hz;
    return loop;
}

// sign detector's gain near the tap boundary
// Gaussian jitter of sigma (error units) on the phase makes the mean of a
// +-1 reading 2 Phi(x / sigma) - 1, whose slope at zero is 2 phi(0) / sigma.
double sign_gain(double sigma_units) { return 2.0 / std::sqrt(2.0 * pi) / sigma_units; }

// fine legs of the normalisation as the logic runs them
// Each leg crosses the TDC's whole window, 14 error units, so the legs give
// K = 14 / G codes times cycles, and the logic sets KP = 1685 K / 1024 for K
// in sixteenths.
constexpr double leg_units = 14.0;
constexpr long kp_per_k = 1685;

long kp_from_legs(double k) { return (std::lround(k * 16.0) * kp_per_k) >> 10; }

int check_case(const char* name, bool condition) {
    std::printf("%s %s\n", condition ? "PASS" : "FAIL", name);
    return condition ? 0 : 1;
}

// check known answers
// The crossover sizing (alpha 0.126 a cycle, zeta 1.2, one cycle of delay)
// closes at 7.0 to 7.4 MHz with 1.05 dB, and alpha 0.09 at 4.9 MHz with
// 1.0 dB. Without the filter's delay the first would read 6.3 MHz.
int self_test() {
    int failures = 0;
    const Response crossover = measure(size_loop(1.0, 0.126, 1.2, 250e6));
    std::fprintf(stderr, "pi_gains: alpha 0.126 gives %.2f MHz, %.2f dB\n", crossover.bandwidth_hz / 1e6,
                 crossover.peaking_db);
    failures += check_case("gains_crossover_bandwidth",
                           crossover.bandwidth_hz > 7.0e6 && crossover.bandwidth_hz < 7.5e6);
    failures += check_case("gains_crossover_peaking", std::fabs(crossover.peaking_db - 1.05) < 0.03);

    const Response sized = measure(size_loop(1.0, 0.09, 1.2, 250e6));
    std::fprintf(stderr, "pi_gains: alpha 0.09 gives %.2f MHz, %.2f dB\n", sized.bandwidth_hz / 1e6,
                 sized.peaking_db);
    failures += check_case("gains_sized_bandwidth", std::fabs(sized.bandwidth_hz - 4.9e6) < 0.1e6);
    failures += check_case("gains_sized_peaking", std::fabs(sized.peaking_db - 1.0) < 0.05);

    // one tap is two error units: 300 kHz at 3 GHz, 8 ps taps, gives 0.1
    // error units a cycle per fine code, so KP 0.9 and KI 0.01406
    const double units = 1e12 / 250e6 * 300e3 / 3.0e9 / (8.0 / 2.0);
    const Loop tap_loop = size_loop(units, 0.09, 1.2, 250e6);
    failures += check_case("gains_error_units", std::fabs(units - 0.1) < 1e-9 && std::fabs(tap_loop.kp - 0.9) < 1e-9
                                                    && std::fabs(tap_loop.ki - 0.0140625) < 1e-9);

    // 1 ps of jitter on 8 ps taps (sigma 0.25 units) gives a sign gain of 3.19
    failures += check_case("gains_sign_detector", std::fabs(sign_gain(0.25) - 3.1915) < 0.001);

    // the legs' KP equals alpha / G within the rounding of K
    const double legs_k = leg_units / units;
    failures += check_case("gains_sweep", std::fabs(legs_k - 140.0) < 1e-9
                                              && std::fabs(kp_from_legs(legs_k) / 4096.0 - 0.9) < 0.002);

    return failures;
}

void usage() {
    std::fprintf(stderr,
                 "usage: pi_gains [--fine-step HZ] [--frequency HZ] [--tap PS] [--reference HZ]\n"
                 "                [--alpha A] [--zeta Z] [--fraction-bits B] [--small-ratio R] [--jitter PS]\n"
                 "       pi_gains --self-test\n");
}

}  // namespace

int main(int argc, char** argv) {
    double fine_step_hz = 300e3;
    double frequency_hz = 3.0e9;
    double tap_ps = 8.0;
    double reference_hz = 250e6;
    double alpha = 0.09;
    double zeta = 1.2;
    int fraction_bits = 12;
    double small_ratio = 2.0;
    double jitter_ps = 0.0;

    // read options
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (option == "--self-test") return self_test() == 0 ? 0 : 1;
        if (i + 1 >= argc) {
            usage();
            return 2;
        }
        char* end = nullptr;
        const double value = std::strtod(argv[++i], &end);
        if (end == argv[i] || *end != '\0' || !(value > 0.0)) {
            std::fprintf(stderr, "pi_gains: bad value '%s' for %s\n", argv[i], option.c_str());
            return 2;
        }
        if (option == "--fine-step") fine_step_hz = value;
        else if (option == "--frequency") frequency_hz = value;
        else if (option == "--tap") tap_ps = value;
        else if (option == "--reference") reference_hz = value;
        else if (option == "--alpha") alpha = value;
        else if (option == "--zeta") zeta = value;
        else if (option == "--fraction-bits") fraction_bits = static_cast<int>(value);
        else if (option == "--small-ratio") small_ratio = value;
        else if (option == "--jitter") jitter_ps = value;
        else {
            usage();
            return 2;
        }
    }

    // compute plant gain
    // One fine code moves the feedback edge by T_ref * step / f a cycle, and
    // one tap is two error units.
    const double edge_shift_ps = 1e12 / reference_hz * fine_step_hz / frequency_hz;
    const double plant_gain = edge_shift_ps / (tap_ps / 2.0);

    // round gains to registers
    const Loop ideal = size_loop(plant_gain, alpha, zeta, reference_hz);
    const double scale = std::ldexp(1.0, fraction_bits);
    const long kp_register = std::lround(ideal.kp * scale);
    const long ki_register = std::lround(ideal.ki * scale);
    // small-signal gains: the reset values assume a sign gain of small_ratio,
    // and with --jitter the gain that the dither refinement should find
    const double ratio = jitter_ps > 0.0 ? sign_gain(jitter_ps / (tap_ps / 2.0)) : small_ratio;
    const long kp_small_register = std::lround(ideal.kp / ratio * scale);
    const long ki_small_register = std::lround(ideal.ki / ratio * scale);
    const double legs_k = leg_units / plant_gain;
    Loop quantised = ideal;
    quantised.kp = kp_register / scale;
    quantised.ki = ki_register / scale;
    const double alpha_quantised = quantised.kp * plant_gain;
    const double zeta_quantised = alpha_quantised / (2.0 * std::sqrt(quantised.ki * plant_gain));
    const Response response = measure(quantised);

    std::printf("edge_shift_ps_per_code %.4f\n", edge_shift_ps);
    std::printf("plant_gain %.5f\n", plant_gain);
    std::printf("kp %.5f\n", ideal.kp);
    std::printf("ki %.6f\n", ideal.ki);
    std::printf("kp_register %ld\n", kp_register);
    std::printf("ki_register %ld\n", ki_register);
    std::printf("sign_gain %.4f\n", ratio);
    std::printf("kp_small_register %ld\n", kp_small_register);
    std::printf("ki_small_register %ld\n", ki_small_register);
    std::printf("legs_k %.2f\n", legs_k);
    std::printf("kp_legs_register %ld\n", kp_from_legs(legs_k));
    std::printf("alpha %.5f\n", alpha_quantised);
    std::printf("zeta %.4f\n", zeta_quantised);
    std::printf("bandwidth_mhz %.3f\n", response.bandwidth_hz / 1e6);
    std::printf("peaking_db %.3f\n", response.peaking_db);

    // sweep gain error
    for (double error : {-0.35, -0.20, 0.0, 0.20, 0.50}) {
        Loop shifted = quantised;
        shifted.plant_gain = plant_gain * (1.0 + error);
        const Response moved = measure(shifted);
        std::printf("gain_error %+.0f%% bandwidth_mhz %.3f peaking_db %.3f\n", error * 100.0,
                    moved.bandwidth_hz / 1e6, moved.peaking_db);
    }
    return 0;
}
