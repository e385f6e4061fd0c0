// Linear loop: open-loop gain, unity-gain frequency, margin and modulator noise
#pragma once

#include <complex>
#include <vector>

#include "filter.hpp"
#include "params.hpp"

namespace sawquell {

// vtune over pump current at frequency f, ohms
std::complex<double> transimpedance(const FilterValues& filter, double f_hz);

struct LoopSettings {
    double icp_a;        // pump gain, charge per second of phase error per second
    double kvco_hz_per_v;  // VCO gain
    double n_vco;        // VCO frequency over the reference
    double delay_s;      // loop delay
};

// Icp Z(s) K_VCO / (N_VCO s) e^(-s T)
std::complex<double> open_loop_gain(const FilterValues& filter, const LoopSettings& loop, double f_hz);

struct Crossover {
    double bandwidth_hz;  // where the open-loop gain is one
    double margin_deg;    // 180 degrees plus its phase there
};

Crossover crossover(const FilterValues& filter, const LoopSettings& loop);

// Sampling (half a reference period), the divider's delay and the detector's reset
double loop_delay(const ModelParams& params);

// The pump gain of the linear loop, icp times the delivered charge gain
double effective_pump_gain(const ModelParams& params);

struct BandPoint {
    int band = -1;
    double vtune = 0;
    double kvco_hz_per_v = 0;
    double n_vco = 0;
    Crossover loop{};
    double mash_jitter_s = 0;
};

struct LoopSweep {
    std::vector<BandPoint> points;
    BandPoint bandwidth_min, bandwidth_max, margin_min, jitter_max;
};

// Every band at the local gain (slope over +- 50 mV) at each vtune point
LoopSweep sweep_loop(const ModelParams& params, const std::vector<double>& vtune_points);

const std::vector<double>& monitor_window_points();

// Jitter at the core clock from the modulator's quantisation through the
// linear loop, from f_low to f_high: MASH 1-1-1 noise (1 - z^-1)^3 of a
// uniform quantiser, summed into divider phase and shaped by L / (1 + L).
double mash_jitter_s(const FilterValues& filter, const LoopSettings& loop, double fref_hz, double f_low_hz,
                     double f_high_hz);

}  // namespace sawquell
