#include "step.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace sawquell {

namespace {

// Shortest response worth comparing, as the model's own phase step
constexpr std::size_t fewest_cycles = 80;

double mean_of_tail(const std::vector<double>& values, std::size_t count) {
    double sum = 0;
    for (std::size_t k = count - settled_cycles; k < count; ++k) sum += values[k];
    return sum / settled_cycles;
}

double largest_magnitude(const std::vector<double>& values) {
    double peak = 0;
    for (double v : values)
        if (std::fabs(v) > std::fabs(peak)) peak = v;
    return peak;
}

double parse(const std::string& word, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != word.size() || !std::isfinite(value))
        throw MeasureError(where + ": not a number: '" + word + "'");
    return value;
}

}  // namespace

std::vector<double> step_phase_errors(const std::vector<double>& core_edges,
                                      const std::vector<double>& reference_edges, double ratio,
                                      double reference_hz) {
    if (!(ratio > 0) || !(reference_hz > 0)) throw MeasureError("ratio and reference must be positive");
    if (core_edges.size() < 2) throw MeasureError("fewer than two core clock edges");
    if (reference_edges.empty()) throw MeasureError("no reference edge");
    if (reference_edges.front() <= core_edges.front())
        throw MeasureError("the first reference edge comes before the core clock starts");

    // Core clock cycles at each reference edge, interpolated between its edges
    std::vector<double> cycles;
    for (double r : reference_edges) {
        auto after = std::upper_bound(core_edges.begin(), core_edges.end(), r);
        if (after == core_edges.end()) break;
        double before = *(after - 1);
        cycles.push_back(static_cast<double>(after - 1 - core_edges.begin()) + (r - before) / (*after - before));
    }
    if (cycles.size() < fewest_cycles)
        throw MeasureError("the run holds " + std::to_string(cycles.size()) + " reference cycles, fewer than " +
                           std::to_string(fewest_cycles));

    const double core_hz = ratio * reference_hz;
    std::vector<double> errors;
    for (std::size_t k = 0; k < cycles.size(); ++k)
        errors.push_back((cycles[k] - cycles.front() - ratio * static_cast<double>(k)) / core_hz);
    double settled = mean_of_tail(errors, errors.size());
    for (double& e : errors) e -= settled;
    return errors;
}

std::vector<double> read_model_step(std::istream& in) {
    std::vector<double> errors;
    std::string line;
    int line_number = 0;
    std::size_t columns = 0, cycle_column = 0, error_column = 0;
    bool have_header = false;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream split(line);
        std::vector<std::string> words;
        for (std::string word; split >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;
        std::string where = "model step line " + std::to_string(line_number);

        if (!have_header) {
            auto find = [&](const std::string& name) {
                auto it = std::find(words.begin(), words.end(), name);
                if (it == words.end()) throw MeasureError(where + ": the header has no column '" + name + "'");
                return static_cast<std::size_t>(it - words.begin());
            };
            cycle_column = find("cycle");
            error_column = find("phase_error_ps");
            columns = words.size();
            have_header = true;
            continue;
        }

        if (words.size() != columns) throw MeasureError(where + ": wrong number of values");
        std::vector<double> values;
        for (const auto& word : words) values.push_back(parse(word, where));
        if (values[cycle_column] != static_cast<double>(errors.size()))
            throw MeasureError(where + ": expected cycle " + std::to_string(errors.size()));
        errors.push_back(values[error_column] * 1e-12);
    }
    if (!have_header) throw MeasureError("the model step file has no header");
    if (errors.empty()) throw MeasureError("the model step file holds no cycle");
    return errors;
}

std::vector<double> read_model_step_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot open '" + path + "'");
    return read_model_step(in);
}

StepAgreement step_agreement(const std::vector<double>& transistor, const std::vector<double>& model) {
    const std::size_t count = transistor.size();
    if (count < fewest_cycles) throw MeasureError("the transistor response is shorter than " +
                                                  std::to_string(fewest_cycles) + " cycles");
    if (model.size() < count)
        throw MeasureError("the model response holds " + std::to_string(model.size()) + " cycles, the transistor run " +
                           std::to_string(count));

    StepAgreement result{};
    result.cycles = count;
    double transistor_settled = mean_of_tail(transistor, count);
    double model_settled = mean_of_tail(model, count);
    double sum = 0;
    for (std::size_t k = 0; k < count; ++k) {
        result.transistor_s.push_back(transistor[k] - transistor_settled);
        result.model_s.push_back(model[k] - model_settled);
        double difference = result.model_s.back() - result.transistor_s.back();
        sum += difference * difference;
    }
    result.transistor_peak_s = largest_magnitude(result.transistor_s);
    result.model_peak_s = largest_magnitude(result.model_s);
    if (result.transistor_peak_s == 0) throw MeasureError("the transistor response has no step");
    result.error_pct = 100 * std::sqrt(sum / static_cast<double>(count)) / std::fabs(result.transistor_peak_s);
    result.transistor_start_s = result.transistor_s.front();
    result.model_start_s = result.model_s.front();
    return result;
}

namespace {

std::map<std::string, std::string> options_from(int argc, char** argv, int first) {
    std::map<std::string, std::string> options;
    for (int i = first; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw MeasureError("bad option '" + key + "'");
        if (options.count(key.substr(2))) throw MeasureError("option '" + key + "' given twice");
        options[key.substr(2)] = argv[i + 1];
    }
    return options;
}

const std::string& option(const std::map<std::string, std::string>& options, const std::string& key) {
    auto it = options.find(key);
    if (it == options.end()) throw MeasureError("missing --" + key);
    return it->second;
}

// COL:LEVEL, rising edges
std::vector<double> rising(const Waveform& wave, const std::string& text, double hysteresis) {
    auto colon = text.rfind(':');
    if (colon == std::string::npos) throw MeasureError("'" + text + "' needs a level after a colon");
    return crossings(wave.time, wave.column(text.substr(0, colon)), parse(text.substr(colon + 1), text),
                     Edge::rising, hysteresis);
}

void show(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

}  // namespace

int agreement_command(int argc, char** argv) {
    if (argc < 3) throw MeasureError("agreement needs a waveform");
    Waveform wave = read_waveform_file(argv[2]);
    auto options = options_from(argc, argv, 3);
    double ratio = parse(option(options, "ratio"), "--ratio");
    double reference_hz = parse(option(options, "reference"), "--reference");
    auto transistor = step_phase_errors(rising(wave, option(options, "core"), 0.02),
                                        rising(wave, option(options, "ref"), 0.1), ratio, reference_hz);
    auto result = step_agreement(transistor, read_model_step_file(option(options, "model")));

    if (options.count("out")) {
        std::ofstream out(options["out"]);
        out << "cycle transistor_ps model_ps\n";
        char text[96];
        for (std::size_t k = 0; k < result.cycles; ++k) {
            std::snprintf(text, sizeof text, "%zu %.4f %.4f\n", k, result.transistor_s[k] * 1e12,
                          result.model_s[k] * 1e12);
            out << text;
        }
        if (!out) throw MeasureError("cannot write '" + options["out"] + "'");
    }
    show("model_error_pct", result.error_pct);
    show("step_cycles", static_cast<double>(result.cycles));
    show("step_transistor_start_ps", result.transistor_start_s * 1e12);
    show("step_model_start_ps", result.model_start_s * 1e12);
    show("step_transistor_peak_ps", result.transistor_peak_s * 1e12);
    show("step_model_peak_ps", result.model_peak_s * 1e12);
    return 0;
}

}  // namespace sawquell
