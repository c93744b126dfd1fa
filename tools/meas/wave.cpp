// Waveform access
#include "wave.hpp"
#include "errors.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <unordered_map>

namespace {

// Split on blanks
std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> tokens;
    std::size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        std::size_t end = position;
        while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end])))
            ++end;
        if (end > position)
            tokens.push_back(line.substr(position, end - position));
        position = end;
    }
    return tokens;
}

bool blank(const std::string& line) {
    return std::all_of(line.begin(), line.end(), [](char c) { return std::isspace(static_cast<unsigned char>(c)); });
}

// Parse one finite value
bool parse_value(const char* begin, const char* end, double& value) {
    errno = 0;
    char* stop = nullptr;
    value = std::strtod(begin, &stop);
    return stop == end && errno != ERANGE && std::isfinite(value);
}

}  // namespace

const std::vector<double>& Wave::column(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw InputError(path + ": no column '" + name + "'");
}

Wave read_wave(const std::string& path, const std::vector<std::string>& signals) {
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open");

    // Read header
    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> header;
    while (std::getline(file, line)) {
        ++line_number;
        if (!blank(line)) {
            header = split(line);
            break;
        }
    }
    if (header.size() < 2)
        throw InputError(path + ": no header line with a time column and a signal");

    // Map selected columns
    Wave wave;
    wave.path = path;
    std::vector<int> slot(header.size(), -1);
    for (const std::string& signal : signals) {
        if (std::find(wave.names.begin(), wave.names.end(), signal) != wave.names.end())
            continue;
        auto found = std::find(header.begin() + 1, header.end(), signal);
        if (found == header.end())
            throw InputError(path + ": no column '" + signal + "'");
        slot[found - header.begin()] = static_cast<int>(wave.names.size());
        wave.names.push_back(signal);
    }
    wave.columns.resize(wave.names.size());

    // Read rows
    while (std::getline(file, line)) {
        ++line_number;
        if (blank(line))
            continue;
        const char* cursor = line.c_str();
        const char* finish = cursor + line.size();
        std::size_t field = 0;
        while (true) {
            while (cursor < finish && std::isspace(static_cast<unsigned char>(*cursor)))
                ++cursor;
            if (cursor >= finish)
                break;
            const char* end = cursor;
            while (end < finish && !std::isspace(static_cast<unsigned char>(*end)))
                ++end;
            double value = 0.0;
            if (field >= header.size() || !parse_value(cursor, end, value))
                throw InputError(path + ":" + std::to_string(line_number) + ": unparsed line");
            if (field == 0) {
                if (!wave.time.empty() && !(value > wave.time.back()))
                    throw InputError(path + ":" + std::to_string(line_number) + ": time not increasing");
                wave.time.push_back(value);
            } else if (slot[field] >= 0) {
                wave.columns[slot[field]].push_back(value);
            }
            ++field;
            cursor = end;
        }
        if (field != header.size())
            throw InputError(path + ":" + std::to_string(line_number) + ": " + std::to_string(field) +
                             " fields, header has " + std::to_string(header.size()));
    }
    if (file.bad())
        throw InputError(path + ": read error");
    if (wave.time.size() < 2)
        throw InputError(path + ": fewer than two time points");
    return wave;
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Edge edge) {
    // A sample at the threshold counts as high, so edges alternate.
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        bool was_high = value[i - 1] >= threshold;
        bool is_high = value[i] >= threshold;
        if (was_high == is_high || is_high != (edge == Edge::rising))
            continue;
        double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
        result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return result;
}

std::vector<double> crossings(const Wave& wave, const std::string& signal, double threshold, Edge edge) {
    return crossings(wave.time, wave.column(signal), threshold, edge);
}

std::vector<double> inside(const std::vector<double>& times, const Window& window) {
    std::vector<double> result;
    for (double t : times)
        if (t >= window.from && t <= window.to)
            result.push_back(t);
    return result;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at) {
    if (at <= time.front())
        return value.front();
    if (at >= time.back())
        return value.back();
    std::size_t upper = std::upper_bound(time.begin(), time.end(), at) - time.begin();
    std::size_t lower = upper - 1;
    double fraction = (at - time[lower]) / (time[upper] - time[lower]);
    return value[lower] + fraction * (value[upper] - value[lower]);
}

double edge_rate(const std::vector<double>& rising) {
    if (rising.size() < 3)
        throw InputError(std::to_string(rising.size()) + " rising crossings in the window, at least 3 needed");
    return static_cast<double>(rising.size() - 1) / (rising.back() - rising.front());
}

void check_window(const Wave& wave, const Window& window) {
    if (!(window.from < window.to))
        throw InputError("window start " + format_number(window.from) + " is not before its stop " +
                         format_number(window.to));
    if (window.from < wave.start() || window.to > wave.stop())
        throw InputError(wave.path + ": window " + format_number(window.from) + " to " + format_number(window.to) +
                         " s is outside the file's " + format_number(wave.start()) + " to " +
                         format_number(wave.stop()) + " s");
}

std::string format_number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}
