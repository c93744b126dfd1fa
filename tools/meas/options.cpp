// Command-line options
#include "options.hpp"
#include "errors.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>

Options::Options(const std::vector<std::string>& arguments, const std::vector<std::string>& valued,
                 const std::vector<std::string>& flags) {
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        const std::string& name = arguments[i];
        bool takes_value = std::find(valued.begin(), valued.end(), name) != valued.end();
        bool is_flag = std::find(flags.begin(), flags.end(), name) != flags.end();
        if (!takes_value && !is_flag)
            throw UsageError("unknown option '" + name + "'");
        if (is_flag) {
            values[name].push_back("");
            continue;
        }
        if (i + 1 >= arguments.size())
            throw UsageError("option " + name + " needs a value");
        values[name].push_back(arguments[++i]);
    }

    // Reject repeats of single options
    for (const auto& [name, list] : values)
        if (list.size() > 1 && name != "--supply")
            throw UsageError("option " + name + " given more than once");
}

bool Options::has(const std::string& name) const {
    return values.count(name) > 0;
}

std::string Options::text(const std::string& name) const {
    auto found = values.find(name);
    if (found == values.end())
        throw UsageError("option " + name + " is required");
    return found->second.front();
}

std::vector<std::string> Options::all(const std::string& name) const {
    auto found = values.find(name);
    if (found == values.end())
        return {};
    return found->second;
}

double Options::number(const std::string& name) const {
    return parse_number(text(name), name);
}

double Options::number_or(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const {
    return parse_integer(text(name), name);
}

std::optional<long> Options::maybe_integer(const std::string& name) const {
    if (!has(name))
        return std::nullopt;
    return integer(name);
}

double parse_number(const std::string& text, const std::string& what) {
    errno = 0;
    char* stop = nullptr;
    double value = std::strtod(text.c_str(), &stop);
    if (text.empty() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw UsageError(what + ": '" + text + "' is not a number");
    return value;
}

long parse_integer(const std::string& text, const std::string& what) {
    errno = 0;
    char* stop = nullptr;
    long value = std::strtol(text.c_str(), &stop, 10);
    if (text.empty() || *stop != '\0' || errno == ERANGE)
        throw UsageError(what + ": '" + text + "' is not an integer");
    return value;
}

std::vector<std::string> split_list(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::size_t start = 0;
    while (true) {
        std::size_t end = text.find(separator, start);
        parts.push_back(text.substr(start, end - start));
        if (end == std::string::npos)
            break;
        start = end + 1;
    }
    return parts;
}
