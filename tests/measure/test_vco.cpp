// Known-answer tests of the local gain range and the temperature drift
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "measure.hpp"
#include "vco.hpp"

using namespace sawquell;

namespace {

// The vco bench's sweep: every gain point lies halfway between two columns
const std::vector<double> grid{0.30, 0.40, 0.50, 0.55, 0.65, 0.70, 0.80, 0.90};
const std::vector<double> centres{0.35, 0.45, 0.6, 0.75, 0.85};

// The drift decks' cold hold point and coarse hot sweep
const std::vector<double> hold_column{0.60};
const std::vector<double> coarse{0.0, 0.3, 0.6, 0.9, 1.2};

// Table of straight curves f = f0 + gain v
TuningTable table_of(const std::vector<int>& codes, const std::vector<double>& gains_mhz_per_v,
                     const std::vector<double>& voltages = grid) {
    TuningTable table;
    table.voltages = voltages;
    table.codes = codes;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        std::vector<double> row;
        for (double v : voltages) row.push_back(7.5e9 + 20e6 * codes[i] + gains_mhz_per_v[i] * 1e6 * v);
        table.frequency_hz.push_back(row);
    }
    return table;
}

std::size_t column(const TuningTable& table, double voltage) {
    for (std::size_t j = 0; j < table.voltages.size(); ++j)
        if (std::fabs(table.voltages[j] - voltage) < 1e-9) return j;
    return table.voltages.size();
}

void test_local_range() {
    // Straight lines: the local gain is each code's own slope
    auto straight = local_gain_range(table_of({0, 1, 2}, {70, 60, 80}), centres, 0.05);
    near(straight.lowest.mhz_per_v, 60, 1e-6, "lowest straight slope");
    check(straight.lowest.code == 1, "code of the lowest straight slope");
    near(straight.highest.mhz_per_v, 80, 1e-6, "highest straight slope");
    check(straight.highest.code == 2, "code of the highest straight slope");

    // 2 MHz added at 0.90 V on code 5 raises its slope at 0.85 V by 20 MHz/V;
    // 1 MHz taken off 0.40 V lowers code 4 at 0.35 V by 10 MHz/V and raises
    // it at 0.45 V by as much
    auto table = table_of({4, 5}, {70, 70});
    table.frequency_hz[1].at(column(table, 0.90)) += 2e6;
    table.frequency_hz[0].at(column(table, 0.40)) -= 1e6;
    auto bumped = local_gain_range(table, centres, 0.05);
    near(bumped.highest.mhz_per_v, 90, 1e-6, "bumped slope");
    check(bumped.highest.code == 5, "code of the bumped slope");
    near(bumped.highest.centre, 0.85, 1e-9, "centre of the bumped slope");
    near(bumped.lowest.mhz_per_v, 60, 1e-6, "dipped slope");
    check(bumped.lowest.code == 4, "code of the dipped slope");
    near(bumped.lowest.centre, 0.35, 1e-9, "centre of the dipped slope");

    // The same extremes with the codes in the other order
    auto swapped = table;
    std::swap(swapped.frequency_hz[0], swapped.frequency_hz[1]);
    std::swap(swapped.codes[0], swapped.codes[1]);
    auto other = local_gain_range(swapped, centres, 0.05);
    check(other.highest.code == 5 && other.lowest.code == 4, "extremes follow their codes in either order");
    near(other.highest.mhz_per_v - other.lowest.mhz_per_v, 30, 1e-6, "span in either order");

    // A falling curve gives a negative slope, not its magnitude
    auto falling = local_gain_range(table_of({0, 1}, {-30, 70}), centres, 0.05);
    near(falling.lowest.mhz_per_v, -30, 1e-6, "falling curve keeps its sign");

    std::vector<double> no_050{0.30, 0.40, 0.55, 0.65, 0.70, 0.80, 0.90};
    throws([&] { local_gain_range(table_of({0, 1}, {70, 70}, no_050), centres, 0.05); }, "table without 0.50 V");
    std::vector<double> no_065{0.30, 0.40, 0.50, 0.55, 0.70, 0.80, 0.90};
    throws([&] { local_gain_range(table_of({0, 1}, {70, 70}, no_065), centres, 0.05); }, "table without 0.65 V");
    throws([&] { local_gain_range(table_of({0, 1}, {70, 70}), {}, 0.05); }, "no centres");
    throws([&] { local_gain_range(table_of({0, 1}, {70, 70}), centres, 0); }, "zero half step");
}

// Curve with its own slope on each segment of the grid, in MHz/V
TuningTable segmented(const std::vector<int>& codes, const std::vector<std::vector<double>>& segment_gains) {
    TuningTable table;
    table.voltages = grid;
    table.codes = codes;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        std::vector<double> row{7.5e9 + 20e6 * codes[i]};
        for (std::size_t j = 1; j < grid.size(); ++j)
            row.push_back(row.back() + segment_gains[i][j - 1] * 1e6 * (grid[j] - grid[j - 1]));
        table.frequency_hz.push_back(row);
    }
    return table;
}

void test_gain_points() {
    // Segments 0.30-0.40, 0.40-0.50, 0.50-0.55, 0.55-0.65, 0.65-0.70, 0.70-0.80
    // and 0.80-0.90. The short segments at 0.50-0.55 and 0.65-0.70 belong to no
    // gain point, so they are set far off to show that they do not enter.
    const std::vector<double> low{60, 65, 200, 80, 5, 72, 58};
    const std::vector<double> high{64, 71, 150, 91, 10, 75, 63};
    const std::vector<double> expected_low{60, 65, 80, 72, 58};
    const std::vector<double> expected_high{64, 71, 91, 75, 63};

    for (bool swapped : {false, true}) {
        std::string order = swapped ? ", codes swapped" : "";
        auto table = swapped ? segmented({7, 8}, {high, low}) : segmented({7, 8}, {low, high});
        auto figures = vco_figures(table, 0.3, 0.9, centres, 0.05);
        check(figures.local.size() == centres.size(), "one local gain a centre" + order);
        for (std::size_t k = 0; k < figures.local.size() && k < centres.size(); ++k) {
            std::string at = " at " + std::to_string(centres[k]) + " V" + order;
            near(figures.local[k].centre, centres[k], 1e-12, "centre" + at);
            near(figures.local[k].min_mhz_per_v, expected_low[k], 1e-6, "lowest local gain" + at);
            near(figures.local[k].max_mhz_per_v, expected_high[k], 1e-6, "highest local gain" + at);
        }

        // Mean slope 0.3 to 0.9 V: (6 + 6.5 + 10 + 8 + 0.25 + 7.2 + 5.8) MHz over 0.6 V
        near(figures.kvco_min_mhz_per_v, 43.75 / 0.6, 1e-6, "mean slope of the lower code" + order);
        check(figures.kvco_min_code == (swapped ? 8 : 7), "code of the lower mean slope" + order);

        auto range = local_gain_range(table, centres, 0.05);
        near(range.lowest.mhz_per_v, 58, 1e-6, "lowest local gain anywhere" + order);
        near(range.lowest.centre, 0.85, 1e-9, "centre of the lowest local gain" + order);
        check(range.lowest.code == (swapped ? 8 : 7), "code of the lowest local gain" + order);
        near(range.highest.mhz_per_v, 91, 1e-6, "highest local gain anywhere" + order);
        near(range.highest.centre, 0.6, 1e-9, "centre of the highest local gain" + order);
        check(range.highest.code == (swapped ? 7 : 8), "code of the highest local gain" + order);
    }

    // The edges inside the window are table columns, not interpolated
    auto inner = coverage_at(segmented({7, 8}, {low, high}), 0.5, 0.7);
    near(inner.lowest_ghz, (7.5e9 + 140e6 + 6e6 + 6.5e6) * 1e-9, 1e-9, "lowest frequency at 0.5 V");
    near(inner.highest_ghz, (7.5e9 + 160e6 + 6.4e6 + 7.1e6 + 7.5e6 + 9.1e6 + 0.5e6) * 1e-9, 1e-9,
         "highest frequency at 0.7 V");
}

// Table of the same codes moved by a frequency each, in MHz
TuningTable moved(TuningTable table, const std::vector<double>& shifts_mhz) {
    for (std::size_t i = 0; i < table.codes.size(); ++i)
        for (double& f : table.frequency_hz[i]) f += shifts_mhz[i] * 1e6;
    return table;
}

// Curve given as offsets in MHz from 7.6 GHz
TuningCurve curve(const std::vector<double>& voltages, const std::vector<double>& offsets_mhz) {
    TuningCurve result{voltages, {}};
    for (double offset : offsets_mhz) result.frequency_hz.push_back(7.6e9 + offset * 1e6);
    return result;
}

std::string scratch_directory() {
    char name[] = "/tmp/test_vco_XXXXXX";
    if (!mkdtemp(name)) throw std::runtime_error("no scratch directory");
    return name;
}

void write_file(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
}

int run_drift(const std::vector<std::string>& arguments) {
    std::vector<std::string> words{"sqmeasure", "drift"};
    words.insert(words.end(), arguments.begin(), arguments.end());
    std::vector<char*> argv;
    for (auto& word : words) argv.push_back(word.data());
    return drift_command(static_cast<int>(argv.size()), argv.data());
}

void test_drift() {
    // Hot curve 10 MHz below the cold one at 50 MHz/V: vtune must rise 0.2 V,
    // inside the coarse segment 0.6 to 0.9 V
    auto cold = table_of({0, 31, 63}, {50, 50, 50}, hold_column);
    auto hot = moved(table_of({0, 31, 63}, {50, 50, 50}, coarse), {-10, -10, -10});
    auto shifted = vtune_drift(cold, {hot}, 0.6);
    check(shifted.size() == 3, "one drift a code");
    for (const auto& d : shifted) {
        check(d.crossing.found, "shifted curve crosses, code " + std::to_string(d.code));
        near(d.drift_v, 0.2, 1e-9, "drift of a shifted curve, code " + std::to_string(d.code));
        near(d.crossing.low, 0.6, 1e-12, "segment start, code " + std::to_string(d.code));
        near(d.crossing.high, 0.9, 1e-12, "segment end, code " + std::to_string(d.code));
    }
    near(worst_drift(shifted).drift_v, 0.2, 1e-9, "worst drift of a shifted curve");

    // A hot curve above the cold one needs less vtune
    auto warmer = moved(table_of({0, 31, 63}, {50, 50, 50}, coarse), {5, 5, 5});
    near(worst_drift(vtune_drift(cold, {warmer}, 0.6)).drift_v, -0.1, 1e-9, "drift of a curve that rises");

    // Fine points inside the coarse segment decide. Code 31's cold frequency
    // is crossed at 0.8 V between the coarse points, but at 0.7 V the curve is
    // 4 MHz short and at 0.8 V 2 MHz over, so it holds at 0.7 + 0.1 * 4 / 6 V.
    auto bent = table_of({31}, {0}, coarse);
    const double target = cold.at(1, 0.6);
    bent.frequency_hz[0] = {target - 40e6, target - 25e6, target - 10e6, target + 5e6, target + 20e6};
    TuningTable fine{{0.7, 0.8}, {31}, {{target - 4e6, target + 2e6}}};
    auto pair = table_of({0, 63}, {50, 50}, coarse);
    auto refined = vtune_drift(cold, {moved(pair, {-10, -10}), bent, fine}, 0.6);
    near(refined[1].drift_v, 0.1 + 0.4 / 6, 1e-9, "drift from the fine points");
    near(refined[1].crossing.low, 0.7, 1e-12, "fine segment start");
    near(refined[1].crossing.high, 0.8, 1e-12, "fine segment end");
    near(vtune_drift(cold, {moved(pair, {-10, -10}), bent}, 0.6)[1].drift_v, 0.2, 1e-9,
         "drift from the coarse points alone");
    throws([&] { vtune_drift(cold, {moved(pair, {-10, -10}), bent, fine, fine}, 0.6); }, "one point given twice");

    // Unequal drifts in both orders of the codes: +0.25 V on one, -0.35 V on
    // the other, then the magnitudes the other way round
    for (bool swapped : {false, true}) {
        for (double sign : {1.0, -1.0}) {
            std::vector<int> codes = swapped ? std::vector<int>{31, 0} : std::vector<int>{0, 31};
            std::vector<double> shifts = {-12.5 * sign, 17.5 * sign};  // code 0, then code 31
            if (swapped) std::swap(shifts[0], shifts[1]);
            auto two_cold = table_of(codes, {50, 50}, hold_column);
            auto two_hot = moved(table_of(codes, {50, 50}, coarse), shifts);
            std::string name = std::string(swapped ? "codes 31, 0" : "codes 0, 31") + (sign > 0 ? "" : ", signs turned");
            auto drifts = vtune_drift(two_cold, {two_hot}, 0.6);
            auto worst = worst_drift(drifts);
            near(worst.drift_v, -0.35 * sign, 1e-9, "worst drift keeps its sign, " + name);
            check(worst.code == 31, "code of the worst drift, " + name);
            auto text = drift_figures(drifts);
            check(text.find("vtune_drift_code0_v = " + std::string(sign > 0 ? "0.25" : "-0.25") + "\n") !=
                      std::string::npos,
                  "code 0 printed with its sign, " + name);
            check(text.find("vtune_drift_v = 0.35\nvtune_drift_code = 31\n") != std::string::npos,
                  "worst printed as a magnitude, " + name);
        }
    }

    // A hot curve that misses the cold frequency gives no figure: 31 MHz short
    // would hold at 1.22 V, beyond the last point, and 100 MHz short or 40 MHz
    // over are beyond either end
    for (double shift : {-31.0, -100.0, 40.0}) {
        auto missing = moved(table_of({0, 31, 63}, {50, 50, 50}, coarse), {-10, -10, shift});
        auto drifts = vtune_drift(cold, {missing}, 0.6);
        std::string name = " with code 63 moved by " + std::to_string(shift) + " MHz";
        check(drifts[0].crossing.found && drifts[1].crossing.found, "other codes still cross" + name);
        check(!drifts[2].crossing.found, "missed crossing found" + name);
        throws([&] { worst_drift(drifts); }, "no worst drift" + name);
        throws([&] { drift_figures(drifts); }, "no figures" + name);
    }

    // Broken inputs
    throws([&] { vtune_drift(cold, {table_of({0, 31}, {50, 50}, coarse)}, 0.6); }, "a cold code without hot points");
    throws([&] { vtune_drift(table_of({0, 31}, {50, 50}, hold_column), {hot}, 0.6); }, "a hot code not in the cold table");
    throws([&] { vtune_drift(cold, {hot}, 0.62); }, "hold voltage not a cold column");
    throws([&] { vtune_drift(cold, {}, 0.6); }, "no hot table");
    throws([&] { vtune_drift(table_of({0, 0}, {50, 50}, hold_column), {table_of({0}, {50}, coarse)}, 0.6); },
           "a code twice in the cold table");
    throws([&] { vtune_drift(cold, {table_of({0, 31, 63}, {50, 50, 50}, {0.8})}, 0.6); }, "one hot point");
}

void test_holding_vtune() {
    // Rising to 0.6 V, falling to 0.9 V, rising again: 45 MHz is crossed at
    // 0.45 V and 1.15 V on rising segments, and at 0.7125 V on the falling one
    auto wavy = curve(coarse, {0, 30, 60, 20, 50});
    const double target = 7.645e9;
    near(holding_vtune(wavy, target, 0.6).vtune, 0.45, 1e-9, "rising crossing nearest 0.6 V");
    near(holding_vtune(wavy, target, 1.0).vtune, 1.15, 1e-9, "rising crossing nearest 1.0 V");
    near(holding_vtune(wavy, target, 0.7).vtune, 0.45, 1e-9, "falling crossing passed over");
    near(holding_vtune(wavy, target, 0.7).high, 0.6, 1e-12, "segment of the crossing taken");

    auto falling = curve(coarse, {60, 50, 40, 30, 20});
    check(!holding_vtune(falling, target, 0.6).found, "a falling curve holds nothing");
    check(!holding_vtune(curve(coarse, {0, 10, 20, 30, 40}), target, 0.6).found, "a curve short of the target");
    near(holding_vtune(curve(coarse, {0, 10, 20, 30, 45}), target, 0.6).vtune, 1.2, 1e-9, "target on the last point");

    bool thrown = false;
    try {
        holding_vtune(curve({0.3}, {0}), target, 0.6);
    } catch (const MeasureError&) {
        thrown = true;
    }
    check(thrown, "one point is no curve");
    throws([&] { holding_vtune(TuningCurve{{0.3, 0.4}, {7.6e9}}, target, 0.6); }, "lengths differ");
    throws([&] { holding_vtune(curve({0.4, 0.3}, {0, 10}), target, 0.6); }, "voltages that fall");
}

void test_drift_files() {
    auto folder = scratch_directory();
    const std::string cold = folder + "/cold.txt", hot = folder + "/hot.txt", fine = folder + "/fine.txt";
    write_file(cold, "code 0.6000\n0 7.6100e9\n63 8.8600e9\n");
    write_file(hot, "code 0.0000 0.3000 0.6000 0.9000 1.2000\n"
                    "0 7.5700e9 7.5850e9 7.6000e9 7.6150e9 7.6300e9\n"
                    "63 8.8200e9 8.8350e9 8.8500e9 8.8650e9 8.8800e9\n");
    write_file(fine, "code 0.7000 0.8000\n0 7.6040e9 7.6120e9\n");
    check(run_drift({cold, hot, fine, "--hold", "0.60"}) == 0, "drift from files");
    throws([&] { run_drift({cold, hot, hot, "--hold", "0.60"}); }, "the same hot table twice");
    throws([&] { run_drift({cold, folder + "/none.txt", "--hold", "0.60"}); }, "missing hot table");
    throws([&] { run_drift({folder + "/none.txt", hot, "--hold", "0.60"}); }, "missing cold table");
    write_file(folder + "/garbled.txt", "code 0.0000 0.3000 0.6000 0.9000 1.2000\n0 7.57e9 7.585e9 7.6e9 x 7.63e9\n");
    throws([&] { run_drift({cold, folder + "/garbled.txt", "--hold", "0.60"}); }, "garbled hot table");
    write_file(folder + "/empty.txt", "");
    throws([&] { run_drift({folder + "/empty.txt", hot, "--hold", "0.60"}); }, "empty cold table");
    throws([&] { run_drift({cold, hot, "--hold"}); }, "hold without a voltage");
    throws([&] { run_drift({cold, hot, "--hold", "0.6x"}); }, "hold not a number");
    throws([&] { run_drift({cold, "--hold", "0.60"}); }, "no hot table named");

    write_file(folder + "/short.txt", "code 0.0000 0.3000 0.6000 0.9000 1.2000\n"
                                     "0 7.5700e9 7.5850e9 7.6000e9 7.6150e9 7.6300e9\n"
                                     "63 8.8000e9 8.8100e9 8.8200e9 8.8300e9 8.8400e9\n");
    throws([&] { run_drift({cold, folder + "/short.txt", "--hold", "0.60"}); }, "a hot curve short of its target");
    std::filesystem::remove_all(folder);
}

void test_tables_from_text() {
    std::istringstream good("code 0.3 0.6 0.9\n0 7.60e9 7.62e9 7.64e9\n1 7.61e9 7.63e9 7.65e9\n");
    auto table = read_tuning_table(good);
    near(holding_vtune(curve_of({table}, 0), 7.61e9, 0.6).vtune, 0.45, 1e-9, "interpolated vtune from a read table");
    std::istringstream one_column("code 0.6\n0 7.60e9\n1 7.61e9\n");
    throws([&] { read_tuning_table(one_column); }, "one voltage where two are needed");
    std::istringstream one_asked("code 0.6\n0 7.60e9\n1 7.61e9\n");
    near(read_tuning_table(one_asked, 1, 1).at(1, 0.6), 7.61e9, 1, "one voltage where one is asked for");
    std::istringstream no_voltage("code\n0\n");
    throws([&] { read_tuning_table(no_voltage, 1, 1); }, "a header without voltages");
    std::istringstream garbled("code 0.3 0.6 0.9\n0 7.60e9 x 7.64e9\n1 7.61e9 7.63e9 7.65e9\n");
    throws([&] { read_tuning_table(garbled); }, "garbled table");
    std::istringstream short_row("code 0.30 0.40 0.50 0.55 0.65 0.70 0.80 0.90\n"
                                 "0 7.60e9 7.61e9 7.62e9 7.63e9 7.64e9 7.65e9 7.66e9 7.67e9\n"
                                 "1 7.61e9 7.62e9 7.63e9 7.64e9 7.65e9 7.66e9 7.67e9\n");
    throws([&] { read_tuning_table(short_row); }, "row with a value missing");
    std::istringstream empty("");
    throws([&] { read_tuning_table(empty); }, "empty table");
}

}  // namespace

int main() {
    test_local_range();
    test_gain_points();
    test_drift();
    test_holding_vtune();
    test_drift_files();
    test_tables_from_text();
    std::printf("%d of %d vco checks passed\n", checks - failures, checks);
    return failures == 0 ? 0 : 1;
}
