// Detector and pump figures under a modulator phase pattern, and the filter's ten-cycle response
#pragma once

#include <cstdint>
#include <istream>
#include <vector>

#include "measure.hpp"

namespace sawquell {

// Divider edge phase of a MASH 1-1-1 against an ideal divider, in core clock
// periods, for cycles reference cycles after warm cycles. The accumulators
// start from states drawn from seed, and the carries combine as in the RTL.
std::vector<double> mash_phase(double fraction, int cycles, std::uint32_t seed, int warm = 64);

// One reference cycle of the detector and pump
struct PumpCycle {
    double reference;         // reference edge, s
    double edge_difference;   // divider edge less reference edge, s
    double width_difference;  // up pulse width less down pulse width, s
    double charge;            // net charge into the filter over the cycle, C
    double node_max;          // highest and lowest pump node voltage in the cycle
    double node_min;
    double current_at_max;    // current guard before the node's highest point, A
    double current_at_min;    // current guard before the node's lowest point
};

// Cycles centred on each reference edge, from half a period before it to half a
// period after. The up pulse must start and the divider edge and down pulse
// must lie inside the cycle; a cycle without them is an error. The node peaks
// as the down current starts and is lowest as the last sink stops, so the
// current just before each is that of the up source or of the sink alone.
std::vector<PumpCycle> pump_cycles(const std::vector<double>& time, const std::vector<double>& reference_edges,
                                   const std::vector<double>& divider_edges, const std::vector<double>& up_rising,
                                   const std::vector<double>& up_falling, const std::vector<double>& down_rising,
                                   const std::vector<double>& down_falling, const std::vector<double>& current,
                                   const std::vector<double>& node, double period, double guard = 60e-12);

// Net charge of each reference cycle, from half a period before its edge to
// half a period after; cycles that the waveform does not span are left out
std::vector<double> cycle_charges(const std::vector<double>& time, const std::vector<double>& current,
                                  const std::vector<double>& reference_edges, double period);

// Least-squares line y = intercept + gain x
struct Line {
    double intercept;
    double gain;
};

Line fit_line(const std::vector<double>& x, const std::vector<double>& y);

// Figures over a run of cycles. The cycle gain is the slope of the cycle
// charge against the width difference, in amperes. The currents at the peak
// and the trough are those of the cycles with the highest and lowest node.
// A steady run has no spread of widths to fit, so fit = false leaves the
// gains and the residual out (NaN).
struct PumpFigures {
    double gain;
    double gain_edge;          // slope against the input edge difference
    double residual;           // rms charge left by the line, C
    double charge_mean;
    double width_mean, width_min, width_max;
    double node_max, node_min;
    double current_at_peak;
    double current_at_trough;
};

PumpFigures pump_figures(const std::vector<PumpCycle>& cycles, bool fit = true);

// Largest less smallest divider edge difference over the cycles, in s
double edge_spread(const std::vector<PumpCycle>& cycles);

// Amplitude of the component at frequency of a sampled signal over
// [t_begin, t_end], after the least-squares line through the samples in that
// window is removed. The window should hold a whole number of periods.
double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value, double frequency,
                      double t_begin, double t_end);

// Sideband of a tone of amplitude volts on the tuning input of an oscillator
// with gain hz_per_volt, at offset frequency, in dBc (narrowband FM)
double fm_sideband_dbc(double amplitude, double hz_per_volt, double frequency);

// Charge on the integrating capacitor after a train of current pulses into a
// filter of R1 in series with C1, both parallel to C2, with the pump node
// starting where C1 is. Each pulse is charge q at time t; the result is the
// integrating node's move at t_end.
double integrating_response(const std::vector<double>& pulse_times, const std::vector<double>& pulse_charges,
                            double t_end, double r1, double c1, double c2);

// Response of the loop to its phase errors over a short run. Each reference
// edge is paired with the nearest divider edge, and an ideal pump delivers
// Icp (divider - reference - offset) a cycle beyond its lock charge, at the
// end of the pulse. The prediction is that charge carried through the filter
// to the integrating node by the time of the last reference edge, so the
// charge still on C2 is left out. The node must move with the same sign.
struct Filter {
    double r1;
    double c1;
    double c2;
};

struct Correction {
    int cycles;
    double phase_error_sum_ps;  // sum of (divider - reference - offset) over the pulses counted
    double lumped_mv;           // Icp times that sum over C1 + C2, all charge settled
    double predicted_mv;        // the filter's response at the last reference edge
    double measured_mv;         // node change from the first to the last reference edge counted
    int right_sign;
};

// Only reference edges at or after from_s count: a deck that holds the filter
// nodes until from_s gives edges before it whose charge the hold takes away.
Correction judge_correction(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges,
                            const std::vector<double>& time, const std::vector<double>& node, double offset_s,
                            double icp, const Filter& filter, double from_s = 0);

// Figures of two pattern runs that straddle the balanced lag. The gain is the
// change of the mean cycle charge over the change of the mean width
// difference, so the pattern's own charge cancels and the node's shift across
// R1 under a lasting error is included. Extremes and the spur are the worse
// of the two runs.
struct RunFigures {
    double charge_mean;      // C
    double width_mean;       // s
    double gain_cycle;       // A
    double node_max, node_min;
    double up_at_peak, sink_at_trough;  // A
    double ripple;           // V
    double spur_dbc;
};

RunFigures read_run_figures(std::istream& in);

struct PairFigures {
    double gain;
    double gain_cycle;
    double node_max, node_min;
    double up_at_peak, sink_at_trough;
    double ripple;
    double spur_dbc;
};

PairFigures pair_figures(const RunFigures& low, const RunFigures& high);

// Subcommands of sqmeasure: pattern, pump and correction
int pattern_command(int argc, char** argv);
int pump_command(int argc, char** argv);
int balance_command(int argc, char** argv);
int gain_command(int argc, char** argv);
int correction_command(int argc, char** argv);

}  // namespace sawquell
