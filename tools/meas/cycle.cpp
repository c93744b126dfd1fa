// Signal levels at stepped phases of one cycle
#include "commands.hpp"
#include "errors.hpp"
#include "wave.hpp"

void run_cycle(const Options& options, std::ostream& out) {
    std::string signal = options.text("--signal");
    double threshold = options.number("--vth");
    long points = options.integer("--points");
    if (points < 2)
        throw UsageError("--points must be at least 2");
    std::vector<std::string> columns = split_list(options.text("--columns"), ',');
    for (const std::string& column : columns)
        if (column.empty())
            throw UsageError("--columns has an empty name");
    std::vector<std::string> wanted{signal};
    wanted.insert(wanted.end(), columns.begin(), columns.end());
    Wave wave = read_wave(options.text("--wave"), wanted);
    double before = options.number_or("--before", wave.stop());

    // Take the last whole cycle before the limit
    std::vector<double> rising = inside(crossings(wave, signal, threshold, Edge::rising), {wave.start(), before});
    if (rising.size() < 2)
        throw InputError(wave.path + ": no whole cycle of '" + signal + "' before " + format_number(before) + " s");
    double start = rising[rising.size() - 2];
    double period = rising.back() - start;

    for (long i = 0; i < points; ++i) {
        double phase = static_cast<double>(i) / static_cast<double>(points);
        out << format_number(phase);
        for (const std::string& column : columns)
            out << ' ' << format_number(value_at(wave.time, wave.column(column), start + phase * period));
        out << '\n';
    }
}
