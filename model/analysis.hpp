// Linear loop: open-loop gain, unity-gain frequency, margin and modulator noise
#pragma once

#include <complex>
#include <vector>

#include "filter.hpp"
#include "params.hpp"

namespace sawquell {

// vtune over pump current at frequency f, ohms, with the filter's loads and a
// conductance from the pump node to ground
std::complex<double> transimpedance(const FilterValues& filter, double f_hz, double pump_siemens = 0);

// A transimpedance measured on transistors
struct MeasuredImpedance {
    double hz;
    std::complex<double> ohm;
};

// Largest difference of the model's transimpedance from the measured one over
// their magnitude, in percent
double transimpedance_error_pct(const FilterValues& filter, double pump_siemens,
                                const std::vector<MeasuredImpedance>& measured);

struct LoopSettings {
    double icp_a;        // pump gain, charge per second of phase error per second
    double kvco_hz_per_v;  // VCO gain
    double n_vco;        // VCO frequency over the reference
    double delay_s;      // loop delay
    double pump_siemens = 0;  // the idle pump's output conductance
};

// Icp Z(s) K_VCO / (N_VCO s) e^(-s T), Z with the idle pump's conductance
std::complex<double> open_loop_gain(const FilterValues& filter, const LoopSettings& loop, double f_hz);

struct Crossover {
    double bandwidth_hz;  // where the open-loop gain is one
    double margin_deg;    // 180 degrees plus its phase there
};

Crossover crossover(const FilterValues& filter, const LoopSettings& loop);

// Sampling (half a reference period), the divider's delay and the detector's reset
double loop_delay(const ModelParams& params);

// The pump gain of the linear loop at vtune, icp times the delivered charge gain there
double effective_pump_gain(const ModelParams& params, double vtune);

// The VCO range that the loop must reach, where it can lock
constexpr double lockable_low_hz = 7.60e9;
constexpr double lockable_high_hz = 7.98e9;

// One band on one segment of the tuning table, between two adjacent voltages
struct Segment {
    int band = -1;
    double from_v = 0;
    double to_v = 0;
    double kvco_hz_per_v = 0;  // the segment's slope
    double n_vco = 0;          // its mean frequency over the reference
    double charge_gain = 0;    // at its centre
    bool lockable = false;     // reaches lockable_low_hz to lockable_high_hz inside the monitor's window
    Crossover loop{};
    double mash_jitter_s = 0;
};

struct WorstSegments {
    Segment bandwidth_min, bandwidth_max, margin_min, jitter_max;
};

struct LoopSweep {
    std::vector<Segment> segments;
    WorstSegments all;
    bool any_lockable = false;
    WorstSegments lockable;  // over the lockable segments, if there is any
};

// Every band on every segment that lies in or overlaps the monitor's window
LoopSweep sweep_loop(const ModelParams& params);

// Jitter at the core clock from the modulator's quantisation through the
// linear loop, from f_low to f_high: MASH 1-1-1 noise (1 - z^-1)^3 of a
// uniform quantiser, summed into divider phase and shaped by L / (1 + L).
double mash_jitter_s(const FilterValues& filter, const LoopSettings& loop, double fref_hz, double f_low_hz,
                     double f_high_hz);

}  // namespace sawquell
