// Cold start, phase step and long locked runs
#include "runs.hpp"

#include <algorithm>
#include <cmath>

namespace sawquell {

namespace {
constexpr double pi = 3.14159265358979323846;

double exact_ratio(double ratio) { return static_cast<double>(ratio_word(ratio)) / (1 << 24); }
}  // namespace

Session::Session(const ModelParams& params)
    : logic_(std::make_unique<VerilatedLogic>(reset_release_s)), loop_(std::make_unique<Loop>(params, *logic_)) {
    loop_->on_reference([this](const ReferenceSample& sample) {
        cycles_.push_back({sample.time, sample.running, sample.core_cycles, sample.filter.vtune,
                           sample.filter.integrating, sample.filter.pump, sample.logic.locked, sample.logic.cal_fail,
                           sample.logic.pre, sample.logic.band});
    });
}

void Session::write(std::uint8_t address, std::uint32_t data) {
    logic_->write(address, data);
    for (int i = 0; i < 100 && !logic_->bus_idle(); ++i) loop_->run_until(loop_->now() + 20e-9);
    if (!logic_->bus_idle()) throw ModelError("a register write did not finish");
    if (logic_->bus_error()) throw ModelError("the register bus answered with an error");
}

std::uint32_t Session::read(std::uint8_t address) {
    std::size_t before = logic_->reads().size();
    logic_->read(address);
    for (int i = 0; i < 100 && !logic_->bus_idle(); ++i) loop_->run_until(loop_->now() + 20e-9);
    if (logic_->reads().size() != before + 1) throw ModelError("a register read did not finish");
    if (logic_->bus_error()) throw ModelError("the register bus answered with an error");
    return logic_->reads().back();
}

bool Session::run_until_locked(double t_limit) {
    while (loop_->now() < t_limit) {
        loop_->run_until(std::min(t_limit, loop_->now() + 100e-9));
        if (logic_->outputs().locked) return true;
    }
    return false;
}

double window_frequency(const std::vector<Cycle>& cycles, std::size_t first, std::size_t last) {
    if (last <= first || last >= cycles.size()) throw ModelError("a frequency window needs two cycles or more");
    double n = static_cast<double>(last - first + 1);
    double t0 = cycles[first].time, p0 = cycles[first].core_cycles;
    double mean_t = 0, mean_p = 0;
    for (std::size_t i = first; i <= last; ++i) {
        mean_t += cycles[i].time - t0;
        mean_p += cycles[i].core_cycles - p0;
    }
    mean_t /= n;
    mean_p /= n;
    double sxy = 0, sxx = 0;
    for (std::size_t i = first; i <= last; ++i) {
        double x = cycles[i].time - t0 - mean_t, y = cycles[i].core_cycles - p0 - mean_p;
        sxy += x * y;
        sxx += x * x;
    }
    return sxy / sxx;
}

Settling settling(const std::vector<Cycle>& cycles, double ratio, double fref_hz, const SettleRule& rule) {
    Settling result;
    const std::size_t window = static_cast<std::size_t>(rule.window);
    if (cycles.size() <= window) return result;
    const double target = ratio * fref_hz;

    // Error of the window that ends at each cycle, or none while the VCO is not running throughout
    std::vector<double> error(cycles.size(), never);
    std::size_t running_since = 0;
    for (std::size_t i = 0; i < cycles.size(); ++i) {
        if (!cycles[i].running) {
            running_since = i + 1;
            continue;
        }
        if (i >= running_since + window) error[i] = (window_frequency(cycles, i - window, i) / target - 1) * 1e6;
    }
    result.final_error_ppm = error.back();

    // First window of the last unbroken run of windows within the rule
    std::size_t first = cycles.size();
    while (first > 0 && std::fabs(error[first - 1]) <= rule.ppm) --first;
    if (first == cycles.size()) return result;
    for (std::size_t i = first; i < cycles.size(); ++i)
        result.worst_after_ppm = std::max(result.worst_after_ppm, std::fabs(error[i]));
    result.time_s = cycles[first].time - reset_release_s;
    result.settled = cycles.back().time - cycles[first].time >= rule.hold_s;
    return result;
}

ColdStart cold_start(Session& session, std::uint32_t word, double run_s) {
    require_start_time(session.loop().params(), "a cold start");
    ColdStart result;
    result.ratio = static_cast<double>(word) / (1 << 24);
    session.write(reg::ratio, word);
    session.write(reg::ctrl, 1);
    session.run_until(reset_release_s + run_s);

    const auto& cycles = session.cycles();
    const double fref = session.loop().params().fref_hz;
    result.settling = settling(cycles, result.ratio, fref);
    result.status = session.read(reg::status);
    LogicOutputs out = session.logic().outputs();
    result.band = out.band;
    result.locked = out.locked;
    result.cal_fail = out.cal_fail;
    result.vtune_end = session.loop().filter().vtune;

    // vtune half-way through the band search, which runs with pre high after the precharge
    std::vector<double> searching;
    for (const auto& cycle : cycles)
        if (cycle.pre) searching.push_back(cycle.vtune);
    if (!searching.empty()) result.search_vtune = searching[searching.size() * 3 / 4];
    for (std::size_t i = 1; i < cycles.size(); ++i)
        if (cycles[i - 1].pre && !cycles[i].pre) {
            result.search_band = cycles[i].band;
            break;
        }
    return result;
}

StepResult phase_step(const ModelParams& params, const StepOptions& options) {
    if (options.cycles < 80) throw ModelError("a phase step needs 80 reference cycles or more");
    if (!params.tuning.holds(options.band))
        throw ModelError("band " + std::to_string(options.band) + " is not in the tuning table");
    // The start-up only delays the lock that the step starts from, so a file
    // without one starts the VCO with en
    ModelParams started = params;
    if (!started.has_vco_start) {
        started.vco_start_s = 0;
        started.has_vco_start = true;
    }
    Session session(started);
    session.write(reg::band, static_cast<std::uint32_t>(options.band));
    session.write(reg::ratio, ratio_word(options.ratio));
    session.write(reg::ctrl, 3);

    // Lock at the forced band, then let the integrating node settle
    StepResult result;
    result.locked_before = session.run_until_locked(reset_release_s + options.settle_s);
    session.run_until(session.loop().now() + 10e-6);

    // Step just after a detector pulse, where the detector is idle
    Loop& loop = session.loop();
    const double period = 1 / params.fref_hz;
    double t = loop.next_reference_rise() + 2.5e-9;
    session.run_until(t);
    for (int i = 0; i < 20 && !loop.detector_idle(); ++i) session.run_until(loop.now() + 0.2e-9);
    if (!loop.detector_idle()) throw ModelError("the detector is busy where the step should start");
    if (loop.next_reference_rise() + options.phase_s <= loop.now() + 0.2e-9 ||
        loop.next_reference_rise() + options.phase_s > loop.now() + 2 * period)
        throw ModelError("the phase step is larger than the run can place");

    if (options.preset) {
        FilterState preset = loop.filter();
        preset.vtune = options.vtune;
        preset.pump = options.vtune;
        preset.integrating = options.integrating < 0 ? options.vtune : options.integrating;
        loop.set_filter(preset);
    }
    loop.shift_reference(options.phase_s);

    const std::size_t first = session.cycles().size();
    while (session.cycles().size() < first + static_cast<std::size_t>(options.cycles))
        session.run_until(loop.now() + 100e-9);

    const auto& cycles = session.cycles();
    const double ratio = exact_ratio(options.ratio);
    const double core_hz = ratio * params.fref_hz;
    std::vector<double> raw;
    for (int k = 0; k < options.cycles; ++k) {
        const Cycle& cycle = cycles[first + static_cast<std::size_t>(k)];
        raw.push_back((cycle.core_cycles - cycles[first].core_cycles - ratio * k) / core_hz);
        result.time_s.push_back(cycle.time);
        result.vtune.push_back(cycle.vtune);
        result.integrating.push_back(cycle.integrating);
    }
    double settled = 0;
    for (std::size_t k = raw.size() - 40; k < raw.size(); ++k) settled += raw[k];
    settled /= 40;
    for (double e : raw) result.phase_error_s.push_back(e - settled);
    result.phase_start_s = result.phase_error_s.front();
    return result;
}

LockedRun locked_run(const ModelParams& params, double ratio, int samples, double settle_s) {
    Session session(params);
    session.write(reg::ratio, ratio_word(ratio));
    session.write(reg::ctrl, 1);

    LockedRun run;
    run.ratio = ratio;
    run.locked = session.run_until_locked(reset_release_s + 40e-6);
    session.run_until(session.loop().now() + settle_s);

    const std::size_t first = session.cycles().size();
    while (session.cycles().size() < first + static_cast<std::size_t>(samples))
        session.run_until(session.loop().now() + 1e-6);
    run.locked = run.locked && session.logic().outputs().locked;
    run.band = session.logic().outputs().band;

    // Phase less N cycles a reference cycle, less its straight-line fit
    const auto& cycles = session.cycles();
    const double exact = exact_ratio(ratio);
    std::vector<double> phase;
    for (int k = 0; k < samples; ++k) {
        const Cycle& cycle = cycles[first + static_cast<std::size_t>(k)];
        phase.push_back(cycle.core_cycles - cycles[first].core_cycles - exact * k);
        run.vtune_mean += cycle.vtune / samples;
    }
    double n = samples, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (int k = 0; k < samples; ++k) {
        sx += k;
        sy += phase[static_cast<std::size_t>(k)];
        sxx += static_cast<double>(k) * k;
        sxy += k * phase[static_cast<std::size_t>(k)];
    }
    double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx), offset = (sy - slope * sx) / n;
    for (int k = 0; k < samples; ++k)
        run.phase_rad.push_back(2 * pi * (phase[static_cast<std::size_t>(k)] - offset - slope * k));
    return run;
}

}  // namespace sawquell
