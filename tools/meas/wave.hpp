// Waveform access
#pragma once
#include <string>
#include <vector>

struct Wave {
    std::string path;
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    double start() const { return time.front(); }
    double stop() const { return time.back(); }
};

enum class Edge { rising, falling };

struct Window {
    double from;
    double to;
};

struct SignalEdge {
    std::string signal;
    Edge edge;
};

Wave read_wave(const std::string& path, const std::vector<std::string>& signals);

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Edge edge);
std::vector<double> crossings(const Wave& wave, const std::string& signal, double threshold, Edge edge);
std::vector<double> inside(const std::vector<double>& times, const Window& window);
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);
double edge_rate(const std::vector<double>& rising);
void check_window(const Wave& wave, const Window& window);

// Delay from each crossing of one signal in the window to the next crossing of another, at or after it
std::vector<double> paired_delays(const Wave& wave, const SignalEdge& from, const SignalEdge& to, double threshold,
                                  const Window& window);
std::string format_number(double value);
