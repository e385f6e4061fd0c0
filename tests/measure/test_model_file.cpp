// Known-answer tests of the filter extraction and the model's parameter file
#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "model_file.hpp"

#include "checks.hpp"
using namespace sawquell;
using Complex = std::complex<double>;

namespace {

void near_relative(double value, double expected, double relative, const std::string& what) {
    bool ok = std::fabs(value - expected) <= relative * std::fabs(expected);
    if (!ok) std::printf("     %s: got %.9g, expected %.9g\n", what.c_str(), value, expected);
    check(ok, what);
}

const double two_pi = 6.283185307179586;

// Small-signal answers of a filter with known parts
struct Filter {
    double r1 = 8200, c1 = 94e-12, c2 = 2.1e-12, r3 = 34800;
    double out_hz = 10e6, in_hz = 200e3;

    Complex out_admittance(double c3) const { return {1 / r3, two_pi * out_hz * c3}; }
    Complex ratio() const { return 1.0 / Complex(1, two_pi * in_hz * r1 * c1); }
    Complex in_admittance() const {
        Complex jw(0, two_pi * in_hz);
        return 1 / r3 + jw * c2 + jw * c1 * ratio();
    }
};

void test_filter_values() {
    Filter filter;
    std::vector<Complex> out{filter.out_admittance(376e-15), filter.out_admittance(313e-15),
                             filter.out_admittance(340e-15)};
    auto values = filter_values(filter.out_hz, out, filter.in_hz, filter.in_admittance(), filter.ratio());
    near_relative(values.r1_ohm, 8200, 1e-9, "R1 from the C1 node and the pump node");
    near_relative(values.c1_f, 94e-12, 1e-9, "C1");
    near_relative(values.c2_f, 2.1e-12, 1e-9, "C2 under the much larger C1 branch");
    near_relative(values.r3_ohm, 34800, 1e-9, "R3");
    near_relative(values.c3_f, 376e-15, 1e-9, "C3 is the largest over the codes");
    near_relative(values.c3_min_f, 313e-15, 1e-9, "smallest C3");
    check(values.c3_largest == 0, "code of the largest C3, first");

    // the same codes in the other order
    std::vector<Complex> reversed(out.rbegin(), out.rend());
    values = filter_values(filter.out_hz, reversed, filter.in_hz, filter.in_admittance(), filter.ratio());
    near_relative(values.c3_f, 376e-15, 1e-9, "largest C3 with the codes reversed");
    near_relative(values.c3_min_f, 313e-15, 1e-9, "smallest C3 with the codes reversed");
    check(values.c3_largest == 2, "code of the largest C3, last");

    // frequencies swapped between the two analyses must not pass as the same filter
    values = filter_values(filter.in_hz, out, filter.in_hz, filter.in_admittance(), filter.ratio());
    check(std::fabs(values.c3_f / 376e-15 - 1) > 0.5, "vtune analysis frequency is used for C3");
}

// Admittance of a node loaded by a capacitance, a sense low-pass and a conductance
Complex load_admittance(double hz, double shunt, double r, double c, double conductance) {
    Complex jw(0, two_pi * hz);
    return conductance + jw * shunt + jw * c / (1.0 + jw * r * c);
}

std::vector<AdmittancePoint> load_points(double shunt, double r, double c, double conductance,
                                         std::vector<double> hz = {2e5, 1e6, 5e6}) {
    std::vector<AdmittancePoint> points;
    for (double f : hz) points.push_back({f, load_admittance(f, shunt, r, c, conductance)});
    return points;
}

void test_load_values() {
    // the pump: 0.6 pF of its own, 1.5 MOhm into 0.13 pF, and 2 uS of output conductance
    auto values = load_values(load_points(600e-15, 1.5e6, 130e-15, 2e-6));
    near_relative(values.shunt_c_f, 600e-15, 1e-6, "pump's own capacitance");
    near_relative(values.sense_r_ohm, 1.5e6, 1e-6, "pump's sense resistor, conductance left out");
    near_relative(values.sense_c_f, 130e-15, 1e-6, "pump's sense capacitance");

    // the monitor: a sense low-pass alone, its corner near the lowest frequency and near the highest
    values = load_values(load_points(0, 200e3, 580e-15, 0));
    near_relative(values.sense_r_ohm, 200e3, 1e-6, "sense resistor with no shunt");
    near_relative(values.sense_c_f, 580e-15, 1e-6, "sense capacitance with no shunt");
    check(values.shunt_c_f < 1e-20, "no shunt where there is none");
    values = load_values(load_points(3e-15, 20e6, 100e-15, 0));
    near_relative(values.sense_r_ohm, 20e6, 1e-5, "sense corner below the lowest frequency");
    values = load_values(load_points(3e-15, 20e3, 100e-15, 0));
    near_relative(values.sense_r_ohm, 20e3, 1e-5, "sense corner above the highest frequency");

    // a factor of two in either element moves the fit by the same factor
    values = load_values(load_points(600e-15, 3e6, 130e-15, 0));
    near_relative(values.sense_r_ohm, 3e6, 1e-6, "doubled sense resistor");
    values = load_values(load_points(300e-15, 1.5e6, 260e-15, 0));
    near_relative(values.shunt_c_f, 300e-15, 1e-6, "shunt and sense capacitance in the other proportion");
    near_relative(values.sense_c_f, 260e-15, 1e-6, "doubled sense capacitance");

    // refusals: points out of order, too few, no fall with frequency, a plain capacitor
    auto points = load_points(600e-15, 1.5e6, 130e-15, 0);
    std::vector<AdmittancePoint> reversed(points.rbegin(), points.rend());
    throws([&] { load_values(reversed); }, "frequencies falling");
    throws([&] { load_values({points[0], points[1]}); }, "two frequencies");
    throws([&] { load_values(load_points(600e-15, 0, 130e-15, 0)); }, "a plain capacitance has no sense low-pass");
    for (auto& point : points) point.admittance = std::conj(point.admittance);
    throws([&] { load_values(points); }, "inductive load");
    throws([&] { load_values(load_points(600e-15, 1.5e6, 130e-15, 0, {2e5, 0, 5e6})); }, "zero frequency");
}

void test_filter_refusals() {
    Filter filter;
    std::vector<Complex> out{filter.out_admittance(300e-15)};
    throws([&] { filter_values(filter.out_hz, {}, filter.in_hz, filter.in_admittance(), filter.ratio()); },
           "no vtune admittance");
    throws([&] { filter_values(filter.out_hz, out, filter.in_hz, filter.in_admittance(), std::conj(filter.ratio())); },
           "C1 node leading the pump node (sign swapped)");
    throws([&] { filter_values(filter.out_hz, out, filter.in_hz, filter.in_admittance(), 0.5 * filter.ratio()); },
           "C1 node that does not follow through R1 alone");
    throws([&] { filter_values(filter.out_hz, {std::conj(out[0])}, filter.in_hz, filter.in_admittance(),
                               filter.ratio()); },
           "inductive vtune admittance");
    std::vector<Complex> uneven{filter.out_admittance(300e-15), Complex(1.1 / filter.r3, 1e-5)};
    throws([&] { filter_values(filter.out_hz, uneven, filter.in_hz, filter.in_admittance(), filter.ratio()); },
           "R3 that changes with the code");
    throws([&] { filter_values(0, out, filter.in_hz, filter.in_admittance(), filter.ratio()); }, "zero frequency");
}

const char* figures_text =
    "fref_hz 150e6\n"
    "vdd_v 1.2\n"
    "temp_c -40\n"
    "icp_a 8.0e-4  # design\n"
    "offset_a 8.07e-5  # pump_dc.sp at 0.6 V\n"
    "r1_ohm 8220\n"
    "c1_f 9.39e-11\n"
    "c2_f 2.38e-12\n"
    "r3_ohm 34260\n"
    "c3_f 3.77e-13\n"
    "reset_delay_s 5.21e-10\n"
    "divider_delay_s 1.46e-10\n"
    "vco_start_s 2.14e-6\n"
    "vpre_v 0.6017\n"
    "precharge_ohm 72.6\n"
    "# thresholds not measured\n"
    "monitor_low_v 0.35\n"
    "monitor_high_v 0.85\n"
    "monitor_low_release_v 0.366\n"
    "monitor_high_release_v 0.836\n"
    "pump_load_c_f 6.0e-13\n"
    "pump_sense_r_ohm 1.5e6\n"
    "pump_sense_c_f 1.3e-13\n"
    "monitor_load_c_f 0\n"
    "monitor_sense_r_ohm 1.5e6\n"
    "monitor_sense_c_f 8.0e-14\n"
    "lock_window_s 2.31e-9  # lock_window.sp\n";

const char* charge_text =
    "# vtune gain\n"
    "0.35 0.962\n"
    "0.60 0.97\n"
    "0.85 0.919\n";

const char* pump_text =
    "0.15 7.149e-4 7.193e-4\n"
    "0.60 8.053e-4 8.052e-4\n"
    "1.05 8.198e-4 8.065e-4\n";

std::string tuning_text(int codes, const std::string& voltages) {
    std::ostringstream text;
    text << "code " << voltages << "\n";
    std::istringstream list(voltages);
    std::vector<double> v;
    for (double x; list >> x;) v.push_back(x);
    for (int code = 0; code < codes; ++code) {
        text << code;
        for (double x : v) text << " " << 7.35e9 + 1.75e7 * code + 7e7 * x;
        text << "\n";
    }
    return text.str();
}

const std::string contract_voltages = "0.30 0.35 0.40 0.50 0.55 0.60 0.65 0.70 0.80 0.85 0.90";

ModelParams make_params(const std::string& figures, const std::string& pump, const std::string& tuning,
                        const std::string& charge = charge_text) {
    ModelParams params;
    params.corner = "typical";
    params.source = "tools/bench_model at test";
    std::istringstream f(figures), p(pump), t(tuning), c(charge);
    params.items = read_param_items(f);
    params.charge_gain = read_charge_gain(c);
    params.pump = read_pump_curves(p);
    params.tuning = read_tuning_table(t, 1);
    return params;
}

std::string written(const ModelParams& params) {
    std::ostringstream out;
    write_model_params(out, params);
    return out.str();
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    return lines;
}

void test_params_file() {
    auto text = written(make_params(figures_text, pump_text, tuning_text(64, contract_voltages)));
    auto lines = lines_of(text);
    check(lines.size() == 2 + 26 + 1 + 5 + 2 * 4 + 1 + 64,
          "line count: header, items, comment, charge gain, pump curves, table");
    check(lines[0] == "corner typical", "corner line first");
    check(lines[1] == "source tools/bench_model at test", "source line second");
    check(lines[2] == "fref_hz 1.5e+08", "reference frequency");
    check(lines[4] == "temp_c -40", "negative temperature kept");
    check(lines[5] == "icp_a 0.0008  # design", "note after the value");
    check(text.find("# thresholds not measured\nmonitor_low_v 0.35\n") != std::string::npos,
          "comment line above its item");
    check(text.find("# delivered charge gain over icp_a at the monitor thresholds and 0.6 V\n"
                    "curve charge_gain 3\n0.35 0.962\n0.60 0.97\n0.85 0.919\ncurve pump_up 3\n") != std::string::npos,
          "charge gain after the items, in its order, before the pump curves");
    check(text.find("\ncharge_gain ") == std::string::npos, "no single charge gain");
    check(text.find("\nmonitor_high_v 0.85\nmonitor_low_release_v 0.366\nmonitor_high_release_v 0.836\n"
                    "pump_load_c_f 6e-13\npump_sense_r_ohm 1.5e+06\npump_sense_c_f 1.3e-13\nmonitor_load_c_f 0\n"
                    "monitor_sense_r_ohm 1.5e+06\nmonitor_sense_c_f 8e-14\n"
                    "lock_window_s 2.31e-09  # lock_window.sp\n") != std::string::npos,
          "release thresholds, the loads and the lock window after the trips, before the curves");
    check(text.find("curve pump_up 3\n0.15 7.149000e-04\n0.60 8.053000e-04\n1.05 8.198000e-04\n") !=
              std::string::npos,
          "up curve, up column");
    check(text.find("curve pump_down 3\n0.15 7.193000e-04\n0.60 8.052000e-04\n1.05 8.065000e-04\n") !=
              std::string::npos,
          "down curve, down column");
    check(text.find("tuning 64 11 " + contract_voltages + "\n") != std::string::npos, "tuning header");
    check(text.find("\n63 8.473500000e+09 ") != std::string::npos, "last code's first frequency");
    check(lines.back().rfind("63 ", 0) == 0, "table ends the file");

    // items in the interface's order whatever the order given
    std::string shuffled = std::string("c1_f 9.39e-11\n") + figures_text;
    shuffled.erase(shuffled.find("c1_f 9.39e-11\n", 1), 14);
    auto reordered = written(make_params(shuffled, pump_text, tuning_text(64, contract_voltages)));
    check(reordered == text, "order of the figures does not matter");
}

std::string without(const std::string& text, const std::string& line) {
    std::string result = text;
    auto at = result.find(line);
    if (at != std::string::npos) result.erase(at, line.size());
    return result;
}

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    std::string result = text;
    auto at = result.find(from);
    if (at != std::string::npos) result.replace(at, from.size(), to);
    return result;
}

void test_params_refusals() {
    std::string tuning = tuning_text(64, contract_voltages);

    // The charge gain: missing, of the wrong count, garbled, or at other voltages
    throws([&] { written(make_params(figures_text, pump_text, tuning, "# vtune gain\n")); }, "no charge gain");
    throws([&] { written(make_params(figures_text, pump_text, tuning, "0.60 0.97\n")); }, "charge gain at 0.6 V alone");
    throws([&] { written(make_params(figures_text, pump_text, tuning, without(charge_text, "0.85 0.919\n"))); },
           "charge gain of two points");
    throws([&] { written(make_params(figures_text, pump_text, tuning, std::string(charge_text) + "0.90 0.9\n")); },
           "charge gain of four points");
    throws([&] { make_params(figures_text, pump_text, tuning, replaced(charge_text, "0.97", "0.97x")); },
           "garbled charge gain");
    throws([&] { make_params(figures_text, pump_text, tuning, replaced(charge_text, " 0.97", "")); },
           "charge gain line short");
    throws([&] { make_params(figures_text, pump_text, tuning, replaced(charge_text, "0.60 ", "0.30 ")); },
           "charge gain voltages not rising");
    throws([&] { written(make_params(figures_text, pump_text, tuning, replaced(charge_text, "0.97", "-0.97"))); },
           "negative charge gain");
    throws([&] { written(make_params(figures_text, pump_text, tuning, replaced(charge_text, "0.60 ", "0.65 "))); },
           "middle point away from 0.6 V");
    throws([&] { written(make_params(figures_text, pump_text, tuning, replaced(charge_text, "0.85 ", "0.80 "))); },
           "upper point away from the upper threshold");
    throws([&] { written(make_params(replaced(figures_text, "monitor_low_v 0.35", "monitor_low_v 0.34"), pump_text,
                                     tuning)); },
           "lower threshold away from the lower point");
    throws([&] { written(make_params(std::string(figures_text) + "charge_gain 0.97\n", pump_text, tuning)); },
           "one charge gain for all vtune as an item");
    throws([] { read_charge_gain_file("tests/measure/no_such_file.txt"); }, "missing charge gain file");

    throws([&] { written(make_params(without(figures_text, "r1_ohm 8220\n"), pump_text, tuning)); }, "missing R1");
    throws([&] { written(make_params(without(figures_text, "monitor_high_v 0.85\n"), pump_text, tuning)); },
           "missing upper monitor threshold");
    throws([&] { written(make_params(std::string(figures_text) + "kvco 70e6\n", pump_text, tuning)); },
           "unknown key");
    throws([&] { written(make_params(std::string(figures_text) + "c2_f 2e-12\n", pump_text, tuning)); },
           "key given twice");
    throws([&] { make_params(replaced(figures_text, "8220", "8.2k"), pump_text, tuning); }, "garbled number");
    throws([&] { make_params(replaced(figures_text, "8220", "nan"), pump_text, tuning); }, "not a number");
    throws([&] { make_params(replaced(figures_text, "r1_ohm 8220", "r1_ohm"), pump_text, tuning); },
           "key without a value");
    throws([&] { written(make_params(replaced(figures_text, "c2_f 2.38e-12", "c2_f -2.38e-12"), pump_text, tuning)); },
           "negative capacitance");
    throws([&] { written(make_params(replaced(figures_text, "monitor_low_v 0.35", "monitor_low_v 0.9"), pump_text,
                                     tuning)); },
           "monitor thresholds swapped");
    throws([&] { make_params(std::string(figures_text) + "# stray\n", pump_text, tuning); },
           "comment that belongs to no item");
    throws([&] { written(make_params(without(figures_text, "monitor_high_release_v 0.836\n"), pump_text, tuning)); },
           "missing upper release threshold");
    throws([&] { written(make_params(without(figures_text, "lock_window_s 2.31e-9  # lock_window.sp\n"), pump_text,
                                     tuning)); },
           "missing lock window");
    throws([&] { written(make_params(without(figures_text, "monitor_sense_r_ohm 1.5e6\n"), pump_text, tuning)); },
           "missing monitor sense resistor");
    throws([&] { written(make_params(without(figures_text, "pump_load_c_f 6.0e-13\n"), pump_text, tuning)); },
           "missing pump load");
    throws([&] { written(make_params(replaced(figures_text, "pump_sense_c_f 1.3e-13", "pump_sense_c_f 0"), pump_text,
                                     tuning)); },
           "pump sense low-pass without its capacitance");
    throws([&] { written(make_params(replaced(figures_text, "monitor_high_release_v 0.836", "monitor_high_release_v 0.864"),
                                     pump_text, tuning)); },
           "upper release above its trip");
    throws([&] { written(make_params(replaced(figures_text, "monitor_low_release_v 0.366", "monitor_low_release_v 0.334"),
                                     pump_text, tuning)); },
           "lower release below its trip");
    // release thresholds given in each other's place
    throws([&] {
        written(make_params(replaced(replaced(figures_text, "monitor_low_release_v 0.366", "monitor_low_release_v 0.836"),
                                     "monitor_high_release_v 0.836", "monitor_high_release_v 0.366"),
                            pump_text, tuning));
    }, "release thresholds swapped");
    throws([&] { written(make_params(replaced(figures_text, "lock_window_s 2.31e-9", "lock_window_s 2.31e-10"),
                                     pump_text, tuning)); },
           "lock window below the reset delay (a factor of ten lost)");
    throws([&] { written(make_params(replaced(figures_text, "lock_window_s 2.31e-9", "lock_window_s -2.31e-9"),
                                     pump_text, tuning)); },
           "negative lock window");

    throws([&] { make_params(figures_text, replaced(pump_text, "7.193e-4", "-7.193e-4"), tuning); },
           "down current of the wrong sign");
    throws([&] { make_params(figures_text, replaced(pump_text, "0.60 ", "0.10 "), tuning); }, "voltages not rising");
    throws([&] { make_params(figures_text, replaced(pump_text, " 7.193e-4", ""), tuning); }, "pump line short");
    throws([&] { make_params(figures_text, "0.15 7.1e-4 7.2e-4\n", tuning); }, "a single pump point");

    throws([&] { written(make_params(figures_text, pump_text, tuning_text(63, contract_voltages))); },
           "63 codes");
    throws([&] { written(make_params(figures_text, pump_text,
                                     tuning_text(64, replaced(contract_voltages, "0.55 ", "0.45 ")))); },
           "table without 0.55 V");

    ModelParams params = make_params(figures_text, pump_text, tuning);
    params.corner = "";
    throws([&] { written(params); }, "empty corner");
}

// One band's table from the loop bench's fit, for the phase step
void test_band_tuning() {
    const std::string fit_voltages = "0.30 0.40 0.50 0.60 0.70 0.80 0.90";
    std::string one = tuning_text(1, fit_voltages);
    one.replace(one.find("\n0 ") + 1, 1, "26");
    ModelParams params = make_params(figures_text, pump_text, one);
    params.one_band = true;
    auto text = written(params);
    auto lines = lines_of(text);
    check(lines.size() == 2 + 26 + 1 + 5 + 2 * 4 + 3,
          "one-band file: header, items, comment, charge gain, pump curves, comment, table header and line");
    check(text.find("# one band, for the phase step alone\ntuning_band 7 " + fit_voltages + "\n26 7.371000000e+09 ") !=
              std::string::npos,
          "one-band header and its line, first frequency");
    check(text.find("\ntuning ") == std::string::npos, "no 64-code header");
    check(lines.back().rfind("26 ", 0) == 0, "band line ends the file");

    ModelParams two = make_params(figures_text, pump_text, tuning_text(2, fit_voltages));
    two.one_band = true;
    throws([&] { written(two); }, "two codes as one band");
    ModelParams whole = make_params(figures_text, pump_text, tuning_text(64, contract_voltages));
    whole.one_band = true;
    throws([&] { written(whole); }, "64 codes as one band");
    ModelParams high = make_params(figures_text, pump_text, replaced(one, "\n26 ", "\n64 "));
    high.one_band = true;
    throws([&] { written(high); }, "band past 63");
    ModelParams single_voltage = make_params(figures_text, pump_text, "code 0.60 0.70\n26 7.7e9 7.8e9\n");
    single_voltage.one_band = true;
    single_voltage.tuning.voltages.pop_back();
    single_voltage.tuning.frequency_hz.front().pop_back();
    throws([&] { written(single_voltage); }, "one voltage");
    ModelParams not_marked = make_params(figures_text, pump_text, one);
    throws([&] { written(not_marked); }, "one code without the one-band mark");

    // The phase step's file may leave the start-up out, a 64-code file may not
    ModelParams no_start = make_params(without(figures_text, "vco_start_s 2.14e-6\n"), pump_text, one);
    no_start.one_band = true;
    auto no_start_text = written(no_start);
    check(no_start_text.find("\nvco_start_s ") == std::string::npos &&
              no_start_text.find("\n# vco_start_s is not measured for the phase step") != std::string::npos,
          "one-band file without a start-up time, with a comment in its place");
    check(no_start_text.find("divider_delay_s 1.46e-10\n# vco_start_s") != std::string::npos,
          "the comment stands where the start-up time would");
    throws([&] { written(make_params(without(figures_text, "vco_start_s 2.14e-6\n"), pump_text,
                                     tuning_text(64, contract_voltages))); },
           "64-code file without a start-up time");
}

}  // namespace

int main() {
    test_filter_values();
    test_filter_refusals();
    test_load_values();
    test_params_file();
    test_params_refusals();
    test_band_tuning();
    std::printf("%d checks, %d failed\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
