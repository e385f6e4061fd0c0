// Event-driven loop model
#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace sawquell {

namespace {

struct CurvePoint {
    double current;
    double slope;
};

// A pump curve is cut off where it would cross zero current
CurvePoint curve_point(const Curve& curve, double v) {
    double current = curve.value(v);
    if (current <= 0) return {0, 0};
    return {current, curve.slope(v)};
}

}  // namespace

Loop::Loop(const ModelParams& params, Logic& logic)
    : params_(params), logic_(logic), values_(FilterValues::from(params)) {
    set_tuning(params.tuning);
    // Each source runs out of headroom at its rail: the down curve ends at zero
    // current at ground and the up curve at the supply.
    pump_up_ = params.pump_up;
    pump_down_ = params.pump_down;
    if (pump_down_.x.front() > 0) {
        pump_down_.x.insert(pump_down_.x.begin(), 0.0);
        pump_down_.y.insert(pump_down_.y.begin(), 0.0);
    }
    if (pump_up_.x.back() < params.vdd_v) {
        pump_up_.x.push_back(params.vdd_v);
        pump_up_.y.push_back(0.0);
    }

    // The curves give the shape and the up/down mismatch; together they are
    // scaled so that their mean at vtune delivers the charge gain there times icp.
    const double first = params.charge_gain.x.front(), last = params.charge_gain.x.back();
    std::vector<double> corners{first, last};
    for (const Curve* curve : {&pump_up_, &pump_down_})
        for (double v : curve->x)
            if (v > first && v < last) corners.push_back(v);
    for (double vtune : corners)
        if (pump_up_.value(vtune) + pump_down_.value(vtune) <= 0)
            throw ModelError("the pump curves carry no current at " + std::to_string(vtune) + " V");
    offset_scale_ = params.offset_scale();
    apply_outputs();
}

// The charge gain was measured with the filter resting at a vtune, so the
// curves are scaled to deliver it there and only their shape acts across the
// ripple. Outside the measured points the scale is held at its end values.
double Loop::pump_scale(double resting_v) const {
    const Curve& gain = params_.charge_gain;
    double at = std::clamp(resting_v, gain.x.front(), gain.x.back());
    double mean = 0.5 * (pump_up_.value(at) + pump_down_.value(at));
    return gain.value(at) * params_.icp_a / mean;
}

double Loop::next_reference_edge() const {
    double period = 1 / params_.fref_hz;
    return reference_origin_ + static_cast<double>(reference_index_) * period +
           (reference_high_ ? 0.5 * period : 0.0);
}

double Loop::next_reference_rise() const {
    return reference_origin_ + static_cast<double>(reference_index_ + (reference_high_ ? 1 : 0)) / params_.fref_hz;
}

void Loop::set_clock_delay(double seconds) {
    if (seconds < 0 || !logic_edges_.empty()) throw ModelError("the clock delay must be set before the run, and not negative");
    clock_delay_ = seconds;
}

void Loop::set_count_enable_delay(double seconds) {
    if (seconds < 0 || !gate_changes_.empty()) throw ModelError("the count enable delay must be set before the run, and not negative");
    count_enable_delay_ = seconds;
}

void Loop::shift_reference(double seconds) {
    reference_origin_ += seconds;
    if (next_reference_edge() < time_) throw ModelError("the reference was moved before the present");
}

FilterDrive Loop::drive_at(const FilterState& state) const {
    FilterDrive drive;
    if (held_.en && !pump_dead_) {
        // The scale follows the integrating node, which is vtune without the
        // pulses' ripple, and is held over the interval at its starting value
        const double scale = up_ || dn_ ? pump_scale(state.integrating) : 0.0;
        // The offset sinks through a source like the down source, so it takes the down curve's shape
        CurvePoint down = curve_point(pump_down_, state.pump);
        double sink = offset_scale_ + (dn_ ? scale : 0.0);
        double current = -sink * down.current, conductance = -sink * down.slope;
        if (up_) {
            CurvePoint up = curve_point(pump_up_, state.pump);
            current += scale * up.current;
            conductance += scale * up.slope;
        }
        drive.current = current;
        drive.conductance = conductance;
        drive.pump_at = state.pump;
        drive.precharge_v = params_.vpre_v;
    }
    // Without bias vpre is at ground
    if (held_.pre) drive.precharge_siemens = 1 / params_.precharge_ohm;
    return drive;
}

// Past the ends of the tuning table the end pieces go on straight, because the
// varactor cells biased at 0 V and at VDD are still in their transitions there.
double Loop::vco_frequency(double vtune) const { return bands_[static_cast<std::size_t>(held_.band)].value(vtune); }

double Loop::vco_gain(double vtune) const { return bands_[static_cast<std::size_t>(held_.band)].slope(vtune); }

void Loop::set_tuning(const TuningTable& table) {
    params_.tuning = table;
    bands_.clear();
    for (int code = 0; code < table.codes(); ++code) bands_.push_back(table.holds(code) ? table.band(code) : Curve{});
}

Loop::Analog Loop::advance_piece(const Analog& from, double dt) const {
    FilterState start = from.filter;
    start.vtune_integral = 0;
    Analog to;
    to.filter = propagate(values_, drive_at(from.filter), start, dt);
    to.phase = from.phase;
    if (running_) {
        // Frequency is straight in vtune along one piece of the tuning table
        double v0 = from.filter.vtune;
        double gain = vco_gain(v0);
        to.phase += vco_frequency(v0) * dt + gain * (to.filter.vtune_integral - v0 * dt);
    }
    to.filter.vtune_integral += from.filter.vtune_integral;
    return to;
}

double Loop::first_crossing(const Analog& from, const Analog& to, double dt) const {
    // Each straight piece in force: the tuning table in vtune and the pump curves
    // in the pump node, both straight past their ends
    struct Track {
        const double* begin;
        const double* end;
        double FilterState::*node;
    };
    std::array<Track, 3> tracks;
    std::size_t count = 0;
    if (running_) {
        const auto& x = bands_[static_cast<std::size_t>(held_.band)].x;
        tracks[count++] = {x.data() + 1, x.data() + x.size() - 1, &FilterState::vtune};
    }
    const bool pumping = held_.en && !pump_dead_;
    for (const Curve* curve : {pumping && up_ ? &pump_up_ : nullptr, pumping ? &pump_down_ : nullptr})
        if (curve) tracks[count++] = {curve->x.data() + 1, curve->x.data() + curve->x.size() - 1, &FilterState::pump};

    double first = never;
    for (std::size_t i_track = 0; i_track < count; ++i_track) {
        const Track& track = tracks[i_track];
        auto piece = [&](double v) { return std::upper_bound(track.begin, track.end, v) - track.begin; };
        double v0 = from.filter.*track.node, v1 = to.filter.*track.node;
        auto start = piece(v0);
        if (piece(v1) == start) continue;
        double boundary = v1 > v0 ? track.begin[start] : track.begin[start - 1];
        // Illinois method on v(t) - boundary; returns a time just past the crossing
        double low = 0, high = dt;
        double g_low = v0 - boundary, g_high = v1 - boundary;
        int side = 0;
        for (int i = 0; i < 100 && high - low > 1e-13; ++i) {
            double t = (low * g_high - high * g_low) / (g_high - g_low);
            if (!(t > low && t < high)) t = 0.5 * (low + high);
            double g = advance_piece(from, t).filter.*track.node - boundary;
            if ((g > 0) == (g_high > 0)) {
                high = t;
                g_high = g;
                if (side == -1) g_low *= 0.5;
                side = -1;
            } else {
                low = t;
                g_low = g;
                if (side == 1) g_high *= 0.5;
                side = 1;
            }
        }
        first = std::min(first, high);
    }
    return first;
}

double Loop::time_of_phase(double target, double dt_limit) const {
    Analog start{filter_, phase_};
    double low = 0, high = dt_limit;
    double dt = std::clamp((target - phase_) / vco_frequency(filter_.vtune), low, high);
    for (int i = 0; i < 100; ++i) {
        Analog at = advance_piece(start, dt);
        double error = at.phase - target;
        if (std::fabs(error) < 1e-9) return dt;
        if (error < 0) low = dt;
        else high = dt;
        double next = dt - error / vco_frequency(at.filter.vtune);
        dt = next > low && next < high ? next : 0.5 * (low + high);
        if (high - low < 1e-16) return high;
    }
    throw ModelError("the divider edge could not be placed");
}

void Loop::commit(const Analog& state, double t) {
    filter_ = state.filter;
    phase_ = state.phase;
    time_ = t;
}

LogicInputs Loop::inputs() {
    LogicInputs in;
    int count = counter_value();
    in.count_q = ((count % 64) + 64) % 64;
    in.count_carry = !(in.count_q & 32);
    // Each monitor output rises at its trip and falls at its release threshold. The
    // comparators see vtune through the monitor's own low-pass, which takes out the
    // reference-rate sawtooth that is larger than the hysteresis.
    if (held_.en) {
        const double v = filter_.monitor;
        if (v > params_.monitor_high_v) mon_hi_ = true;
        else if (v < params_.monitor_high_release_v) mon_hi_ = false;
        if (v < params_.monitor_low_v) mon_lo_ = true;
        else if (v > params_.monitor_low_release_v) mon_lo_ = false;
    } else {
        mon_hi_ = mon_lo_ = false;
    }
    in.mon_hi = mon_hi_;
    in.mon_lo = mon_lo_;
    in.up_wide = up_wide_;
    in.dn_wide = dn_wide_;
    return in;
}

int Loop::counter_value() const {
    long edges = counted_;
    if (gate_open_) edges += static_cast<long>(std::floor(phase_ / 4)) + ftap_base_ - gate_anchor_;
    return static_cast<int>(edges % 64);
}

void Loop::apply_outputs() {
    LogicOutputs out = logic_.outputs();
    if (out.band < 0 || out.band >= params_.tuning.codes()) throw ModelError("the logic set a band outside the table");
    if (out.p < 0 || out.p > 15) throw ModelError("the logic set p outside 0 to 15");

    // With one band's tuning the VCO waits for that band, which the phase step
    // forces as the precharge ends, and may never leave it
    const bool known = params_.tuning.holds(out.band);
    if (out.en && running_ && !known)
        throw ModelError("the logic moved the VCO to band " + std::to_string(out.band) +
                         ", which the tuning table does not hold");
    if (out.en && waiting_for_band_ && held_.pre && !out.pre && !known)
        throw ModelError("the precharge ended on band " + std::to_string(out.band) +
                         ", which the tuning table does not hold");
    if (out.en && waiting_for_band_ && known) {
        waiting_for_band_ = false;
        vco_start_ = time_;
    }

    if (out.en != held_.en) {
        if (out.en) {
            require_start_time(params_, "a start with en");
            vco_start_ = time_ + params_.vco_start_s;
        } else {
            // The bias goes, and with it the VCO and the dividers
            ftap_base_ += static_cast<long>(std::floor(phase_ / 4));
            running_ = false;
            waiting_for_band_ = false;
            phase_ = 0;
            vco_start_ = never;
            next_count_ = never;
            divider_rise_ = never;
        }
    }
    // pre holds both detector flip-flops and both lock window flags cleared
    if (out.pre) {
        up_ = dn_ = false;
        reset_end_ = never;
        up_wide_ = dn_wide_ = false;
        up_checks_.clear();
        dn_checks_.clear();
    }
    if (pump_dies_at_close_ && held_.pre && !out.pre) pump_dead_ = true;
    if (out.count_en != held_.count_en) {
        if (count_enable_delay_ > 0) gate_changes_.emplace_back(time_ + count_enable_delay_, out.count_en);
        else set_gate(out.count_en);
    }
    held_ = out;
}

void Loop::set_gate(bool open) {
    if (open == gate_open_) return;
    long ftap = static_cast<long>(std::floor(phase_ / 4)) + ftap_base_;
    if (open) {
        gate_anchor_ = ftap;
        counted_ += extra_gate_counts_;
    } else {
        counted_ += ftap - gate_anchor_;
    }
    gate_open_ = open;
}

double Loop::next_window_check() const {
    double next = never;
    if (!up_checks_.empty()) next = up_checks_.front();
    if (!dn_checks_.empty()) next = std::min(next, dn_checks_.front());
    return next;
}

// The delayed pulse clocks its flag's flip-flop, whose D is the pulse itself
void Loop::window_check() {
    if (!up_checks_.empty() && up_checks_.front() <= time_) {
        up_wide_ = up_;
        up_checks_.pop_front();
    } else if (!dn_checks_.empty() && dn_checks_.front() <= time_) {
        dn_wide_ = dn_;
        dn_checks_.pop_front();
    }
}

void Loop::start_vco() {
    vco_start_ = never;
    if (!params_.tuning.holds(held_.band)) {
        waiting_for_band_ = true;
        return;
    }
    running_ = true;
    phase_ = 0;
    last_count_ = 0;
    next_count_ = 16 + held_.p;
}

void Loop::terminal_count() {
    if (divider_rise_ < never) throw ModelError("a terminal count came before the last divider edge");
    last_count_ = next_count_;
    next_count_ = never;
    divider_rise_ = time_ + params_.divider_delay_s;
}

void Loop::reference_edge(bool rising) {
    if (rising && observer_) {
        ReferenceSample sample;
        sample.index = reference_index_;
        sample.time = time_;
        sample.running = running_;
        sample.core_cycles = phase_ / 2;
        sample.filter = filter_;
        sample.pfd_up = up_;
        sample.pfd_dn = dn_;
        sample.logic = held_;
        observer_(sample);
    }
    // Without a clock delay the logic sees the detector as it was before the edge
    if (clock_delay_ > 0) logic_edges_.push_back({time_ + clock_delay_, true, rising});
    else clock_reference(rising);
    if (rising) {
        if (reset_end_ == never && !held_.pre) {
            if (!up_) up_checks_.push_back(time_ + params_.lock_window_s);
            up_ = true;
            if (dn_) reset_end_ = time_ + params_.reset_delay_s;
        }
        reference_high_ = true;
    } else {
        reference_high_ = false;
        ++reference_index_;
    }
    apply_outputs();
}

void Loop::clock_reference(bool level) {
    logic_.set_inputs(inputs());
    logic_.reference_clock(level);
}

void Loop::divider_edge(bool rising) {
    if (clock_delay_ > 0) logic_edges_.push_back({time_ + clock_delay_, false, rising});
    else clock_divider(rising);
    if (rising) {
        divider_rise_ = never;
        ++divider_edges_;
        if (reset_end_ == never && !held_.pre) {
            if (!dn_) dn_checks_.push_back(time_ + params_.lock_window_s);
            dn_ = true;
            if (up_) reset_end_ = time_ + params_.reset_delay_s;
        }
        // fdiv stays high for eight core cycles
        divider_fall_ = time_ + 16 / vco_frequency(filter_.vtune);
    } else {
        divider_fall_ = never;
    }
    apply_outputs();
}

// The MMD takes the modulus that the modulator sets at its fdiv edge for the cycle
// that began at the terminal count just before it. With a clock delay it takes p
// at the delayed edge.
void Loop::clock_divider(bool level) {
    logic_.set_inputs(inputs());
    logic_.divider_clock(level);
    if (!level) return;
    int p = logic_.outputs().p;
    if (p < 0 || p > 15) throw ModelError("the logic set p outside 0 to 15");
    next_count_ = last_count_ + 16 + p;
    if (running_ && 2 * next_count_ <= phase_) throw ModelError("the divider delay exceeds the shortest division cycle");
}

void Loop::run_until(double t_end) {
    for (;;) {
        const double t_reference = next_reference_edge();
        const double t_logic_edge = logic_edges_.empty() ? never : logic_edges_.front().time;
        const double t_gate = gate_changes_.empty() ? never : gate_changes_.front().first;
        const double t_window = next_window_check();
        const double t_fixed = std::min({t_reference, reset_end_, divider_rise_, divider_fall_, vco_start_, t_end,
                                         t_logic_edge, t_gate, t_window});
        const double t_own = logic_.next_own_event();
        double t_event = std::min(t_fixed, t_own);
        if (t_event < time_) throw ModelError("an event was left behind");

        // A straight piece of the tuning table or a pump curve ends first
        const Analog current{filter_, phase_};
        Analog at_event = advance_piece(current, t_event - time_);
        double t_piece = first_crossing(current, at_event, t_event - time_);
        bool piece_ends = t_piece < never;
        if (piece_ends) {
            t_event = time_ + t_piece;
            at_event = advance_piece(current, t_piece);
        }

        // Terminal count of the MMD before the next event
        bool counts = false;
        if (running_ && next_count_ < never && at_event.phase >= 2 * next_count_) {
            double dt = time_of_phase(2 * next_count_, t_event - time_);
            t_event = time_ + dt;
            at_event = advance_piece(current, dt);
            counts = true;
        }
        commit(at_event, t_event);

        if (counts) terminal_count();
        else if (piece_ends) continue;
        else if (t_own <= time_ && t_own < t_fixed) {
            // Register bus edges touch only the logic, unless they move an output
            logic_.own_event(t_own);
            LogicOutputs out = logic_.outputs();
            if (out.en != held_.en || out.pre != held_.pre || out.band != held_.band || out.count_en != held_.count_en)
                apply_outputs();
        } else if (t_window <= time_) window_check();
        else if (reset_end_ <= time_) {
            up_ = dn_ = false;
            reset_end_ = never;
        } else if (t_logic_edge <= time_) {
            LogicEdge edge = logic_edges_.front();
            logic_edges_.pop_front();
            if (edge.reference) clock_reference(edge.level);
            else clock_divider(edge.level);
            apply_outputs();
        } else if (t_gate <= time_) {
            set_gate(gate_changes_.front().second);
            gate_changes_.pop_front();
        } else if (divider_fall_ <= time_) divider_edge(false);
        else if (divider_rise_ <= time_) divider_edge(true);
        else if (vco_start_ <= time_) start_vco();
        else if (t_reference <= time_) reference_edge(!reference_high_);
        else if (time_ >= t_end) return;
    }
}

}  // namespace sawquell
