#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace sawquell {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

double to_number(const std::string& word, int line_number) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        throw MeasureError("line " + std::to_string(line_number) + ": not a number: '" + word + "'");
    return value;
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw MeasureError("no column named '" + name + "'");
}

Waveform read_waveform(std::istream& in) {
    Waveform wave;
    std::string line;
    int line_number = 0;
    bool have_header = false;

    while (std::getline(in, line)) {
        ++line_number;
        auto words = split(line);
        if (words.empty()) continue;

        if (!have_header) {
            if (words.size() < 2) throw MeasureError("header needs time and at least one signal");
            wave.names.assign(words.begin() + 1, words.end());
            wave.columns.resize(wave.names.size());
            have_header = true;
            continue;
        }

        if (words.size() != wave.names.size() + 1)
            throw MeasureError("line " + std::to_string(line_number) + ": expected " +
                               std::to_string(wave.names.size() + 1) + " values");
        double t = to_number(words[0], line_number);
        if (!wave.time.empty() && t < wave.time.back())
            throw MeasureError("line " + std::to_string(line_number) + ": time runs backwards");
        wave.time.push_back(t);
        for (std::size_t i = 0; i < wave.names.size(); ++i)
            wave.columns[i].push_back(to_number(words[i + 1], line_number));
    }

    if (!have_header) throw MeasureError("empty waveform");
    if (wave.time.size() < 2) throw MeasureError("waveform has fewer than two samples");
    return wave;
}

Waveform read_waveform_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot open '" + path + "'");
    return read_waveform(in);
}

namespace {

// A crossing found on the samples: its interpolated time and the sample just after it
struct Crossing {
    double time;
    std::size_t after;
};

std::vector<Crossing> find_crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                                     Edge edge, double hysteresis, double t_begin, double t_end) {
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    if (hysteresis < 0) throw MeasureError("negative hysteresis");

    // Work on a rising edge of s = +-(v - level)
    const double sign = edge == Edge::rising ? 1.0 : -1.0;
    std::vector<Crossing> found;
    bool armed = false;
    Crossing candidate{0, 0};
    bool have_candidate = false;

    for (std::size_t i = 0; i < time.size(); ++i) {
        double s = sign * (value[i] - level);
        if (s < -hysteresis) {
            armed = true;
            have_candidate = false;
        }
        if (armed && i > 0 && !have_candidate) {
            double s_prev = sign * (value[i - 1] - level);
            if (s_prev < 0 && s >= 0) {
                candidate = {time[i - 1] + (time[i] - time[i - 1]) * (-s_prev) / (s - s_prev), i};
                have_candidate = true;
            }
        }
        if (armed && have_candidate && s > hysteresis) {
            if (candidate.time >= t_begin && candidate.time <= t_end) found.push_back(candidate);
            armed = false;
            have_candidate = false;
        }
    }
    return found;
}

// Root of the cubic through samples first..first+3 between time[bracket - 1] and
// time[bracket], which lie among them, by bisection, so it cannot leave that pair
double cubic_root(const std::vector<double>& time, const std::vector<double>& value, double level, std::size_t first,
                  std::size_t bracket) {
    auto cubic = [&](double t) {
        double sum = 0;
        for (std::size_t j = first; j < first + 4; ++j) {
            double term = value[j] - level;
            for (std::size_t k = first; k < first + 4; ++k)
                if (k != j) term *= (t - time[k]) / (time[j] - time[k]);
            sum += term;
        }
        return sum;
    };
    double low = time[bracket - 1], high = time[bracket];
    double at_low = cubic(low);
    for (int step = 0; step < 60; ++step) {
        double middle = 0.5 * (low + high);
        double at_middle = cubic(middle);
        if ((at_middle < 0) == (at_low < 0)) {
            low = middle;
            at_low = at_middle;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double hysteresis, double t_begin, double t_end) {
    std::vector<double> edges;
    for (const auto& crossing : find_crossings(time, value, level, edge, hysteresis, t_begin, t_end))
        edges.push_back(crossing.time);
    return edges;
}

std::vector<double> smooth_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                     double level, Edge edge, double hysteresis, double t_begin, double t_end) {
    std::vector<double> edges;
    for (const auto& crossing : find_crossings(time, value, level, edge, hysteresis, t_begin, t_end)) {
        // Two samples either side where there are, else the four nearest the ends
        if (time.size() < 4) throw MeasureError("a cubic needs four samples");
        std::size_t first = std::min(crossing.after < 2 ? 0 : crossing.after - 2, time.size() - 4);
        edges.push_back(cubic_root(time, value, level, first, crossing.after));
    }
    return edges;
}

double mean_frequency(const std::vector<double>& edges) {
    if (edges.size() < 3) throw MeasureError("fewer than three edges");
    double span = edges.back() - edges.front();
    if (span <= 0) throw MeasureError("edges span no time");
    return static_cast<double>(edges.size() - 1) / span;
}

double slope(double x0, double y0, double x1, double y1) {
    if (x1 == x0) throw MeasureError("slope over a zero interval");
    return (y1 - y0) / (x1 - x0);
}

double overlap_pct(double low_a, double high_a, double low_b, double high_b) {
    if (low_a > high_a) std::swap(low_a, high_a);
    if (low_b > high_b) std::swap(low_b, high_b);
    double narrower = std::min(high_a - low_a, high_b - low_b);
    if (narrower <= 0) throw MeasureError("a band with no span");
    double shared = std::min(high_a, high_b) - std::max(low_a, low_b);
    return 100.0 * shared / narrower;
}

Extreme largest(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("no values");
    auto it = std::max_element(values.begin(), values.end());
    return {*it, static_cast<std::size_t>(it - values.begin())};
}

Extreme smallest(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("no values");
    auto it = std::min_element(values.begin(), values.end());
    return {*it, static_cast<std::size_t>(it - values.begin())};
}

double TuningTable::at(std::size_t code_index, double voltage) const {
    for (std::size_t j = 0; j < voltages.size(); ++j)
        if (std::fabs(voltages[j] - voltage) < 1e-6) return frequency_hz.at(code_index)[j];
    std::ostringstream message;
    message << "no column at " << voltage << " V";
    throw MeasureError(message.str());
}

TuningTable read_tuning_table(std::istream& in, std::size_t fewest_codes, std::size_t fewest_voltages) {
    TuningTable table;
    std::string line;
    int line_number = 0;
    bool have_header = false;

    while (std::getline(in, line)) {
        ++line_number;
        auto words = split(line);
        if (words.empty() || words[0][0] == '#') continue;

        if (!have_header) {
            const std::size_t fewest = std::max<std::size_t>(fewest_voltages, 1);
            if (words.size() < fewest + 1 || words[0] != "code")
                throw MeasureError("header must be 'code' then " + std::to_string(fewest) + " or more voltages");
            for (std::size_t i = 1; i < words.size(); ++i)
                table.voltages.push_back(to_number(words[i], line_number));
            have_header = true;
            continue;
        }

        if (words.size() != table.voltages.size() + 1)
            throw MeasureError("line " + std::to_string(line_number) + ": wrong number of values");
        double code = to_number(words[0], line_number);
        if (code != std::floor(code)) throw MeasureError("line " + std::to_string(line_number) + ": code not whole");
        table.codes.push_back(static_cast<int>(code));
        std::vector<double> row;
        for (std::size_t i = 1; i < words.size(); ++i) {
            double f = to_number(words[i], line_number);
            if (f <= 0) throw MeasureError("line " + std::to_string(line_number) + ": frequency not positive");
            row.push_back(f);
        }
        table.frequency_hz.push_back(row);
    }

    if (!have_header) throw MeasureError("empty tuning table");
    if (table.codes.empty() || table.codes.size() < fewest_codes)
        throw MeasureError("tuning table needs " + std::to_string(std::max<std::size_t>(fewest_codes, 1)) +
                           " or more codes");
    return table;
}

TuningTable read_tuning_table_file(const std::string& path, std::size_t fewest_codes, std::size_t fewest_voltages) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot open '" + path + "'");
    return read_tuning_table(in, fewest_codes, fewest_voltages);
}

VcoFigures vco_figures(const TuningTable& table, double low, double high, const std::vector<double>& centres,
                       double half_step) {
    VcoFigures figures{};
    const std::size_t count = table.codes.size();
    for (std::size_t i = 1; i < count; ++i)
        if (table.codes[i] != table.codes[i - 1] + 1) throw MeasureError("codes are not consecutive");

    // Coverage inside low..high
    std::vector<double> all;
    for (const auto& row : table.frequency_hz)
        for (std::size_t j = 0; j < row.size(); ++j)
            if (table.voltages[j] >= low - 1e-9 && table.voltages[j] <= high + 1e-9) all.push_back(row[j]);
    figures.f_lowest_ghz = smallest(all).value * 1e-9;
    figures.f_highest_ghz = largest(all).value * 1e-9;

    // Mean gain
    std::vector<double> gain;
    for (std::size_t i = 0; i < count; ++i)
        gain.push_back(slope(low, table.at(i, low), high, table.at(i, high)) * 1e-6);
    auto gain_min = smallest(gain);
    auto gain_max = largest(gain);
    figures.kvco_min_mhz_per_v = gain_min.value;
    figures.kvco_max_mhz_per_v = gain_max.value;
    figures.kvco_min_code = table.codes[gain_min.index];
    figures.kvco_max_code = table.codes[gain_max.index];

    // Overlap of neighbours
    std::vector<double> overlap;
    for (std::size_t i = 0; i + 1 < count; ++i)
        overlap.push_back(overlap_pct(table.at(i, low), table.at(i, high), table.at(i + 1, low),
                                      table.at(i + 1, high)));
    auto overlap_min = smallest(overlap);
    figures.overlap_min_pct = overlap_min.value;
    figures.overlap_min_code = table.codes[overlap_min.index];

    // Local gain
    for (double centre : centres) {
        std::vector<double> local;
        for (std::size_t i = 0; i < count; ++i)
            local.push_back(slope(centre - half_step, table.at(i, centre - half_step), centre + half_step,
                                  table.at(i, centre + half_step)) *
                            1e-6);
        figures.local.push_back({centre, smallest(local).value, largest(local).value});
    }

    return figures;
}

Coverage coverage_at(const TuningTable& table, double low, double high) {
    std::vector<double> lows, highs;
    for (std::size_t i = 0; i < table.codes.size(); ++i) {
        lows.push_back(table.at(i, low));
        highs.push_back(table.at(i, high));
    }
    return {smallest(lows).value * 1e-9, largest(highs).value * 1e-9};
}

double fitted_frequency(const std::vector<double>& edges) {
    if (edges.size() < 3) throw MeasureError("fewer than three edges");
    // Least-squares line through edge time against edge number
    const double count = static_cast<double>(edges.size());
    double mean_index = (count - 1) / 2, mean_time = 0;
    for (double t : edges) mean_time += t;
    mean_time /= count;
    double covariance = 0, variance = 0;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        double di = static_cast<double>(i) - mean_index;
        covariance += di * (edges[i] - mean_time);
        variance += di * di;
    }
    double period = covariance / variance;
    if (period <= 0) throw MeasureError("edges do not advance in time");
    return 1.0 / period;
}

std::vector<double> paired_reference_edges(const std::vector<double>& reference_edges,
                                           const std::vector<double>& divider_edges, double reference_hz) {
    if (divider_edges.empty()) throw MeasureError("no divider edges");
    std::vector<double> paired(reference_edges);
    while (!paired.empty() && paired.back() > divider_edges.back() + 0.5 / reference_hz) paired.pop_back();
    return paired;
}

LockFigures judge_lock(const std::vector<double>& core_edges, const std::vector<double>& all_reference_edges,
                       const std::vector<double>& divider_edges, const std::vector<double>& time,
                       const std::vector<double>& vtune, const LockRule& rule) {
    if (rule.cycles < 4 || rule.cycles % 2) throw MeasureError("window must be an even number of cycles, 4 or more");
    if (rule.ratio <= 0 || rule.reference_hz <= 0) throw MeasureError("ratio and reference must be positive");
    const auto reference_edges = paired_reference_edges(all_reference_edges, divider_edges, rule.reference_hz);
    if (reference_edges.size() < static_cast<std::size_t>(rule.cycles) + 1)
        throw MeasureError("run holds fewer reference cycles than the window");

    const std::size_t first_reference = reference_edges.size() - 1 - rule.cycles;
    const double t_begin = reference_edges[first_reference];
    const double t_end = reference_edges.back();
    LockFigures figures{};

    // Mean core frequency over the window
    std::vector<double> core;
    for (double t : core_edges)
        if (t >= t_begin && t <= t_end) core.push_back(t);
    const double target = rule.ratio * rule.reference_hz;
    figures.frequency_error_ppm = (fitted_frequency(core) / target - 1.0) * 1e6;

    // Oscillator phase at each reference edge against N cycles a reference cycle
    auto phase_at = [&](std::size_t k) {
        double r = reference_edges[k];
        auto after = std::upper_bound(core_edges.begin(), core_edges.end(), r);
        if (after == core_edges.begin() || after == core_edges.end())
            throw MeasureError("a reference edge lies outside the core clock");
        double before = *(after - 1);
        double cycles = static_cast<double>(after - 1 - core_edges.begin()) + (r - before) / (*after - before);
        return (cycles - rule.ratio * (static_cast<double>(k) - static_cast<double>(first_reference))) / target;
    };
    std::vector<double> phase;
    for (std::size_t k = first_reference; k < reference_edges.size(); ++k) phase.push_back(phase_at(k));
    std::size_t half = phase.size() / 2;
    double first = 0, last = 0;
    for (std::size_t i = 0; i < half; ++i) first += phase[i];
    for (std::size_t i = half; i < phase.size(); ++i) last += phase[i];
    figures.phase_drift_ps = (last / (phase.size() - half) - first / half) * 1e12;

    // Phase error at the first reference edge that the core clock spans
    std::size_t start = 0;
    while (start < first_reference && reference_edges[start] <= core_edges.front()) ++start;
    figures.phase_start_ps = (phase_at(start) - (first + last) / phase.size()) * 1e12;

    // Detector phase offset, divider minus nearest reference edge
    double offset = 0;
    for (std::size_t k = first_reference; k < reference_edges.size(); ++k) {
        double r = reference_edges[k];
        auto it = std::lower_bound(divider_edges.begin(), divider_edges.end(), r);
        double best = 1e300;
        if (it != divider_edges.end()) best = *it - r;
        if (it != divider_edges.begin() && std::fabs(*(it - 1) - r) < std::fabs(best)) best = *(it - 1) - r;
        if (std::fabs(best) > 0.5 / rule.reference_hz) throw MeasureError("a reference edge has no divider edge near it");
        offset += best;
    }
    figures.phase_offset_ps = offset / static_cast<double>(rule.cycles + 1) * 1e12;

    // Control voltage range over the window
    std::vector<double> window;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] >= t_begin && time[i] <= t_end) window.push_back(vtune.at(i));
    figures.vtune_min = smallest(window).value;
    figures.vtune_max = largest(window).value;

    figures.locked = std::fabs(figures.frequency_error_ppm) <= rule.frequency_ppm &&
                     std::fabs(figures.phase_drift_ps) <= rule.phase_drift_ps &&
                     figures.vtune_min >= rule.vtune_low && figures.vtune_max <= rule.vtune_high;
    return figures;
}

CountCheck check_counts(const std::vector<double>& core_edges, const std::vector<double>& divider_edges,
                        const std::vector<int>& moduli, int max_lag) {
    if (divider_edges.size() < 3) throw MeasureError("fewer than three divider edges");
    if (moduli.size() + 1 != divider_edges.size()) throw MeasureError("one modulus is needed for each interval");

    CountCheck check{static_cast<int>(moduli.size()), -1, {}, moduli};
    for (std::size_t k = 0; k + 1 < divider_edges.size(); ++k) {
        auto from = std::upper_bound(core_edges.begin(), core_edges.end(), divider_edges[k]);
        auto to = std::upper_bound(core_edges.begin(), core_edges.end(), divider_edges[k + 1]);
        if (to == core_edges.end()) throw MeasureError("core clock ends before the last divider edge");
        check.counts.push_back(static_cast<int>(to - from));
    }

    for (int lag = 0; lag <= max_lag; ++lag) {
        if (static_cast<std::size_t>(lag) + 2 > moduli.size()) break;
        bool all = true;
        for (std::size_t k = lag; k < moduli.size() && all; ++k) all = check.counts[k] == moduli[k - lag];
        if (all) {
            check.lag = lag;
            break;
        }
    }
    return check;
}

std::vector<double> divider_delays(const std::vector<double>& core_edges, const std::vector<double>& divider_edges) {
    std::vector<double> delays;
    for (double t : divider_edges) {
        auto after = std::upper_bound(core_edges.begin(), core_edges.end(), t);
        if (after == core_edges.begin()) continue;
        delays.push_back(t - *(after - 1));
    }
    if (delays.empty()) throw MeasureError("no divider edge follows a core clock edge");
    return delays;
}

double sample_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
    if (time.size() != value.size() || time.empty()) throw MeasureError("time and value differ in length");
    if (t < time.front() || t > time.back()) throw MeasureError("sample time lies outside the waveform");
    auto after = std::lower_bound(time.begin(), time.end(), t);
    std::size_t i = after - time.begin();
    if (time[i] == t || i == 0) return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1]);
}

double time_average(const std::vector<double>& time, const std::vector<double>& value, double t_begin,
                    double t_end) {
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    if (t_end <= t_begin) throw MeasureError("empty averaging window");
    if (time.empty() || time.front() > t_begin || time.back() < t_end)
        throw MeasureError("averaging window lies outside the samples");

    double area = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double a = std::max(time[i - 1], t_begin);
        double b = std::min(time[i], t_end);
        if (b <= a) continue;
        double span = time[i] - time[i - 1];
        auto interpolate = [&](double t) { return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span; };
        area += 0.5 * (interpolate(a) + interpolate(b)) * (b - a);
    }
    return area / (t_end - t_begin);
}

std::vector<double> modulated_edge_errors(const std::vector<double>& edges, double centre_hz, double deviation_hz,
                                          double modulation_hz, double delay_s) {
    if (edges.empty()) throw MeasureError("no edges");
    if (centre_hz <= 0 || modulation_hz <= 0 || std::fabs(deviation_hz) >= centre_hz)
        throw MeasureError("centre and modulation must be positive and the deviation smaller than the centre");
    const double omega = 2 * M_PI * modulation_hz;
    std::vector<double> errors;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        // Newton steps on f0 t + f1 (1 - cos w t) / w = k + 1/2
        double target = static_cast<double>(k) + 0.5;
        double t = target / centre_hz;
        for (int step = 0; step < 8; ++step) {
            double phase = centre_hz * t + deviation_hz * (1 - std::cos(omega * t)) / omega - target;
            t -= phase / (centre_hz + deviation_hz * std::sin(omega * t));
        }
        errors.push_back(edges[k] - delay_s - t);
    }
    return errors;
}

}  // namespace sawquell
