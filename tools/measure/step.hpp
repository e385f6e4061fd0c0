// Phase-step response of a run, and its agreement with the model's
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "measure.hpp"

namespace sawquell {

// Cycles at the end of a response whose mean is its settled phase
constexpr int settled_cycles = 40;

// Phase error at every reference edge from the first on: the core clock's
// phase there less N cycles a reference cycle, in seconds, against its mean
// over the last settled_cycles edges. An early reference gives a negative
// error. The first reference edge must come after the first core edge;
// reference edges after the last core edge are left out.
std::vector<double> step_phase_errors(const std::vector<double>& core_edges,
                                      const std::vector<double>& reference_edges, double ratio,
                                      double reference_hz);

// phase_error_ps of each line of the model's step file, from cycle 0 on, in seconds
std::vector<double> read_model_step(std::istream& in);
std::vector<double> read_model_step_file(const std::string& path);

struct StepAgreement {
    std::size_t cycles;
    double error_pct;           // rms difference over the transistor peak
    double transistor_peak_s;   // signed, largest magnitude
    double model_peak_s;
    double transistor_start_s;
    double model_start_s;
    std::vector<double> transistor_s;  // both responses as compared
    std::vector<double> model_s;
};

// Compares the model with the transistors over the transistor run's cycles.
// Each response is taken against its own mean over the last settled_cycles of
// those cycles, and the rms difference is given in percent of the largest
// magnitude of the transistor response.
StepAgreement step_agreement(const std::vector<double>& transistor, const std::vector<double>& model);

// sqmeasure agreement; argv[1] is the subcommand
int agreement_command(int argc, char** argv);

}  // namespace sawquell
