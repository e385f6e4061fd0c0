// Waveform and table measurements shared by the benches
#pragma once

#include <cstddef>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace sawquell {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Columns written by ngspice's wrdata with wr_singlescale and wr_vecnames
struct Waveform {
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

Waveform read_waveform(std::istream& in);
Waveform read_waveform_file(const std::string& path);

enum class Edge { rising, falling };

// Interpolated times at which v passes level in the given direction. A pass
// counts only once v has gone beyond level by the hysteresis on both sides, so
// ringing around the threshold gives one edge.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double hysteresis = 0.0,
                              double t_begin = -1e300, double t_end = 1e300);

// As crossings, each time refined on the cubic through the two samples either
// side (the four nearest at the ends of the wave). On a waveform of 50 samples a cycle the linear estimate wanders by
// tens of ppm of a period from edge to edge, which a few cycles cannot average.
std::vector<double> smooth_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                     double level, Edge edge, double hysteresis = 0.0,
                                     double t_begin = -1e300, double t_end = 1e300);

// Mean frequency of a run of edges: cycles over the time they span
double mean_frequency(const std::vector<double>& edges);

double slope(double x0, double y0, double x1, double y1);

// Overlap of two ranges as a percentage of the narrower one; negative for a gap
double overlap_pct(double low_a, double high_a, double low_b, double high_b);

struct Extreme {
    double value;
    std::size_t index;
};

Extreme largest(const std::vector<double>& values);
Extreme smallest(const std::vector<double>& values);

// Frequency of each code at each control voltage
struct TuningTable {
    std::vector<double> voltages;
    std::vector<int> codes;
    std::vector<std::vector<double>> frequency_hz;  // [code][voltage]

    double at(std::size_t code_index, double voltage) const;
};

// A table needs two codes and two voltages or more unless fewest_codes and
// fewest_voltages say otherwise
TuningTable read_tuning_table(std::istream& in, std::size_t fewest_codes = 2, std::size_t fewest_voltages = 2);
TuningTable read_tuning_table_file(const std::string& path, std::size_t fewest_codes = 2,
                                   std::size_t fewest_voltages = 2);

struct LocalGain {
    double centre;
    double min_mhz_per_v;
    double max_mhz_per_v;
};

struct VcoFigures {
    double f_lowest_ghz;
    double f_highest_ghz;
    double overlap_min_pct;
    int overlap_min_code;
    double kvco_min_mhz_per_v;
    double kvco_max_mhz_per_v;
    int kvco_min_code;
    int kvco_max_code;
    std::vector<LocalGain> local;
};

// Mean slope over low..high, overlap of adjacent codes over low..high, and the
// local slope over centre +- half_step for each centre
VcoFigures vco_figures(const TuningTable& table, double low, double high, const std::vector<double>& centres,
                       double half_step);

// Lowest frequency of any code at the voltage low and highest at high, in GHz
struct Coverage {
    double lowest_ghz;
    double highest_ghz;
};

Coverage coverage_at(const TuningTable& table, double low, double high);

struct LockFigures {
    int locked;
    double frequency_error_ppm;
    double phase_drift_ps;
    double phase_offset_ps;
    double phase_start_ps;
    double vtune_min;
    double vtune_max;
};

struct LockRule {
    double ratio;                // N, core clock over reference
    double reference_hz;
    int cycles = 40;             // reference cycles in the judged window
    double frequency_ppm = 10;   // largest mean frequency error
    double phase_drift_ps = 5;   // largest move of the mean phase error
    double vtune_low = 0.3;
    double vtune_high = 0.9;
};

// Mean frequency of a run of edges from a least-squares line through them
double fitted_frequency(const std::vector<double>& edges);

// Reference edges less those at the end of a run whose divider edge has not come yet
std::vector<double> paired_reference_edges(const std::vector<double>& reference_edges,
                                           const std::vector<double>& divider_edges, double reference_hz);

// Judges the last rule.cycles reference cycles of a run. The frequency is the
// least-squares fit to the core clock edges in the window. The phase error is
// the core clock phase at each reference edge less N cycles a reference cycle,
// in seconds, so the modulator's divider pattern does not enter it; the drift
// is the mean of the window's second half less that of its first half. The
// detector offset (divider edge less reference edge) is reported, not judged,
// and so is the phase error at the first reference edge of the run against the
// window's mean (negative when the reference comes early).
LockFigures judge_lock(const std::vector<double>& core_edges, const std::vector<double>& reference_edges,
                       const std::vector<double>& divider_edges, const std::vector<double>& time,
                       const std::vector<double>& vtune, const LockRule& rule);

// Core clock cycles between consecutive divider edges, against the modulus
// 16 + p that was set during each interval. The divider may use the value set
// in an earlier interval, so every lag from 0 to max_lag is tried and the first
// that matches every interval is returned; -1 when none does.
struct CountCheck {
    int intervals;
    int lag;
    std::vector<int> counts;
    std::vector<int> moduli;
};

CountCheck check_counts(const std::vector<double>& core_edges, const std::vector<double>& divider_edges,
                        const std::vector<int>& moduli, int max_lag);

// Delay from the last core clock edge to each divider edge, in seconds
std::vector<double> divider_delays(const std::vector<double>& core_edges, const std::vector<double>& divider_edges);

// Value of a sampled signal at time t, interpolated
double sample_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// Timing error of each rising edge of an oscillator whose frequency is
// centre + deviation sin(2 pi modulation t), which rises at phase k + 1/2, less
// a fixed delay; used to check a behavioural oscillator against its own input
std::vector<double> modulated_edge_errors(const std::vector<double>& edges, double centre_hz, double deviation_hz,
                                          double modulation_hz, double delay_s);

// Mean of a sampled signal over [t_begin, t_end], trapezoid-weighted
double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double t_begin, double t_end);

}  // namespace sawquell
