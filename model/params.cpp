// Reader of the model parameter file
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace sawquell {

std::size_t Curve::segment(double at) const {
    if (x.size() < 2) throw ModelError("a curve needs two points or more");
    auto after = std::upper_bound(x.begin(), x.end(), at);
    std::size_t i = after == x.begin() ? 0 : static_cast<std::size_t>(after - x.begin()) - 1;
    return std::min(i, x.size() - 2);
}

double Curve::value(double at) const {
    std::size_t i = segment(at);
    return y[i] + (at - x[i]) * (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
}

double Curve::slope(double at) const {
    std::size_t i = segment(at);
    return (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
}

double Curve::held_value(double at) const {
    if (x.empty()) throw ModelError("an empty curve has no value");
    return value(std::clamp(at, x.front(), x.back()));
}

bool TuningTable::holds(int code) const {
    return code >= 0 && code < codes() && !frequency_hz[static_cast<std::size_t>(code)].empty();
}

Curve TuningTable::band(int code) const {
    if (!holds(code)) throw ModelError("band code " + std::to_string(code) + " is not in the table");
    return Curve{voltages, frequency_hz[static_cast<std::size_t>(code)]};
}

double TuningTable::frequency(int code, double vtune) const { return band(code).value(vtune); }

const std::vector<double>& required_tuning_voltages() {
    static const std::vector<double> voltages{0.30, 0.40, 0.50, 0.55, 0.65, 0.70, 0.80, 0.90};
    return voltages;
}

namespace {

struct Line {
    int number;
    std::vector<std::string> words;
    std::string rest;  // text after the first word
};

class Reader {
public:
    explicit Reader(std::istream& in) : in_(in) {}

    bool next(Line& line) {
        std::string text;
        while (std::getline(in_, text)) {
            ++number_;
            auto hash = text.find('#');
            if (hash != std::string::npos) text.erase(hash);
            std::istringstream split(text);
            line.words.clear();
            for (std::string word; split >> word;) line.words.push_back(word);
            if (line.words.empty()) continue;
            line.number = number_;
            auto start = text.find(line.words[0]) + line.words[0].size();
            auto first = text.find_first_not_of(" \t\r", start);
            auto last = text.find_last_not_of(" \t\r");
            line.rest = first == std::string::npos ? "" : text.substr(first, last - first + 1);
            return true;
        }
        return false;
    }

private:
    std::istream& in_;
    int number_ = 0;
};

[[noreturn]] void fail(const Line& line, const std::string& what) {
    throw ModelError("line " + std::to_string(line.number) + ": " + what);
}

double number(const Line& line, const std::string& word) {
    const char* begin = word.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value)) fail(line, "not a number: '" + word + "'");
    return value;
}

int count(const Line& line, const std::string& word) {
    double value = number(line, word);
    if (value < 1 || value != std::floor(value) || value > 100000) fail(line, "not a count: '" + word + "'");
    return static_cast<int>(value);
}

Line data_line(Reader& reader, const Line& header, std::size_t words) {
    Line line;
    if (!reader.next(line)) fail(header, "the file ends inside its data lines");
    if (line.words.size() != words)
        fail(line, "a data line needs " + std::to_string(words) + " numbers, found " +
                       std::to_string(line.words.size()));
    return line;
}

Curve read_curve(Reader& reader, const Line& header, int points) {
    if (points < 2) fail(header, "a curve needs two points or more");
    Curve curve;
    for (int i = 0; i < points; ++i) {
        Line line = data_line(reader, header, 2);
        double voltage = number(line, line.words[0]);
        double current = number(line, line.words[1]);
        if (current < 0) fail(line, "pump currents are given as positive numbers");
        if (!curve.x.empty() && voltage <= curve.x.back()) fail(line, "node voltages must rise");
        curve.x.push_back(voltage);
        curve.y.push_back(current);
    }
    return curve;
}

// "curve charge_gain 3" and a line of vtune and gain for each point
Curve read_charge_gain(Reader& reader, const Line& header, int points) {
    if (points != charge_gain_points)
        fail(header, "the charge gain takes " + std::to_string(charge_gain_points) +
                         " points (both monitor thresholds and 0.6 V), not " + std::to_string(points));
    Curve curve;
    for (int i = 0; i < points; ++i) {
        Line line = data_line(reader, header, 2);
        double vtune = number(line, line.words[0]);
        double gain = number(line, line.words[1]);
        if (gain <= 0) fail(line, "a charge gain must be positive");
        if (!curve.x.empty() && vtune <= curve.x.back()) fail(line, "charge gain voltages must rise");
        curve.x.push_back(vtune);
        curve.y.push_back(gain);
    }
    return curve;
}

TuningTable read_tuning(Reader& reader, const Line& header) {
    if (header.words.size() < 3) fail(header, "tuning needs a code count, a voltage count and the voltages");
    int codes = count(header, header.words[1]);
    int points = count(header, header.words[2]);
    if (codes != 64) fail(header, "the tuning table must hold 64 codes");
    if (header.words.size() != static_cast<std::size_t>(3 + points))
        fail(header, "tuning announces " + std::to_string(points) + " voltages but lists " +
                         std::to_string(header.words.size() - 3));
    TuningTable table;
    for (int i = 0; i < points; ++i) {
        double voltage = number(header, header.words[static_cast<std::size_t>(3 + i)]);
        if (!table.voltages.empty() && voltage <= table.voltages.back()) fail(header, "tuning voltages must rise");
        table.voltages.push_back(voltage);
    }
    for (double required : required_tuning_voltages()) {
        bool found = std::any_of(table.voltages.begin(), table.voltages.end(),
                                 [&](double v) { return std::fabs(v - required) < 1e-9; });
        if (!found) fail(header, "tuning voltages lack " + std::to_string(required) + " V");
    }
    for (int code = 0; code < codes; ++code) {
        Line line = data_line(reader, header, static_cast<std::size_t>(1 + points));
        if (number(line, line.words[0]) != code) fail(line, "expected the line of code " + std::to_string(code));
        std::vector<double> row;
        for (int i = 0; i < points; ++i) {
            double f = number(line, line.words[static_cast<std::size_t>(1 + i)]);
            if (f <= 0) fail(line, "frequencies must be positive");
            row.push_back(f);
        }
        table.frequency_hz.push_back(row);
    }
    return table;
}

// "tuning_band M V1 .. VM" and one line of a code and M frequencies
TuningTable read_tuning_band(Reader& reader, const Line& header) {
    if (header.words.size() < 2) fail(header, "tuning_band needs a voltage count and the voltages");
    int points = count(header, header.words[1]);
    if (points < 2) fail(header, "tuning_band needs two voltages or more");
    if (header.words.size() != static_cast<std::size_t>(2 + points))
        fail(header, "tuning_band announces " + std::to_string(points) + " voltages but lists " +
                         std::to_string(header.words.size() - 2));
    TuningTable table;
    for (int i = 0; i < points; ++i) {
        double voltage = number(header, header.words[static_cast<std::size_t>(2 + i)]);
        if (!table.voltages.empty() && voltage <= table.voltages.back()) fail(header, "tuning voltages must rise");
        table.voltages.push_back(voltage);
    }
    Line line = data_line(reader, header, static_cast<std::size_t>(1 + points));
    double code = number(line, line.words[0]);
    if (code < 0 || code > 63 || code != std::floor(code)) fail(line, "the band must be a code from 0 to 63");
    table.only_band = static_cast<int>(code);
    table.frequency_hz.resize(64);
    auto& row = table.frequency_hz[static_cast<std::size_t>(table.only_band)];
    for (int i = 0; i < points; ++i) {
        double f = number(line, line.words[static_cast<std::size_t>(1 + i)]);
        if (f <= 0) fail(line, "frequencies must be positive");
        row.push_back(f);
    }
    return table;
}

}  // namespace

void require_all_bands(const ModelParams& params, const std::string& use) {
    if (params.tuning.only_band >= 0)
        throw ModelError("the parameter file holds the tuning of band " + std::to_string(params.tuning.only_band) +
                         " alone, which serves the phase step only, not " + use);
}

void require_start_time(const ModelParams& params, const std::string& use) {
    if (!params.has_vco_start)
        throw ModelError("the parameter file has no vco_start_s, which " + use + " needs");
}

ModelParams read_params(std::istream& in) {
    ModelParams params;
    std::map<std::string, double*> numbers{
        {"fref_hz", &params.fref_hz},
        {"vdd_v", &params.vdd_v},
        {"temp_c", &params.temp_c},
        {"icp_a", &params.icp_a},
        {"offset_a", &params.offset_a},
        {"r1_ohm", &params.r1_ohm},
        {"c1_f", &params.c1_f},
        {"c2_f", &params.c2_f},
        {"r3_ohm", &params.r3_ohm},
        {"c3_f", &params.c3_f},
        {"reset_delay_s", &params.reset_delay_s},
        {"divider_delay_s", &params.divider_delay_s},
        {"vco_start_s", &params.vco_start_s},
        {"vpre_v", &params.vpre_v},
        {"precharge_ohm", &params.precharge_ohm},
        {"monitor_low_v", &params.monitor_low_v},
        {"monitor_high_v", &params.monitor_high_v},
        {"monitor_low_release_v", &params.monitor_low_release_v},
        {"monitor_high_release_v", &params.monitor_high_release_v},
        {"pump_load_c_f", &params.pump_load_c_f},
        {"pump_sense_r_ohm", &params.pump_sense_r_ohm},
        {"pump_sense_c_f", &params.pump_sense_c_f},
        {"monitor_load_c_f", &params.monitor_load_c_f},
        {"monitor_sense_r_ohm", &params.monitor_sense_r_ohm},
        {"monitor_sense_c_f", &params.monitor_sense_c_f},
        {"lock_window_s", &params.lock_window_s},
    };
    std::set<std::string> seen;
    Reader reader(in);
    Line line;
    while (reader.next(line)) {
        const std::string& key = line.words[0];
        std::string item = key == "curve" && line.words.size() > 1 ? "curve " + line.words[1] : key;
        if (seen.count(item)) fail(line, "'" + item + "' is given twice");
        seen.insert(item);

        if (key == "corner") {
            if (line.words.size() != 2) fail(line, "corner takes one name");
            params.corner = line.words[1];
        } else if (key == "source") {
            if (line.rest.empty()) fail(line, "source is empty");
            params.source = line.rest;
        } else if (key == "curve") {
            if (line.words.size() != 3) fail(line, "curve takes a name and a point count");
            const std::string& name = line.words[1];
            int points = count(line, line.words[2]);
            if (name == "pump_up") params.pump_up = read_curve(reader, line, points);
            else if (name == "pump_down") params.pump_down = read_curve(reader, line, points);
            else if (name == "charge_gain") params.charge_gain = read_charge_gain(reader, line, points);
            else fail(line, "unknown curve '" + name + "'");
        } else if (key == "tuning" || key == "tuning_band") {
            if (seen.count("tuning") && seen.count("tuning_band"))
                fail(line, "a file holds tuning or tuning_band, not both");
            params.tuning = key == "tuning" ? read_tuning(reader, line) : read_tuning_band(reader, line);
        } else if (key == "charge_gain") {
            fail(line, "the charge gain is a curve against vtune: 'curve charge_gain 3' and a vtune and a gain a line");
        } else {
            auto it = numbers.find(key);
            if (it == numbers.end()) fail(line, "unknown key '" + key + "'");
            if (line.words.size() != 2) fail(line, key + " takes one number");
            *it->second = number(line, line.words[1]);
        }
    }

    // Required items. The start-up time may be left out, and every use that
    // starts the VCO with en then refuses the file.
    std::vector<std::string> required{"corner", "source", "curve pump_up", "curve pump_down", "curve charge_gain"};
    for (const auto& entry : numbers)
        if (entry.first != "vco_start_s") required.push_back(entry.first);
    for (const auto& item : required)
        if (!seen.count(item)) throw ModelError("missing '" + item + "'");
    if (!seen.count("tuning") && !seen.count("tuning_band")) throw ModelError("missing 'tuning'");
    params.has_vco_start = seen.count("vco_start_s") > 0;

    // Values that must be positive
    std::map<std::string, double> positive{
        {"fref_hz", params.fref_hz},       {"vdd_v", params.vdd_v},
        {"icp_a", params.icp_a},           {"r1_ohm", params.r1_ohm},
        {"c1_f", params.c1_f},             {"c2_f", params.c2_f},
        {"r3_ohm", params.r3_ohm},         {"c3_f", params.c3_f},
        {"reset_delay_s", params.reset_delay_s}, {"vpre_v", params.vpre_v},
        {"precharge_ohm", params.precharge_ohm}, {"monitor_low_v", params.monitor_low_v},
        {"pump_sense_r_ohm", params.pump_sense_r_ohm}, {"pump_sense_c_f", params.pump_sense_c_f},
        {"monitor_sense_r_ohm", params.monitor_sense_r_ohm}, {"monitor_sense_c_f", params.monitor_sense_c_f},
        {"lock_window_s", params.lock_window_s},
    };
    for (const auto& entry : positive)
        if (entry.second <= 0) throw ModelError(entry.first + " must be positive");
    if (params.offset_a < 0) throw ModelError("offset_a is a sinking current, given as a positive number");
    if (params.pump_load_c_f < 0 || params.monitor_load_c_f < 0) throw ModelError("a load's capacitance cannot be negative");
    if (params.divider_delay_s < 0 || params.vco_start_s < 0) throw ModelError("delays cannot be negative");
    if (params.monitor_high_v <= params.monitor_low_v) throw ModelError("monitor_high_v must exceed monitor_low_v");

    // The charge gain is measured at the thresholds of this file and at 0.6 V
    const std::vector<double> charge_at{params.monitor_low_v, 0.6, params.monitor_high_v};
    for (std::size_t i = 0; i < charge_at.size(); ++i)
        if (std::fabs(params.charge_gain.x[i] - charge_at[i]) > 1e-3)
            throw ModelError("the charge gain's points must be at monitor_low_v, 0.6 V and monitor_high_v, "
                             "point " + std::to_string(i + 1) + " is at " + std::to_string(params.charge_gain.x[i]) + " V");

    // Each output falls back on the window's side of its trip
    if (params.monitor_low_release_v < params.monitor_low_v || params.monitor_high_release_v > params.monitor_high_v ||
        params.monitor_high_release_v <= params.monitor_low_release_v)
        throw ModelError("the monitor's release thresholds must lie between its trips");
    if (params.lock_window_s <= params.reset_delay_s)
        throw ModelError("lock_window_s must exceed the detector's reset delay");
    return params;
}

ModelParams read_params_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw ModelError("cannot open " + path);
    try {
        return read_params(in);
    } catch (const ModelError& error) {
        throw ModelError(path + ": " + error.what());
    }
}

}  // namespace sawquell
