// Event-driven loop around the logic: VCO, divide-by-2, MMD, detector, pump, filter, counter and monitor
#pragma once

#include <array>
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
    bool pfd_up = false;
    bool pfd_dn = false;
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
    void set_filter(const FilterState& state) { filter_ = state; }
    void shift_reference(double seconds);
    void set_tuning(const TuningTable& table);
    void add_divider_delay(double seconds) { params_.divider_delay_s += seconds; }
    void on_reference(std::function<void(const ReferenceSample&)> observer) { observer_ = std::move(observer); }

    const FilterState& filter() const { return filter_; }
    bool running() const { return running_; }
    double core_cycles() const { return phase_ / 2; }
    bool detector_idle() const { return !up_ && !dn_; }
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
    void terminal_count();
    void start_vco();
    void apply_outputs();
    LogicInputs inputs() const;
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

    // Fast counter: edges counted before the gate opened, and the ftap edge count at its opening
    long counted_ = 0;
    long gate_anchor_ = 0;
    long ftap_base_ = 0;  // ftap edges of earlier VCO runs
};

}  // namespace sawquell
