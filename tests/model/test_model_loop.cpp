// The event-driven loop around a stand-in logic: phase step against the linear loop,
// lock offset, counter, monitor, VCO start, the detector held by pre and the 10 ppm rule
#include <complex>
#include <vector>

#include "analysis.hpp"
#include "loop.hpp"
#include "runs.hpp"
#include "spectrum.hpp"
#include "support.hpp"

using namespace sawquell;
using namespace test;

namespace {

constexpr double pi = 3.14159265358979323846;

// Fixed outputs, and a record of what the loop showed it
struct StandIn : Logic {
    LogicOutputs out;
    LogicInputs last;
    const Loop* loop = nullptr;
    std::vector<double> reference_rises, divider_rises;
    std::vector<LogicInputs> at_rise;
    std::size_t gate_open = 0, gate_close = 0;  // counter gate, by reference edge

    void set_inputs(const LogicInputs& inputs) override { last = inputs; }
    void reference_clock(bool level) override {
        if (!level) return;
        at_rise.push_back(last);
        if (at_rise.size() == gate_open) out.count_en = true;
        if (at_rise.size() == gate_close) out.count_en = false;
        if (loop) reference_rises.push_back(loop->now());
    }
    void divider_clock(bool level) override {
        if (level && loop) divider_rises.push_back(loop->now());
    }
    LogicOutputs outputs() const override { return out; }
};

struct Step {
    std::vector<double> error_s;  // at each reference edge from the step on
    double lead_s = 0;             // reference ahead of the divider in lock
};

// Lock at N = 26 on band 0 (7.8 GHz at 0.6 V), then move the reference by phase_s
Step step_response(const ModelParams& params, double phase_s, int cycles, double vtune = 0.6) {
    StandIn logic;
    logic.out.en = true;
    logic.out.p = 10;
    Loop loop(params, logic);
    logic.loop = &loop;
    FilterState preset{vtune, vtune, vtune, 0};
    loop.set_filter(preset);
    std::vector<ReferenceSample> samples;
    loop.on_reference([&](const ReferenceSample& sample) { samples.push_back(sample); });
    loop.run_until(30e-6);

    Step step;
    std::size_t divider = logic.divider_rises.size() - 20;
    for (std::size_t i = divider; i < logic.divider_rises.size(); ++i) {
        double t = logic.divider_rises[i];
        double nearest = 1e9;
        for (double r : logic.reference_rises)
            if (std::fabs(t - r) < std::fabs(nearest)) nearest = t - r;
        step.lead_s += nearest / 20;
    }

    // The step comes 2.5 ns after a reference edge, with the detector idle
    loop.run_until(loop.next_reference_rise() + 2.5e-9);
    const ReferenceSample before = samples.back();
    loop.shift_reference(phase_s);
    const std::size_t first = samples.size();
    loop.run_until(loop.now() + (cycles + 1) / params.fref_hz);

    const double ratio = 26, core_hz = ratio * params.fref_hz;
    for (int k = 0; k < cycles; ++k) {
        const ReferenceSample& s = samples[first + static_cast<std::size_t>(k)];
        double ideal = before.core_cycles + ratio * static_cast<double>(s.index - before.index);
        step.error_s.push_back((s.core_cycles - ideal) / core_hz);
    }
    return step;
}

// Phase error of the linear loop after the reference moves by phase_s:
// e(t) = phase_s (1 - integral of the closed-loop impulse response), from an inverse FFT of L / (1 + L)
std::vector<double> linear_step(const ModelParams& params, double kvco, double n_vco, double phase_s, int cycles) {
    const int oversample = 8, n = 1 << 16;
    const double dt = 1 / params.fref_hz / oversample;
    const FilterValues filter = FilterValues::from(params);
    const LoopSettings loop{effective_pump_gain(params, 0.6), kvco, n_vco, loop_delay(params)};
    std::vector<std::complex<double>> closed(n);
    for (int m = 0; m < n; ++m) {
        int index = m <= n / 2 ? m : m - n;
        double f = index / (n * dt);
        if (index == 0) {
            closed[static_cast<std::size_t>(m)] = 1;
            continue;
        }
        std::complex<double> gain = open_loop_gain(filter, loop, std::fabs(f));
        std::complex<double> value = gain / (1.0 + gain);
        closed[static_cast<std::size_t>(m)] = index > 0 ? value : std::conj(value);
    }
    // Inverse by the forward transform of the conjugate
    for (auto& value : closed) value = std::conj(value);
    fft(closed);
    std::vector<double> impulse(n);
    for (int i = 0; i < n; ++i) impulse[static_cast<std::size_t>(i)] = std::conj(closed[static_cast<std::size_t>(i)]).real() / (n * dt);

    std::vector<double> error;
    double integral = 0;
    for (int i = 0; i <= cycles * oversample; ++i) {
        if (i > 0) integral += 0.5 * (impulse[static_cast<std::size_t>(i - 1)] + impulse[static_cast<std::size_t>(i)]) * dt;
        if (i % oversample == 0) error.push_back(phase_s * (1 - integral));
    }
    error.resize(static_cast<std::size_t>(cycles));
    return error;
}

double rms_difference_over_peak(const std::vector<double>& a, const std::vector<double>& b) {
    double sum = 0, peak = 0;
    for (std::size_t i = 0; i < a.size(); ++i) {
        sum += (a[i] - b[i]) * (a[i] - b[i]);
        peak = std::max(peak, std::fabs(b[i]));
    }
    return std::sqrt(sum / static_cast<double>(a.size())) / peak;
}

std::vector<Cycle> frequency_profile(const std::vector<double>& ppm_per_cycle, double ratio) {
    std::vector<Cycle> cycles;
    double phase = 0;
    for (std::size_t k = 0; k < ppm_per_cycle.size(); ++k) {
        Cycle cycle{};
        cycle.time = reset_release_s + static_cast<double>(k) / 150e6;
        cycle.running = true;
        cycle.core_cycles = phase;
        cycles.push_back(cycle);
        phase += ratio * (1 + ppm_per_cycle[k] * 1e-6);
    }
    return cycles;
}

}  // namespace

int main() {
    Corner corner;
    corner.vco_start = 0;
    const ModelParams params = test::params(corner);

    // Lock offset: the up pulse must carry the offset current's charge, offset / icp of a period
    const int cycles = 450;
    Step small = step_response(params, -20e-12, cycles);
    near(small.lead_s, 0.1 / 150e6, 2e-12, "reference ahead of the divider by offset / icp of a period");

    // Phase step against the linear loop, and the same comparison with twice the pump gain
    std::vector<double> linear = linear_step(params, 75e6, 52, -20e-12, cycles);
    near(small.error_s.front(), -20e-12, 0.2e-12, "phase error at the step");
    double agreement = rms_difference_over_peak(small.error_s, linear);
    std::printf("     step against the linear loop: %.2f %% of the peak\n", agreement * 100);
    check(agreement < 0.03, "small phase step follows the linear loop");
    Corner strong = corner;
    for (double& gain : strong.charge_gain) gain = 2;
    Step doubled = step_response(test::params(strong), -20e-12, cycles);
    double apart = rms_difference_over_peak(doubled.error_s, linear);
    std::printf("     twice the pump gain against the linear loop: %.2f %% of the peak\n", apart * 100);
    check(apart > 0.05, "twice the pump gain is told apart");
    double settled = 0;
    for (std::size_t k = small.error_s.size() - 40; k < small.error_s.size(); ++k) settled += small.error_s[k] / 40;
    check(std::fabs(settled) < 1e-12, "phase error returns to lock");

    // The pump delivers the charge gain where the loop sits: the up pulse carries
    // the offset's charge, offset / (gain icp) of a period, with the gain taken
    // from its curve at the lock's vtune. The pump curves rise 20 % a volt,
    // which the scale must take out there, while the offset follows the down
    // curve from vpre. The last case moves the curve's points to 0.45, 0.6 and
    // 0.7 V, so that a lock at 0.75 V, past them, keeps the pump node on the
    // measured part of the pump curves. There the scale is held at its value at
    // 0.7 V, so the gain is the last point's times the pump curves' rise past it.
    {
        struct Case {
            double gains[3];
            double upper;  // last point of the gain's curve
            double vtune;
            double gain;
            const char* what;
        };
        const Case cases[] = {
            {{1.0, 0.8, 1.0}, 0.85, 0.6, 0.8, "at 0.6 V"},
            {{0.8, 1.0, 1.0}, 0.85, 0.475, 0.9, "halfway to a low lower threshold"},
            {{1.0, 1.0, 0.8}, 0.85, 0.475, 1.0, "halfway to the lower threshold, the upper one low"},
            {{1.0, 1.0, 0.8}, 0.70, 0.75, 0.8 * 1.03 / 1.02, "past the last point, held"},
        };
        for (const Case& c : cases) {
            Corner tilted;
            for (int i = 0; i < 3; ++i) tilted.charge_gain[i] = c.gains[i];
            tilted.pump_tilt = 0.2;
            tilted.f_centre = 7.8e9 - 75e6 * (c.vtune - 0.6);
            ModelParams moved = test::params(tilted);
            if (c.upper != 0.85) moved.charge_gain.x = {0.45, 0.6, c.upper};
            Step locked = step_response(moved, -20e-12, 50, c.vtune);
            double offset = 8e-5 * (1 + 0.2 * (c.vtune - 0.6));
            near(locked.lead_s, offset / (c.gain * 8e-4) / 150e6, 2e-12,
                 std::string("lead of the charge gain ") + c.what);
        }
    }

    // The phase-step run through the logic, band forced, at an integer and a
    // fractional ratio. The filter keeps its locked state, so the step alone acts.
    for (int fractional = 0; fractional < 2; ++fractional) {
        Corner run_corner;
        StepOptions options;
        options.cycles = cycles;
        options.preset = false;
        double n_vco = 52;
        if (fractional) {
            run_corner.f_centre = 7.6e9;
            options.ratio = 25.9;
            options.band = 11;
            n_vco = 51.8;
            options.vtune = 0.6 + (2 * 25.9 * 150e6 - 7.6e9 * 1.022) / 75e6;
            options.phase_s = -100e-12;
        } else {
            options.ratio = 26;
            options.band = 0;
            options.vtune = 0.6;
            options.phase_s = -20e-12;
        }
        const ModelParams run_params = test::params(run_corner);
        StepResult result = phase_step(run_params, options);
        std::vector<double> expected = linear_step(run_params, 75e6, n_vco, options.phase_s, cycles);
        double tail = 0;
        for (std::size_t k = expected.size() - 40; k < expected.size(); ++k) tail += expected[k] / 40;
        for (auto& value : expected) value -= tail;
        std::string tag = fractional ? " at N = 25.9" : " at N = 26";
        check(result.locked_before, "locked at the forced band before the step" + tag);
        check(result.phase_error_s.size() == static_cast<std::size_t>(cycles), "one error a reference cycle" + tag);
        near(result.phase_start_s, options.phase_s, 0.03 * std::fabs(options.phase_s), "phase error at the step" + tag);
        double difference = rms_difference_over_peak(result.phase_error_s, expected);
        std::printf("     phase-step run%s against the linear loop: %.2f %% of the peak\n", tag.c_str(), difference * 100);
        check(difference < (fractional ? 0.05 : 0.03), "phase-step run follows the linear loop" + tag);
    }

    // One band's tuning: the VCO waits for that band while pre is high, and
    // the phase step runs as on the whole table
    {
        Corner centred;
        centred.f_centre = 7.8e9 / 1.01;
        StandIn waiting;
        waiting.out.en = true;
        waiting.out.pre = true;
        Loop loop(test::one_band(5, centred), waiting);
        waiting.loop = &loop;
        loop.set_filter({0.6, 0.6, 0.6, 0});
        loop.run_until(3.5e-6);
        check(waiting.divider_rises.empty() && !loop.running(), "VCO waits on a band that the table does not hold");
        waiting.out.band = 5;
        waiting.out.pre = false;
        loop.run_until(4e-6);
        check(loop.running() && !waiting.divider_rises.empty() && waiting.divider_rises.front() > 3.5e-6,
              "VCO starts once its band is set");
        waiting.out.band = 6;
        throws([&] { loop.run_until(4.1e-6); }, "moving to a band that the table does not hold");

        StandIn closed;
        closed.out.en = true;
        closed.out.pre = true;
        Loop closed_loop(test::one_band(5, centred), closed);
        closed_loop.run_until(3.5e-6);
        closed.out.pre = false;
        throws([&] { closed_loop.run_until(4e-6); }, "precharge ended on a band that the table does not hold");

        StepOptions options;
        options.cycles = cycles;
        options.ratio = 26;
        options.band = 5;
        options.vtune = 0.605;
        options.phase_s = -300e-12;
        StepResult whole = phase_step(test::params(centred), options);
        StepResult single = phase_step(test::one_band(5, centred), options);
        check(single.locked_before, "one band's table locks before the step");
        double difference = rms_difference_over_peak(single.phase_error_s, whole.phase_error_s);
        std::printf("     one band's table against the whole table: %.4f %% of the peak\n", difference * 100);
        check(difference < 0.005, "one band's table steps as the whole table");

        // The step file leaves the start-up time out, which only delays the lock before the step
        std::istringstream no_start_text(without_start(one_band_text(5, centred)));
        ModelParams no_start = read_params(no_start_text);
        StepResult started = phase_step(no_start, options);
        check(started.locked_before, "a file without a start-up time locks before the step");
        difference = rms_difference_over_peak(started.phase_error_s, single.phase_error_s);
        std::printf("     without the start-up time against with it: %.4f %% of the peak\n", difference * 100);
        check(difference < 0.005, "the step does not depend on the start-up time");
        Session session(no_start);
        throws([&] { cold_start(session, ratio_word(26), 60e-6); }, "cold start refused without a start-up time");
        StandIn enabled;
        enabled.out.en = true;
        enabled.out.band = 5;
        throws([&] {
            Loop no_start_loop(no_start, enabled);
            no_start_loop.run_until(1e-6);
        }, "start with en refused without a start-up time");

        options.band = 6;
        throws([&] { phase_step(test::one_band(5, centred), options); }, "step on a band that the table does not hold");
    }

    // Fast counter with the pump all but off: 256 reference cycles hold 128 N ftap edges
    Corner quiet = corner;
    quiet.icp = 1e-12;
    quiet.offset = 0;
    for (int band : {0, 10}) {
        StandIn logic;
        logic.out.en = true;
        logic.out.band = band;
        logic.gate_open = 20;
        logic.gate_close = 20 + 256;
        Loop loop(test::params(quiet), logic);
        logic.loop = &loop;
        loop.set_filter({0.6, 0.6, 0.6, 0});
        loop.run_until(300 / 150e6);
        // Gate opened after edge 20 and closed after edge 276; read four edges later
        std::size_t open = logic.gate_open - 1, close = logic.gate_close - 1;
        int carries = 0;
        for (std::size_t i = open + 1; i <= close + 4; ++i)
            if (logic.at_rise[i].count_carry && !logic.at_rise[i - 1].count_carry) ++carries;
        int count = 64 * carries + logic.at_rise[close + 4].count_q - logic.at_rise[open].count_q;
        double expected = 128 * 7.8e9 * (1 + 0.002 * band) / 2 / 150e6;
        near(count, expected, 1.01, "count over 256 reference cycles, band " + std::to_string(band));
        check(logic.at_rise[close + 4].count_q == logic.at_rise[close + 1].count_q, "counter holds with the gate shut");
    }

    // Monitor thresholds and the VCO's start-up time
    for (double vtune : {0.30, 0.60, 0.90}) {
        StandIn logic;
        logic.out.en = true;
        Corner slow_start = quiet;
        slow_start.vco_start = 2.9e-6;
        Loop loop(test::params(slow_start), logic);
        logic.loop = &loop;
        loop.set_filter({vtune, vtune, vtune, 0});
        loop.run_until(2.85e-6);
        check(logic.divider_rises.empty(), "no divider edge before the VCO has started");
        loop.run_until(3.2e-6);
        check(!logic.divider_rises.empty() && logic.divider_rises.front() > 2.9e-6, "divider runs after the start");
        std::string at = " at " + std::to_string(vtune) + " V";
        check(logic.last.mon_hi == (vtune > 0.85), "upper monitor" + at);
        check(logic.last.mon_lo == (vtune < 0.35), "lower monitor" + at);
    }

    // Precharge with the MMD at 16: the divider runs at 244 MHz against the
    // 150 MHz reference, but pre holds the detector, so only the offset current
    // flows through the 200 Ohm switch and vtune stays 16 mV below vpre
    {
        StandIn logic;
        logic.out.en = true;
        logic.out.pre = true;
        Loop loop(params, logic);
        logic.loop = &loop;
        loop.set_filter({0.6, 0.6, 0.6, 0});
        std::vector<ReferenceSample> samples;
        loop.on_reference([&](const ReferenceSample& sample) { samples.push_back(sample); });
        loop.run_until(4e-6);
        bool idle = !samples.empty() && !logic.divider_rises.empty();
        for (const auto& sample : samples) idle = idle && !sample.pfd_up && !sample.pfd_dn;
        check(idle, "detector idle at every reference edge while pre is high");
        near(loop.filter().vtune, 0.6 - 8e-5 * 200, 2e-3, "vtune held at vpre less the offset across the switch");

        logic.out.pre = false;
        std::size_t released = samples.size();
        loop.run_until(4.1e-6);
        bool pulsing = false;
        for (std::size_t k = released; k < samples.size(); ++k) pulsing = pulsing || samples[k].pfd_dn;
        check(pulsing, "detector pulses again once pre falls");
    }

    // Lock window: a flag takes its pulse's level lock_window_s after the pulse rises.
    // The loop locks at band 0 and N = 26 with the reference 0.67 ns ahead, so the up
    // pulse is the reset delay and that lead wide. Once the reference is low again it
    // moves earlier, so that the next up pulse is 50 ps narrower or wider than the window.
    for (double margin : {-50e-12, 50e-12}) {
        StandIn logic;
        logic.out.en = true;
        logic.out.p = 10;
        Loop loop(params, logic);
        logic.loop = &loop;
        loop.set_filter({0.6, 0.6, 0.6, 0});
        loop.run_until(30e-6);
        check(!loop.up_wide() && !loop.dn_wide(), "both flags low in lock");
        loop.run_until(loop.next_reference_rise() + 4e-9);
        double width = params.reset_delay_s + 0.1 / 150e6;
        loop.shift_reference(-(params.lock_window_s + margin - width));
        double rise = loop.next_reference_rise();
        loop.run_until(rise + params.lock_window_s - 1e-12);
        check(!loop.up_wide(), "up flag low before the window has passed");
        loop.run_until(rise + params.lock_window_s + 1e-12);
        std::string tag = margin > 0 ? "wider" : "narrower";
        check(loop.up_wide() == (margin > 0), "up flag after a pulse 50 ps " + tag + " than the window");
        loop.run_until(loop.now() + 3.5e-9);
        check(logic.last.up_wide == (margin > 0), "the logic sees the up flag, " + tag);
        check(!loop.dn_wide(), "down flag stays low, " + tag);
        if (margin > 0) {
            // the reference back where it was: the next pulse is narrow again and clears
            // the flag, and a reference 3 ns late sets the down flag
            loop.run_until(loop.next_reference_rise() + 4e-9);
            loop.shift_reference(params.lock_window_s + margin - width);
            loop.run_until(loop.next_reference_rise() + 4e-9);
            check(!loop.up_wide(), "up flag cleared by the next narrow pulse");
            loop.shift_reference(3e-9);
            loop.run_until(loop.now() + 8e-9);
            check(loop.dn_wide() && !loop.up_wide(), "down flag set by a reference 3 ns late");
            logic.out.pre = true;
            loop.run_until(loop.now() + 1e-9);
            check(!loop.dn_wide() && !loop.up_wide(), "pre clears both flags");
        }
    }

    // Clock delay: the logic sees every reference and divider edge 0.5 ns late, and the
    // loop still locks with the same lead
    {
        StandIn logic;
        logic.out.en = true;
        logic.out.p = 10;
        Loop loop(params, logic);
        logic.loop = &loop;
        loop.set_clock_delay(0.5e-9);
        loop.set_filter({0.6, 0.6, 0.6, 0});
        std::vector<ReferenceSample> samples;
        loop.on_reference([&](const ReferenceSample& sample) { samples.push_back(sample); });
        loop.run_until(30e-6);
        near(logic.reference_rises.front(), 0.5e-9, 1e-15, "first reference edge at the logic 0.5 ns late");
        near(logic.reference_rises[100] - samples[100].time, 0.5e-9, 1e-15, "every reference edge 0.5 ns late");
        check(!loop.up_wide() && !loop.dn_wide(), "locked with both flags low");
        throws([&] { loop.set_clock_delay(1e-9); }, "clock delay changed during a run");
    }

    // Counter hooks on the quiet loop: one count more at each gate opening, and the
    // gate 1 ns late at the counter
    {
        auto gate_count = [&](int extra, double late) {
            StandIn logic;
            logic.out.en = true;
            logic.out.band = 10;
            logic.gate_open = 20;
            logic.gate_close = 20 + 256;
            Loop loop(test::params(quiet), logic);
            logic.loop = &loop;
            loop.set_extra_gate_counts(extra);
            if (late > 0) loop.set_count_enable_delay(late);
            loop.set_filter({0.6, 0.6, 0.6, 0});
            loop.run_until(300 / 150e6);
            std::size_t open = logic.gate_open - 1, close = logic.gate_close - 1;
            int carries = 0;
            for (std::size_t i = open + 1; i <= close + 4; ++i)
                if (logic.at_rise[i].count_carry && !logic.at_rise[i - 1].count_carry) ++carries;
            return 64 * carries + logic.at_rise[close + 4].count_q - logic.at_rise[open].count_q;
        };
        int plain = gate_count(0, 0);
        check(gate_count(1, 0) == plain + 1, "one count added at the gate's opening");
        check(gate_count(3, 0) == plain + 3, "three counts added");
        int late = gate_count(0, 1e-9);
        check(std::abs(late - plain) <= 1, "a gate 1 ns late counts within one edge");
    }

    // Dead pump: from the loop's close the filter keeps its charge, which only spreads
    // over its capacitors and the loads', while the same loop with its pump moves it
    for (bool dies : {true, false}) {
        StandIn logic;
        logic.out.en = true;
        logic.out.pre = true;
        Loop loop(params, logic);
        logic.loop = &loop;
        if (dies) loop.kill_pump_at_close();
        loop.set_filter({0.6, 0.6, 0.6, 0});
        loop.run_until(4e-6);
        check(std::fabs(loop.filter().vtune - 0.6) > 1e-3, "pump still acts while pre is high");
        const FilterValues values = FilterValues::from(params);
        auto charge = [&](const FilterState& f) {
            return values.c1 * f.integrating + values.pump_node_c() * f.pump + values.vtune_c() * f.vtune +
                   values.pump.sense_c * f.pump_sense + values.monitor.sense_c * f.monitor;
        };
        logic.out.pre = false;
        loop.run_until(4.01e-6);
        double closed = charge(loop.filter());
        loop.run_until(9e-6);
        double moved = charge(loop.filter()) - closed;
        if (dies) near(moved, 0, 1e-20, "no charge delivered once the pump has died");
        else check(std::fabs(moved) > 1e-15, "charge delivered by a working pump");
    }

    // Monitor with hysteresis: hi rises above 0.85 V and falls below 0.835 V, lo rises
    // below 0.35 V and falls above 0.365 V
    {
        StandIn logic;
        logic.out.en = true;
        Loop loop(test::params(quiet), logic);
        logic.loop = &loop;
        struct Point {
            double vtune;
            bool hi, lo;
        };
        const Point points[] = {{0.845, false, false}, {0.855, true, false}, {0.845, true, false},
                                {0.834, false, false}, {0.355, false, false}, {0.345, false, true},
                                {0.36, false, true},   {0.37, false, false}};
        for (const Point& point : points) {
            loop.set_filter({point.vtune, point.vtune, point.vtune, 0});
            loop.run_until(loop.now() + 10e-9);
            std::string at = " at " + std::to_string(point.vtune) + " V";
            check(logic.last.mon_hi == point.hi, "upper monitor" + at);
            check(logic.last.mon_lo == point.lo, "lower monitor" + at);
        }
    }

    // The 10 ppm rule
    const double ratio = 26;
    std::vector<double> profile(3500, 0.0);
    // A least-squares window barely sees one bad cycle at its end, so the bad
    // cycles are 10% off: even one of them puts the window out
    for (std::size_t k = 0; k < 100; ++k) profile[k] = 100000;
    Settling clean = settling(frequency_profile(profile, ratio), ratio, 150e6);
    check(clean.settled, "settles after a frequency step");
    near(clean.time_s, 250 / 150e6, 1e-12, "settled at the end of the first window past the step");
    for (std::size_t k = 200; k < 260; ++k) profile[k] = 100000;
    Settling touched = settling(frequency_profile(profile, ratio), ratio, 150e6);
    near(touched.time_s, 410 / 150e6, 1e-12, "a window touched once does not count");
    std::vector<double> late(3500, 0.0);
    for (std::size_t k = 0; k < 600; ++k) late[k] = 500;
    check(!settling(frequency_profile(late, ratio), ratio, 150e6).settled, "held for less than 20 us");
    check(settling(frequency_profile(std::vector<double>(3500, 9.0), ratio), ratio, 150e6).settled, "9 ppm is within");
    check(!settling(frequency_profile(std::vector<double>(3500, 11.0), ratio), ratio, 150e6).settled, "11 ppm is not");
    check(!settling(frequency_profile(std::vector<double>(3500, -11.0), ratio), ratio, 150e6).settled, "-11 ppm is not");
    return summary();
}
