// sqmeasure: figures for the benches from ngspice waveforms and tables
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "measure.hpp"
#include "model_file.hpp"
#include "pump.hpp"
#include "settling.hpp"
#include "step.hpp"
#include "vco.hpp"

using namespace sawquell;

namespace {

const char* usage =
    "usage:\n"
    "  sqmeasure tuning \"CODES\" \"VOLTAGES\" T_BEGIN COLUMN WAVE...\n"
    "      a wave for each code and voltage, code by code; frequency from rising crossings after T_BEGIN\n"
    "  sqmeasure windows \"CODES\" \"VOLTAGES\" \"ENDS\" WIDTH COLUMN WAVE... [--repeat END --drift FILE]\n"
    "      a wave for each code, a window for each voltage ending at its END; --repeat measures the first again\n"
    "  sqmeasure settling TABLE SETTLED --ppm LIMIT --gain-pct LIMIT [--drift FILE] [--out FILE]\n"
    "      frequency and local gain of a tuning table against a settled reference\n"
    "  sqmeasure vco TABLE [--inner TABLE] [--conventional TABLE]\n"
    "  sqmeasure drift COLD HOT... --hold VOLTS\n"
    "      vtune that holds each code's cold frequency at VOLTS on the hot curve, which the hot tables make up\n"
    "  sqmeasure drift-bracket COLD HOT... --hold VOLTS\n"
    "      the two hot voltages around each code's holding vtune, or none\n"
    "  sqmeasure lock WAVE --ratio N --reference HZ --core COL[:LEVEL] --ref COL:LEVEL --div COL:LEVEL\n"
    "                 --vtune COL [--supply COL --vdd VOLTS] [--cycles 40]\n"
    "  sqmeasure divider WAVE --core COL[:LEVEL] --div COL:LEVEL\n"
    "  sqmeasure count WAVE --core COL[:LEVEL] --div COL:LEVEL --p P3,P2,P1,P0 --vdd VOLTS [--skip 1]\n"
    "  sqmeasure sample WAVE COL TIME...\n"
    "  sqmeasure oscillator WAVE --core COL:LEVEL --centre HZ --deviation HZ --modulation HZ --delay S\n"
    "  sqmeasure correction WAVE --ref COL:LEVEL --div COL:LEVEL --node COL --offset S --icp A --r1 OHM --c1 F --c2 F [--from S]\n"
    "  sqmeasure pattern --fraction F --cycles N --seed S --period S\n"
    "  sqmeasure pump WAVE --ref COL:LEVEL --div COL:LEVEL --up COL:LEVEL --dn COL:LEVEL --current COL --node COL\n"
    "                 --vtune COL --integrating COL --period S --skip N --kvco HZ_PER_V [--pattern steady]\n"
    "  sqmeasure balance WAVE --ref COL:LEVEL --current COL --period S --skip N --gain A\n"
    "  sqmeasure gain LOW_FIGURES HIGH_FIGURES --design A\n"
    "  sqmeasure filter --out-hz HZ --out \"RE,IM ...\" --in-hz HZ --in RE,IM --ratio RE,IM\n"
    "  sqmeasure load --at \"HZ,RE,IM HZ,RE,IM HZ,RE,IM\"\n"
    "      a block's capacitance on a filter node and its sense low-pass, from the node's admittance\n"
    "  sqmeasure params --corner NAME --source TEXT --figures FILE --charge FILE --pump FILE\n"
    "                   (--tuning TABLE | --band-tuning TABLE)\n"
    "  sqmeasure agreement WAVE --ratio N --reference HZ --core COL:LEVEL --ref COL:LEVEL --model STEP_FILE\n"
    "                      [--out FILE]\n"
    "      phase-step response of the run against the model's, rms difference over the run's peak\n";

struct Probe {
    std::string column;
    double level = 0;
};

Probe parse_probe(const std::string& text) {
    Probe probe;
    auto colon = text.rfind(':');
    if (colon == std::string::npos) {
        probe.column = text;
        return probe;
    }
    probe.column = text.substr(0, colon);
    try {
        probe.level = std::stod(text.substr(colon + 1));
    } catch (const std::exception&) {
        throw MeasureError("bad level in '" + text + "'");
    }
    return probe;
}

// Rising edges of a probed column; hysteresis in volts
std::vector<double> rising_edges(const Waveform& wave, const std::string& option, double hysteresis) {
    Probe probe = parse_probe(option);
    return crossings(wave.time, wave.column(probe.column), probe.level, Edge::rising, hysteresis);
}

std::map<std::string, std::string> parse_options(int argc, char** argv, int first) {
    std::map<std::string, std::string> options;
    for (int i = first; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw MeasureError("bad option '" + key + "'");
        options[key.substr(2)] = argv[i + 1];
    }
    return options;
}

std::string require(const std::map<std::string, std::string>& options, const std::string& key) {
    auto it = options.find(key);
    if (it == options.end()) throw MeasureError("missing --" + key);
    return it->second;
}

double number(const std::string& text) {
    std::size_t used = 0;
    double value = std::stod(text, &used);
    if (used != text.size()) throw MeasureError("not a number: '" + text + "'");
    return value;
}

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

std::vector<double> numbers(const std::string& list) {
    std::vector<double> values;
    std::istringstream words(list);
    for (std::string word; words >> word;) values.push_back(number(word));
    return values;
}

int run_tuning(int argc, char** argv) {
    if (argc < 7) throw MeasureError("tuning needs codes, voltages, a start time, a column and waves");
    auto codes = numbers(argv[2]);
    auto voltages = numbers(argv[3]);
    double t_begin = number(argv[4]);
    std::string column = argv[5];
    if (codes.empty() || voltages.empty()) throw MeasureError("no codes or no voltages");
    if (static_cast<std::size_t>(argc - 6) != codes.size() * voltages.size())
        throw MeasureError("one wave is needed for each code and voltage");

    std::printf("code");
    for (double v : voltages) std::printf(" %.4f", v);
    std::printf("\n");
    int wave_index = 6;
    for (double code : codes) {
        std::printf("%d", static_cast<int>(code));
        for (std::size_t j = 0; j < voltages.size(); ++j) {
            Waveform wave = read_waveform_file(argv[wave_index++]);
            auto edges = smooth_crossings(wave.time, wave.column(column), 0.0, Edge::rising, 0.05, t_begin);
            std::printf(" %.9e", mean_frequency(edges));
        }
        std::printf("\n");
    }
    return 0;
}

int run_vco(int argc, char** argv) {
    if (argc < 3) throw MeasureError("vco needs a table");
    TuningTable table = read_tuning_table_file(argv[2]);
    auto options = parse_options(argc, argv, 3);
    const std::vector<double> centres{0.35, 0.45, 0.6, 0.75, 0.85};
    VcoFigures figures = vco_figures(table, 0.3, 0.9, centres, 0.05);
    LocalGainRange local = local_gain_range(table, centres, 0.05);

    print("f_lowest_ghz", figures.f_lowest_ghz);
    print("f_highest_ghz", figures.f_highest_ghz);
    print("overlap_min_pct", figures.overlap_min_pct);
    print("overlap_min_code", figures.overlap_min_code);
    print("kvco_max_mhz_per_v", figures.kvco_max_mhz_per_v);
    print("kvco_min_mhz_per_v", figures.kvco_min_mhz_per_v);
    print("kvco_max_code", figures.kvco_max_code);
    print("kvco_min_code", figures.kvco_min_code);
    if (figures.kvco_min_mhz_per_v > 0)
        print("kvco_ratio", figures.kvco_max_mhz_per_v / figures.kvco_min_mhz_per_v);
    else
        std::fprintf(stderr, "sqmeasure: a code tunes the wrong way, so no kvco_ratio is given\n");
    for (const auto& point : figures.local) {
        char name[64];
        std::snprintf(name, sizeof name, "kvco_local_%03d", static_cast<int>(std::lround(point.centre * 100)));
        print(std::string(name) + "_min_mhz_per_v", point.min_mhz_per_v);
        print(std::string(name) + "_max_mhz_per_v", point.max_mhz_per_v);
    }
    print("kvco_local_min_mhz_per_v", local.lowest.mhz_per_v);
    print("kvco_local_min_code", local.lowest.code);
    print("kvco_local_min_vtune_v", local.lowest.centre);
    print("kvco_local_max_mhz_per_v", local.highest.mhz_per_v);
    print("kvco_local_max_code", local.highest.code);
    print("kvco_local_max_vtune_v", local.highest.centre);

    // Edges inside the monitor's window less the drift allowance
    if (options.count("inner")) {
        auto coverage = coverage_at(read_tuning_table_file(options["inner"]), 0.5, 0.7);
        print("f_lowest_inner_ghz", coverage.lowest_ghz);
        print("f_highest_inner_ghz", coverage.highest_ghz);
    }

    if (options.count("conventional")) {
        VcoFigures plain = vco_figures(read_tuning_table_file(options["conventional"]), 0.3, 0.9, {}, 0.05);
        print("kvco_max_conventional_mhz_per_v", plain.kvco_max_mhz_per_v);
        print("kvco_min_conventional_mhz_per_v", plain.kvco_min_mhz_per_v);
        if (plain.kvco_min_mhz_per_v > 0)
            print("kvco_ratio_conventional", plain.kvco_max_mhz_per_v / plain.kvco_min_mhz_per_v);
        else
            std::fprintf(stderr, "sqmeasure: a conventional code tunes the wrong way\n");
    }
    return 0;
}

int run_lock(int argc, char** argv) {
    if (argc < 3) throw MeasureError("lock needs a waveform");
    Waveform wave = read_waveform_file(argv[2]);
    auto options = parse_options(argc, argv, 3);

    LockRule rule;
    rule.ratio = number(require(options, "ratio"));
    rule.reference_hz = number(require(options, "reference"));
    if (options.count("cycles")) rule.cycles = static_cast<int>(number(options["cycles"]));

    std::string vtune = require(options, "vtune");

    auto core_edges = rising_edges(wave, require(options, "core"), 0.02);
    auto ref_edges = rising_edges(wave, require(options, "ref"), 0.1);
    auto div_edges = rising_edges(wave, require(options, "div"), 0.1);
    LockFigures figures = judge_lock(core_edges, ref_edges, div_edges, wave.time, wave.column(vtune), rule);

    print("locked", figures.locked);
    print("freq_error_ppm", figures.frequency_error_ppm);
    print("phase_offset_ps", figures.phase_offset_ps);
    print("phase_drift_ps", figures.phase_drift_ps);
    print("phase_start_ps", figures.phase_start_ps);
    print("vtune_min_v", figures.vtune_min);
    print("vtune_max_v", figures.vtune_max);

    if (options.count("supply")) {
        double vdd = number(require(options, "vdd"));
        double t_end = ref_edges.back();
        double t_begin = ref_edges[ref_edges.size() - 1 - rule.cycles];
        double current = time_average(wave.time, wave.column(options["supply"]), t_begin, t_end);
        // ngspice gives a supplying source a negative branch current
        print("power_mw", -current * vdd * 1e3);
    }
    return 0;
}

int run_divider(int argc, char** argv) {
    if (argc < 3) throw MeasureError("divider needs a waveform");
    Waveform wave = read_waveform_file(argv[2]);
    auto options = parse_options(argc, argv, 3);

    auto core_edges = rising_edges(wave, require(options, "core"), 0.02);
    auto div_edges = rising_edges(wave, require(options, "div"), 0.1);
    if (div_edges.empty()) throw MeasureError("no divider edge");
    auto delays = divider_delays(core_edges, div_edges);
    print("divider_first_edge_s", div_edges.front());
    print("divider_edges", static_cast<double>(div_edges.size()));
    print("divider_delay_s", delays.back());
    return 0;
}

int run_count(int argc, char** argv) {
    if (argc < 3) throw MeasureError("count needs a waveform");
    Waveform wave = read_waveform_file(argv[2]);
    auto options = parse_options(argc, argv, 3);
    double vdd = number(require(options, "vdd"));
    int skip = options.count("skip") ? static_cast<int>(number(options["skip"])) : 1;

    std::vector<std::string> bits;
    std::istringstream list(require(options, "p"));
    for (std::string bit; std::getline(list, bit, ',');) bits.push_back(bit);
    if (bits.size() != 4) throw MeasureError("--p needs four columns, p3 first");

    auto core_edges = rising_edges(wave, require(options, "core"), 0.02);
    auto div_edges = rising_edges(wave, require(options, "div"), 0.1);
    if (static_cast<int>(div_edges.size()) < skip + 3) throw MeasureError("too few divider edges");
    div_edges.erase(div_edges.begin(), div_edges.begin() + skip);

    // Modulus set in each interval, read at its middle
    std::vector<int> moduli;
    for (std::size_t k = 0; k + 1 < div_edges.size(); ++k) {
        double middle = 0.5 * (div_edges[k] + div_edges[k + 1]);
        int p = 0;
        for (const auto& bit : bits) {
            double level = sample_at(wave.time, wave.column(bit), middle);
            if (level > 0.3 * vdd && level < 0.7 * vdd) throw MeasureError("modulus bit " + bit + " is between levels");
            p = 2 * p + (level > 0.5 * vdd ? 1 : 0);
        }
        moduli.push_back(16 + p);
    }

    auto check = check_counts(core_edges, div_edges, moduli, 2);
    print("count_intervals", check.intervals);
    print("count_lag", check.lag);
    print("count_ok", check.lag >= 0 ? 1 : 0);
    std::string counts, expected;
    for (int c : check.counts) counts += " " + std::to_string(c);
    for (int m : check.moduli) expected += " " + std::to_string(m);
    std::fprintf(stderr, "counts:%s\nmoduli:%s\n", counts.c_str(), expected.c_str());
    return 0;
}

int run_sample(int argc, char** argv) {
    if (argc < 5) throw MeasureError("sample needs a waveform, a column and times");
    Waveform wave = read_waveform_file(argv[2]);
    const auto& value = wave.column(argv[3]);
    for (int i = 4; i < argc; ++i) std::printf("%.9g\n", sample_at(wave.time, value, number(argv[i])));
    return 0;
}

int run_oscillator(int argc, char** argv) {
    if (argc < 3) throw MeasureError("oscillator needs a waveform");
    Waveform wave = read_waveform_file(argv[2]);
    auto options = parse_options(argc, argv, 3);
    Probe core = parse_probe(require(options, "core"));
    auto edges = crossings(wave.time, wave.column(core.column), core.level, Edge::rising, 0.1);
    auto errors = modulated_edge_errors(edges, number(require(options, "centre")),
                                        number(require(options, "deviation")), number(require(options, "modulation")),
                                        number(require(options, "delay")));

    // The first edges still carry the start from the operating point
    if (errors.size() < 10) throw MeasureError("fewer than ten edges");
    errors.erase(errors.begin(), errors.begin() + 4);
    double mean = 0;
    for (double e : errors) mean += e;
    mean /= static_cast<double>(errors.size());
    std::vector<double> spread;
    for (double e : errors) spread.push_back(std::fabs(e - mean));
    print("core_edges", static_cast<double>(edges.size()));
    print("core_error_mean_ps", mean * 1e12);
    print("core_error_variation_ps", largest(spread).value * 1e12);
    print("core_error_drift_ps", (errors.back() - errors.front()) * 1e12);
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
        if (command == "tuning") return run_tuning(argc, argv);
        if (command == "vco") return run_vco(argc, argv);
        if (command == "drift") return drift_command(argc, argv);
        if (command == "drift-bracket") return drift_bracket_command(argc, argv);
        if (command == "windows") return windows_command(argc, argv);
        if (command == "settling") return settling_command(argc, argv);
        if (command == "lock") return run_lock(argc, argv);
        if (command == "divider") return run_divider(argc, argv);
        if (command == "count") return run_count(argc, argv);
        if (command == "sample") return run_sample(argc, argv);
        if (command == "correction") return correction_command(argc, argv);
        if (command == "pattern") return pattern_command(argc, argv);
        if (command == "pump") return pump_command(argc, argv);
        if (command == "balance") return balance_command(argc, argv);
        if (command == "gain") return gain_command(argc, argv);
        if (command == "oscillator") return run_oscillator(argc, argv);
        if (command == "filter") return filter_command(argc, argv);
        if (command == "params") return params_command(argc, argv);
        if (command == "load") return load_command(argc, argv);
        if (command == "agreement") return agreement_command(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "sqmeasure: %s\n", error.what());
        return 1;
    }
    std::fputs(usage, stderr);
    return 2;
}
