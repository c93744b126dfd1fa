// Command-line options
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

class Options {
public:
    Options(const std::vector<std::string>& arguments, const std::vector<std::string>& valued,
            const std::vector<std::string>& flags);

    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;
    std::vector<std::string> all(const std::string& name) const;
    double number(const std::string& name) const;
    double number_or(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    std::optional<long> maybe_integer(const std::string& name) const;

private:
    std::map<std::string, std::vector<std::string>> values;
};

double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);
std::vector<std::string> split_list(const std::string& text, char separator);
