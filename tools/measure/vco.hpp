// Local gain extremes and temperature drift from the vco bench's tuning tables
#pragma once

#include <vector>

#include "measure.hpp"

namespace sawquell {

// Smallest and largest local slope over every code and centre, each with the
// code and the centre where it falls. The slope at a centre is taken between
// centre - half_step and centre + half_step, which must both be columns.
struct LocalGainPoint {
    double mhz_per_v;
    int code;
    double centre;
};

struct LocalGainRange {
    LocalGainPoint lowest;
    LocalGainPoint highest;
};

LocalGainRange local_gain_range(const TuningTable& table, const std::vector<double>& centres, double half_step);

// Control voltage at which one code's tuning curve reaches a frequency,
// interpolated between neighbouring columns. Outside the columns it
// extrapolates from the end segment and sets extrapolated. The curve must
// rise with the voltage.
double vtune_for_frequency(const std::vector<double>& voltages, const std::vector<double>& frequency_hz,
                           double target_hz, bool& extrapolated);

// For each code of the cold table, the frequency at the voltage hold is
// found again on the same code of the hot table; the drift is the hot
// voltage less hold. Codes must match. The worst is the largest magnitude.
struct Drift {
    std::vector<int> codes;
    std::vector<double> drift_v;
    double worst_v;
    int worst_code;
    bool extrapolated;
};

Drift vtune_drift(const TuningTable& cold, const TuningTable& hot, double hold);

// sqmeasure drift COLD HOT --hold VOLTS
int drift_command(int argc, char** argv);

}  // namespace sawquell
