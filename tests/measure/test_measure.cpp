// Known-answer tests of the bench measurements
#include <cmath>
#include <cstdio>
#include <algorithm>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "measure.hpp"

using namespace sawquell;

namespace {

struct Sampled {
    std::vector<double> time, value;
};

Sampled sine(double frequency, double amplitude, double offset, double phase, double t_end, int points_per_cycle) {
    Sampled s;
    double step = 1.0 / frequency / points_per_cycle;
    for (double t = 0; t <= t_end; t += step) {
        s.time.push_back(t);
        s.value.push_back(offset + amplitude * std::sin(2 * M_PI * frequency * t + phase));
    }
    return s;
}

// Clock with sharp edges: high for duty of each period after t0
Sampled clock(double period, double duty, double t0, double t_end, double low, double high, double edge) {
    Sampled s;
    for (double start = t0; start < t_end; start += period) {
        s.time.push_back(start);
        s.value.push_back(low);
        s.time.push_back(start + edge);
        s.value.push_back(high);
        s.time.push_back(start + duty * period);
        s.value.push_back(high);
        s.time.push_back(start + duty * period + edge);
        s.value.push_back(low);
    }
    return s;
}

void test_frequency() {
    auto s = sine(7.8e9, 0.6, 0.0, 0.3, 5e-9, 50);
    auto edges = crossings(s.time, s.value, 0.0, Edge::rising, 0.05);
    near(mean_frequency(edges), 7.8e9, 7.8e9 * 1e-5, "sine frequency from rising crossings");

    // Rising and falling edges of a 25% duty clock lie a quarter period apart
    auto c = clock(1e-9, 0.25, 0.1e-9, 10e-9, 0.0, 1.2, 1e-12);
    auto rising = crossings(c.time, c.value, 0.6, Edge::rising, 0.1);
    auto falling = crossings(c.time, c.value, 0.6, Edge::falling, 0.1);
    near(rising.front(), 0.1e-9 + 0.5e-12, 1e-15, "first rising edge");
    near(falling.front(), 0.35e-9 + 0.5e-12, 1e-15, "first falling edge");
    near(mean_frequency(rising), 1e9, 1, "clock frequency");

    // A window keeps only the edges inside it
    auto windowed = crossings(c.time, c.value, 0.6, Edge::rising, 0.1, 2e-9, 5e-9);
    check(windowed.size() == 3, "window holds three edges");

    // Ringing inside the hysteresis gives one edge
    Sampled ring{{0, 1, 2, 3, 4, 5, 6}, {0.0, 0.65, 0.55, 0.65, 1.2, 0.0, 1.2}};
    check(crossings(ring.time, ring.value, 0.6, Edge::rising, 0.1).size() == 2, "ringing counted once");

    throws([] { mean_frequency({1e-9, 2e-9}); }, "two edges are not enough");
    throws([] { crossings({0, 1}, {0}, 0, Edge::rising); }, "length mismatch");
}

void test_slope_overlap_extremes() {
    near(slope(0.3, 7.80e9, 0.9, 7.84e9) * 1e-6, 66.6666667, 1e-6, "slope");
    near(slope(0.9, 7.84e9, 0.3, 7.80e9) * 1e-6, 66.6666667, 1e-6, "slope with ends swapped");
    near(slope(0.3, 7.84e9, 0.9, 7.80e9) * 1e-6, -66.6666667, 1e-6, "falling tuning gives a negative slope");
    throws([] { slope(0.6, 1, 0.6, 2); }, "slope over no interval");

    near(overlap_pct(1, 3, 2, 5), 50, 1e-12, "overlap share of the narrower band");
    near(overlap_pct(2, 5, 1, 3), 50, 1e-12, "overlap in the other order");
    near(overlap_pct(1, 2, 3, 5), -100, 1e-12, "a gap is negative");
    throws([] { overlap_pct(1, 1, 1, 2); }, "band with no span");

    auto lo = smallest({3, 1, 2});
    check(lo.value == 1 && lo.index == 1, "smallest of three");
    check(smallest({1, 3}).index == 0 && smallest({3, 1}).index == 1, "smallest in both orders");
    check(largest({1, 3}).index == 1 && largest({3, 1}).index == 0, "largest in both orders");
    throws([] { largest({}); }, "largest of nothing");
}

std::string table_text(const std::vector<double>& gains_mhz_per_v) {
    // Each code spans 0.6 V at its gain; neighbours overlap by a fixed 20 MHz below
    std::ostringstream text;
    text << "code 0.25 0.3 0.35 0.4 0.55 0.6 0.65 0.8 0.85 0.9\n";
    double base = 7.5e9;
    for (std::size_t i = 0; i < gains_mhz_per_v.size(); ++i) {
        double k = gains_mhz_per_v[i] * 1e6;
        text << i;
        for (double v : {0.25, 0.3, 0.35, 0.4, 0.55, 0.6, 0.65, 0.8, 0.85, 0.9}) text << " " << base + k * (v - 0.3);
        text << "\n";
        base += k * 0.6 - 20e6;
    }
    return text.str();
}

void test_vco_figures() {
    std::istringstream text(table_text({60, 90, 75}));
    auto table = read_tuning_table(text);
    auto f = vco_figures(table, 0.3, 0.9, {0.35, 0.6, 0.85}, 0.05);
    near(f.kvco_min_mhz_per_v, 60, 1e-6, "smallest gain");
    near(f.kvco_max_mhz_per_v, 90, 1e-6, "largest gain");
    check(f.kvco_min_code == 0 && f.kvco_max_code == 1, "codes of the gain extremes");
    near(f.f_lowest_ghz, 7.5, 1e-9, "lowest frequency leaves out 0.25 V");
    near(f.f_highest_ghz, 7.5 + 0.036 - 0.020 + 0.054 - 0.020 + 0.045, 1e-9, "highest frequency");
    near(f.overlap_min_pct, 100.0 * 20 / 45, 1e-9, "overlap of codes 1 and 2, share of the narrower");
    near(f.local[1].min_mhz_per_v, 60, 1e-6, "local gain at 0.6 V");
    auto inner = coverage_at(table, 0.35, 0.85);
    near(inner.lowest_ghz, 7.5 + 0.003, 1e-9, "lowest frequency at 0.35 V");
    near(inner.highest_ghz, 7.5 + 0.036 - 0.020 + 0.054 - 0.020 + 0.045 * 0.55 / 0.6, 1e-9,
         "highest frequency at 0.85 V");
    throws([&] { coverage_at(table, 0.45, 0.85); }, "coverage at a voltage not in the table");

    // Same gains in the other order give the same extremes at other codes
    std::istringstream reversed(table_text({75, 90, 60}));
    auto g = vco_figures(read_tuning_table(reversed), 0.3, 0.9, {}, 0.05);
    check(g.kvco_min_code == 2 && g.kvco_max_code == 1, "extremes follow the codes");
    near(g.kvco_max_mhz_per_v / g.kvco_min_mhz_per_v, 1.5, 1e-9, "ratio");

    std::istringstream garbled("code 0.3 0.9\n0 7.6e9 7.64e9\n1 7.62e9 seven\n");
    throws([&] { read_tuning_table(garbled); }, "garbled frequency");
    std::istringstream gap("code 0.3 0.9\n0 7.6e9 7.64e9\n2 7.62e9 7.66e9\n");
    auto ends = read_tuning_table(gap);
    throws([&] { vco_figures(ends, 0.3, 0.9, {}, 0.05); }, "neighbours need consecutive codes");
    near(coverage_at(ends, 0.3, 0.9).highest_ghz, 7.66, 1e-9, "coverage of the end codes alone");
    std::istringstream empty("");
    throws([&] { read_tuning_table(empty); }, "empty table");
    std::istringstream one_code("code 0.3 0.9\n26 7.7e9 7.75e9\n"), one_accepted("code 0.3 0.9\n26 7.7e9 7.75e9\n");
    throws([&] { read_tuning_table(one_code); }, "one code where two are needed");
    check(read_tuning_table(one_accepted, 1).codes == std::vector<int>{26}, "one code where one is asked for");
    std::istringstream header_only("code 0.3 0.9\n");
    throws([&] { read_tuning_table(header_only, 1); }, "a header without codes");
    std::istringstream no_column("code 0.3 0.6\n0 7.6e9 7.64e9\n1 7.62e9 7.66e9\n");
    auto narrow = read_tuning_table(no_column);
    throws([&] { vco_figures(narrow, 0.3, 0.9, {}, 0.05); }, "table without 0.9 V");
    throws([] { read_tuning_table_file("/nonexistent/table.txt"); }, "missing table file");
}

void test_waveform() {
    std::istringstream good("time a b\n0 1 2\n1e-9 3 4\n2e-9 5 6\n");
    auto wave = read_waveform(good);
    check(wave.time.size() == 3 && wave.column("b")[2] == 6, "three rows read");
    throws([&] { wave.column("c"); }, "unknown column");

    std::istringstream short_row("time a b\n0 1 2\n1e-9 3\n");
    throws([&] { read_waveform(short_row); }, "short row");
    std::istringstream text_value("time a\n0 1\n1e-9 nan\n");
    throws([&] { read_waveform(text_value); }, "nan value");
    std::istringstream backwards("time a\n1e-9 1\n0 2\n");
    throws([&] { read_waveform(backwards); }, "time running backwards");
    std::istringstream empty("");
    throws([&] { read_waveform(empty); }, "empty waveform");
    throws([] { read_waveform_file("/nonexistent/wave.txt"); }, "missing waveform file");

    near(time_average({0, 1, 2}, {0, 2, 2}, 0, 2), 1.5, 1e-12, "trapezoid average");
    near(time_average({0, 1, 2}, {0, 2, 2}, 0.5, 1.5), 1.75, 1e-12, "average over a window between samples");
    throws([] { time_average({0, 1}, {0, 1}, 0, 2); }, "window past the samples");
}

struct Loop {
    std::vector<double> core, reference, divider, time, vtune;
};

// A loop at N = 25.9 with the given frequency error, a phase step of the
// oscillator in the middle of the window, and a divider that lags the
// reference by 670 ps plus a modulator-like pattern of +-400 ps
Loop synthetic_loop(double frequency_error_ppm, double phase_step_ps, double vtune_level) {
    Loop loop;
    const double f_ref = 150e6, ratio = 25.9;
    const double f_core = ratio * f_ref * (1 + frequency_error_ppm * 1e-6);
    const int cycles = 60;
    const double t_step = 1e-9 + 40 / f_ref;
    for (int k = 0; k < cycles; ++k) {
        double t = 1e-9 + k / f_ref;
        loop.reference.push_back(t);
        double pattern = (k % 3 == 0 ? 400e-12 : k % 3 == 1 ? -250e-12 : -150e-12);
        loop.divider.push_back(t + 670e-12 + pattern);
    }
    for (double t = 0.3e-12; t < 2e-9 + cycles / f_ref; t += 1 / f_core)
        loop.core.push_back(t < t_step ? t : t - phase_step_ps * 1e-12);
    for (double t = 0; t < 2e-9 + cycles / f_ref; t += 1e-9) {
        loop.time.push_back(t);
        loop.vtune.push_back(vtune_level);
    }
    return loop;
}

LockFigures judge(const Loop& loop) {
    LockRule rule;
    rule.ratio = 25.9;
    rule.reference_hz = 150e6;
    return judge_lock(loop.core, loop.reference, loop.divider, loop.time, loop.vtune, rule);
}

void test_lock() {
    auto a = judge(synthetic_loop(0, 0, 0.6));
    check(a.locked == 1, "exact loop is locked despite the divider pattern");
    near(a.frequency_error_ppm, 0, 0.01, "no frequency error");
    near(a.phase_drift_ps, 0, 0.01, "no phase drift");
    double pattern = 0;
    for (int k = 19; k < 60; ++k) pattern += (k % 3 == 0 ? 400 : k % 3 == 1 ? -250 : -150);
    near(a.phase_offset_ps, 670 + pattern / 41, 0.1, "divider offset is the window's mean");

    auto b = judge(synthetic_loop(20, 0, 0.6));
    check(b.locked == 0, "20 ppm high is not locked");
    near(b.frequency_error_ppm, 20, 0.01, "20 ppm high measured with its sign");
    near(judge(synthetic_loop(-20, 0, 0.6)).frequency_error_ppm, -20, 0.01, "20 ppm low measured with its sign");
    near(judge(synthetic_loop(8, 0, 0.6)).locked, 1, 0, "8 ppm is inside the rule");

    // The oscillator jumps 20 ps ahead half way through the window
    auto c = judge(synthetic_loop(0, 20, 0.6));
    check(c.locked == 0, "moving phase is not locked");
    check(c.phase_drift_ps > 15 && c.phase_drift_ps < 25, "phase drift has the size and sign of the move");
    check(judge(synthetic_loop(0, -20, 0.6)).phase_drift_ps < -15, "phase falling behind is negative");

    // The oscillator starts 300 ps behind its settled phase, then catches up
    auto late_start = [](double shift_ps) {
        auto loop = synthetic_loop(0, 0, 0.6);
        for (double& t : loop.core)
            if (t < 1e-9 + 2.5 / 150e6) t += shift_ps * 1e-12;
        return judge(loop);
    };
    near(a.phase_start_ps, 0, 0.01, "no start error in an exact loop");
    near(late_start(300).phase_start_ps, -300, 0.5, "oscillator late at the start, reference early");
    near(late_start(-120).phase_start_ps, 120, 0.5, "oscillator early at the start");
    auto late_clock = synthetic_loop(0, 0, 0.6);
    late_clock.core.erase(late_clock.core.begin(), std::upper_bound(late_clock.core.begin(), late_clock.core.end(), 5e-9));
    for (double& t : late_clock.core)
        if (t < 1e-9 + 2.5 / 150e6) t += 200e-12;
    near(judge(late_clock).phase_start_ps, -200, 0.5, "start taken at the first reference edge that the clock spans");

    check(judge(synthetic_loop(0, 0, 0.95)).locked == 0, "vtune above 0.9 V is not locked");
    check(judge(synthetic_loop(0, 0, 0.25)).locked == 0, "vtune below 0.3 V is not locked");

    auto loop = synthetic_loop(0, 0, 0.6);
    LockRule rule;
    rule.ratio = 25.9;
    rule.reference_hz = 150e6;
    // The run ends between a reference edge and its divider edge
    auto cut = synthetic_loop(0, 0, 0.6);
    cut.divider.pop_back();
    auto d = judge(cut);
    check(d.locked == 1, "a last reference edge without its divider edge is left out");
    near(paired_reference_edges(cut.reference, cut.divider, 150e6).size(), 59, 0, "one reference edge left out");

    throws([&] { judge_lock(loop.core, {1e-9, 2e-9}, loop.divider, loop.time, loop.vtune, rule); },
           "too few reference cycles");
    throws([&] { judge_lock(loop.core, loop.reference, {}, loop.time, loop.vtune, rule); }, "no divider edges");
    throws([&] { judge_lock({loop.core.begin(), loop.core.begin() + 100}, loop.reference, loop.divider, loop.time,
                            loop.vtune, rule); },
           "core clock stops before the window");

    near(fitted_frequency({0, 1e-9, 2e-9, 3e-9}), 1e9, 1e-3, "fitted frequency of even edges");
    near(fitted_frequency({0, 1.1e-9, 1.9e-9, 3e-9}), 1e9 / 0.98, 1e-3, "fitted frequency weighs every edge");
    throws([] { fitted_frequency({3e-9, 2e-9, 1e-9}); }, "edges running backwards");
}

void test_counts() {
    // Core clock at 1 GHz, divider edges after 22, 25 and 30 cycles, 0.4 ns late
    std::vector<double> core;
    for (int i = 0; i < 200; ++i) core.push_back(i * 1e-9);
    std::vector<double> divider{10.4e-9, 32.4e-9, 57.4e-9, 87.4e-9};

    auto right = check_counts(core, divider, {22, 25, 30}, 2);
    check(right.lag == 0 && right.counts[1] == 25, "counts match at no lag");
    auto late = check_counts(core, {10.4e-9, 32.4e-9, 57.4e-9, 87.4e-9, 113.4e-9}, {25, 30, 26, 27}, 2);
    check(late.lag == 1, "counts match the modulus of the interval before");
    auto wrong = check_counts(core, divider, {22, 26, 30}, 2);
    check(wrong.lag == -1, "one wrong count fails");
    auto swapped = check_counts(core, divider, {30, 25, 22}, 2);
    check(swapped.lag == -1, "moduli in the wrong order fail");
    throws([&] { check_counts(core, divider, {22, 25}, 2); }, "a missing modulus");
    throws([&] { check_counts(core, {10.4e-9, 300e-9, 310e-9}, {22, 25}, 2); }, "core clock ends early");

    auto delays = divider_delays(core, divider);
    near(delays.front(), 0.4e-9, 1e-15, "divider delay after the core edge");
    throws([&] { divider_delays(core, {-1e-9}); }, "divider edge before any core edge");

    near(sample_at({0, 1, 2}, {0, 10, 30}, 1.5), 20, 1e-12, "sample between points");
    near(sample_at({0, 1, 2}, {0, 10, 30}, 1), 10, 1e-12, "sample on a point");
    throws([] { sample_at({0, 1}, {0, 1}, 2); }, "sample past the end");
}

void test_oscillator() {
    // Edges of an ideal modulated oscillator, 30 ps late
    const double f0 = 3.885e9, f1 = 3.6e6, fm = 2e6, w = 2 * M_PI * fm;
    std::vector<double> edges;
    for (int k = 0; k < 4000; ++k) {
        double t = (k + 0.5) / f0;
        for (int step = 0; step < 8; ++step)
            t -= (f0 * t + f1 * (1 - std::cos(w * t)) / w - (k + 0.5)) / (f0 + f1 * std::sin(w * t));
        edges.push_back(t + 30e-12);
    }
    auto errors = modulated_edge_errors(edges, f0, f1, fm, 30e-12);
    near(largest(errors).value, 0, 1e-16, "ideal edges have no error");
    near(smallest(errors).value, 0, 1e-16, "ideal edges have no error, low side");

    // The same edges judged without the modulation drift far from zero
    auto unmodulated = modulated_edge_errors(edges, f0, 0.0, fm, 30e-12);
    check(smallest(unmodulated).value < -100e-12, "missing deviation shows as edge error");
    auto inverted = modulated_edge_errors(edges, f0, -f1, fm, 30e-12);
    check(smallest(inverted).value < -200e-12, "deviation of the wrong sign shows as edge error");
    throws([] { modulated_edge_errors({}, 1e9, 0, 1e6, 0); }, "no edges");
    throws([] { modulated_edge_errors({1e-9}, 1e9, 2e9, 1e6, 0); }, "deviation larger than the centre");
}

}  // namespace

int main() {
    test_oscillator();
    test_counts();
    test_frequency();
    test_slope_overlap_extremes();
    test_vco_figures();
    test_waveform();
    test_lock();
    std::printf("%d of %d checks passed\n", checks - failures, checks);
    return failures ? 1 : 0;
}
