// MACK command line
#include "mack.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <string>

namespace {

const char* const usage =
    "usage: mack size --config FILE --out FILE\n"
    "       mack check --config FILE --banks FILE\n"
    "       mack shrink --unit FF --bridge FF --node FF\n"
    "       mack noise --step HZ --fref HZ --offset HZ\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

using Options = std::map<std::string, std::string>;

Options read_options(int argc, char** argv, std::initializer_list<const char*> names)
{
    Options options;
    for (int i = 2; i < argc; i += 2) {
        std::string flag = argv[i];
        if (flag.compare(0, 2, "--") != 0 || i + 1 >= argc)
            throw UsageError("expected --option value, got '" + flag + "'");
        std::string name = flag.substr(2);
        bool known = false;
        for (const char* candidate : names)
            known = known || name == candidate;
        if (!known)
            throw UsageError("unknown option " + flag);
        if (options.count(name))
            throw UsageError("option " + flag + " repeated");
        options[name] = argv[i + 1];
    }
    for (const char* name : names)
        if (!options.count(name))
            throw UsageError(std::string("missing option --") + name);
    return options;
}

double number_option(const Options& options, const std::string& name)
{
    const std::string& text = options.at(name);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
        throw mack::Error("--" + name + " '" + text + "' is not a number");
    return value;
}

void print_figures(const mack::Figures& figures)
{
    std::printf("middle_span = %.6f of f_size\n", figures.middle_span);
    std::printf("fine_step = %.3f kHz\n", figures.fine_step_hz / 1e3);
    std::printf("fine_span = %.3f middle steps (worst at coarse %d, middle %d)\n", figures.fine_span_middle_steps,
                figures.worst_coarse, figures.worst_middle);
    std::printf("quantisation_noise = %.2f dBc/Hz (fine step, %.0f MHz reference, %.0f MHz offset)\n",
                figures.noise_dbc, mack::noise_reference_hz / 1e6, mack::noise_offset_hz / 1e6);
    std::printf("f_max = %.4f GHz (all codes 0, sizing law)\n", figures.f_max / 1e9);
    std::printf("f_min = %.4f GHz (all codes 63, sizing law)\n", figures.f_min / 1e9);
    if (figures.fine_span_middle_steps < mack::fine_span_minimum)
        std::fprintf(stderr, "mack: warning: fine span is %.3f middle steps, below %.0f\n",
                     figures.fine_span_middle_steps, mack::fine_span_minimum);
}

int run_size(int argc, char** argv)
{
    Options options = read_options(argc, argv, {"config", "out"});
    mack::Config config = mack::read_config(options["config"]);
    mack::Solution solution = mack::size(config);

    // Write bank file
    std::string text = mack::bank_file_text(config, solution, options["config"]);
    std::ofstream out(options["out"], std::ios::binary);
    if (!out)
        throw mack::Error("can't write " + options["out"]);
    out << text;
    out.close();
    if (!out)
        throw mack::Error("can't write " + options["out"]);

    // Report solution
    std::printf("cu_middle = %.6g fF\n", solution.cu_middle);
    std::printf("cu_fine = %.6g fF\n", solution.cu_fine);
    print_figures(solution.figures);
    return 0;
}

int run_check(int argc, char** argv)
{
    Options options = read_options(argc, argv, {"config", "banks"});
    mack::Config config = mack::read_config(options["config"]);
    mack::BankFile banks = mack::read_bank_file(options["banks"]);
    bool good = true;

    // Compare chosen values
    auto same = [&](const char* name, double written, double chosen) {
        if (std::fabs(written / chosen - 1) > 1e-9) {
            std::fprintf(stderr, "mack: error: %s is %.10g in the bank file, %.10g in the config\n", name, written, chosen);
            good = false;
        }
    };
    same("cu_coarse", banks.cu_coarse, config.cu_coarse);
    same("cb1", banks.cb1, config.cb1);
    same("cb2", banks.cb2, config.cb2);

    // Recompute targets from written units
    mack::Figures figures = mack::evaluate(config, mack::banks_of(config, banks.cu_middle, banks.cu_fine));
    print_figures(figures);
    auto near = [&](const char* name, double achieved, double target) {
        if (std::fabs(achieved / target - 1) > 1e-6) {
            std::fprintf(stderr, "mack: error: %s is %.10g, target %.10g\n", name, achieved, target);
            good = false;
        }
    };
    near("middle_span", figures.middle_span, config.middle_span);
    near("fine_step_hz", figures.fine_step_hz, config.fine_step_hz);
    return good ? 0 : 1;
}

int run_shrink(int argc, char** argv)
{
    Options options = read_options(argc, argv, {"unit", "bridge", "node"});
    double unit = number_option(options, "unit");
    double bridge = number_option(options, "bridge");
    double node = number_option(options, "node");
    if (!(unit > 0) || !(bridge > 0) || !(node >= 0))
        throw mack::Error("shrink needs a positive unit and bridge and a node of 0 or above");
    std::printf("step = %.6g fF\n", mack::shrink_step(unit, bridge, node));
    return 0;
}

int run_noise(int argc, char** argv)
{
    Options options = read_options(argc, argv, {"step", "fref", "offset"});
    double level = mack::quantisation_noise(number_option(options, "step"), number_option(options, "fref"),
                                            number_option(options, "offset"));
    std::printf("quantisation_noise = %.3f dBc/Hz\n", mack::to_db(level));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw UsageError("no command");
        std::string command = argv[1];
        if (command == "size")
            return run_size(argc, argv);
        if (command == "check")
            return run_check(argc, argv);
        if (command == "shrink")
            return run_shrink(argc, argv);
        if (command == "noise")
            return run_noise(argc, argv);
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "mack: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "mack: error: %s\n", error.what());
        return 1;
    }
}
