// Model against transistor step response
#include "commands.hpp"
#include "errors.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace {

bool parse_cycle(const std::string& text, long& cycle) {
    if (text.empty() || !std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
        return false;
    errno = 0;
    cycle = std::strtol(text.c_str(), nullptr, 10);
    return errno != ERANGE;
}

bool parse_finite(const std::string& text, double& value) {
    errno = 0;
    char* stop = nullptr;
    value = std::strtod(text.c_str(), &stop);
    return !text.empty() && *stop == '\0' && errno != ERANGE && std::isfinite(value);
}

// Read 'cycle phase_error_ps' lines
std::map<long, double> read_response(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open");
    std::map<long, double> response;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty() || words.front().front() == '#')
            continue;
        if (response.empty() && words.size() == 2 && words[0] == "cycle" && words[1] == "phase_error_ps")
            continue;
        std::string where = path + ":" + std::to_string(line_number) + ": ";
        long cycle = 0;
        double error = 0.0;
        if (words.size() != 2 || !parse_cycle(words[0], cycle) || !parse_finite(words[1], error))
            throw InputError(where + "expected 'cycle phase_error_ps'");
        if (!response.emplace(cycle, error).second)
            throw InputError(where + "cycle " + words[0] + " given twice");
    }
    if (file.bad())
        throw InputError(path + ": read error");
    if (response.empty())
        throw InputError(path + ": no cycle");
    return response;
}

}  // namespace

void run_compare(const Options& options, std::ostream& out) {
    std::string ref = options.text("--ref");
    std::string fb = options.text("--fb");
    double threshold = options.number("--vth");
    double offset = options.number("--offset-ps") * 1e-12;
    double step_ps = options.number("--step-ps");
    if (step_ps == 0.0)
        throw UsageError("--step-ps must not be zero");
    std::string table_path = options.has("--table") ? options.text("--table") : "";

    std::map<long, double> model = read_response(options.text("--model"));
    Wave wave = read_wave(options.text("--wave"), {ref, fb});
    std::vector<double> ref_rising = crossings(wave, ref, threshold, Edge::rising);
    std::vector<double> fb_rising = crossings(wave, fb, threshold, Edge::rising);
    if (ref_rising.size() < 2)
        throw InputError(wave.path + ": fewer than two rising crossings of '" + ref + "'");
    if (fb_rising.empty())
        throw InputError(wave.path + ": no rising crossing of '" + fb + "'");
    double half_period = 0.5 * (ref_rising.back() - ref_rising.front()) / static_cast<double>(ref_rising.size() - 1);

    // Pair each reference edge with its nearest feedback edge
    // A reference edge less than half a period before the file's end may still be waiting for its feedback edge,
    // so it is left out.
    std::vector<double> transistor;
    for (double t : ref_rising) {
        if (t + half_period > wave.stop())
            break;
        auto after = std::lower_bound(fb_rising.begin(), fb_rising.end(), t);
        double nearest = after != fb_rising.end() ? *after : fb_rising.back();
        if (after != fb_rising.begin() && (after == fb_rising.end() || t - *(after - 1) < *after - t))
            nearest = *(after - 1);
        if (std::fabs(nearest - t) >= half_period)
            throw InputError(wave.path + ": no rising crossing of '" + fb + "' within half a period of the '" + ref +
                             "' crossing at " + format_number(t) + " s");
        transistor.push_back((nearest - t - offset) * 1e12);
    }
    if (transistor.size() < 2)
        throw InputError(wave.path + ": " + std::to_string(transistor.size()) +
                         " reference cycles with a feedback edge, at least 2 needed");

    // Compare cycle by cycle
    double worst = -1.0;
    long worst_cycle = 0;
    std::ostringstream table;
    table << "# cycle transistor_ps model_ps\n";
    for (std::size_t k = 0; k < transistor.size(); ++k) {
        auto found = model.find(static_cast<long>(k));
        if (found == model.end())
            throw InputError(options.text("--model") + ": no cycle " + std::to_string(k) + " of the " +
                             std::to_string(transistor.size()) + " in the transistor run");
        double difference = std::fabs(found->second - transistor[k]);
        if (difference > worst) {
            worst = difference;
            worst_cycle = static_cast<long>(k);
        }
        table << k << ' ' << format_number(transistor[k]) << ' ' << format_number(found->second) << '\n';
    }
    if (!table_path.empty()) {
        std::ofstream file(table_path);
        file << table.str();
        if (!file)
            throw InputError(table_path + ": cannot write");
    }

    figure(out, "model_error_pct", 100.0 * worst / std::fabs(step_ps));
    figure(out, "compared_cycles", static_cast<double>(transistor.size()));
    figure(out, "worst_cycle", static_cast<double>(worst_cycle));
    figure(out, "first_error_ps", transistor.front());
}
