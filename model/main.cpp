// sawquell_model: the loop model's figures, its phase step and the logic bench
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include "analysis.hpp"
#include "logic_bench.hpp"
#include "runs.hpp"
#include "spectrum.hpp"

using namespace sawquell;

namespace {

const char* usage =
    "usage:\n"
    "  sawquell_model figures --params FILE\n"
    "  sawquell_model loop --params FILE\n"
    "  sawquell_model cold --params FILE --ratio N [--run-us 60] [--clock-delay-ps PS]\n"
    "  sawquell_model step --params FILE --ratio N --band CODE [--vtune V [--integrating V]]\n"
    "                      --phase-ps PS --cycles C --out FILE\n"
    "  sawquell_model filter --params FILE --pump-v V --at \"HZ,RE,IM ...\"\n"
    "      the model's loaded filter against a measured transimpedance, vtune over the pump current\n"
    "  sawquell_model bench --typical FILE --slow FILE --fast FILE --hot FILE --cold FILE --slow-cold FILE\n";

std::map<std::string, std::string> options(int argc, char** argv) {
    std::map<std::string, std::string> result;
    for (int i = 2; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw ModelError("bad option '" + key + "'");
        result[key.substr(2)] = argv[i + 1];
    }
    return result;
}

std::string require(const std::map<std::string, std::string>& options, const std::string& key) {
    auto it = options.find(key);
    if (it == options.end()) throw ModelError("missing --" + key);
    return it->second;
}

double number(const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value)) throw ModelError("not a number: '" + text + "'");
    return value;
}

// The range's decimal ends written as the inward-rounded words that the register accepts
std::uint32_t inward_word(double ratio) {
    if (std::fabs(ratio - 25.334) < 1e-9) return ratio_word_lowest;
    if (std::fabs(ratio - 26.6) < 1e-9) return ratio_word_highest;
    return ratio_word(ratio);
}

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

// Cold start at both ends of the accepted range and at the design point
const std::uint32_t cold_words[] = {ratio_word_lowest, ratio_word(25.9), ratio_word_highest};
const double cold_run_us = 60;

// Value, band and segment of one worst
void print_worst(const std::string& name, const std::string& unit, double value, const Segment& segment) {
    print(name + "_" + unit, value);
    print(name + "_band", segment.band);
    print(name + "_from_v", segment.from_v);
    print(name + "_to_v", segment.to_v);
}

void print_crossovers(const std::string& infix, const WorstSegments& worst) {
    print_worst("bw" + infix + "_min", "mhz", worst.bandwidth_min.loop.bandwidth_hz / 1e6, worst.bandwidth_min);
    print_worst("bw" + infix + "_max", "mhz", worst.bandwidth_max.loop.bandwidth_hz / 1e6, worst.bandwidth_max);
    print_worst("pm" + infix + "_min", "deg", worst.margin_min.loop.margin_deg, worst.margin_min);
}

int run_loop(const ModelParams& params) {
    LoopSweep sweep = sweep_loop(params);
    const Curve& gain = params.charge_gain;
    std::printf("# model: linear loop over 64 bands on every segment of the tuning table that reaches into the\n"
                "# monitor's window (%.4g to %.4g V), each at its slope, its mean frequency and the charge gain\n"
                "# at its centre (%.4g, %.4g and %.4g at %.4g, %.4g and %.4g V, straight between, held outside),\n"
                "# icp %.4g A, loop delay %.3g ns\n",
                params.monitor_low_v, params.monitor_high_v, gain.y[0], gain.y[1], gain.y[2], gain.x[0], gain.x[1],
                gain.x[2], params.icp_a, loop_delay(params) * 1e9);
    print_crossovers("", sweep.all);
    std::printf("# model, estimate: modulator quantisation through the linear loop, 10 kHz to 100 MHz,\n"
                "# worst band and segment; no device noise\n");
    print_worst("jitter_mash", "ps", sweep.all.jitter_max.mash_jitter_s * 1e12, sweep.all.jitter_max);

    // Information only, for the segments where the loop can lock
    if (!sweep.any_lockable) {
        std::printf("# model, information: no segment reaches %.2f to %.2f GHz inside the monitor's window\n",
                    lockable_low_hz / 1e9, lockable_high_hz / 1e9);
        return 0;
    }
    std::printf("# model, information: the same over the segments whose frequency inside the monitor's window\n"
                "# reaches %.2f to %.2f GHz, where the loop can lock\n",
                lockable_low_hz / 1e9, lockable_high_hz / 1e9);
    print_crossovers("_lockable", sweep.lockable);
    return 0;
}

int run_figures(const ModelParams& params) {
    run_loop(params);

    std::printf("# model: cold start from reset release through the sequencer and band search, worst of\n"
                "# N = 25.334, 25.9 and 26.6, to a 150-cycle mean frequency held within 10 ppm\n");
    double worst = 0;
    for (std::uint32_t word : cold_words) {
        Session session(params);
        ColdStart start = cold_start(session, word, cold_run_us * 1e-6);
        char name[64];
        std::snprintf(name, sizeof name, "cold_start_%05.0f_us", start.ratio * 1000);
        double value = start.settling.time_s * 1e6;
        if (!start.settling.settled) {
            std::printf("# N = %.6f: not held within 10 ppm in the %g us run (band %d, cal_fail %d), "
                        "so the run length is printed\n",
                        start.ratio, cold_run_us, start.band, start.cal_fail);
            value = cold_run_us;
        }
        print(name, value);
        worst = std::max(worst, value);
    }
    print("cold_start_us", worst);

    // Fractional spur and the modulator's jitter from long locked runs
    const int samples = 65536;
    const double fraction = std::ldexp(1.0, -10);
    LockedRun near_integer = locked_run(params, 26 + fraction, samples);
    std::printf("# model: VCO phase at the core clock over %d reference cycles in lock at N = 26 + 2^-10,\n"
                "# largest sideband at 1 to 8 times the fractional offset of %.4g kHz\n",
                samples, fraction * params.fref_hz / 1e3);
    if (!near_integer.locked) std::fprintf(stderr, "sawquell_model: the run at N = 26 + 2^-10 lost lock\n");
    double spur = -1e9, spur_hz = 0;
    for (int harmonic = 1; harmonic <= 8; ++harmonic) {
        double f = harmonic * fraction * params.fref_hz;
        double level = sideband_dbc(near_integer.phase_rad, params.fref_hz, f);
        if (level > spur) {
            spur = level;
            spur_hz = f;
        }
    }
    print("frac_spur_dbc", spur);
    print("frac_spur_offset_khz", spur_hz / 1e3);
    print("frac_spur_band", near_integer.band);

    LockedRun design = locked_run(params, 25.9, samples);
    std::printf("# model, estimate: modulator noise in a locked run at N = 25.9, 10 kHz to 75 MHz, no device noise\n");
    double core_hz = 25.9 * params.fref_hz;
    print("jitter_mash_run_ps",
          integrated_phase_rad(design.phase_rad, params.fref_hz, 10e3, params.fref_hz / 2) / (2 * M_PI * core_hz) * 1e12);
    return near_integer.locked && design.locked ? 0 : 1;
}

int run_cold(const ModelParams& params, const std::map<std::string, std::string>& opts) {
    double ratio = number(require(opts, "ratio"));
    double run_us = opts.count("run-us") ? number(opts.at("run-us")) : 60;
    Session session(params);
    if (opts.count("clock-delay-ps")) session.loop().set_clock_delay(number(opts.at("clock-delay-ps")) * 1e-12);
    ColdStart start = cold_start(session, inward_word(ratio), run_us * 1e-6);
    std::printf("# model: cold start at N = %g\n", ratio);
    print("settled", start.settling.settled);
    print("cold_start_us", start.settling.time_s * 1e6);
    print("final_error_ppm", start.settling.final_error_ppm);
    print("band", start.band);
    print("locked", start.locked);
    print("cal_fail", start.cal_fail);
    print("search_vtune_v", start.search_vtune);
    print("vtune_end_v", start.vtune_end);
    std::printf("status = 0x%08x\n", start.status);
    return 0;
}

int run_step(const ModelParams& params, const std::map<std::string, std::string>& opts) {
    StepOptions step;
    step.ratio = number(require(opts, "ratio"));
    step.band = static_cast<int>(number(require(opts, "band")));
    step.preset = opts.count("vtune") > 0;
    if (step.preset) step.vtune = number(opts.at("vtune"));
    if (opts.count("integrating")) step.integrating = number(opts.at("integrating"));
    step.phase_s = number(require(opts, "phase-ps")) * 1e-12;
    step.cycles = static_cast<int>(number(require(opts, "cycles")));
    std::string path = require(opts, "out");

    StepResult result = phase_step(params, step);
    std::ofstream out(path);
    if (!out) throw ModelError("cannot write " + path);
    out << "# model phase step, " << params.corner << ": N " << step.ratio << ", band " << step.band << ", "
        << (step.preset ? "vtune preset to " + std::to_string(step.vtune) + " V" : std::string("filter as locked"))
        << ", reference moved " << step.phase_s * 1e12 << " ps\n";
    out << "cycle time_s phase_error_ps vtune_v integrating_v\n";
    char line[160];
    for (std::size_t k = 0; k < result.time_s.size(); ++k) {
        std::snprintf(line, sizeof line, "%zu %.12e %.4f %.6f %.6f\n", k, result.time_s[k],
                      result.phase_error_s[k] * 1e12, result.vtune[k], result.integrating[k]);
        out << line;
    }
    if (!out) throw ModelError("cannot write " + path);
    std::printf("# model phase step\n");
    print("model_locked_before_step", result.locked_before);
    print("model_phase_start_ps", result.phase_start_s * 1e12);
    return result.locked_before ? 0 : 1;
}

// The model's transimpedance, with the loads and the idle pump's conductance at
// pump_v, against one measured at the same operating point
int run_filter_check(const ModelParams& params, const std::map<std::string, std::string>& opts) {
    const FilterValues filter = FilterValues::from(params);
    const double siemens = params.offset_siemens_at(number(require(opts, "pump-v")));
    std::vector<MeasuredImpedance> measured;
    std::istringstream list(require(opts, "at"));
    for (std::string word; list >> word;) {
        auto first = word.find(','), second = word.find(',', first + 1);
        if (first == std::string::npos || second == std::string::npos || word.find(',', second + 1) != std::string::npos)
            throw ModelError("expected HZ,RE,IM: '" + word + "'");
        measured.push_back({number(word.substr(0, first)),
                            {number(word.substr(first + 1, second - first - 1)), number(word.substr(second + 1))}});
    }
    const double worst = transimpedance_error_pct(filter, siemens, measured);
    std::printf("# model against the transistor filter with its loads: frequency, model and transistors\n");
    for (const auto& point : measured) {
        const std::complex<double> model = transimpedance(filter, point.hz, siemens);
        std::printf("# %.4g MHz: %.4f kOhm at %.2f deg against %.4f kOhm at %.2f deg\n", point.hz / 1e6,
                    std::abs(model) / 1e3, std::arg(model) * 180 / M_PI, std::abs(point.ohm) / 1e3,
                    std::arg(point.ohm) * 180 / M_PI);
    }
    print("filter_model_error_pct", worst);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    std::string command = argv[1];
    try {
        auto opts = options(argc, argv);
        if (command == "bench") return run_logic_bench(opts);
        if (command != "figures" && command != "loop" && command != "cold" && command != "step" && command != "filter") {
            std::fputs(usage, stderr);
            return 2;
        }
        ModelParams params = read_params_file(require(opts, "params"));
        if (command == "filter") return run_filter_check(params, opts);
        if (command != "step") require_all_bands(params, "'" + command + "'");
        if (command == "figures" || command == "cold") require_start_time(params, "'" + command + "'");
        if (command == "figures") return run_figures(params);
        if (command == "loop") return run_loop(params);
        if (command == "cold") return run_cold(params, opts);
        return run_step(params, opts);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "sawquell_model: %s\n", error.what());
        return 1;
    }
}
