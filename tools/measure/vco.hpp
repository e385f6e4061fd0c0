// Local gain extremes and temperature drift from the vco bench's tuning tables
#pragma once

#include <string>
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

// One code's tuning curve, its voltages rising
struct TuningCurve {
    std::vector<double> voltages;
    std::vector<double> frequency_hz;
};

// Points of one code gathered from several tables, sorted by voltage. A
// voltage given twice or fewer than two points is an error.
TuningCurve curve_of(const std::vector<TuningTable>& tables, int code);

// Control voltage at which a curve reaches a frequency, interpolated on the
// segment of simulated points that holds it and never beyond them. Only a
// rising segment counts, because the loop cannot hold a falling one, and of
// several crossings the one nearest hold is taken. low and high are the ends
// of its segment.
struct Crossing {
    bool found;
    double vtune;
    double low;
    double high;
};

Crossing holding_vtune(const TuningCurve& curve, double target_hz, double hold);

// For each code of the cold table, the frequency at the voltage hold is found
// again on the same code of the hot curve; the drift is the hot voltage less
// hold. The hot points of a code may come from several tables.
struct CodeDrift {
    int code;
    double target_hz;
    TuningCurve hot;
    Crossing crossing;
    double drift_v;  // valid only where the crossing was found
};

std::vector<CodeDrift> vtune_drift(const TuningTable& cold, const std::vector<TuningTable>& hot, double hold);

// The largest drift by magnitude, sign kept. A code whose hot curve misses
// its cold frequency leaves no figure: the error names every such code and
// the span that its hot curve covers.
struct DriftWorst {
    double drift_v;
    int code;
};

DriftWorst worst_drift(const std::vector<CodeDrift>& drifts);

// Figure lines of every code and of the worst, as the bench prints them
std::string drift_figures(const std::vector<CodeDrift>& drifts);

// sqmeasure drift COLD HOT... --hold VOLTS
int drift_command(int argc, char** argv);

// sqmeasure drift-bracket COLD HOT... --hold VOLTS: for each code the two
// voltages around its crossing, or none
int drift_bracket_command(int argc, char** argv);

}  // namespace sawquell
