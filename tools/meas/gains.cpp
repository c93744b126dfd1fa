// Filter gains from the measured plant
#include "commands.hpp"
#include "errors.hpp"

#include <cmath>

// One fine code moves the feedback edge by PERIOD * |hz_per_fine| / freq a cycle, and one tap is two error units.
// The large-error gains give alpha 0.09 and zeta 1.2 on that plant (KP = alpha/G, KI = alpha^2/(4 zeta^2 G)), and
// the small-signal gains are half of them, as tb/pi_gains.cpp sizes the logic's registers.
void run_gains(const Options& options, std::ostream& out) {
    double hz_per_fine = options.number("--hz-per-fine");
    double frequency = options.number("--freq-hz");
    double tap = options.number("--tap-ps");
    double period = options.number("--period-ps");
    if (!(frequency > 0.0 && tap > 0.0 && period > 0.0))
        throw UsageError("--freq-hz, --tap-ps and --period-ps must be positive");
    double plant = std::fabs(hz_per_fine) / frequency * period / (tap / 2.0);
    if (!(plant > 0.0))
        throw UsageError("--hz-per-fine must not be zero");

    constexpr double alpha = 0.09;
    constexpr double zeta = 1.2;
    double kp = alpha / plant;
    double ki = alpha * alpha / (4.0 * zeta * zeta) / plant;
    figure(out, "plant_units_per_code", plant);
    figure(out, "kp", kp);
    figure(out, "ki", ki);
    figure(out, "kp_small", kp / 2.0);
    figure(out, "ki_small", ki / 2.0);
}
