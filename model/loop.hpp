// Event-driven loop around the logic: VCO, divide-by-2, MMD, detector, pump, filter, counter and monitor
#pragma once

#include <array>
#include <deque>
#include <functional>
#include <limits>
#include <memory>
#include <vector>

#include "filter.hpp"
#include "params.hpp"

namespace sawquell {

constexpr double never = std::numeric_limits<double>::infinity();

struct LogicInputs {
    int count_q = 0;
    bool count_carry = true;
    bool mon_hi = false;
    bool mon_lo = false;
    bool up_wide = false;  // lock window flags
    bool dn_wide = false;
};

struct LogicOutputs {
    bool en = false;
    bool pre = false;
    int band = 0;
    int p = 0;
    bool count_en = false;
    bool locked = false;
    bool cal_fail = false;
};

// The logic as the loop sees it. Inputs are set before each clock edge and the
// outputs are read after it. A logic with a clock of its own (the register bus)
// reports its next edge and is stepped there by the loop.
class Logic {
public:
    virtual ~Logic() = default;
    virtual void set_inputs(const LogicInputs& inputs) = 0;
    virtual void reference_clock(bool level) = 0;
    virtual void divider_clock(bool level) = 0;
    virtual LogicOutputs outputs() const = 0;
    virtual double next_own_event() const { return never; }
    virtual void own_event(double) {}
};

// What the loop looks like at a reference rising edge, before the edge acts
struct ReferenceSample {
    long index = 0;
    double time = 0;
    bool running = false;   // VCO oscillating
    double core_cycles = 0;  // core clock phase, cycles since the VCO started
    FilterState filter;
    bool pfd_up = false;
    bool pfd_dn = false;
    LogicOutputs logic;
};

class Loop {
public:
    Loop(const ModelParams& params, Logic& logic);

    void run_until(double t_end);
    double now() const { return time_; }

    // Bench controls between runs
    // The sense low-passes start at their nodes' new voltages
    void set_filter(const FilterState& state) {
        filter_ = state;
        filter_.monitor = state.vtune;
        filter_.pump_sense = state.pump;
    }
    void shift_reference(double seconds);
    void set_tuning(const TuningTable& table);
    void add_divider_delay(double seconds) { params_.divider_delay_s += seconds; }
    // Every ref_clk and fdiv edge reaches the logic this much later, as through a clock tree
    void set_clock_delay(double seconds);
    // count_en reaches the fast counter this much later
    void set_count_enable_delay(double seconds);
    // The counter counts this many edges more each time its gate opens
    void set_extra_gate_counts(int counts) { extra_gate_counts_ = counts; }
    // The pump delivers no current from the loop's close on
    void kill_pump_at_close() { pump_dies_at_close_ = true; }
    void on_reference(std::function<void(const ReferenceSample&)> observer) { observer_ = std::move(observer); }

    const FilterState& filter() const { return filter_; }
    bool running() const { return running_; }
    double core_cycles() const { return phase_ / 2; }
    bool detector_idle() const { return !up_ && !dn_; }
    bool up_wide() const { return up_wide_; }
    bool dn_wide() const { return dn_wide_; }
    long divider_edges() const { return divider_edges_; }
    double next_reference_edge() const;
    double next_reference_rise() const;
    const ModelParams& params() const { return params_; }

private:
    struct Analog {
        FilterState filter;
        double phase = 0;  // VCO cycles
    };

    // Pump, precharge and VCO settings held between events
    FilterDrive drive_at(const FilterState& state) const;
    double pump_scale(double resting_v) const;
    double vco_frequency(double vtune) const;
    double vco_gain(double vtune) const;
    Analog advance_piece(const Analog& from, double dt) const;
    // Time into an interval at which the first straight piece ends, or never
    double first_crossing(const Analog& from, const Analog& to, double dt) const;
    double time_of_phase(double target, double dt_limit) const;

    void commit(const Analog& state, double t);
    void reference_edge(bool rising);
    void divider_edge(bool rising);
    void clock_reference(bool level);
    void clock_divider(bool level);
    void terminal_count();
    void start_vco();
    void apply_outputs();
    void set_gate(bool open);
    void window_check();
    double next_window_check() const;
    // Updates the monitor's outputs, which have hysteresis
    LogicInputs inputs();
    int counter_value() const;

    ModelParams params_;
    Logic& logic_;
    FilterValues values_;
    std::vector<Curve> bands_;
    std::function<void(const ReferenceSample&)> observer_;
    Curve pump_up_;
    Curve pump_down_;
    double offset_scale_;

    double time_ = 0;
    FilterState filter_;
    double phase_ = 0;

    // Reference: rising edges at origin + k T, falling half a period later
    double reference_origin_ = 0;
    long reference_index_ = 0;
    bool reference_high_ = false;

    // Logic outputs as the analog side holds them
    LogicOutputs held_;

    // VCO and dividers
    bool running_ = false;
    double vco_start_ = never;
    bool waiting_for_band_ = false;  // started on a band that a one-band table does not hold
    double last_count_ = 0;        // core cycles at the last terminal count
    double next_count_ = never;     // core cycles of the next terminal count
    double divider_rise_ = never;
    double divider_fall_ = never;
    long divider_edges_ = 0;

    // Detector
    bool up_ = false;
    bool dn_ = false;
    double reset_end_ = never;

    // Lock window: each pulse's rise plus lock_window_s, when its flag takes the pulse's level
    std::deque<double> up_checks_;
    std::deque<double> dn_checks_;
    bool up_wide_ = false;
    bool dn_wide_ = false;

    // Monitor outputs
    bool mon_hi_ = false;
    bool mon_lo_ = false;

    // Logic clock edges still on their way through the clock delay
    struct LogicEdge {
        double time;
        bool reference;
        bool level;
    };
    double clock_delay_ = 0;
    std::deque<LogicEdge> logic_edges_;

    // Pump that dies as the loop closes
    bool pump_dies_at_close_ = false;
    bool pump_dead_ = false;

    // Fast counter: edges counted before the gate opened, and the ftap edge count at its opening
    long counted_ = 0;
    long gate_anchor_ = 0;
    long ftap_base_ = 0;  // ftap edges of earlier VCO runs
    bool gate_open_ = false;
    int extra_gate_counts_ = 0;
    double count_enable_delay_ = 0;
    std::deque<std::pair<double, bool>> gate_changes_;  // time and level of count_en at the counter
};

}  // namespace sawquell
