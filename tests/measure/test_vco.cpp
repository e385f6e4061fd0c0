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

const std::vector<double> grid{0.30, 0.35, 0.40, 0.50, 0.55, 0.60, 0.65, 0.70, 0.80, 0.85, 0.90};
const std::vector<double> centres{0.35, 0.45, 0.6, 0.75, 0.85};

// Table of curves f = f0 + gain v, with an extra bump of bump_hz on one column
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

    // A step of 2 MHz between 0.80 and 0.85 V on code 5 raises its slope at
    // 0.85 V by 20 MHz/V; 1 MHz taken off 0.40 V lowers code 4 at 0.35 V by
    // 10 MHz/V and raises it at 0.45 V by as much
    auto table = table_of({4, 5}, {70, 70});
    for (std::size_t j = column(table, 0.85); j < table.voltages.size(); ++j) table.frequency_hz[1][j] += 2e6;
    table.frequency_hz[0][column(table, 0.40)] -= 1e6;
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

    std::vector<double> no_045{0.30, 0.35, 0.40, 0.55, 0.60, 0.65, 0.70, 0.80, 0.85, 0.90};
    throws([&] { local_gain_range(table_of({0, 1}, {70, 70}, no_045), centres, 0.05); }, "table without 0.50 V");
    throws([&] { local_gain_range(table_of({0, 1}, {70, 70}), {}, 0.05); }, "no centres");
    throws([&] { local_gain_range(table_of({0, 1}, {70, 70}), centres, 0); }, "zero half step");
}

void test_drift() {
    // Hot curve 10 MHz below the cold one at 50 MHz/V: vtune must rise 0.2 V
    auto cold = table_of({0, 31, 63}, {50, 50, 50});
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
    auto fewer = table_of({0, 31}, {50, 50});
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
    std::istringstream empty("");
    throws([&] { read_tuning_table(empty); }, "empty table");
}

}  // namespace

int main() {
    test_local_range();
    test_drift();
    test_tables_from_text();
    std::printf("%d of %d vco checks passed\n", checks - failures, checks);
    return failures == 0 ? 0 : 1;
}
