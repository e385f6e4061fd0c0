#include "vco.hpp"

#include <cmath>
#include <cstdio>
#include <string>

namespace sawquell {

LocalGainRange local_gain_range(const TuningTable& table, const std::vector<double>& centres, double half_step) {
    if (centres.empty()) throw MeasureError("no centres for the local gain");
    if (table.codes.empty()) throw MeasureError("no codes for the local gain");
    if (half_step <= 0) throw MeasureError("local gain needs a positive half step");

    LocalGainRange range{};
    bool first = true;
    for (std::size_t i = 0; i < table.codes.size(); ++i) {
        for (double centre : centres) {
            double low = centre - half_step, high = centre + half_step;
            double gain = slope(low, table.at(i, low), high, table.at(i, high)) * 1e-6;
            LocalGainPoint point{gain, table.codes[i], centre};
            if (first || gain < range.lowest.mhz_per_v) range.lowest = point;
            if (first || gain > range.highest.mhz_per_v) range.highest = point;
            first = false;
        }
    }
    return range;
}

double vtune_for_frequency(const std::vector<double>& voltages, const std::vector<double>& frequency_hz,
                           double target_hz, bool& extrapolated) {
    const std::size_t count = voltages.size();
    if (count < 2 || frequency_hz.size() != count) throw MeasureError("a tuning curve needs two or more points");
    for (std::size_t j = 1; j < count; ++j) {
        if (voltages[j] <= voltages[j - 1]) throw MeasureError("tuning voltages must rise");
        if (frequency_hz[j] <= frequency_hz[j - 1]) throw MeasureError("tuning curve does not rise with vtune");
    }

    // Segment that holds the target, or the end segment beyond the curve
    std::size_t j = 1;
    while (j + 1 < count && frequency_hz[j] < target_hz) ++j;
    extrapolated = target_hz < frequency_hz.front() || target_hz > frequency_hz.back();
    return voltages[j - 1] + (target_hz - frequency_hz[j - 1]) * (voltages[j] - voltages[j - 1]) /
                                 (frequency_hz[j] - frequency_hz[j - 1]);
}

Drift vtune_drift(const TuningTable& cold, const TuningTable& hot, double hold) {
    if (cold.codes != hot.codes) throw MeasureError("cold and hot tables hold different codes");
    if (cold.codes.empty()) throw MeasureError("no codes for the drift");

    Drift drift{};
    for (std::size_t i = 0; i < cold.codes.size(); ++i) {
        bool outside = false;
        double target = cold.at(i, hold);
        double moved = vtune_for_frequency(hot.voltages, hot.frequency_hz[i], target, outside) - hold;
        drift.codes.push_back(cold.codes[i]);
        drift.drift_v.push_back(moved);
        drift.extrapolated = drift.extrapolated || outside;
        if (i == 0 || std::fabs(moved) > std::fabs(drift.worst_v)) {
            drift.worst_v = moved;
            drift.worst_code = cold.codes[i];
        }
    }
    return drift;
}

int drift_command(int argc, char** argv) {
    if (argc != 6 || std::string(argv[4]) != "--hold") throw MeasureError("drift needs COLD HOT --hold VOLTS");
    std::size_t used = 0;
    std::string text = argv[5];
    double hold = std::stod(text, &used);
    if (used != text.size()) throw MeasureError("not a number: '" + text + "'");

    Drift drift = vtune_drift(read_tuning_table_file(argv[2]), read_tuning_table_file(argv[3]), hold);
    for (std::size_t i = 0; i < drift.codes.size(); ++i)
        std::printf("vtune_drift_code%d_v = %.6g\n", drift.codes[i], drift.drift_v[i]);
    std::printf("vtune_drift_v = %.6g\n", std::fabs(drift.worst_v));
    std::printf("vtune_drift_code = %d\n", drift.worst_code);
    if (drift.extrapolated)
        std::fprintf(stderr, "sqmeasure: a hot curve does not reach its cold frequency, so its drift is extrapolated\n");
    return 0;
}

}  // namespace sawquell
