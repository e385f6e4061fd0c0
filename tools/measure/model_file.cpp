#include "model_file.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace sawquell {

namespace {

constexpr double two_pi = 6.283185307179586;

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

double parse_number(const std::string& word, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value)) throw MeasureError(where + ": not a number: '" + word + "'");
    return value;
}

// Two decimals where that is exact (0.30), else as many as needed
std::string voltage_text(double v) {
    if (std::fabs(v * 100 - std::round(v * 100)) < 1e-9) return format("%.2f", v);
    return format("%.6g", v);
}

std::string trim(const std::string& text) {
    auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    auto end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

struct KeyRule {
    const char* key;
    bool may_be_negative;
};

// The interface's order
const KeyRule key_rules[] = {
    {"fref_hz", false},         {"vdd_v", false},        {"temp_c", true},         {"icp_a", false},
    {"offset_a", false},        {"r1_ohm", false},       {"c1_f", false},          {"c2_f", false},
    {"r3_ohm", false},          {"c3_f", false},         {"reset_delay_s", false}, {"divider_delay_s", false},
    {"vco_start_s", false},     {"vpre_v", false},       {"precharge_ohm", false}, {"monitor_low_v", false},
    {"monitor_high_v", false},
    {"monitor_low_release_v", false}, {"monitor_high_release_v", false},
    {"pump_load_c_f", true},    {"pump_sense_r_ohm", false}, {"pump_sense_c_f", false},
    {"monitor_load_c_f", true}, {"monitor_sense_r_ohm", false}, {"monitor_sense_c_f", false},
    {"lock_window_s", false},
};

const double tuning_voltages[] = {0.30, 0.40, 0.50, 0.55, 0.65, 0.70, 0.80, 0.90};

void write_comments(std::ostream& out, const std::vector<std::string>& comments) {
    for (const auto& comment : comments) out << "# " << comment << "\n";
}

void check_curve(const std::vector<CurvePoint>& curve, const std::string& name) {
    if (curve.size() < 2) throw MeasureError(name + " needs at least two points");
    for (std::size_t i = 0; i < curve.size(); ++i) {
        if (!(curve[i].current > 0)) throw MeasureError(name + ": current not positive at " +
                                                        format("%.3f V", curve[i].voltage));
        if (i > 0 && !(curve[i].voltage > curve[i - 1].voltage))
            throw MeasureError(name + ": voltages must rise");
    }
}

void write_curve(std::ostream& out, const std::vector<CurvePoint>& curve, const std::string& name) {
    out << "curve " << name << " " << curve.size() << "\n";
    for (const auto& point : curve) out << voltage_text(point.voltage) << " " << format("%.6e", point.current) << "\n";
}

// At the two thresholds and 0.6 V, the model's reader allowing 1 mV
void check_charge_gain(const std::vector<GainPoint>& points, double low, double high) {
    if (points.size() != 3)
        throw MeasureError("the charge gain needs 3 points, has " + std::to_string(points.size()));
    const double at[] = {low, 0.6, high};
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (!(points[i].gain > 0) || !std::isfinite(points[i].gain))
            throw MeasureError("charge gain not positive at " + format("%.4f V", points[i].vtune));
        if (!(std::fabs(points[i].vtune - at[i]) <= 1e-3))
            throw MeasureError("charge gain point " + std::to_string(i + 1) + " at " + format("%.4f V", points[i].vtune) +
                               ", not at " + format("%.4f V", at[i]));
    }
}

void check_tuning(const TuningTable& table) {
    if (table.codes.size() != 64) throw MeasureError("tuning table needs 64 codes, has " +
                                                     std::to_string(table.codes.size()));
    for (std::size_t i = 0; i < table.codes.size(); ++i)
        if (table.codes[i] != static_cast<int>(i)) throw MeasureError("tuning table codes must run 0 to 63 in order");
    for (double required : tuning_voltages) {
        bool found = false;
        for (double v : table.voltages) found = found || std::fabs(v - required) < 1e-6;
        if (!found) throw MeasureError("tuning table lacks vtune " + format("%.2f V", required));
    }
    for (std::size_t j = 1; j < table.voltages.size(); ++j)
        if (!(table.voltages[j] > table.voltages[j - 1])) throw MeasureError("tuning voltages must rise");
    for (const auto& row : table.frequency_hz) {
        if (row.size() != table.voltages.size()) throw MeasureError("tuning table row of the wrong length");
        for (double f : row)
            if (!(f > 0) || !std::isfinite(f)) throw MeasureError("tuning table holds a frequency that is not positive");
    }
}

void check_band_tuning(const TuningTable& table) {
    if (table.codes.size() != 1) throw MeasureError("a one-band table needs exactly one code, has " +
                                                    std::to_string(table.codes.size()));
    if (table.codes.front() < 0 || table.codes.front() > 63) throw MeasureError("the band must be a code from 0 to 63");
    if (table.voltages.size() < 2) throw MeasureError("a one-band table needs two voltages or more");
    for (std::size_t j = 1; j < table.voltages.size(); ++j)
        if (!(table.voltages[j] > table.voltages[j - 1])) throw MeasureError("tuning voltages must rise");
    for (double f : table.frequency_hz.front())
        if (!(f > 0) || !std::isfinite(f)) throw MeasureError("tuning table holds a frequency that is not positive");
}

}  // namespace

FilterValues filter_values(double out_hz, const std::vector<std::complex<double>>& out_admittance, double in_hz,
                           std::complex<double> in_admittance, std::complex<double> c1_ratio) {
    if (out_admittance.empty()) throw MeasureError("no vtune admittance");
    if (!(out_hz > 0) || !(in_hz > 0)) throw MeasureError("analysis frequencies must be positive");
    double omega_out = two_pi * out_hz;
    double omega_in = two_pi * in_hz;

    // R3 and C3 from vtune with the pump node held
    FilterValues values{};
    double conductance = 0;
    for (const auto& y : out_admittance) {
        if (!(y.real() > 0) || !(y.imag() > 0)) throw MeasureError("vtune admittance is not an R3 with a capacitance");
        conductance += y.real();
    }
    conductance /= static_cast<double>(out_admittance.size());
    for (const auto& y : out_admittance)
        if (std::fabs(y.real() / conductance - 1) > 0.02) throw MeasureError("R3 differs by over 2 % between codes");
    values.r3_ohm = 1 / conductance;
    values.c3_f = -1;
    values.c3_min_f = 1e300;
    for (std::size_t k = 0; k < out_admittance.size(); ++k) {
        double c = out_admittance[k].imag() / omega_out;
        if (c > values.c3_f) {
            values.c3_f = c;
            values.c3_largest = k;
        }
        values.c3_min_f = std::min(values.c3_min_f, c);
    }

    // The C1 node follows the pump node through R1 alone, so its ratio is 1 / (1 + j w R1 C1)
    if (std::abs(c1_ratio) == 0) throw MeasureError("C1 node ratio is zero");
    std::complex<double> inverse = 1.0 / c1_ratio;
    if (std::fabs(inverse.real() - 1) > 0.05)
        throw MeasureError("C1 node does not follow the pump node through R1 alone");
    double tau1 = inverse.imag() / omega_in;

    // What is left at the pump node after R3 is j w C2 + j w C1 times that ratio
    std::complex<double> rest = in_admittance - conductance;
    values.c1_f = -rest.real() / (omega_in * c1_ratio.imag());
    values.c2_f = rest.imag() / omega_in - values.c1_f * c1_ratio.real();
    values.r1_ohm = tau1 / values.c1_f;
    if (!(tau1 > 0) || !(values.c1_f > 0) || !(values.c2_f > 0) || !(values.r1_ohm > 0))
        throw MeasureError("filter values are not all positive");
    return values;
}

LoadValues load_values(const std::vector<AdmittancePoint>& points) {
    if (points.size() != 3) throw MeasureError("a load needs its admittance at three frequencies");
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (!(points[i].hz > 0)) throw MeasureError("analysis frequencies must be positive");
        if (i > 0 && !(points[i].hz > points[i - 1].hz)) throw MeasureError("load frequencies must rise");
    }

    // Im(Y) / w = Cs + Cb / (1 + (w tau)^2), falling with frequency; the
    // share of the fall that lies between the first two points rises with tau
    double capacitance[3], omega[3];
    for (std::size_t i = 0; i < 3; ++i) {
        omega[i] = two_pi * points[i].hz;
        capacitance[i] = points[i].admittance.imag() / omega[i];
    }
    if (!(capacitance[0] > capacitance[1] && capacitance[1] > capacitance[2] && capacitance[2] > 0))
        throw MeasureError("the load's capacitance does not fall with frequency as a sense low-pass");
    auto through = [&](std::size_t i, double tau) { return 1 / (1 + omega[i] * omega[i] * tau * tau); };
    auto share = [&](double tau) {
        return (through(0, tau) - through(1, tau)) / (through(0, tau) - through(2, tau));
    };
    const double wanted = (capacitance[0] - capacitance[1]) / (capacitance[0] - capacitance[2]);
    double low = 1e-3 / omega[2], high = 1e3 / omega[0];
    if (!(wanted > share(low) && wanted < share(high)))
        throw MeasureError("no sense low-pass fits the load's capacitance at the three frequencies");
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(low * high);
        if (share(middle) < wanted) low = middle;
        else high = middle;
    }
    const double tau = std::sqrt(low * high);

    LoadValues values{};
    values.sense_c_f = (capacitance[0] - capacitance[2]) / (through(0, tau) - through(2, tau));
    values.shunt_c_f = capacitance[0] - values.sense_c_f * through(0, tau);
    values.sense_r_ohm = tau / values.sense_c_f;
    // A shunt a little below zero is the fit's round-off on a bare sense low-pass
    if (values.shunt_c_f < -1e-3 * values.sense_c_f) throw MeasureError("the load's shunt capacitance is negative");
    values.shunt_c_f = std::max(values.shunt_c_f, 0.0);
    return values;
}

std::vector<ParamItem> read_param_items(std::istream& in) {
    std::vector<ParamItem> items;
    std::vector<std::string> comments;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::string where = "figures line " + std::to_string(line_number);
        std::string text = trim(line);
        if (text.empty()) continue;
        if (text[0] == '#') {
            comments.push_back(trim(text.substr(1)));
            continue;
        }
        std::string note;
        auto hash = text.find('#');
        if (hash != std::string::npos) {
            note = trim(text.substr(hash + 1));
            text = trim(text.substr(0, hash));
        }
        std::istringstream words(text);
        std::string key, value, extra;
        words >> key >> value;
        if (key.empty() || value.empty() || (words >> extra)) throw MeasureError(where + ": expected 'key value'");
        items.push_back({key, parse_number(value, where), comments, note});
        comments.clear();
    }
    if (!comments.empty()) throw MeasureError("figures end with a comment that belongs to no item");
    return items;
}

std::vector<ParamItem> read_param_items_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot open '" + path + "'");
    return read_param_items(in);
}

PumpCurves read_pump_curves(std::istream& in) {
    PumpCurves curves;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::string text = trim(line);
        if (text.empty() || text[0] == '#') continue;
        std::string where = "pump line " + std::to_string(line_number);
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.size() != 3) throw MeasureError(where + ": expected 'voltage up down'");
        double voltage = parse_number(fields[0], where);
        curves.up.push_back({voltage, parse_number(fields[1], where)});
        curves.down.push_back({voltage, parse_number(fields[2], where)});
    }
    check_curve(curves.up, "pump_up");
    check_curve(curves.down, "pump_down");
    return curves;
}

PumpCurves read_pump_curves_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot open '" + path + "'");
    return read_pump_curves(in);
}

std::vector<GainPoint> read_charge_gain(std::istream& in) {
    std::vector<GainPoint> points;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::string text = trim(line);
        if (text.empty() || text[0] == '#') continue;
        std::string where = "charge gain line " + std::to_string(line_number);
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.size() != 2) throw MeasureError(where + ": expected 'vtune gain'");
        double vtune = parse_number(fields[0], where);
        double gain = parse_number(fields[1], where);
        if (!points.empty() && !(vtune > points.back().vtune)) throw MeasureError(where + ": vtune must rise");
        points.push_back({vtune, gain});
    }
    if (points.empty()) throw MeasureError("no charge gain");
    return points;
}

std::vector<GainPoint> read_charge_gain_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot open '" + path + "'");
    return read_charge_gain(in);
}

void write_model_params(std::ostream& out, const ModelParams& params) {
    if (params.corner.empty() || params.corner.find_first_of(" \t\n#") != std::string::npos)
        throw MeasureError("corner must be one word");
    if (trim(params.source).empty() || params.source.find('\n') != std::string::npos)
        throw MeasureError("source must be one line of text");

    std::map<std::string, const ParamItem*> given;
    for (const auto& item : params.items) {
        bool known = false;
        for (const auto& rule : key_rules) known = known || item.key == rule.key;
        if (!known) throw MeasureError("unknown key '" + item.key + "'");
        if (given.count(item.key)) throw MeasureError("key '" + item.key + "' given twice");
        given[item.key] = &item;
    }
    for (const auto& rule : key_rules) {
        auto it = given.find(rule.key);
        if (it == given.end()) {
            const std::string key = rule.key;
            if (!(key == "vco_start_s" && params.one_band)) throw MeasureError("missing key '" + key + "'");
            continue;
        }
        if (!rule.may_be_negative && !(it->second->value > 0))
            throw MeasureError(std::string("key '") + rule.key + "' must be positive");
    }
    if (given.at("monitor_low_v")->value >= given.at("monitor_high_v")->value)
        throw MeasureError("monitor thresholds out of order");
    check_charge_gain(params.charge_gain, given.at("monitor_low_v")->value, given.at("monitor_high_v")->value);
    if (given.at("monitor_low_release_v")->value < given.at("monitor_low_v")->value ||
        given.at("monitor_high_release_v")->value > given.at("monitor_high_v")->value ||
        given.at("monitor_high_release_v")->value <= given.at("monitor_low_release_v")->value)
        throw MeasureError("monitor release thresholds not between the trips");
    if (given.at("lock_window_s")->value <= given.at("reset_delay_s")->value)
        throw MeasureError("lock window no wider than the detector's reset");
    check_curve(params.pump.up, "pump_up");
    check_curve(params.pump.down, "pump_down");
    if (params.one_band) check_band_tuning(params.tuning);
    else check_tuning(params.tuning);

    out << "corner " << params.corner << "\n";
    out << "source " << trim(params.source) << "\n";
    for (const auto& rule : key_rules) {
        auto it = given.find(rule.key);
        if (it == given.end()) {
            out << "# vco_start_s is not measured for the phase step, so cold starts refuse this file\n";
            continue;
        }
        const ParamItem& item = *it->second;
        write_comments(out, item.comments);
        out << item.key << " " << format("%.6g", item.value);
        if (!item.note.empty()) out << "  # " << item.note;
        out << "\n";
    }
    out << "# delivered charge gain over icp_a at the monitor thresholds and 0.6 V\n";
    out << "curve charge_gain " << params.charge_gain.size() << "\n";
    for (const auto& point : params.charge_gain) out << voltage_text(point.vtune) << " " << format("%.6g", point.gain) << "\n";
    write_curve(out, params.pump.up, "pump_up");
    write_curve(out, params.pump.down, "pump_down");

    const TuningTable& table = params.tuning;
    if (params.one_band) out << "# one band, for the phase step alone\ntuning_band " << table.voltages.size();
    else out << "tuning " << table.codes.size() << " " << table.voltages.size();
    for (double v : table.voltages) out << " " << voltage_text(v);
    out << "\n";
    for (std::size_t i = 0; i < table.codes.size(); ++i) {
        out << table.codes[i];
        for (double f : table.frequency_hz[i]) out << " " << format("%.9e", f);
        out << "\n";
    }
}

namespace {

std::map<std::string, std::string> command_options(int argc, char** argv) {
    std::map<std::string, std::string> options;
    for (int i = 2; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw MeasureError("bad option '" + key + "'");
        if (options.count(key.substr(2))) throw MeasureError("option '" + key + "' given twice");
        options[key.substr(2)] = argv[i + 1];
    }
    return options;
}

std::string required(const std::map<std::string, std::string>& options, const std::string& key) {
    auto it = options.find(key);
    if (it == options.end()) throw MeasureError("missing --" + key);
    return it->second;
}

std::complex<double> complex_number(const std::string& text) {
    auto comma = text.find(',');
    if (comma == std::string::npos) throw MeasureError("expected RE,IM: '" + text + "'");
    return {parse_number(text.substr(0, comma), "real part"), parse_number(text.substr(comma + 1), "imaginary part")};
}

}  // namespace

int filter_command(int argc, char** argv) {
    auto options = command_options(argc, argv);
    std::vector<std::complex<double>> out_admittance;
    std::istringstream list(required(options, "out"));
    for (std::string word; list >> word;) out_admittance.push_back(complex_number(word));
    auto values = filter_values(parse_number(required(options, "out-hz"), "--out-hz"), out_admittance,
                                parse_number(required(options, "in-hz"), "--in-hz"),
                                complex_number(required(options, "in")), complex_number(required(options, "ratio")));
    std::printf("r1_ohm = %.6g\n", values.r1_ohm);
    std::printf("c1_f = %.6g\n", values.c1_f);
    std::printf("c2_f = %.6g\n", values.c2_f);
    std::printf("r3_ohm = %.6g\n", values.r3_ohm);
    std::printf("c3_f = %.6g\n", values.c3_f);
    std::printf("c3_min_f = %.6g\n", values.c3_min_f);
    std::printf("c3_largest_index = %zu\n", values.c3_largest);
    return 0;
}

int load_command(int argc, char** argv) {
    auto options = command_options(argc, argv);
    std::vector<AdmittancePoint> points;
    std::istringstream list(required(options, "at"));
    for (std::string word; list >> word;) {
        auto comma = word.find(',');
        if (comma == std::string::npos) throw MeasureError("expected HZ,RE,IM: '" + word + "'");
        points.push_back({parse_number(word.substr(0, comma), "frequency"), complex_number(word.substr(comma + 1))});
    }
    auto values = load_values(points);
    std::printf("shunt_c_f = %.6g\n", values.shunt_c_f);
    std::printf("sense_r_ohm = %.6g\n", values.sense_r_ohm);
    std::printf("sense_c_f = %.6g\n", values.sense_c_f);
    return 0;
}

int params_command(int argc, char** argv) {
    auto options = command_options(argc, argv);
    ModelParams params;
    params.corner = required(options, "corner");
    params.source = required(options, "source");
    params.items = read_param_items_file(required(options, "figures"));
    params.charge_gain = read_charge_gain_file(required(options, "charge"));
    params.pump = read_pump_curves_file(required(options, "pump"));
    if (options.count("tuning") == options.count("band-tuning"))
        throw MeasureError("give --tuning for 64 codes or --band-tuning for one band");
    params.one_band = options.count("band-tuning") > 0;
    params.tuning = params.one_band ? read_tuning_table_file(options.at("band-tuning"), 1)
                                    : read_tuning_table_file(options.at("tuning"));
    std::ostringstream text;
    write_model_params(text, params);
    std::fputs(text.str().c_str(), stdout);
    return 0;
}

}  // namespace sawquell
