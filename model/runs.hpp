// Runs of the loop model around the logic: cold start, phase step and long locked runs
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "loop.hpp"
#include "params.hpp"
#include "verilated_logic.hpp"

namespace sawquell {

// Reset is released here, and times of a run count from it
constexpr double reset_release_s = 20e-9;

// One reference cycle as the runs record it
struct Cycle {
    double time;
    bool running;
    double core_cycles;
    double vtune;
    double integrating;
    double pump;
    bool locked;
    bool cal_fail;
    bool pre;
    int band;
};

// The Verilated logic and the loop around it, with the register bus driven by the run
class Session {
public:
    explicit Session(const ModelParams& params);

    Loop& loop() { return *loop_; }
    VerilatedLogic& logic() { return *logic_; }
    const std::vector<Cycle>& cycles() const { return cycles_; }

    void write(std::uint8_t address, std::uint32_t data);
    std::uint32_t read(std::uint8_t address);
    void run_until(double t) { loop_->run_until(t); }
    // Runs until the logic reports lock or t_limit; true on lock
    bool run_until_locked(double t_limit);

private:
    std::unique_ptr<VerilatedLogic> logic_;
    std::unique_ptr<Loop> loop_;
    std::vector<Cycle> cycles_;
};

// The frequency rule. The core clock's mean frequency over a window of 150
// reference cycles (1 us) is the least-squares slope of its phase at the 151
// reference edges of the window. The loop is within 10 ppm from the end of the
// first window that is within 10 ppm of N x fref and is followed only by windows
// that are, to the end of the run, which must last hold_s longer. Shorter
// windows read the modulator's pattern in the phase at the reference edges
// (about 5 ppm rms over 40 cycles).
struct SettleRule {
    int window = 150;
    double ppm = 10;
    double hold_s = 20e-6;
};

struct Settling {
    bool settled = false;
    double time_s = never;        // from reset release
    double final_error_ppm = 0;   // last window
    double worst_after_ppm = 0;   // largest error of the windows from time_s on
};

Settling settling(const std::vector<Cycle>& cycles, double ratio, double fref_hz, const SettleRule& rule = {});

// Least-squares mean core frequency over cycles [first, last], Hz
double window_frequency(const std::vector<Cycle>& cycles, std::size_t first, std::size_t last);

struct ColdStart {
    double ratio = 0;
    Settling settling;
    std::uint32_t status = 0;
    int band = -1;
    bool locked = false;
    bool cal_fail = false;
    double vtune_end = 0;
    double search_vtune = 0;  // vtune late in the band search
    int search_band = -1;     // band when the loop closed
};

// Reset, RATIO, then CTRL enable; the run lasts run_s from reset release
ColdStart cold_start(Session& session, std::uint32_t ratio_word, double run_s);

// Phase step from lock at a forced band
struct StepOptions {
    double ratio = 25.9;
    int band = 0;
    bool preset = true;       // otherwise the filter keeps its locked state
    double vtune = 0.6;       // pump node and vtune
    double integrating = -1;  // the vtune preset when negative
    double phase_s = -300e-12;  // reference moved by this much; negative is earlier
    int cycles = 450;
    double settle_s = 40e-6;  // lock at the band before the step
};

struct StepResult {
    std::vector<double> time_s;
    std::vector<double> phase_error_s;  // core clock phase at each reference edge, against the last 40 cycles
    std::vector<double> vtune;
    std::vector<double> integrating;
    bool locked_before = false;
    double phase_start_s = 0;
};

StepResult phase_step(const ModelParams& params, const StepOptions& options);

// Phase error of the core clock at every reference edge of a long locked run, radians
struct LockedRun {
    double ratio = 0;
    int band = -1;
    double vtune_mean = 0;
    std::vector<double> phase_rad;
    bool locked = false;
};

LockedRun locked_run(const ModelParams& params, double ratio, int samples, double settle_s = 20e-6);

}  // namespace sawquell
