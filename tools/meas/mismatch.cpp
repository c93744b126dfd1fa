// Threshold offsets drawn by fins
#include "commands.hpp"
#include "errors.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fnmatch.h>
#include <fstream>
#include <map>
#include <sstream>

namespace {

// Offset sigma a transistor draws: per_fin over the root of its fins, never less than the floor
struct Rule {
    double per_fin_v;
    double floor_v;

    double sigma(double fins) const { return std::max(per_fin_v / std::sqrt(fins), floor_v); }

    // The same rule for ngspice, scaled by the deck's mismatch_scale
    std::string function() const {
        return ".func mismatch_sigma(fins) {mismatch_scale*max(" + format_number(per_fin_v) + "/sqrt(fins)," +
               format_number(floor_v) + ")}";
    }
};

Rule rule_of(const Options& options) {
    Rule rule{options.number("--per-fin-mv") / 1000, options.number("--floor-mv") / 1000};
    if (rule.per_fin_v < 0 || rule.floor_v < 0 || rule.per_fin_v + rule.floor_v <= 0)
        throw UsageError("--per-fin-mv and --floor-mv must not be negative, and one must be above zero");
    return rule;
}

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool finite_number(const std::string& text, double& value) {
    errno = 0;
    char* stop = nullptr;
    value = std::strtod(text.c_str(), &stop);
    return !text.empty() && *stop == '\0' && errno != ERANGE && std::isfinite(value);
}

bool positive_number(const std::string& text, double& value) {
    return finite_number(text, value) && value > 0;
}

// Drop a physical line's inline comment, which starts at a $ or ; after a blank
std::string without_comment(const std::string& line) {
    for (std::size_t i = 1; i < line.size(); ++i)
        if ((line[i] == '$' || line[i] == ';') && std::isspace(static_cast<unsigned char>(line[i - 1])))
            return line.substr(0, i);
    return line;
}

// Split an element line into its words, a {expression} and a name=value pair each counting as one
std::vector<std::string> words_of(const std::string& text, const std::string& where) {
    std::vector<std::string> words;
    std::size_t i = 0;
    while (i < text.size()) {
        if (std::isspace(static_cast<unsigned char>(text[i]))) {
            ++i;
            continue;
        }
        std::string word;
        while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i]))) {
            if (text[i] == '{') {
                std::size_t close = text.find('}', i);
                std::size_t nested = text.find('{', i + 1);
                if (close == std::string::npos || (nested != std::string::npos && nested < close))
                    throw InputError(where + ": unbalanced braces");
                word += text.substr(i, close + 1 - i);
                i = close + 1;
                continue;
            }
            word += text[i++];
        }

        // Join name = value written with blanks
        if (word.front() == '=' || (!words.empty() && words.back().back() == '=')) {
            if (words.empty())
                throw InputError(where + ": '=' without a name");
            words.back() += word;
            continue;
        }
        words.push_back(word);
    }
    return words;
}

// Parameters of an element's words from the first one given, lowercased names
std::map<std::string, std::string> parameters_of(const std::vector<std::string>& words, std::size_t first,
                                                 const std::string& where) {
    std::map<std::string, std::string> parameters;
    for (std::size_t i = first; i < words.size(); ++i) {
        std::size_t equal = words[i].find('=');
        if (equal == std::string::npos || equal == 0)
            continue;
        std::string name = lower(words[i].substr(0, equal));
        if (!parameters.emplace(name, words[i].substr(equal + 1)).second)
            throw InputError(where + ": " + name + " given twice");
    }
    return parameters;
}

// Argument of mismatch_sigma for a device's nfin: the number, or the expression inside its braces
std::string fins_argument(const std::map<std::string, std::string>& parameters, const std::string& where) {
    auto found = parameters.find("nfin");
    if (found == parameters.end())
        throw InputError(where + ": a transistor without nfin");
    const std::string& value = found->second;
    double fins = 0;
    if (positive_number(value, fins))
        return value;
    if (value.size() > 2 && value.front() == '{' && value.back() == '}') {
        std::string inside = value.substr(1, value.size() - 2);
        if (inside.find_first_not_of(" \t") != std::string::npos)
            return inside;
    }
    throw InputError(where + ": nfin=" + value + " is neither a positive number nor a {expression}");
}

// Fingers of a device line, a whole number from 1 up
long whole_fingers(const std::string& value, const std::string& where) {
    double fingers = 0;
    if (!positive_number(value, fingers) || fingers != std::floor(fingers) || fingers > 1024)
        throw InputError(where + ": nf=" + value + " is not a whole number of fingers from 1 to 1024");
    return static_cast<long>(fingers);
}

// Copy a netlist with an offset drawn by the rule on every transistor line
void write_netlist(const Rule& rule, const std::string& path, const std::string& out_path, std::ostream& out) {
    std::ifstream in(path);
    if (!in)
        throw InputError(path + ": cannot read");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    if (in.bad())
        throw InputError(path + ": read error");

    std::ostringstream copy;
    copy << "* threshold offsets: sigma = " << format_number(rule.per_fin_v * 1000) << " mV / sqrt(nfin), at least "
         << format_number(rule.floor_v * 1000) << " mV, times mismatch_scale\n"
         << rule.function() << '\n';
    long devices = 0;
    long parameter_devices = 0;
    long finger_devices = 0;
    long expanded = 0;
    for (std::size_t i = 0; i < lines.size();) {
        std::size_t end = i + 1;
        while (end < lines.size() && !lines[end].empty() && lines[end][0] == '+')
            ++end;
        std::string where = path + ":" + std::to_string(i + 1);
        std::string first = lower(lines[i].substr(0, lines[i].find_first_of(" \t")));

        // Refuse what the copy can't follow
        if (first == ".include" || first == ".inc" || first == ".lib")
            throw InputError(where + ": the netlist includes another file, whose transistors would draw nothing");

        // Add the draw to every transistor, on a line of its own
        if (!first.empty() && first[0] == 'n') {
            std::string text = without_comment(lines[i]);
            for (std::size_t k = i + 1; k < end; ++k)
                text += " " + without_comment(lines[k].substr(1));
            std::vector<std::string> words = words_of(text, where);
            if (words.size() < 6 || !(lower(words[5]).rfind("nmos", 0) == 0 || lower(words[5]).rfind("pmos", 0) == 0))
                throw InputError(where + ": device line without a BSIM-CMG model");
            std::map<std::string, std::string> parameters = parameters_of(words, 6, where);
            if (parameters.count("m"))
                throw InputError(where + ": a multiplier m= hides fins from the rule");
            if (parameters.count("delvtrand"))
                throw InputError(where + ": the line already draws an offset");
            std::string argument = fins_argument(parameters, where);
            if (argument != parameters.at("nfin"))
                ++parameter_devices;
            ++devices;
            if (!parameters.count("nf")) {
                for (std::size_t k = i; k < end; ++k)
                    copy << lines[k] << '\n';
                copy << "+ delvtrand={agauss(0,mismatch_sigma(" << argument << "),1)}\n";
                i = end;
                continue;
            }

            // Expand fingers into one transistor each, so that every finger draws its own offset
            long fingers = whole_fingers(parameters.at("nf"), where);
            ++finger_devices;
            for (long finger = 0; finger < fingers; ++finger) {
                copy << words[0] << "_f" << finger;
                for (std::size_t w = 1; w < words.size(); ++w)
                    if (lower(words[w]).rfind("nf=", 0) != 0)
                        copy << ' ' << words[w];
                copy << "\n+ delvtrand={agauss(0,mismatch_sigma(" << argument << "),1)}\n";
            }
            expanded += fingers;
            i = end;
            continue;
        }

        // Check instance lines for a multiplier
        if (!first.empty() && first[0] == 'x') {
            std::string text = without_comment(lines[i]);
            for (std::size_t k = i + 1; k < end; ++k)
                text += " " + without_comment(lines[k].substr(1));
            if (parameters_of(words_of(text, where), 1, where).count("m"))
                throw InputError(where + ": a multiplier m= hides fins from the rule");
        }
        for (std::size_t k = i; k < end; ++k)
            copy << lines[k] << '\n';
        i = end;
    }
    if (devices == 0)
        throw InputError(path + ": no transistors");

    std::ofstream file(out_path);
    file << copy.str();
    file.close();
    if (!file)
        throw InputError(out_path + ": cannot write");
    out << "devices = " << devices << '\n';
    out << "parameter_devices = " << parameter_devices << '\n';
    out << "finger_devices = " << finger_devices << '\n';
    out << "finger_transistors = " << expanded << '\n';
}

// One transistor of an expanded listing
struct Draw {
    double fins;
    double offset_v;
};

// Read the transistors of ngspice's expanded listing in a log, by name
std::map<std::string, Draw> read_listing(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw InputError(path + ": cannot read");
    std::map<std::string, Draw> draws;
    std::string line;
    long number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        std::size_t colon = line.find(" : ");
        if (colon == std::string::npos || line.substr(0, colon).find_first_not_of(" \t0123456789") != std::string::npos ||
            line.substr(0, colon).find_first_of("0123456789") == std::string::npos)
            continue;
        std::string text = line.substr(colon + 3);
        if (text.empty() || std::tolower(static_cast<unsigned char>(text[0])) != 'n')
            continue;
        std::vector<std::string> words = words_of(text, where);
        std::map<std::string, std::string> parameters = parameters_of(words, 1, where);
        if (parameters.count("m") || parameters.count("nf"))
            throw InputError(where + ": a multiplier m= or fingers nf= hide fins from the rule");
        Draw draw{0, 0};
        auto fins = parameters.find("nfin");
        if (fins == parameters.end() || !positive_number(fins->second, draw.fins))
            throw InputError(where + ": transistor " + words[0] + " without a positive nfin");
        auto offset = parameters.find("delvtrand");
        if (offset == parameters.end())
            throw InputError(where + ": transistor " + words[0] + " draws no offset");
        if (!finite_number(offset->second, draw.offset_v))
            throw InputError(where + ": delvtrand=" + offset->second + " is not a number");
        if (!draws.emplace(lower(words[0]), draw).second)
            throw InputError(where + ": transistor " + words[0] + " listed twice");
    }
    if (in.bad())
        throw InputError(path + ": read error");
    if (draws.empty())
        throw InputError(path + ": no expanded listing of transistors");
    return draws;
}

void same_devices(const std::map<std::string, Draw>& a, const std::string& a_path, const std::map<std::string, Draw>& b,
                  const std::string& b_path) {
    auto differ = [&](const std::string& what) {
        throw InputError(b_path + ": " + what + " against " + a_path);
    };
    if (a.size() != b.size())
        differ(std::to_string(b.size()) + " transistors, " + std::to_string(a.size()));
    for (auto one = a.begin(), other = b.begin(); one != a.end(); ++one, ++other) {
        if (one->first != other->first)
            differ("transistor " + other->first + " in place of " + one->first);
        if (one->second.fins != other->second.fins)
            differ("other fins on " + one->first);
    }
}

// Check the draws of every sample against each transistor's own sigma
// The normalised draws of every fin count, and all of them together, must have unit rms within four standard
// errors (4 / sqrt(2n) for n draws).
void check_listings(const Rule& rule, const Options& options, std::ostream& out) {
    std::vector<std::string> paths = split_list(options.text("--listings"), ',');
    for (const std::string& path : paths)
        if (path.empty())
            throw UsageError("--listings has an empty name");
    std::vector<std::map<std::string, Draw>> samples;
    for (const std::string& path : paths) {
        samples.push_back(read_listing(path));
        same_devices(samples.front(), paths.front(), samples.back(), path);
    }
    const std::map<std::string, Draw>& devices = samples.front();

    // Check the zero-offset sample
    if (options.has("--zero")) {
        std::string path = options.text("--zero");
        std::map<std::string, Draw> zero = read_listing(path);
        same_devices(devices, paths.front(), zero, path);
        for (const auto& [name, draw] : zero)
            if (draw.offset_v != 0)
                throw InputError(path + ": the zero-offset sample draws " + format_number(draw.offset_v) + " V on " +
                                 name);
    }

    // Check that the first sample's seed draws alike again
    if (options.has("--repeat")) {
        std::string path = options.text("--repeat");
        std::map<std::string, Draw> repeat = read_listing(path);
        same_devices(devices, paths.front(), repeat, path);
        for (const auto& [name, draw] : repeat)
            if (draw.offset_v != devices.at(name).offset_v)
                throw InputError(path + ": " + name + " draws " + format_number(draw.offset_v) + " V, not " +
                                 format_number(devices.at(name).offset_v) + " V as in " + paths.front());
    }

    // Normalise every draw by its own sigma
    std::map<double, std::pair<long, double>> classes;
    std::map<double, std::string> seen;
    long draws = 0;
    double squares = 0;
    for (std::size_t k = 0; k < samples.size(); ++k)
        for (const auto& [name, draw] : samples[k]) {
            if (draw.offset_v == 0)
                throw InputError(paths[k] + ": " + name + " draws no offset");
            auto [previous, fresh] = seen.emplace(draw.offset_v, paths[k] + " " + name);
            if (!fresh)
                throw InputError(paths[k] + ": " + name + " draws " + format_number(draw.offset_v) + " V, as " +
                                 previous->second + " does");
            double normalised = draw.offset_v / rule.sigma(draw.fins);
            classes[draw.fins].first += 1;
            classes[draw.fins].second += normalised * normalised;
            ++draws;
            squares += normalised * normalised;
        }
    auto check_rms = [](long count, double sum, const std::string& what) {
        double rms = std::sqrt(sum / static_cast<double>(count));
        double tolerance = 4 / std::sqrt(2.0 * static_cast<double>(count));
        if (std::fabs(rms - 1) > tolerance)
            throw InputError(what + ": " + std::to_string(count) + " draws have " + format_number(rms) +
                             " times their sigma, outside 1 +- " + format_number(tolerance));
        return rms;
    };
    std::ostringstream report;
    for (const auto& [fins, sums] : classes) {
        double rms = check_rms(sums.first, sums.second, "transistors with nfin=" + format_number(fins));
        report << "rms_ratio_" << format_number(fins) << "_fins = " << format_number(rms) << '\n';
    }
    double rms = check_rms(draws, squares, "all transistors");

    // Sum the sigma of a group's fin-weighted mean offset
    if (options.has("--group")) {
        std::string pattern = lower(options.text("--group"));
        double fins = 0;
        double variance = 0;
        long members = 0;
        for (const auto& [name, draw] : devices) {
            if (fnmatch(pattern.c_str(), name.c_str(), 0) != 0)
                continue;
            ++members;
            fins += draw.fins;
            variance += std::pow(draw.fins * rule.sigma(draw.fins), 2);
        }
        if (members == 0)
            throw InputError("no transistor matches --group " + pattern);
        report << "group_devices = " << members << '\n';
        report << "group_fins = " << format_number(fins) << '\n';
        report << "group_sigma_mv = " << format_number(std::sqrt(variance) / fins * 1000) << '\n';
    }

    double least = rule.sigma(devices.begin()->second.fins);
    double most = least;
    for (const auto& [name, draw] : devices) {
        least = std::min(least, rule.sigma(draw.fins));
        most = std::max(most, rule.sigma(draw.fins));
    }
    out << "samples = " << samples.size() << '\n';
    out << "devices = " << devices.size() << '\n';
    out << "draws = " << draws << '\n';
    out << "sigma_min_mv = " << format_number(least * 1000) << '\n';
    out << "sigma_max_mv = " << format_number(most * 1000) << '\n';
    out << "drawn_rms_ratio = " << format_number(rms) << '\n';
    out << "fin_counts = " << classes.size() << '\n';
    out << report.str();
}

}  // namespace

void run_mismatch(const Options& options, std::ostream& out) {
    Rule rule = rule_of(options);
    int modes = options.has("--fins") + options.has("--netlist") + options.has("--listings");
    if (modes != 1)
        throw UsageError("give one of --fins, --netlist and --listings");
    if (!options.has("--listings") && (options.has("--zero") || options.has("--repeat") || options.has("--group")))
        throw UsageError("--zero, --repeat and --group go with --listings");
    if (options.has("--netlist") != options.has("--out"))
        throw UsageError("--netlist and --out go together");

    if (options.has("--fins")) {
        double fins = options.number("--fins");
        if (!(fins > 0))
            throw UsageError("--fins must be above zero");
        out << "sigma_mv = " << format_number(rule.sigma(fins) * 1000) << '\n';
    } else if (options.has("--netlist")) {
        write_netlist(rule, options.text("--netlist"), options.text("--out"), out);
    } else {
        check_listings(rule, options, out);
    }
}
