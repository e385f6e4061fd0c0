// Known-answer tests of the local gain range and the temperature drift
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "measure.hpp"
#include "vco.hpp"

using namespace sawquell;

namespace {

int failures = 0;
int checks = 0;

void check(bool condition, const std::string& what) {
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok) std::printf("     %s: got %.9g, expected %.9g\n", what.c_str(), value, expected);
    check(ok, what);
}

void throws(const std::function<void()>& action, const std::string& what) {
    bool thrown = false;
    try {
        action();
    } catch (const MeasureError&) {
        thrown = true;
    }
    check(thrown, what);
}

// The vco bench's sweep: every gain point lies halfway between two columns
const std::vector<double> grid{0.30, 0.40, 0.50, 0.55, 0.65, 0.70, 0.80, 0.90};
const std::vector<double> centres{0.35, 0.45, 0.6, 0.75, 0.85};

// The drift decks' voltages, steps of 0.1 V through the 0.60 V hold point
const std::vector<double> drift_grid{0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90};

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

void test_drift() {
    // Hot curve 10 MHz below the cold one at 50 MHz/V: vtune must rise 0.2 V
    auto cold = table_of({0, 31, 63}, {50, 50, 50}, drift_grid);
    auto hot = cold;
    for (auto& row : hot.frequency_hz)
        for (double& f : row) f -= 10e6;
    auto drift = vtune_drift(cold, hot, 0.6);
    near(drift.worst_v, 0.2, 1e-9, "drift of a shifted curve");
    check(!drift.extrapolated, "shifted curve stays inside the table");

    // A hot curve above the cold one needs less vtune
    auto warmer = cold;
    for (auto& row : warmer.frequency_hz)
        for (double& f : row) f += 5e6;
    near(vtune_drift(cold, warmer, 0.6).worst_v, -0.1, 1e-9, "drift of a curve that rises");

    // Unequal drifts, the largest magnitude in the middle and then at either end
    for (int worst : {0, 1, 2}) {
        auto mixed = cold;
        for (std::size_t i = 0; i < 3; ++i)
            for (double& f : mixed.frequency_hz[i]) f -= (static_cast<int>(i) == worst ? 12.5e6 : 4e6);
        auto d = vtune_drift(cold, mixed, 0.6);
        near(d.worst_v, 0.25, 1e-9, "largest drift picked, case " + std::to_string(worst));
        check(d.worst_code == cold.codes[worst], "code of the largest drift, case " + std::to_string(worst));
    }

    // A negative drift larger than every positive one is the worst
    auto split = cold;
    for (double& f : split.frequency_hz[0]) f += 15e6;
    for (double& f : split.frequency_hz[2]) f -= 10e6;
    near(vtune_drift(cold, split, 0.6).worst_v, -0.3, 1e-9, "negative drift is the worst by magnitude");

    // Beyond the table the end segment is extended and flagged
    auto far = cold;
    for (auto& row : far.frequency_hz)
        for (double& f : row) f -= 20e6;
    auto outside = vtune_drift(cold, far, 0.6);
    near(outside.worst_v, 0.4, 1e-9, "drift extrapolated past 0.9 V");
    check(outside.extrapolated, "extrapolation flagged");

    // Broken inputs
    auto fewer = table_of({0, 31}, {50, 50}, drift_grid);
    throws([&] { vtune_drift(cold, fewer, 0.6); }, "codes differ between cold and hot");
    throws([&] { vtune_drift(cold, hot, 0.62); }, "hold voltage not a column");
    auto kinked = hot;
    kinked.frequency_hz[1][4] = kinked.frequency_hz[1][3];
    throws([&] { vtune_drift(cold, kinked, 0.6); }, "hot curve that does not rise");
    bool outside_flag = false;
    throws([&] { vtune_for_frequency({0.3}, {7.6e9}, 7.6e9, outside_flag); }, "one point is no curve");
    throws([&] { vtune_for_frequency({0.3, 0.4}, {7.6e9}, 7.6e9, outside_flag); }, "lengths differ");
}

void test_tables_from_text() {
    std::istringstream good("code 0.3 0.6 0.9\n0 7.60e9 7.62e9 7.64e9\n1 7.61e9 7.63e9 7.65e9\n");
    auto table = read_tuning_table(good);
    bool outside = false;
    near(vtune_for_frequency(table.voltages, table.frequency_hz[0], 7.61e9, outside), 0.45, 1e-9,
         "interpolated vtune from a read table");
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
    test_tables_from_text();
    std::printf("%d of %d vco checks passed\n", checks - failures, checks);
    return failures == 0 ? 0 : 1;
}
