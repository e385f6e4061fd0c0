// Tuning tables against a settled reference run, and the reference's own windows
#pragma once

#include <string>
#include <vector>

#include "measure.hpp"

namespace sawquell {

struct PointError {
    int code;
    double vtune;
    double table_hz;
    double settled_hz;
    double ppm;
};

// Slope between two neighbouring columns; a gain point when it is one of the
// centres +- half_step that the vco rows judge
struct SegmentError {
    int code;
    double low;
    double high;
    double table_mhz_per_v;
    double settled_mhz_per_v;
    double pct;
    bool gain_point;
};

struct SettlingComparison {
    std::vector<PointError> points;
    std::vector<SegmentError> segments;
    PointError worst_point;
    SegmentError worst_segment;
};

// Every code and column of the table against the same code and column of the
// reference; codes may come in any order but must be the same set, and the
// columns must be equal. The worst of each kind is the largest magnitude.
SettlingComparison compare_settling(const TuningTable& table, const TuningTable& settled,
                                    const std::vector<double>& centres, double half_step);

// Mean frequency from the rising crossings inside [end - width, end] of one wave
double window_frequency(const Waveform& wave, const std::string& column, double end, double width);

// sqmeasure windows "CODES" "VOLTAGES" "ENDS" WIDTH COLUMN WAVE... [--repeat END --drift FILE]
int windows_command(int argc, char** argv);

// sqmeasure settling TABLE SETTLED --ppm LIMIT --gain-pct LIMIT [--drift FILE] [--out FILE]
int settling_command(int argc, char** argv);

}  // namespace sawquell
