// Measurement errors
#pragma once
#include <stdexcept>
#include <string>

// Bad or short input file, exit 1
struct InputError : std::runtime_error {
    explicit InputError(const std::string& message) : std::runtime_error(message) {}
};

// Bad command line, exit 2
struct UsageError : std::runtime_error {
    explicit UsageError(const std::string& message) : std::runtime_error(message) {}
};
