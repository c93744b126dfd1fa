// Measurement commands
#pragma once
#include <ostream>
#include <string>
#include <vector>

#include "options.hpp"

struct Command {
    std::string name;
    std::string synopsis;
    std::vector<std::string> valued;
    std::vector<std::string> flags;
    void (*run)(const Options& options, std::ostream& out);
};

const std::vector<Command>& commands();

void figure(std::ostream& out, const std::string& name, double value);

void run_edges(const Options& options, std::ostream& out);
void run_freq(const Options& options, std::ostream& out);
void run_windows(const Options& options, std::ostream& out);
void run_delay(const Options& options, std::ostream& out);
void run_spacing(const Options& options, std::ostream& out);
void run_duty(const Options& options, std::ostream& out);
void run_power(const Options& options, std::ostream& out);
void run_dco(const Options& options, std::ostream& out);
void run_nearest(const Options& options, std::ostream& out);
void run_spur(const Options& options, std::ostream& out);
void run_lock(const Options& options, std::ostream& out);
void run_settle(const Options& options, std::ostream& out);
void run_dcolaw(const Options& options, std::ostream& out);
void run_isf(const Options& options, std::ostream& out);
void run_cycle(const Options& options, std::ostream& out);
void run_ringnoise(const Options& options, std::ostream& out);
void run_noisegroups(const Options& options, std::ostream& out);
void run_edgenoise(const Options& options, std::ostream& out);
void run_mismatch(const Options& options, std::ostream& out);
void run_lockpoint(const Options& options, std::ostream& out);
void run_logiclog(const Options& options, std::ostream& out);
void run_locklog(const Options& options, std::ostream& out);
void run_compare(const Options& options, std::ostream& out);
void run_pulse(const Options& options, std::ostream& out);
void run_requirement(const Options& options, std::ostream& out);
void run_lawprobe(const Options& options, std::ostream& out);
void run_lawsets(const Options& options, std::ostream& out);
void run_lawparts(const Options& options, std::ostream& out);
void run_sweepparts(const Options& options, std::ostream& out);
void run_gains(const Options& options, std::ostream& out);
void run_holdwindows(const Options& options, std::ostream& out);
void run_tdcschedule(const Options& options, std::ostream& out);
void run_ringestimate(const Options& options, std::ostream& out);
void run_codeholds(const Options& options, std::ostream& out);
void run_finespan(const Options& options, std::ostream& out);
