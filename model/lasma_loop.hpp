// LASMA loop model around the Verilated logic
#pragma once

#include "fit.hpp"
#include "laws.hpp"
#include "noise.hpp"

#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

namespace lasma {

// Register addresses fixed for every build of the logic
namespace address {
constexpr int control = 0;
constexpr int divider = 1;
constexpr int coarse = 2;
constexpr int middle = 3;
constexpr int fine = 4;
constexpr int fraction = 5;
constexpr int kp = 6;
constexpr int ki = 7;
constexpr int kp_small = 8;
constexpr int ki_small = 9;
}  // namespace address

namespace control {
constexpr std::uint16_t enable = 1u << 0;
constexpr std::uint16_t restart = 1u << 1;
constexpr int start_state_shift = 4;
constexpr std::uint16_t dither = 1u << 8;
}  // namespace control

enum State { state_reset = 0, state_coarse = 1, state_middle = 2, state_norm = 3, state_track = 4 };
constexpr int state_count = 5;
const char* state_name(int state);

struct LoopOptions {
    std::uint64_t seed = 1;
    NoiseSources noise;
    double reference_start_ps = -1;  // first ref_in rising edge; one reference period when negative
    double dco_start_ps = 0;         // first DCO edge, which starts the divider's count
    bool dco_held = false;           // the DCO waits for start_dco()
    bool reference_on = true;        // false: no reference until start_reference()
};

struct Status {
    int state = 0;
    int coarse = 0;
    int middle = 0;
    int fine = 0;
    int div_s = 0;
    bool lock = false;
    bool cal_fail = false;
    bool ref_lost = false;
};

// One feedback edge and the TDC sample it took
struct Cycle {
    long index = 0;               // feedback edges since the start
    double fb_ps = 0;             // fb_clk rising edge
    double start_ps = 0;          // ref_clk rising edge before it
    double phase_error_ps = 0;    // fb_ps - start_ps, the TDC's stop minus start
    double dco_edge_ps = 0;       // DCO edge that ended the divider's count
    long reference_slot = -1;     // reference cycle of start_ps, -1 before the first
    std::uint8_t tdc_word = 0;
};

class Loop {
public:
    explicit Loop(const Fit& fit, const LoopOptions& options = LoopOptions());
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // control
    void set_reset(bool asserted);
    void write_register(int address, std::uint16_t value);
    std::uint16_t read_register(int address);
    void run_cycles(long cycles);
    void start_dco(double count_end_ps);

    // disturbances
    void set_drift_hz(double drift_hz);
    void set_code_offset(const Codes& offset);
    void stop_reference();
    void start_reference();
    void set_reference_shift(std::function<double(long slot)> shift_ps);

    // observation
    Status status() const;
    double now_ps() const;
    long reference_slot() const;
    double reference_edge_ps() const;
    const Cycle& last_cycle() const;
    long feedback_edges() const;
    double dco_frequency_hz() const;
    double fastest_hz() const;
    void on_feedback(std::function<void(const Cycle&)> observer);
    void record_dco_edges(std::vector<double>* edges);

private:
    class Impl;
    std::unique_ptr<Impl> impl_;
};

}  // namespace lasma
