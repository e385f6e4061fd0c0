#include "vco.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iomanip>
#include <sstream>
#include <string>
#include <utility>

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

TuningCurve curve_of(const std::vector<TuningTable>& tables, int code) {
    std::vector<std::pair<double, double>> points;
    for (const auto& table : tables)
        for (std::size_t i = 0; i < table.codes.size(); ++i)
            if (table.codes[i] == code)
                for (std::size_t j = 0; j < table.voltages.size(); ++j)
                    points.emplace_back(table.voltages[j], table.frequency_hz.at(i).at(j));
    std::sort(points.begin(), points.end());

    TuningCurve curve;
    for (const auto& [voltage, frequency] : points) {
        if (!curve.voltages.empty() && voltage - curve.voltages.back() < 1e-6) {
            std::ostringstream message;
            message << "code " << code << " has two points at " << voltage << " V";
            throw MeasureError(message.str());
        }
        curve.voltages.push_back(voltage);
        curve.frequency_hz.push_back(frequency);
    }
    if (curve.voltages.size() < 2)
        throw MeasureError("code " + std::to_string(code) + " has fewer than two points on its curve");
    return curve;
}

Crossing holding_vtune(const TuningCurve& curve, double target_hz, double hold) {
    const auto& v = curve.voltages;
    const auto& f = curve.frequency_hz;
    if (v.size() < 2 || f.size() != v.size()) throw MeasureError("a tuning curve needs two or more points");

    Crossing best{false, 0, 0, 0};
    for (std::size_t j = 1; j < v.size(); ++j) {
        if (v[j] <= v[j - 1]) throw MeasureError("tuning voltages must rise");
        if (f[j] <= f[j - 1] || target_hz < f[j - 1] || target_hz > f[j]) continue;
        double vtune = v[j - 1] + (target_hz - f[j - 1]) * (v[j] - v[j - 1]) / (f[j] - f[j - 1]);
        if (!best.found || std::fabs(vtune - hold) < std::fabs(best.vtune - hold)) best = {true, vtune, v[j - 1], v[j]};
    }
    return best;
}

std::vector<CodeDrift> vtune_drift(const TuningTable& cold, const std::vector<TuningTable>& hot, double hold) {
    if (cold.codes.empty()) throw MeasureError("no codes for the drift");
    if (hot.empty()) throw MeasureError("no hot table for the drift");
    for (std::size_t i = 0; i < cold.codes.size(); ++i)
        for (std::size_t k = 0; k < i; ++k)
            if (cold.codes[k] == cold.codes[i])
                throw MeasureError("code " + std::to_string(cold.codes[i]) + " twice in the cold table");
    for (const auto& table : hot)
        for (int code : table.codes)
            if (std::find(cold.codes.begin(), cold.codes.end(), code) == cold.codes.end())
                throw MeasureError("hot code " + std::to_string(code) + " is not in the cold table");

    std::vector<CodeDrift> drifts;
    for (std::size_t i = 0; i < cold.codes.size(); ++i) {
        CodeDrift drift{};
        drift.code = cold.codes[i];
        drift.target_hz = cold.at(i, hold);
        drift.hot = curve_of(hot, drift.code);
        drift.crossing = holding_vtune(drift.hot, drift.target_hz, hold);
        drift.drift_v = drift.crossing.vtune - hold;
        drifts.push_back(drift);
    }
    return drifts;
}

DriftWorst worst_drift(const std::vector<CodeDrift>& drifts) {
    if (drifts.empty()) throw MeasureError("no codes for the drift");

    std::ostringstream misses;
    misses.setf(std::ios::fixed);
    for (const auto& drift : drifts) {
        if (drift.crossing.found) continue;
        const auto& hot = drift.hot;
        auto [lowest, highest] = std::minmax_element(hot.frequency_hz.begin(), hot.frequency_hz.end());
        misses << (misses.str().empty() ? "" : "; ") << "code " << drift.code << " does not reach its cold " << std::setprecision(4)
               << drift.target_hz * 1e-9 << " GHz on a rising part of its hot curve, which spans "
               << *lowest * 1e-9 << " to " << *highest * 1e-9 << " GHz from " << std::setprecision(2)
               << hot.voltages.front() << " to " << hot.voltages.back() << " V";
    }
    if (!misses.str().empty()) throw MeasureError("no drift figure: " + misses.str());

    DriftWorst worst{drifts.front().drift_v, drifts.front().code};
    for (const auto& drift : drifts)
        if (std::fabs(drift.drift_v) > std::fabs(worst.drift_v)) worst = {drift.drift_v, drift.code};
    return worst;
}

std::string drift_figures(const std::vector<CodeDrift>& drifts) {
    DriftWorst worst = worst_drift(drifts);
    std::string text;
    char line[96];
    for (const auto& drift : drifts) {
        std::snprintf(line, sizeof line, "vtune_drift_code%d_v = %.6g\n", drift.code, drift.drift_v);
        text += line;
    }
    std::snprintf(line, sizeof line, "vtune_drift_v = %.6g\nvtune_drift_code = %d\n", std::fabs(worst.drift_v),
                  worst.code);
    return text + line;
}

namespace {

// COLD HOT... --hold VOLTS
std::vector<CodeDrift> drift_from_arguments(int argc, char** argv) {
    int hold_at = 0;
    for (int k = 2; k < argc; ++k)
        if (std::string(argv[k]) == "--hold") hold_at = k;
    if (hold_at < 4 || argc != hold_at + 2) throw MeasureError("drift needs COLD HOT... --hold VOLTS");
    std::size_t used = 0;
    std::string text = argv[hold_at + 1];
    double hold = 0;
    try {
        hold = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size()) throw MeasureError("not a number: '" + text + "'");

    // Either side may hold a single voltage; a hot code needs two points in all
    TuningTable cold = read_tuning_table_file(argv[2], 1, 1);
    std::vector<TuningTable> hot;
    for (int k = 3; k < hold_at; ++k) hot.push_back(read_tuning_table_file(argv[k], 1, 1));
    return vtune_drift(cold, hot, hold);
}

}  // namespace

int drift_command(int argc, char** argv) {
    auto drifts = drift_from_arguments(argc, argv);
    for (const auto& drift : drifts) {
        const auto& hot = drift.hot;
        for (std::size_t j = 1; j < hot.voltages.size(); ++j)
            if (hot.frequency_hz[j] <= hot.frequency_hz[j - 1])
                std::fprintf(stderr, "sqmeasure: code %d's hot curve does not rise from %.2f to %.2f V\n", drift.code,
                             hot.voltages[j - 1], hot.voltages[j]);
    }
    std::fputs(drift_figures(drifts).c_str(), stdout);
    return 0;
}

int drift_bracket_command(int argc, char** argv) {
    for (const auto& drift : drift_from_arguments(argc, argv)) {
        if (drift.crossing.found)
            std::printf("%d %.4f %.4f\n", drift.code, drift.crossing.low, drift.crossing.high);
        else
            std::printf("%d none\n", drift.code);
    }
    return 0;
}

}  // namespace sawquell
