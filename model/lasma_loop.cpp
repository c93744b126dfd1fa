// LASMA loop model around the Verilated logic
#include "lasma_loop.hpp"

#include "dco.hpp"

#include "Vlasma_logic.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>

namespace lasma {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

struct ReferenceEdge {
    long slot;
    double rise_ps;
    double fall_ps;
    double rise_jitter_ps;
    double fall_jitter_ps;
};

struct CodeChange {
    double time_ps;
    Codes codes;
};

const char* const state_names[state_count] = {"reset", "coarse", "middle", "norm", "track"};

}  // namespace

const char* state_name(int state)
{
    return state >= 0 && state < state_count ? state_names[state] : "unknown";
}

class Loop::Impl {
public:
    Impl(const Fit& fit, const LoopOptions& options);
    ~Impl();

    void run_until_slot(long target);
    void evaluate();
    Status status() const;

    Fit fit;
    LoopOptions options;
    VerilatedContext context;
    Vlasma_logic* logic = nullptr;
    Dco dco;
    EdgeJitter refrx_jitter;
    EdgeJitter tdc_jitter;
    EdgeJitter retime_jitter;

    // reference
    double period_ps;
    bool reference_running = true;
    std::function<double(long)> shift;
    std::deque<ReferenceEdge> reference_edges;
    std::deque<ReferenceEdge> pending_rises;
    std::deque<ReferenceEdge> pending_falls;
    long slot = -1;
    double last_rise_ps = std::numeric_limits<double>::quiet_NaN();
    long last_rise_slot = -1;

    // divider and feedback
    int count = 0;
    int modulus = 12;
    std::deque<double> pending_fb_rises;
    std::deque<double> pending_count_ends;
    std::deque<double> pending_fb_falls;
    std::deque<CodeChange> pending_codes;
    Codes driven;
    Cycle cycle;
    long fb_edges = 0;
    double fastest = 0;
    double now = 0;
    std::function<void(const Cycle&)> observer;
    std::vector<double>* dco_edges = nullptr;

    void generate_slot(long next_slot);
    void place_slot(ReferenceEdge& edge);
    void drop_future_slot();

private:
    bool start_high(double time_ps) const;
    void note_codes(double time_ps);
    void reference_rise();
    void reference_fall();
    void dco_edge();
    void feedback_rise();
    void feedback_fall();
};

Loop::Impl::Impl(const Fit& fit_in, const LoopOptions& options_in)
    : fit(fit_in),
      options(options_in),
      dco(fit, options.noise, options.seed),
      refrx_jitter(fit.refrx_jitter_ps, options.noise[Source::refrx], stream_seed(options.seed, Source::refrx)),
      tdc_jitter(fit.tdc_jitter_ps, options.noise[Source::tdc], stream_seed(options.seed, Source::tdc)),
      retime_jitter(fit.retime_jitter_ps, options.noise[Source::retime], stream_seed(options.seed, Source::retime)),
      period_ps(fit.reference_period_ps())
{
    if (options.reference_start_ps < 0)
        options.reference_start_ps = period_ps;
    logic = new Vlasma_logic(&context);

    // reset the logic with every input low
    // Verilated flops start at zero, so rst_n must fall to act.
    logic->clk_ref = 0;
    logic->clk_fb = 0;
    logic->tdc_q = 0;
    logic->reg_write = 0;
    logic->reg_address = 0;
    logic->reg_write_data = 0;
    logic->rst_n = 1;
    logic->eval();
    logic->rst_n = 0;
    logic->eval();
    logic->rst_n = 1;
    logic->eval();
    driven = Codes{double(logic->coarse), double(logic->middle), double(logic->fine)};
    fastest = 1e12 / dco.period_ps(driven);
    modulus = divider_count(logic->div_s);

    reference_running = options.reference_on;
    if (reference_running)
        generate_slot(0);
    if (!options.dco_held)
        dco.start(options.dco_start_ps, driven);
}

Loop::Impl::~Impl()
{
    logic->final();
    delete logic;
}

// Draw one reference cycle's edges at ref_clk
void Loop::Impl::generate_slot(long next_slot)
{
    ReferenceEdge edge;
    edge.slot = next_slot;
    edge.rise_jitter_ps = refrx_jitter.next_ps();
    edge.fall_jitter_ps = refrx_jitter.next_ps();
    place_slot(edge);
}

void Loop::Impl::place_slot(ReferenceEdge& edge)
{
    const double shift_ps = shift ? shift(edge.slot) : 0;
    const double rise_in = options.reference_start_ps + edge.slot * period_ps + shift_ps;
    edge.rise_ps = rise_in + fit.refrx_delay_ps + edge.rise_jitter_ps;
    edge.fall_ps = rise_in + fit.refrx_delay_ps + fit.ref_high_ps + edge.fall_jitter_ps;
    reference_edges.push_back(edge);
    while (reference_edges.size() > 6)
        reference_edges.pop_front();
    pending_rises.push_back(edge);
    pending_falls.push_back(edge);
}

// Drop the reference cycle drawn ahead, whose rise has not come yet
void Loop::Impl::drop_future_slot()
{
    pending_rises.clear();
    while (!pending_falls.empty() && pending_falls.back().slot > slot)
        pending_falls.pop_back();
    while (!reference_edges.empty() && reference_edges.back().slot > slot)
        reference_edges.pop_back();
}

bool Loop::Impl::start_high(double time_ps) const
{
    for (const ReferenceEdge& edge : reference_edges)
        if (time_ps >= edge.rise_ps && time_ps < edge.fall_ps)
            return true;
    return false;
}

void Loop::Impl::evaluate()
{
    logic->eval();
    note_codes(now);
}

// Schedule new codes at the ring
void Loop::Impl::note_codes(double time_ps)
{
    const Codes codes{double(logic->coarse), double(logic->middle), double(logic->fine)};
    if (codes.coarse == driven.coarse && codes.middle == driven.middle && codes.fine == driven.fine)
        return;
    driven = codes;
    fastest = std::max(fastest, 1e12 / dco.period_ps(codes));
    pending_codes.push_back({time_ps + code_delay_ps(fit), codes});
}

void Loop::Impl::reference_rise()
{
    const ReferenceEdge edge = pending_rises.front();
    pending_rises.pop_front();
    now = std::max(now, edge.rise_ps);
    slot = edge.slot;
    last_rise_ps = edge.rise_ps;
    last_rise_slot = edge.slot;
    if (reference_running)
        generate_slot(edge.slot + 1);
    logic->clk_ref = 1;
    evaluate();
}

void Loop::Impl::reference_fall()
{
    now = std::max(now, pending_falls.front().fall_ps);
    pending_falls.pop_front();
    logic->clk_ref = 0;
    evaluate();
}

// Count a DCO edge
// The modulus is read at the edge that ends a count, as the TSPC chain does.
void Loop::Impl::dco_edge()
{
    const double edge = dco.take_edge();
    now = std::max(now, edge);
    if (dco_edges)
        dco_edges->push_back(edge);
    ++count;
    if (count >= modulus) {
        pending_fb_rises.push_back(edge + feedback_delay_ps(fit) + retime_jitter.next_ps());
        pending_count_ends.push_back(edge);
        count = 0;
        modulus = divider_count(logic->div_s);
    } else if (count == modulus / 2) {
        pending_fb_falls.push_back(edge + feedback_delay_ps(fit) + retime_jitter.next_ps());
    }
}

void Loop::Impl::feedback_rise()
{
    const double fb = pending_fb_rises.front();
    pending_fb_rises.pop_front();
    now = std::max(now, fb);

    // sample the line
    const double stop = fb + tdc_jitter.next_ps();
    const std::uint8_t word = tdc_word(fit, stop, [this](double time_ps) { return start_high(time_ps); });

    cycle.index = fb_edges++;
    cycle.fb_ps = fb;
    cycle.start_ps = last_rise_ps;
    cycle.phase_error_ps = fb - last_rise_ps;
    cycle.dco_edge_ps = pending_count_ends.front();
    cycle.reference_slot = last_rise_slot;
    cycle.tdc_word = word;
    pending_count_ends.pop_front();

    logic->tdc_q = word;
    logic->clk_fb = 1;
    evaluate();
    if (observer)
        observer(cycle);
}

void Loop::Impl::feedback_fall()
{
    now = std::max(now, pending_fb_falls.front());
    pending_fb_falls.pop_front();
    logic->clk_fb = 0;
    evaluate();
}

// Run events in time order until a reference slot has passed
void Loop::Impl::run_until_slot(long target)
{
    enum Kind { none, rise, fall, code, dco_kind, fb_rise, fb_fall };
    while (true) {
        if (reference_running && slot >= target)
            return;

        Kind kind = none;
        double first = never;
        const auto consider = [&](double time_ps, Kind what) {
            if (time_ps < first) {
                first = time_ps;
                kind = what;
            }
        };
        if (!pending_rises.empty())
            consider(pending_rises.front().rise_ps, rise);
        if (!pending_falls.empty())
            consider(pending_falls.front().fall_ps, fall);
        if (!pending_codes.empty())
            consider(pending_codes.front().time_ps, code);
        if (dco.running())
            consider(dco.next_edge_ps(), dco_kind);
        if (!pending_fb_rises.empty())
            consider(pending_fb_rises.front(), fb_rise);
        if (!pending_fb_falls.empty())
            consider(pending_fb_falls.front(), fb_fall);

        // A stopped reference still counts its cycles at their nominal times.
        if (!reference_running) {
            const double limit = options.reference_start_ps + target * period_ps + fit.refrx_delay_ps;
            if (first > limit) {
                slot = target;
                now = std::max(now, limit);
                return;
            }
        }

        switch (kind) {
        case rise:
            reference_rise();
            break;
        case fall:
            reference_fall();
            break;
        case code:
            now = std::max(now, pending_codes.front().time_ps);
            dco.change_codes(pending_codes.front().time_ps, pending_codes.front().codes);
            pending_codes.pop_front();
            break;
        case dco_kind:
            dco_edge();
            break;
        case fb_rise:
            feedback_rise();
            break;
        case fb_fall:
            feedback_fall();
            break;
        case none:
            return;
        }
    }
}

Status Loop::Impl::status() const
{
    Status result;
    result.state = logic->state;
    result.coarse = logic->coarse;
    result.middle = logic->middle;
    result.fine = logic->fine;
    result.div_s = logic->div_s;
    result.lock = logic->lock;
    result.cal_fail = logic->cal_fail;
    result.ref_lost = logic->ref_lost;
    return result;
}

Loop::Loop(const Fit& fit, const LoopOptions& options) : impl_(new Impl(fit, options)) {}

Loop::~Loop() = default;

void Loop::set_reset(bool asserted)
{
    impl_->logic->rst_n = asserted ? 0 : 1;
    impl_->evaluate();
}

// Write a register on the next rising edge of clk_ref
void Loop::write_register(int address, std::uint16_t value)
{
    impl_->logic->reg_write = 1;
    impl_->logic->reg_address = static_cast<std::uint8_t>(address);
    impl_->logic->reg_write_data = value;
    impl_->evaluate();
    run_cycles(1);
    impl_->logic->reg_write = 0;
    impl_->evaluate();
}

std::uint16_t Loop::read_register(int address)
{
    impl_->logic->reg_address = static_cast<std::uint8_t>(address);
    impl_->evaluate();
    return impl_->logic->reg_read_data;
}

void Loop::run_cycles(long cycles)
{
    impl_->run_until_slot(impl_->slot + cycles);
}

// Start a held DCO as if its count had just ended
void Loop::start_dco(double count_end_ps)
{
    Impl& loop = *impl_;
    const double fb = count_end_ps + feedback_delay_ps(loop.fit) + loop.retime_jitter.next_ps();
    if (fb < loop.now)
        throw InputError("the first feedback edge would come before the present time");
    loop.count = 0;
    loop.modulus = divider_count(loop.logic->div_s);
    loop.pending_fb_rises.clear();
    loop.pending_count_ends.clear();
    loop.pending_fb_falls.clear();
    loop.pending_fb_rises.push_back(fb);
    loop.pending_count_ends.push_back(count_end_ps);
    loop.dco.start_after(count_end_ps, loop.driven);
}

void Loop::set_drift_hz(double drift_hz)
{
    impl_->dco.set_drift_hz(drift_hz);
}

void Loop::set_code_offset(const Codes& offset)
{
    impl_->dco.set_code_offset(offset);
}

void Loop::stop_reference()
{
    impl_->reference_running = false;
    impl_->drop_future_slot();
}

// Resume at the first reference slot after the present time
void Loop::start_reference()
{
    Impl& loop = *impl_;
    if (loop.reference_running)
        return;
    loop.reference_running = true;
    long next = static_cast<long>(std::floor((loop.now - loop.options.reference_start_ps) / loop.period_ps)) + 1;
    next = std::max(next, loop.slot + 1);
    loop.generate_slot(next);
}

// Place the cycle drawn ahead again, so the shift acts from the next rise
// Its jitter is kept, so a shifted run and a plain one with the same seed
// draw the same numbers.
void Loop::set_reference_shift(std::function<double(long)> shift_ps)
{
    Impl& loop = *impl_;
    loop.shift = std::move(shift_ps);
    if (loop.reference_running && !loop.pending_rises.empty()) {
        ReferenceEdge edge = loop.pending_rises.front();
        loop.drop_future_slot();
        loop.place_slot(edge);
    }
}

Status Loop::status() const
{
    return impl_->status();
}

double Loop::now_ps() const
{
    return impl_->now;
}

long Loop::reference_slot() const
{
    return impl_->slot;
}

double Loop::reference_edge_ps() const
{
    return impl_->last_rise_ps;
}

const Cycle& Loop::last_cycle() const
{
    return impl_->cycle;
}

long Loop::feedback_edges() const
{
    return impl_->fb_edges;
}

double Loop::dco_frequency_hz() const
{
    return impl_->dco.frequency_hz();
}

double Loop::fastest_hz() const
{
    return impl_->fastest;
}

void Loop::on_feedback(std::function<void(const Cycle&)> observer)
{
    impl_->observer = std::move(observer);
}

void Loop::record_dco_edges(std::vector<double>* edges)
{
    impl_->dco_edges = edges;
}

}  // namespace lasma
