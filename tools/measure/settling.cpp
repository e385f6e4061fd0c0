#include "settling.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace sawquell {

namespace {

using Options = std::map<std::string, std::string>;

Options options_from(int argc, char** argv, int first) {
    Options options;
    for (int i = first; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw MeasureError("bad option '" + key + "'");
        options[key.substr(2)] = argv[i + 1];
    }
    return options;
}

const std::string& option(const Options& options, const std::string& key) {
    auto it = options.find(key);
    if (it == options.end()) throw MeasureError("missing --" + key);
    return it->second;
}

double value_of(const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value)) throw MeasureError("not a number: '" + text + "'");
    return value;
}

std::vector<double> values_of(const std::string& list) {
    std::vector<double> values;
    std::istringstream words(list);
    for (std::string word; words >> word;) values.push_back(value_of(word));
    return values;
}

void show(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

bool same(double a, double b) { return std::fabs(a - b) < 1e-9; }

std::size_t row_of(const TuningTable& table, int code) {
    std::size_t found = table.codes.size();
    for (std::size_t i = 0; i < table.codes.size(); ++i) {
        if (table.codes[i] != code) continue;
        if (found != table.codes.size()) throw MeasureError("code " + std::to_string(code) + " appears twice");
        found = i;
    }
    if (found == table.codes.size()) throw MeasureError("the reference has no code " + std::to_string(code));
    return found;
}

}  // namespace

SettlingComparison compare_settling(const TuningTable& table, const TuningTable& settled,
                                    const std::vector<double>& centres, double half_step) {
    if (table.codes.empty()) throw MeasureError("no codes to compare");
    if (table.codes.size() != settled.codes.size()) throw MeasureError("the two tables hold different codes");
    if (table.voltages.size() != settled.voltages.size()) throw MeasureError("the two tables differ in columns");
    for (std::size_t j = 0; j < table.voltages.size(); ++j)
        if (!same(table.voltages[j], settled.voltages[j])) throw MeasureError("the two tables differ in columns");
    for (std::size_t j = 1; j < table.voltages.size(); ++j)
        if (table.voltages[j] <= table.voltages[j - 1]) throw MeasureError("columns must rise");

    SettlingComparison result{};
    bool first_point = true, first_segment = true;
    for (std::size_t i = 0; i < table.codes.size(); ++i) {
        int code = table.codes[i];
        const auto& ours = table.frequency_hz[i];
        const auto& theirs = settled.frequency_hz[row_of(settled, code)];
        for (std::size_t j = 0; j < ours.size(); ++j) {
            PointError point{code, table.voltages[j], ours[j], theirs[j], (ours[j] / theirs[j] - 1) * 1e6};
            result.points.push_back(point);
            if (first_point || std::fabs(point.ppm) > std::fabs(result.worst_point.ppm)) result.worst_point = point;
            first_point = false;
        }
        for (std::size_t j = 1; j < ours.size(); ++j) {
            double low = table.voltages[j - 1], high = table.voltages[j];
            double gain = slope(low, ours[j - 1], high, ours[j]) * 1e-6;
            double settled_gain = slope(low, theirs[j - 1], high, theirs[j]) * 1e-6;
            if (settled_gain == 0) throw MeasureError("the reference has a flat segment");
            bool gain_point = false;
            for (double centre : centres)
                if (same(0.5 * (low + high), centre) && same(high - low, 2 * half_step)) gain_point = true;
            SegmentError segment{code,         low, high, gain, settled_gain, (gain / settled_gain - 1) * 100,
                                 gain_point};
            result.segments.push_back(segment);
            if (first_segment || std::fabs(segment.pct) > std::fabs(result.worst_segment.pct))
                result.worst_segment = segment;
            first_segment = false;
        }
    }
    if (first_segment) throw MeasureError("the tables need two columns or more");
    return result;
}

double window_frequency(const Waveform& wave, const std::string& column, double end, double width) {
    if (width <= 0) throw MeasureError("a window needs a positive width");
    if (end > wave.time.back() || end - width < wave.time.front())
        throw MeasureError("a window lies outside the wave");
    return mean_frequency(smooth_crossings(wave.time, wave.column(column), 0.0, Edge::rising, 0.05, end - width, end));
}

int windows_command(int argc, char** argv) {
    if (argc < 8) throw MeasureError("windows needs codes, voltages, window ends, a width, a column and waves");
    auto codes = values_of(argv[2]);
    auto voltages = values_of(argv[3]);
    auto ends = values_of(argv[4]);
    double width = value_of(argv[5]);
    std::string column = argv[6];
    if (codes.empty() || voltages.empty()) throw MeasureError("no codes or no voltages");
    if (ends.size() != voltages.size()) throw MeasureError("one window end is needed for each voltage");

    int first_option = 7 + static_cast<int>(codes.size());
    if (argc < first_option) throw MeasureError("one wave is needed for each code");
    for (int i = 7; i < first_option; ++i)
        if (std::string(argv[i]).rfind("--", 0) == 0) throw MeasureError("one wave is needed for each code");
    auto options = options_from(argc, argv, first_option);
    bool repeat = options.count("repeat") != 0;
    std::ofstream drift;
    if (repeat) {
        drift.open(option(options, "drift"));
        if (!drift) throw MeasureError("cannot write '" + options["drift"] + "'");
        drift << "code first_hz repeat_hz drift_ppm\n";
    }

    std::printf("code");
    for (double v : voltages) std::printf(" %.4f", v);
    std::printf("\n");
    for (std::size_t i = 0; i < codes.size(); ++i) {
        Waveform wave = read_waveform_file(argv[7 + i]);
        std::vector<double> row;
        for (double end : ends) row.push_back(window_frequency(wave, column, end, width));
        std::printf("%d", static_cast<int>(codes[i]));
        for (double f : row) std::printf(" %.9e", f);
        std::printf("\n");
        if (repeat) {
            double again = window_frequency(wave, column, value_of(options["repeat"]), width);
            char line[160];
            std::snprintf(line, sizeof line, "%d %.9e %.9e %.3f\n", static_cast<int>(codes[i]), row.front(), again,
                          (again / row.front() - 1) * 1e6);
            drift << line;
        }
    }
    return 0;
}

int settling_command(int argc, char** argv) {
    if (argc < 4) throw MeasureError("settling needs a table and a settled reference");
    TuningTable table = read_tuning_table_file(argv[2], 1);
    TuningTable settled = read_tuning_table_file(argv[3], 1);
    auto options = options_from(argc, argv, 4);
    double ppm_limit = value_of(option(options, "ppm"));
    double gain_limit = value_of(option(options, "gain-pct"));
    if (ppm_limit <= 0 || gain_limit <= 0) throw MeasureError("limits must be positive");

    const std::vector<double> centres{0.35, 0.45, 0.6, 0.75, 0.85};
    auto result = compare_settling(table, settled, centres, 0.05);

    double worst_gain_point = 0;
    bool have_gain_point = false;
    for (const auto& segment : result.segments)
        if (segment.gain_point && (!have_gain_point || std::fabs(segment.pct) > std::fabs(worst_gain_point))) {
            worst_gain_point = segment.pct;
            have_gain_point = true;
        }
    if (!have_gain_point) throw MeasureError("the columns hold none of the gain points");

    if (options.count("out")) {
        std::ofstream out(options["out"]);
        if (!out) throw MeasureError("cannot write '" + options["out"] + "'");
        char line[200];
        out << "| Code | vtune (V) | Table (GHz) | Settled (GHz) | Error (ppm) |\n|---|---|---|---|---|\n";
        for (const auto& p : result.points) {
            std::snprintf(line, sizeof line, "| %d | %.2f | %.6f | %.6f | %+.1f |\n", p.code, p.vtune,
                          p.table_hz * 1e-9, p.settled_hz * 1e-9, p.ppm);
            out << line;
        }
        out << "\n| Code | Segment (V) | Gain point | Table (MHz/V) | Settled (MHz/V) | Error (%) |\n"
               "|---|---|---|---|---|---|\n";
        for (const auto& s : result.segments) {
            std::snprintf(line, sizeof line, "| %d | %.2f to %.2f | %s | %.2f | %.2f | %+.2f |\n", s.code, s.low,
                          s.high, s.gain_point ? "yes" : "", s.table_mhz_per_v, s.settled_mhz_per_v, s.pct);
            out << line;
        }
        if (!out) throw MeasureError("cannot write '" + options["out"] + "'");
    }

    show("settling_worst_ppm", result.worst_point.ppm);
    show("settling_worst_ppm_code", result.worst_point.code);
    show("settling_worst_ppm_vtune_v", result.worst_point.vtune);
    show("settling_worst_gain_pct", result.worst_segment.pct);
    show("settling_worst_gain_code", result.worst_segment.code);
    show("settling_worst_gain_low_v", result.worst_segment.low);
    show("settling_worst_gain_high_v", result.worst_segment.high);
    show("settling_worst_gain_point_pct", worst_gain_point);

    if (options.count("drift")) {
        std::ifstream in(options["drift"]);
        if (!in) throw MeasureError("cannot open '" + options["drift"] + "'");
        std::string line;
        double worst = 0;
        int rows = 0;
        while (std::getline(in, line)) {
            std::istringstream words(line);
            std::string code, first, again, ppm, extra;
            if (!(words >> code >> first >> again >> ppm) || (words >> extra))
                throw MeasureError("bad line in the drift file: '" + line + "'");
            if (code == "code") continue;
            double value = value_of(ppm);
            if (rows == 0 || std::fabs(value) > std::fabs(worst)) worst = value;
            ++rows;
        }
        if (rows != static_cast<int>(table.codes.size())) throw MeasureError("the drift file does not cover every code");
        show("reference_drift_ppm", worst);
    }

    bool met = std::fabs(result.worst_point.ppm) <= ppm_limit && std::fabs(result.worst_segment.pct) <= gain_limit;
    show("settling_met", met ? 1 : 0);
    return 0;
}

}  // namespace sawquell
