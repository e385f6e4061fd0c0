// Corner parameters of the loop model, as written by the model bench
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace sawquell {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Piecewise-linear table, x ascending
struct Curve {
    std::vector<double> x;
    std::vector<double> y;

    // Index of the segment that holds x, clamped to the end segments
    std::size_t segment(double at) const;
    double value(double at) const;
    double slope(double at) const;
    // Straight between the points and held at the end values outside them
    double held_value(double at) const;
};

// A file for the phase step alone may hold one band (only_band), whose row is
// then the only one that is not empty.
struct TuningTable {
    std::vector<double> voltages;
    std::vector<std::vector<double>> frequency_hz;  // [code][voltage]
    int only_band = -1;

    int codes() const { return static_cast<int>(frequency_hz.size()); }
    bool holds(int code) const;
    Curve band(int code) const;
    double frequency(int code, double vtune) const;
};

struct ModelParams {
    std::string corner;
    std::string source;
    double fref_hz = 0;
    double vdd_v = 0;
    double temp_c = 0;
    double icp_a = 0;
    double offset_a = 0;
    Curve charge_gain;  // delivered charge gain over icp_a against vtune
    double r1_ohm = 0;
    double c1_f = 0;
    double c2_f = 0;
    double r3_ohm = 0;
    double c3_f = 0;
    double reset_delay_s = 0;
    double divider_delay_s = 0;
    double vco_start_s = 0;
    bool has_vco_start = false;  // the phase step's file may leave the start-up out
    double vpre_v = 0;
    double precharge_ohm = 0;
    double monitor_low_v = 0;
    double monitor_high_v = 0;
    double monitor_low_release_v = 0;
    double monitor_high_release_v = 0;
    double pump_load_c_f = 0;        // the pump's own capacitance at its output
    double pump_sense_r_ohm = 0;     // the replica amplifier's input low-pass on the pump node
    double pump_sense_c_f = 0;
    double monitor_load_c_f = 0;     // the monitor's own capacitance at vtune
    double monitor_sense_r_ohm = 0;  // the monitor's input low-pass on vtune
    double monitor_sense_c_f = 0;
    double lock_window_s = 0;  // detector pulse width that sets a lock window flag
    Curve pump_up;    // current in A against the pump node voltage
    Curve pump_down;
    TuningTable tuning;

    double charge_gain_at(double vtune) const { return charge_gain.held_value(vtune); }
    // The offset sink is a share of the down source and follows the down curve
    double offset_scale() const { return offset_a / pump_down.value(vpre_v); }
    // The idle pump's output conductance with the pump node at v
    double offset_siemens_at(double v) const { return offset_scale() * pump_down.slope(v); }
};

// Points of the charge gain's curve: the two monitor thresholds and 0.6 V
constexpr int charge_gain_points = 3;

// The voltages that every tuning table must hold
const std::vector<double>& required_tuning_voltages();

ModelParams read_params(std::istream& in);
// Refuses a file with one band's tuning, for every use but the phase step
void require_all_bands(const ModelParams& params, const std::string& use);
// Refuses a file without the VCO's start-up time, for every use that starts the VCO with en
void require_start_time(const ModelParams& params, const std::string& use);
ModelParams read_params_file(const std::string& path);

}  // namespace sawquell
