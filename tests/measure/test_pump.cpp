// Known-answer tests of the pump, pattern and correction measurements
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "measure.hpp"
#include "pump.hpp"

using namespace sawquell;

namespace {

void test_pattern() {
    const int count = 4096;
    auto phase = mash_phase(0.4, count, 40);
    check(static_cast<int>(phase.size()) == count, "one phase a cycle");
    bool whole_steps = true, in_range = true;
    for (int k = 1; k < count; ++k) {
        double y = phase[k] - phase[k - 1] + 0.4;
        whole_steps = whole_steps && std::fabs(y - std::round(y)) < 1e-6;
        in_range = in_range && y > -3.5 && y < 4.5;
    }
    check(whole_steps, "each step is a whole modulus change less the fraction");
    check(in_range, "modulus change within -3 to +4");

    // The third-order loop keeps the phase bounded, so the mean step is the fraction
    double low = smallest(phase).value, high = largest(phase).value;
    check(high - low < 4.0 + 1e-6, "phase spans at most four core periods");
    near((phase.back() - phase.front()) / (count - 1) + 0.4, 0.4, 4.0 / count, "mean modulus change is the fraction");
    check(mash_phase(0.4, 40, 40) == mash_phase(0.4, 40, 40), "a seed repeats its pattern");
    check(mash_phase(0.4, 40, 40) != mash_phase(0.4, 40, 41), "another seed gives another pattern");
    throws([] { mash_phase(1.2, 10, 1); }, "fraction above one");
    throws([] { mash_phase(0.4, 0, 1); }, "no cycles");
}

struct PumpRun {
    std::vector<double> time, current, node;
    std::vector<double> reference, divider, up_rising, up_falling, down_rising, down_falling;
};

// Ideal detector and pump: up from each reference edge plus a delay until the
// divider edge plus the reset, down from the divider edge until the same
// reset; up and down currents and a constant offset sink, on a 1 ps grid
PumpRun ideal_pump(double up, double down, double offset, const std::vector<double>& lag) {
    const double period = 1 / 150e6, delay = 200e-12, reset = 500e-12, t0 = 4e-9;
    PumpRun run;
    std::vector<double> up_on, up_off, down_on, down_off;
    for (std::size_t k = 0; k < lag.size(); ++k) {
        double r = t0 + k * period, d = r + lag[k];
        run.reference.push_back(r);
        run.divider.push_back(d);
        up_on.push_back(r + delay);
        down_on.push_back(d + delay);
        up_off.push_back(d + delay + reset);
        down_off.push_back(d + delay + reset);
    }
    run.up_rising = up_on;
    run.up_falling = up_off;
    run.down_rising = down_on;
    run.down_falling = down_off;
    double end = t0 + (lag.size() - 0.5) * period + 1e-9;
    double v = 0.6;
    for (long i = 0; i * 1e-12 <= end; ++i) {
        double t = i * 1e-12;
        double i_up = 0, i_down = 0;
        for (std::size_t k = 0; k < lag.size(); ++k) {
            if (t >= up_on[k] && t < up_off[k]) i_up = up;
            if (t >= down_on[k] && t < down_off[k]) i_down = down;
        }
        double i_net = i_up - i_down - offset;
        v += i_net * 1e-12 / 2.1e-12;
        run.time.push_back(t);
        run.current.push_back(i_net);
        run.node.push_back(v);
    }
    return run;
}

std::vector<PumpCycle> cycles_of(const PumpRun& run) {
    return pump_cycles(run.time, run.reference, run.divider, run.up_rising, run.up_falling, run.down_rising,
                       run.down_falling, run.current, run.node, 1 / 150e6);
}

void test_pump_gain() {
    const std::vector<double> lag{700e-12, 900e-12, 500e-12, 1100e-12, 300e-12, 800e-12, 600e-12, 1000e-12,
                                  400e-12, 750e-12};
    // Up and down differ, and the gain is the up current because the down width is fixed
    auto run = ideal_pump(0.8e-3, 0.9e-3, 80e-6, lag);
    auto cycles = cycles_of(run);
    check(cycles.size() == lag.size(), "one cycle a reference edge");
    near(cycles[3].width_difference, 1100e-12, 0.5e-12, "width difference is the divider lag");
    near(cycles[3].charge, 0.8e-3 * 1600e-12 - 0.9e-3 * 500e-12 - 80e-6 / 150e6, 2e-15, "cycle charge");
    near(cycles[3].current_at_max, 0.8e-3 - 80e-6, 1e-9, "up current alone before the peak");
    near(cycles[3].current_at_min, -80e-6, 1e-9, "offset alone before the trough");
    auto figures = pump_figures(cycles);
    near(figures.gain, 0.8e-3, 0.8e-3 * 1e-3, "gain is the up current");
    near(figures.gain_edge, 0.8e-3, 0.8e-3 * 1e-3, "gain against the input edges");
    near(figures.width_min, 300e-12, 0.5e-12, "shortest width difference");
    near(figures.width_max, 1100e-12, 0.5e-12, "longest width difference");
    near(figures.width_mean, 705e-12, 0.5e-12, "mean width difference");
    near(figures.charge_mean, 0.8e-3 * 1205e-12 - 0.9e-3 * 500e-12 - 80e-6 / 150e6, 2e-15, "mean cycle charge");

    // A pump that delivers charge the wrong way has a negative gain
    auto reversed = run;
    for (double& i : reversed.current) i = -i;
    check(pump_figures(cycles_of(reversed)).gain < 0, "reversed current gives a negative gain");

    // Half the up current halves the gain
    near(pump_figures(cycles_of(ideal_pump(0.4e-3, 0.9e-3, 80e-6, lag))).gain, 0.4e-3, 0.4e-6,
         "half the up current");

    // The node extremes and the currents at the highest peak and lowest trough, in both orders
    std::vector<PumpCycle> pair(2);
    pair[0].node_max = 0.9;
    pair[0].node_min = 0.5;
    pair[0].current_at_max = 0.7e-3;
    pair[0].current_at_min = -0.85e-3;
    pair[1].node_max = 0.8;
    pair[1].node_min = 0.4;
    pair[1].current_at_max = 0.75e-3;
    pair[1].current_at_min = -0.75e-3;
    for (int order = 0; order < 2; ++order) {
        std::vector<PumpCycle> set{pair[order], pair[1 - order], pair[order]};
        for (int k = 0; k < 3; ++k) set[k].width_difference = set[k].edge_difference = k * 1e-12;
        auto f = pump_figures(set);
        near(f.node_max, 0.9, 1e-12, "highest node in either order");
        near(f.node_min, 0.4, 1e-12, "lowest node in either order");
        near(f.current_at_peak, 0.7e-3, 1e-12, "current of the highest cycle in either order");
        near(f.current_at_trough, -0.75e-3, 1e-12, "current of the lowest cycle in either order");
    }

    // Cycle charges for the lag balance
    auto charges = cycle_charges(run.time, run.current, run.reference, 1 / 150e6);
    check(charges.size() == lag.size(), "one charge a cycle");
    near(charges[1], 0.8e-3 * 1400e-12 - 0.9e-3 * 500e-12 - 80e-6 / 150e6, 2e-15, "charge of one cycle");
    check(charges[1] > charges[0] && charges[2] < charges[0], "longer lag, more charge");
    throws([&] { cycle_charges(run.time, run.current, run.reference, 0); }, "no period");

    // A steady lag: the same pulse every cycle, no widths to fit
    auto steady = ideal_pump(0.8e-3, 0.9e-3, 80e-6, std::vector<double>(10, 600e-12));
    auto steady_cycles = cycles_of(steady);
    near(edge_spread(steady_cycles), 0, 0.5e-12, "a steady lag does not spread");
    near(edge_spread(cycles), 800e-12, 0.5e-12, "the pattern's lags spread from 300 to 1100 ps");
    auto held = pump_figures(steady_cycles, false);
    near(held.charge_mean, 0.8e-3 * 1100e-12 - 0.9e-3 * 500e-12 - 80e-6 / 150e6, 2e-15, "steady cycle charge");
    near(held.width_mean, 600e-12, 0.5e-12, "steady width difference");
    check(std::isnan(held.gain) && std::isnan(held.residual), "no gain from a steady run");
    near(pump_figures(cycles, false).charge_mean, figures.charge_mean, 1e-21, "the mean does not need the fit");

    // Garbled runs fail
    auto missing = run;
    missing.up_rising.erase(missing.up_rising.begin() + 4);
    throws([&] { cycles_of(missing); }, "a cycle without its up pulse");
    auto extra = run;
    extra.divider.insert(extra.divider.begin() + 2, extra.divider[2] + 1e-9);
    throws([&] { cycles_of(extra); }, "a cycle with two divider edges");
    throws([&] { pump_figures({}); }, "no cycles");
    throws([&] { pump_figures({}, false); }, "no cycles, steady");
    throws([&] { edge_spread({}); }, "no cycles to spread");
    throws([] { fit_line({1, 1, 1}, {1, 2, 3}); }, "a line through one x");
}

std::string run_text(double charge_fc, double width_ps, double node_max, double node_min, double spur) {
    std::ostringstream text;
    text << "pump_cycles = 28\ncharge_gain_cycle_ma = 0.7\ncharge_mean_fc = " << charge_fc
         << "\nwidth_difference_mean_ps = " << width_ps << "\nnode_max_v = " << node_max << "\nnode_min_v = " << node_min
         << "\nup_at_peak_ua = " << node_max * 1000 << "\nsink_at_trough_ua = " << node_min * 1000
         << "\nvtune_ripple_uv = 900\nref_spur_dbc = " << spur << "\n";
    return text.str();
}

void test_pair() {
    std::istringstream low_text(run_text(-16, 980, 0.45, 0.25, -64)), high_text(run_text(16, 1020, 0.47, 0.27, -65));
    auto low = read_run_figures(low_text), high = read_run_figures(high_text);
    near(low.charge_mean, -16e-15, 1e-21, "mean charge read in fC");
    auto pair = pair_figures(low, high);
    near(pair.gain, 32e-15 / 40e-12, 1e-9, "gain from the two means");
    auto swapped = pair_figures(high, low);
    near(swapped.gain, pair.gain, 1e-12, "gain whichever run comes first");
    near(pair.node_max, 0.47, 1e-12, "highest node of either run");
    near(pair.node_min, 0.25, 1e-12, "lowest node of either run");
    near(swapped.node_max, 0.47, 1e-12, "highest node, runs swapped");
    near(swapped.node_min, 0.25, 1e-12, "lowest node, runs swapped");
    near(pair.up_at_peak, 0.47e-3, 1e-12, "up current from the run with the peak");
    near(pair.sink_at_trough, 0.25e-3, 1e-12, "sink current from the run with the trough");
    near(pair.spur_dbc, -64, 1e-12, "worse spur");
    near(swapped.spur_dbc, -64, 1e-12, "worse spur, runs swapped");
    std::istringstream same_text(run_text(16, 980, 0.47, 0.27, -65));
    auto same = read_run_figures(same_text);
    throws([&] { pair_figures(low, same); }, "runs with one mean width");
    std::istringstream missing("charge_mean_fc = 3\n");
    throws([&] { read_run_figures(missing); }, "figures missing");
    std::istringstream garbled(run_text(-16, 980, 0.45, 0.25, -64) + "node_max_v = high\n");
    throws([&] { read_run_figures(garbled); }, "figure not a number");
}

void test_tone() {
    // 5 mV at 150 MHz on a ramp, sampled unevenly over 20 periods
    const double f = 150e6;
    std::vector<double> time, value, second;
    double t = 0;
    for (int i = 0; t < 20 / f + 1e-9; ++i) {
        time.push_back(t);
        value.push_back(0.6 + 2e3 * t + 5e-3 * std::sin(2 * M_PI * f * t + 0.4));
        second.push_back(0.6 + 5e-3 * std::sin(2 * M_PI * 2 * f * t));
        t += (i % 3 == 0) ? 7e-12 : 23e-12;
    }
    near(tone_amplitude(time, value, f, 0, 20 / f), 5e-3, 5e-5, "tone amplitude on a ramp");
    near(tone_amplitude(time, second, f, 0, 20 / f), 0, 5e-5, "no tone where there is only its harmonic");
    near(tone_amplitude(time, second, 2 * f, 0, 20 / f), 5e-3, 5e-5, "the harmonic at its own frequency");
    throws([&] { tone_amplitude(time, value, f, 0, 0.5 / f); }, "window shorter than a period");
    throws([&] { tone_amplitude(time, value, f, 0, 30 / f); }, "window beyond the samples");

    near(fm_sideband_dbc(10e-3, 100e6, 150e6), 20 * std::log10(100e6 * 10e-3 / 300e6), 1e-9, "sideband");
    near(fm_sideband_dbc(10e-3, 50e6, 150e6) - fm_sideband_dbc(10e-3, 100e6, 150e6), -6.0206, 1e-3,
         "half the gain is 6 dB lower");
    throws([] { fm_sideband_dbc(0, 100e6, 150e6); }, "no ripple has no sideband in dB");
}

void test_response() {
    const double r1 = 8.2e3, c1 = 94e-12, c2 = 2.1e-12, tau = r1 * c1 * c2 / (c1 + c2);
    near(integrating_response({0}, {1e-12}, 1e-3, r1, c1, c2), 1e-12 / (c1 + c2), 1e-9, "settled charge");
    near(integrating_response({0}, {1e-12}, tau, r1, c1, c2), 1e-12 / (c1 + c2) * (1 - std::exp(-1.0)), 1e-9,
         "one time constant");
    near(integrating_response({0, 1e-9}, {1e-12, -3e-12}, 1e-9, r1, c1, c2),
         1e-12 / (c1 + c2) * (1 - std::exp(-1e-9 / tau)), 1e-12, "a pulse at the end has not moved the node");
    near(integrating_response({0, 5e-9}, {2e-12, -1e-12}, 20e-9, r1, c1, c2),
         (2e-12 * (1 - std::exp(-20e-9 / tau)) - 1e-12 * (1 - std::exp(-15e-9 / tau))) / (c1 + c2), 1e-12,
         "two pulses of opposite sign");
    throws([&] { integrating_response({0}, {}, 1e-9, r1, c1, c2); }, "a pulse without charge");
    throws([&] { integrating_response({0}, {1e-12}, 1e-9, 0, c1, c2); }, "no R1");
}

void test_correction() {
    // Divider 100 ps later than the offset on every cycle: up charge, node rises
    const double period = 6.667e-9, offset = 667e-12;
    const Filter filter{8.2e3, 94e-12, 2.1e-12};
    std::vector<double> reference, divider, time, node;
    for (int k = 0; k < 11; ++k) {
        reference.push_back(1e-9 + k * period);
        divider.push_back(1e-9 + k * period + 767e-12);
    }
    for (int i = 0; i <= 800; ++i) {
        time.push_back(i * 0.1e-9);
        node.push_back(0.6 + 1e-4 * i * 0.1);
    }
    auto up = judge_correction(reference, divider, time, node, offset, 0.8e-3, filter);
    check(up.cycles == 10, "the pulse at the last reference edge is left out");
    near(up.phase_error_sum_ps, 1000, 1e-6, "ten cycles of 100 ps");
    near(up.lumped_mv, 0.8e-3 * 1e-9 / 96.1e-12 * 1e3, 1e-9, "lumped rise");
    const double tau = 8.2e3 * 94e-12 * 2.1e-12 / 96.1e-12;
    double expected = 0;
    for (int k = 0; k < 10; ++k)
        expected += 0.8e-3 * 100e-12 / 96.1e-12 * (1 - std::exp(-((10 - k) * period - 717e-12) / tau));
    near(up.predicted_mv, expected * 1e3, 1e-9, "rise carried through the filter");
    check(up.predicted_mv < up.lumped_mv, "charge still on C2 is left out");
    near(up.measured_mv, 1e5 * 10 * period * 1e3, 1e-6, "measured rise");
    check(up.right_sign == 1, "rising node follows late divider");

    std::vector<double> falling;
    for (double v : node) falling.push_back(1.2 - v);
    check(judge_correction(reference, divider, time, falling, offset, 0.8e-3, filter).right_sign == 0,
          "falling node against late divider is the wrong sign");
    auto early = judge_correction(reference, divider, time, falling, 867e-12, 0.8e-3, filter);
    check(early.right_sign == 1 && early.phase_error_sum_ps < 0, "divider early against a larger offset");

    // An extra edge before the hold ends, 300 ps before its divider edge, is
    // left out with --from, and the node is measured from the first edge after
    std::vector<double> with_clearing{0.2e-9}, divider_clearing{0.5e-9};
    for (int k = 0; k < 11; ++k) {
        with_clearing.push_back(reference[k] + 1e-9);
        divider_clearing.push_back(divider[k] + 1e-9);
    }
    auto held = judge_correction(with_clearing, divider_clearing, time, node, offset, 0.8e-3, filter, 1.5e-9);
    check(held.cycles == 10, "the clearing edge before the hold's end is left out");
    near(held.phase_error_sum_ps, 1000, 1e-6, "ten cycles of 100 ps after the hold");
    near(held.measured_mv, 1e5 * 10 * period * 1e3, 1e-6, "node measured from the first edge after the hold");
    auto all = judge_correction(with_clearing, divider_clearing, time, node, offset, 0.8e-3, filter);
    check(all.cycles == 11, "without --from the clearing edge counts");
    throws([&] { judge_correction(reference, {}, time, node, 0, 0.8e-3, filter); }, "no divider edges");
    throws([&] { judge_correction(reference, divider, time, node, 0, 0, filter); }, "no pump current");
    throws([&] { judge_correction(reference, divider, time, node, 0, 0.8e-3, Filter{8.2e3, 0, 2.1e-12}); },
           "no C1");
}

}  // namespace

int main() {
    test_pattern();
    test_pump_gain();
    test_pair();
    test_tone();
    test_response();
    test_correction();
    std::printf("%d of %d checks passed\n", checks - failures, checks);
    return failures ? 1 : 0;
}
