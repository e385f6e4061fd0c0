// Known-answer tests of the cubic crossings, the reference windows and the settling comparison
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "measure.hpp"
#include "settling.hpp"

using namespace sawquell;

namespace {

const std::vector<double> grid{0.30, 0.40, 0.50, 0.55, 0.65, 0.70, 0.80, 0.90};
const std::vector<double> centres{0.35, 0.45, 0.6, 0.75, 0.85};

// A tank-like wave: fundamental with second and third harmonics, sampled every step
Waveform tank_wave(double frequency, double t_end, double step, double phase) {
    Waveform wave;
    wave.names = {"vd"};
    wave.columns.resize(1);
    for (double t = 0; t <= t_end; t += step) {
        double x = 2 * M_PI * frequency * t + phase;
        wave.time.push_back(t);
        wave.columns[0].push_back(1.1 * std::sin(x) + 0.15 * std::sin(2 * x + 0.7) + 0.1 * std::sin(3 * x));
    }
    return wave;
}

void test_smooth_crossings() {
    // Four cycles at 2.2 ps steps: the linear estimate is off by several ppm
    // at some phases, the cubic by well under one
    double worst_linear = 0, worst_cubic = 0;
    for (double phase : {0.0, 0.4, 1.1, 2.3, 3.7, 5.2}) {
        auto wave = tank_wave(7.76e9, 1e-9, 2.2e-12, phase);
        auto linear = crossings(wave.time, wave.columns[0], 0.0, Edge::rising, 0.05, 0.4e-9, 0.95e-9);
        auto cubic = smooth_crossings(wave.time, wave.columns[0], 0.0, Edge::rising, 0.05, 0.4e-9, 0.95e-9);
        check(linear.size() == cubic.size() && cubic.size() >= 4, "same edges found, phase " + std::to_string(phase));
        worst_linear = std::max(worst_linear, std::fabs(mean_frequency(linear) / 7.76e9 - 1));
        worst_cubic = std::max(worst_cubic, std::fabs(mean_frequency(cubic) / 7.76e9 - 1));
    }
    check(worst_linear > 3e-6, "linear crossings show their error");
    near(worst_cubic, 0, 0.5e-6, "cubic crossings within 0.5 ppm over four cycles");

    // Falling edges of a known line land exactly
    std::vector<double> time{0, 1, 2, 3, 4, 5, 6, 7}, value{1, 1, 1, 1, 0.5, -1, -1, -1};
    auto falling = smooth_crossings(time, value, 0.0, Edge::falling, 0.1);
    check(falling.size() == 1 && falling[0] > 4 && falling[0] < 5, "falling edge between its samples");

    // An edge on the last pair of samples takes the four nearest; three samples are too few
    std::vector<double> end_time{0, 1, 2, 3, 4}, end_value{-1, -1, -1, -1, 1};
    auto at_end = smooth_crossings(end_time, end_value, 0.0, Edge::rising, 0.1);
    check(at_end.size() == 1 && at_end[0] > 3 && at_end[0] < 4, "edge on the last pair of samples");
    std::vector<double> short_time{0, 1, 2}, short_value{-1, 1, 1};
    throws([&] { smooth_crossings(short_time, short_value, 0.0, Edge::rising, 0.1); }, "three samples");
}

void test_windows() {
    // A wave that steps from 7.70 to 7.80 GHz at 2 ns, phase kept continuous
    Waveform wave;
    wave.names = {"vd"};
    wave.columns.resize(1);
    double phase = 0;
    for (double t = 0; t <= 4e-9; t += 2.2e-12) {
        wave.time.push_back(t);
        wave.columns[0].push_back(std::sin(phase));
        phase += 2 * M_PI * (t < 2e-9 ? 7.70e9 : 7.80e9) * 2.2e-12;
    }
    near(window_frequency(wave, "vd", 1.9e-9, 1e-9) / 7.70e9 - 1, 0, 0.5e-6, "first window");
    near(window_frequency(wave, "vd", 3.9e-9, 1e-9) / 7.80e9 - 1, 0, 0.5e-6, "second window");
    throws([&] { window_frequency(wave, "vd", 4.5e-9, 1e-9); }, "window past the end");
    throws([&] { window_frequency(wave, "vd", 0.5e-9, 1e-9); }, "window before the start");
    throws([&] { window_frequency(wave, "vd", 3.9e-9, 0); }, "window of no width");
    throws([&] { window_frequency(wave, "vx", 3.9e-9, 1e-9); }, "missing column");
}

TuningTable straight(const std::vector<int>& codes, double gain_mhz_per_v) {
    TuningTable table;
    table.voltages = grid;
    table.codes = codes;
    for (int code : codes) {
        std::vector<double> row;
        for (double v : grid) row.push_back(7.5e9 + 15e6 * code + gain_mhz_per_v * 1e6 * v);
        table.frequency_hz.push_back(row);
    }
    return table;
}

void test_comparison() {
    auto settled = straight({0, 31, 63}, 75);

    // The same table agrees everywhere
    auto same = compare_settling(settled, settled, centres, 0.05);
    check(same.points.size() == 24 && same.segments.size() == 21, "eight points and seven segments a code");
    near(same.worst_point.ppm, 0, 1e-9, "no error against itself");
    int gain_points = 0;
    for (const auto& s : same.segments) gain_points += s.gain_point ? 1 : 0;
    check(gain_points == 15, "five gain points a code");

    // A table 100 ppm high everywhere: every point 100 ppm, every gain 100 ppm high
    auto high = settled;
    for (auto& row : high.frequency_hz)
        for (double& f : row) f *= 1 + 100e-6;
    auto shifted = compare_settling(high, settled, centres, 0.05);
    near(shifted.worst_point.ppm, 100, 1e-6, "uniform shift in ppm");
    near(shifted.worst_segment.pct, 0.01, 1e-6, "uniform shift scales the gains by 100 ppm");

    // 75 kHz taken off code 31 at 0.55 V: 0.50 to 0.55 V reads 2% low and
    // 0.55 to 0.65 V 1% high, and the point -9.6 ppm
    for (bool reversed : {false, true}) {
        std::string order = reversed ? ", reference codes reversed" : "";
        auto table = settled;
        table.frequency_hz[1][3] -= 75e3;
        auto reference = settled;
        if (reversed) {
            std::swap(reference.codes[0], reference.codes[2]);
            std::swap(reference.frequency_hz[0], reference.frequency_hz[2]);
        }
        auto dipped = compare_settling(table, reference, centres, 0.05);
        near(dipped.worst_segment.pct, -2, 1e-6, "short segment 2% low" + order);
        check(dipped.worst_segment.code == 31, "code of the worst segment" + order);
        near(dipped.worst_segment.low, 0.50, 1e-9, "worst segment starts at 0.50 V" + order);
        check(!dipped.worst_segment.gain_point, "0.50 to 0.55 V is no gain point" + order);
        near(dipped.worst_point.ppm, -75e3 / settled.frequency_hz[1][3] * 1e6, 1e-6, "point error" + order);
        near(dipped.worst_point.vtune, 0.55, 1e-9, "voltage of the worst point" + order);
        for (const auto& s : dipped.segments)
            if (s.code == 31 && std::fabs(s.low - 0.55) < 1e-9) near(s.pct, 1, 1e-6, "0.55 to 0.65 V 1% high" + order);
    }

    // A larger negative error beats a smaller positive one
    auto mixed = settled;
    mixed.frequency_hz[0][0] *= 1 + 30e-6;
    mixed.frequency_hz[2][7] *= 1 - 50e-6;
    auto both = compare_settling(mixed, settled, centres, 0.05);
    near(both.worst_point.ppm, -50, 1e-6, "worst by magnitude");
    check(both.worst_point.code == 63, "code of the worst by magnitude");

    // Broken inputs
    throws([&] { compare_settling(straight({0, 31}, 75), settled, centres, 0.05); }, "fewer codes than the reference");
    throws([&] { compare_settling(straight({0, 31, 62}, 75), settled, centres, 0.05); }, "a code the reference lacks");
    auto other_columns = settled;
    other_columns.voltages[3] = 0.56;
    throws([&] { compare_settling(other_columns, settled, centres, 0.05); }, "columns differ");
    auto twice = settled;
    twice.codes[2] = 31;
    throws([&] { compare_settling(settled, twice, centres, 0.05); }, "a code twice in the reference");
    auto flat = settled;
    flat.frequency_hz[0][1] = flat.frequency_hz[0][0];
    throws([&] { compare_settling(settled, flat, centres, 0.05); }, "flat reference segment");
}

void test_commands() {
    std::string table = "build/test_settling_table.txt", reference = "build/test_settling_reference.txt";
    {
        std::ofstream a(table), b(reference);
        a << "code 0.30 0.40 0.50 0.55 0.65 0.70 0.80 0.90\n0 7.5225e9 7.53e9 7.5375e9 7.54125e9 7.54875e9 7.5525e9 "
             "7.56e9 7.5675e9\n";
        b << "code 0.30 0.40 0.50 0.55 0.65 0.70 0.80 0.90\n0 7.5225e9 7.53e9 7.5375e9 7.54125e9 7.54875e9 7.5525e9 "
             "7.56e9 7.5675e9\n";
    }
    std::vector<std::string> words{"sqmeasure", "settling", table, reference, "--ppm", "100", "--gain-pct", "2"};
    std::vector<char*> args;
    for (auto& w : words) args.push_back(w.data());
    check(settling_command(static_cast<int>(args.size()), args.data()) == 0, "settling command on equal tables");

    std::vector<std::string> missing{"sqmeasure", "settling", table, "build/no_such_table.txt", "--ppm", "100",
                                     "--gain-pct", "2"};
    std::vector<char*> missing_args;
    for (auto& w : missing) missing_args.push_back(w.data());
    throws([&] { settling_command(static_cast<int>(missing_args.size()), missing_args.data()); }, "missing reference");

    std::vector<std::string> no_limit{"sqmeasure", "settling", table, reference, "--ppm", "100"};
    std::vector<char*> no_limit_args;
    for (auto& w : no_limit) no_limit_args.push_back(w.data());
    throws([&] { settling_command(static_cast<int>(no_limit_args.size()), no_limit_args.data()); }, "no gain limit");

    {
        std::ofstream garbled(reference);
        garbled << "code 0.30 0.40\n0 7.5e9 seven\n";
    }
    throws([&] { settling_command(static_cast<int>(args.size()), args.data()); }, "garbled reference");
}

}  // namespace

int main() {
    test_smooth_crossings();
    test_windows();
    test_comparison();
    test_commands();
    std::printf("%d of %d settling checks passed\n", checks - failures, checks);
    return failures == 0 ? 0 : 1;
}
