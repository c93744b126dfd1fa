// Noise contributions grouped by instance
#include "commands.hpp"
#include "errors.hpp"
#include "options.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace {

const std::string noise_prefix = "onoise_";
const std::string total_name = "onoise_spectrum";
const std::string input_total_name = "inoise_spectrum";

struct Raw {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
};

bool parse_finite(const std::string& text, double& value) {
    errno = 0;
    char* stop = nullptr;
    value = std::strtod(text.c_str(), &stop);
    return !text.empty() && *stop == '\0' && errno != ERANGE && std::isfinite(value);
}

std::string trimmed(const std::string& text) {
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// ngspice raw file of one real plot, binary or ASCII
Raw read_raw(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw InputError(path + ": cannot open");

    // Read the header up to its data
    std::string line, flags;
    long variables = -1, points = -1;
    bool binary = false, values = false;
    Raw raw;
    while (std::getline(file, line)) {
        std::size_t colon = line.find(':');
        std::string key = colon == std::string::npos ? trimmed(line) : line.substr(0, colon);
        std::string value = colon == std::string::npos ? "" : trimmed(line.substr(colon + 1));
        if (key == "Flags") {
            flags = value;
        } else if (key == "No. Variables") {
            variables = std::atol(value.c_str());
        } else if (key == "No. Points") {
            points = std::atol(value.c_str());
        } else if (key == "Variables") {
            if (variables < 2)
                throw InputError(path + ": the variables' count is missing or under two");
            for (long i = 0; i < variables; ++i) {
                if (!std::getline(file, line))
                    throw InputError(path + ": the variables list ends early");
                std::istringstream stream(line);
                long index = -1;
                std::string name;
                if (!(stream >> index >> name) || index != i)
                    throw InputError(path + ": variable " + std::to_string(i) + " is garbled: '" + line + "'");
                raw.names.push_back(name);
            }
        } else if (key == "Binary") {
            binary = true;
            break;
        } else if (key == "Values") {
            values = true;
            break;
        }
    }
    if (!binary && !values)
        throw InputError(path + ": no data section");
    if (flags != "real")
        throw InputError(path + ": flags '" + flags + "', only a real plot is read");
    if (raw.names.empty())
        throw InputError(path + ": no variables list");
    if (points < 1)
        throw InputError(path + ": the points' count is missing or under one");

    // Read the data, point by point
    std::size_t count = raw.names.size();
    raw.columns.assign(count, std::vector<double>(static_cast<std::size_t>(points)));
    for (long p = 0; p < points; ++p) {
        std::size_t point = static_cast<std::size_t>(p);
        if (binary) {
            std::vector<double> row(count);
            if (!file.read(reinterpret_cast<char*>(row.data()), static_cast<std::streamsize>(count * sizeof(double))))
                throw InputError(path + ": the data end at point " + std::to_string(p));
            for (std::size_t v = 0; v < count; ++v) {
                if (!std::isfinite(row[v]))
                    throw InputError(path + ": " + raw.names[v] + " is not finite at point " + std::to_string(p));
                raw.columns[v][point] = row[v];
            }
            continue;
        }
        std::string word;
        long index = -1;
        if (!(file >> word) || std::sscanf(word.c_str(), "%ld", &index) != 1 || index != p)
            throw InputError(path + ": point " + std::to_string(p) + " is missing or out of order");
        for (std::size_t v = 0; v < count; ++v) {
            double value = 0.0;
            if (!(file >> word) || !parse_finite(word, value))
                throw InputError(path + ": point " + std::to_string(p) + " of " + raw.names[v] + " is garbled");
            raw.columns[v][point] = value;
        }
    }
    if (binary) {
        char extra;
        if (file.read(&extra, 1))
            throw InputError(path + ": data past the last point");
    } else {
        std::string word;
        if (file >> word)
            throw InputError(path + ": data past the last point: '" + word + "'");
    }
    return raw;
}

// Path of a device below the given instance, or "" when the device is not under it
// ngspice names a device in a subcircuit by its letter, a dot and its path, as n.xdco.xb3.nn.
std::string path_below(const std::string& device, const std::string& instance) {
    std::string path = device;
    if (path.size() > 2 && path[1] == '.')
        path = path.substr(2);
    if (instance.empty())
        return path;
    if (path.compare(0, instance.size() + 1, instance + ".") != 0 || path.size() == instance.size() + 1)
        return "";
    return path.substr(instance.size() + 1);
}

// Write a wrdata table of named columns and the total
void write_table(const std::string& path, const std::vector<double>& frequency,
                 const std::map<std::string, std::vector<double>>& columns, const std::vector<double>& total) {
    std::ofstream table(path);
    if (!table)
        throw InputError(path + ": cannot write");
    table << "frequency";
    for (const auto& [name, density] : columns)
        table << ' ' << name;
    table << " total\n";
    char number[32];
    for (std::size_t j = 0; j < frequency.size(); ++j) {
        std::snprintf(number, sizeof number, "%.9e", frequency[j]);
        table << number;
        for (const auto& [name, density] : columns) {
            std::snprintf(number, sizeof number, " %.9e", density[j]);
            table << number;
        }
        std::snprintf(number, sizeof number, " %.9e\n", total[j]);
        table << number;
    }
    if (!table.flush())
        throw InputError(path + ": write error");
}

}  // namespace

void run_noisegroups(const Options& options, std::ostream& out) {
    std::string raw_path = options.text("--raw");
    std::string out_path = options.text("--out");
    std::string instance = options.has("--instance") ? options.text("--instance") : "";
    if (options.has("--instance") && (instance.empty() || instance.find('.') != std::string::npos))
        throw UsageError("--instance must name one instance, without dots");
    Raw raw = read_raw(raw_path);
    if (raw.names.front() != "frequency")
        throw InputError(raw_path + ": the first variable is '" + raw.names.front() + "', not frequency");

    // Sort the vectors into devices' own lines and their parts
    // A vector is a device's own line when another vector's name is its name and a part's suffix. That line is wrong
    // for OSDI devices in the integrated plot, so only parts are summed; a name that ngspice gives twice is a part
    // twice, and both copies count.
    std::set<std::string> names;
    std::size_t total_index = raw.names.size();
    for (std::size_t v = 1; v < raw.names.size(); ++v) {
        const std::string& name = raw.names[v];
        if (name == total_name) {
            if (total_index != raw.names.size())
                throw InputError(raw_path + ": " + total_name + " given twice");
            total_index = v;
        } else if (name != input_total_name) {
            if (name.compare(0, noise_prefix.size(), noise_prefix) != 0 || name.size() == noise_prefix.size())
                throw InputError(raw_path + ": '" + name + "' is not a noise vector");
            names.insert(name);
        }
    }
    if (total_index == raw.names.size())
        throw InputError(raw_path + ": no " + total_name);
    std::set<std::string> own_lines;
    for (const std::string& name : names) {
        auto first = names.lower_bound(name + "_");
        if (first != names.end() && first->compare(0, name.size() + 1, name + "_") == 0)
            own_lines.insert(name);
    }

    // Sum each device's parts, and each group's
    std::map<std::string, std::vector<double>> groups, devices;
    std::map<std::string, std::size_t> seen;
    std::size_t parts = 0;
    std::size_t points = raw.columns.front().size();
    for (std::size_t v = 1; v < raw.names.size(); ++v) {
        const std::string& name = raw.names[v];
        if (v == total_index || name == input_total_name || own_lines.count(name))
            continue;
        std::string device = name.substr(noise_prefix.size());
        for (std::size_t cut = name.size(); cut > noise_prefix.size(); --cut) {
            if (name[cut - 1] == '_' && own_lines.count(name.substr(0, cut - 1))) {
                device = name.substr(noise_prefix.size(), cut - 1 - noise_prefix.size());
                break;
            }
        }
        std::string path = path_below(device, instance);
        if (path.empty())
            throw InputError(raw_path + ": " + name + " is not under instance " + instance);
        for (std::vector<double>* sum : {&groups[path.substr(0, path.find('.'))], &devices[path]}) {
            sum->resize(points, 0.0);
            for (std::size_t j = 0; j < points; ++j)
                (*sum)[j] += raw.columns[v][j];
        }
        ++seen[name];
        ++parts;
    }
    if (groups.empty())
        throw InputError(raw_path + ": no device's noise");

    // Compare the groups with the whole output noise
    const std::vector<double>& total = raw.columns[total_index];
    double largest_error = 0.0;
    for (std::size_t j = 0; j < points; ++j) {
        double sum = 0.0;
        for (const auto& [name, density] : groups)
            sum += density[j];
        double error = std::fabs(sum - total[j]);
        if (total[j] != 0.0)
            error /= std::fabs(total[j]);
        else if (error > 0.0)
            error = INFINITY;
        largest_error = std::max(largest_error, error);
    }

    // Write the groups, and each device as a source of its own
    write_table(out_path, raw.columns.front(), groups, total);
    if (options.has("--sources"))
        write_table(options.text("--sources"), raw.columns.front(), devices, total);

    std::size_t twice = 0;
    for (const auto& [name, count] : seen)
        twice += count > 1 ? 1 : 0;
    figure(out, "groups", static_cast<double>(groups.size()));
    figure(out, "devices", static_cast<double>(devices.size()));
    figure(out, "parts", static_cast<double>(parts));
    figure(out, "parts_named_twice", static_cast<double>(twice));
    figure(out, "own_lines_left_out", static_cast<double>(own_lines.size()));
    figure(out, "largest_total_error", largest_error);
}
