// Loop filter values from small-signal runs, and the model's parameter file
#pragma once

#include <complex>
#include <istream>
#include <ostream>
#include <string>
#include <vector>

#include "measure.hpp"

namespace sawquell {

struct FilterValues {
    double r1_ohm;
    double c1_f;
    double c2_f;
    double r3_ohm;
    double c3_f;      // largest over the measured codes
    double c3_min_f;
    std::size_t c3_largest;  // index of the code that gave c3_f
};

// Admittance at vtune with the pump node held, one for each code, at out_hz;
// admittance at the pump node with vtune held, and the C1 node over the pump
// node, at in_hz. C3 includes all that loads vtune, C2 all that loads the
// pump node, and C1 all that loads the C1 node.
FilterValues filter_values(double out_hz, const std::vector<std::complex<double>>& out_admittance, double in_hz,
                           std::complex<double> in_admittance, std::complex<double> c1_ratio);

// A block's load on a filter node: a capacitance to ground and a series
// resistor into a second capacitance (the block's sense low-pass)
struct LoadValues {
    double shunt_c_f;
    double sense_r_ohm;
    double sense_c_f;
};

struct AdmittancePoint {
    double hz;
    std::complex<double> admittance;
};

// From the node's admittance at three frequencies, lowest first. Only the
// imaginary parts are fitted, because the node's conductance to ground (the
// pump's output resistance) is taken from the pump's own curves.
LoadValues load_values(const std::vector<AdmittancePoint>& points);

// One item of the parameter file, with comment lines to put above it and a
// note to put after it
struct ParamItem {
    std::string key;
    double value;
    std::vector<std::string> comments;
    std::string note;
};

// "key value [# note]" lines; a "# text" line goes above the next item
std::vector<ParamItem> read_param_items(std::istream& in);
std::vector<ParamItem> read_param_items_file(const std::string& path);

struct CurvePoint {
    double voltage;
    double current;
};

struct PumpCurves {
    std::vector<CurvePoint> up;
    std::vector<CurvePoint> down;
};

// "voltage up down" lines, currents in amperes, both positive
PumpCurves read_pump_curves(std::istream& in);
PumpCurves read_pump_curves_file(const std::string& path);

// Delivered charge gain over icp_a at one vtune
struct GainPoint {
    double vtune;
    double gain;
};

// "vtune gain" lines: the lower monitor threshold, 0.6 V and the upper threshold
std::vector<GainPoint> read_charge_gain(std::istream& in);
std::vector<GainPoint> read_charge_gain_file(const std::string& path);

struct ModelParams {
    std::string corner;
    std::string source;
    std::vector<ParamItem> items;
    std::vector<GainPoint> charge_gain;
    PumpCurves pump;
    TuningTable tuning;
    bool one_band = false;  // the tuning of one band, which serves the phase step alone
};

// Writes the file in the order of the interface. Every key must be known and
// given once, every required key present, and the charge gain given at the
// two monitor thresholds and 0.6 V. A one-band table needs one code and two voltages or more, and is written as
// tuning_band. Such a file serves the phase step alone and may leave out
// vco_start_s, which a comment then notes.
void write_model_params(std::ostream& out, const ModelParams& params);

// sqmeasure filter and sqmeasure params; argv[1] is the subcommand
int filter_command(int argc, char** argv);
int params_command(int argc, char** argv);
int load_command(int argc, char** argv);

}  // namespace sawquell
