#include "pump.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <map>
#include <random>
#include <string>

namespace sawquell {

std::vector<double> mash_phase(double fraction, int cycles, std::uint32_t seed, int warm) {
    if (!(fraction >= 0 && fraction < 1)) throw MeasureError("fraction must lie in [0, 1)");
    if (cycles < 1 || warm < 3) throw MeasureError("need one cycle or more and three warm cycles or more");
    const std::uint64_t size = std::uint64_t{1} << 24;
    const std::uint64_t word = static_cast<std::uint64_t>(std::llround(fraction * static_cast<double>(size)));
    const double exact = static_cast<double>(word) / static_cast<double>(size);

    // Raw generator words, so the states do not depend on the library's distributions
    std::mt19937 generator(seed);
    std::uint64_t acc1 = generator() % size, acc2 = generator() % size, acc3 = generator() % size;
    int carry1[3] = {0, 0, 0}, carry2[3] = {0, 0, 0}, carry3[3] = {0, 0, 0};

    std::vector<double> phase;
    double sum = 0;
    for (int k = 0; k < warm + cycles; ++k) {
        std::uint64_t sum1 = acc1 + word, sum2 = acc2 + acc1, sum3 = acc3 + acc2;
        acc1 = sum1 % size;
        acc2 = sum2 % size;
        acc3 = sum3 % size;
        for (int i = 2; i > 0; --i) {
            carry1[i] = carry1[i - 1];
            carry2[i] = carry2[i - 1];
            carry3[i] = carry3[i - 1];
        }
        carry1[0] = static_cast<int>(sum1 / size);
        carry2[0] = static_cast<int>(sum2 / size);
        carry3[0] = static_cast<int>(sum3 / size);
        int y = carry1[2] + carry2[1] - carry2[2] + carry3[0] - 2 * carry3[1] + carry3[2];
        if (k >= warm) phase.push_back(sum);
        sum += y - exact;
    }
    return phase;
}

namespace {

// Trapezoid integral of value over [a, b]
double integral(const std::vector<double>& time, const std::vector<double>& value, double a, double b) {
    if (time.size() != value.size() || time.size() < 2) throw MeasureError("time and value differ in length");
    if (a < time.front() || b > time.back() || b <= a) throw MeasureError("integration window lies outside the samples");
    double area = 0;
    auto first = std::upper_bound(time.begin(), time.end(), a) - time.begin();
    for (std::size_t i = first > 0 ? first : 1; i < time.size() && time[i - 1] < b; ++i) {
        double lo = std::max(time[i - 1], a), hi = std::min(time[i], b);
        if (hi <= lo) continue;
        double span = time[i] - time[i - 1];
        auto at = [&](double t) { return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span; };
        area += 0.5 * (at(lo) + at(hi)) * (hi - lo);
    }
    return area;
}

// The one edge of a list inside [a, b); an error unless there is exactly one
double only_edge(const std::vector<double>& edges, double a, double b, const char* what) {
    auto from = std::lower_bound(edges.begin(), edges.end(), a);
    auto to = std::lower_bound(edges.begin(), edges.end(), b);
    if (to - from != 1)
        throw MeasureError(std::string("a cycle holds ") + std::to_string(to - from) + " " + what + ", not one");
    return *from;
}

// First edge of a list after t and before limit
double next_edge(const std::vector<double>& edges, double t, double limit, const char* what) {
    auto it = std::upper_bound(edges.begin(), edges.end(), t);
    if (it == edges.end() || *it >= limit) throw MeasureError(std::string("a pulse has no ") + what + " in its cycle");
    return *it;
}

}  // namespace

std::vector<PumpCycle> pump_cycles(const std::vector<double>& time, const std::vector<double>& reference_edges,
                                   const std::vector<double>& divider_edges, const std::vector<double>& up_rising,
                                   const std::vector<double>& up_falling, const std::vector<double>& down_rising,
                                   const std::vector<double>& down_falling, const std::vector<double>& current,
                                   const std::vector<double>& node, double period, double guard) {
    if (period <= 0 || guard < 0) throw MeasureError("period must be positive and guard not negative");
    if (node.size() != time.size()) throw MeasureError("node and time differ in length");
    std::vector<PumpCycle> cycles;
    for (double r : reference_edges) {
        double a = r - period / 2, b = r + period / 2;
        if (a < time.front() || b > time.back()) continue;
        PumpCycle cycle{};
        cycle.reference = r;
        cycle.edge_difference = only_edge(divider_edges, a, b, "divider edges") - r;
        double up_start = only_edge(up_rising, a, b, "up pulses");
        double down_start = only_edge(down_rising, a, b, "down pulses");
        double up_width = next_edge(up_falling, up_start, b, "falling up edge") - up_start;
        double down_width = next_edge(down_falling, down_start, b, "falling down edge") - down_start;
        cycle.width_difference = up_width - down_width;
        cycle.charge = integral(time, current, a, b);
        cycle.node_max = -1e300;
        cycle.node_min = 1e300;
        double t_max = a, t_min = a;
        for (std::size_t i = 0; i < time.size(); ++i)
            if (time[i] >= a && time[i] <= b) {
                if (node[i] > cycle.node_max) {
                    cycle.node_max = node[i];
                    t_max = time[i];
                }
                if (node[i] < cycle.node_min) {
                    cycle.node_min = node[i];
                    t_min = time[i];
                }
            }
        cycle.current_at_max = sample_at(time, current, std::max(a, t_max - guard));
        cycle.current_at_min = sample_at(time, current, std::max(a, t_min - guard));
        cycles.push_back(cycle);
    }
    if (cycles.empty()) throw MeasureError("no whole reference cycle in the waveform");
    return cycles;
}

PumpFigures pump_figures(const std::vector<PumpCycle>& cycles, bool fit) {
    if (cycles.empty()) throw MeasureError("no cycles");
    std::vector<double> width, edge, charge;
    PumpFigures figures{};
    figures.node_max = -1e300;
    figures.node_min = 1e300;
    for (const auto& c : cycles) {
        width.push_back(c.width_difference);
        edge.push_back(c.edge_difference);
        charge.push_back(c.charge);
        figures.charge_mean += c.charge;
        figures.width_mean += c.width_difference;
        if (c.node_max > figures.node_max) {
            figures.node_max = c.node_max;
            figures.current_at_peak = c.current_at_max;
        }
        if (c.node_min < figures.node_min) {
            figures.node_min = c.node_min;
            figures.current_at_trough = c.current_at_min;
        }
    }
    const double count = static_cast<double>(width.size());
    if (fit) {
        Line by_width = fit_line(width, charge);
        figures.gain = by_width.gain;
        figures.gain_edge = fit_line(edge, charge).gain;
        double sum = 0;
        for (std::size_t k = 0; k < width.size(); ++k) {
            double r = charge[k] - by_width.intercept - by_width.gain * width[k];
            sum += r * r;
        }
        figures.residual = std::sqrt(sum / count);
    } else {
        figures.gain = figures.gain_edge = figures.residual = std::nan("");
    }
    figures.charge_mean /= count;
    figures.width_mean /= count;
    figures.width_min = smallest(width).value;
    figures.width_max = largest(width).value;
    return figures;
}

double edge_spread(const std::vector<PumpCycle>& cycles) {
    if (cycles.empty()) throw MeasureError("no cycles");
    double low = cycles.front().edge_difference, high = low;
    for (const auto& c : cycles) {
        low = std::min(low, c.edge_difference);
        high = std::max(high, c.edge_difference);
    }
    return high - low;
}

std::vector<double> cycle_charges(const std::vector<double>& time, const std::vector<double>& current,
                                  const std::vector<double>& reference_edges, double period) {
    if (period <= 0) throw MeasureError("period must be positive");
    if (time.empty()) throw MeasureError("no samples");
    std::vector<double> charges;
    for (double r : reference_edges) {
        double a = r - period / 2, b = r + period / 2;
        if (a < time.front() || b > time.back()) continue;
        charges.push_back(integral(time, current, a, b));
    }
    return charges;
}

Line fit_line(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size() || x.size() < 3) throw MeasureError("a line needs three points or more");
    const double n = static_cast<double>(x.size());
    double mx = 0, my = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        mx += x[i];
        my += y[i];
    }
    mx /= n;
    my /= n;
    double sxy = 0, sxx = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        sxy += (x[i] - mx) * (y[i] - my);
        sxx += (x[i] - mx) * (x[i] - mx);
    }
    if (sxx <= 0) throw MeasureError("the points do not spread along x");
    return {my - sxy / sxx * mx, sxy / sxx};
}

double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value, double frequency,
                      double t_begin, double t_end) {
    if (frequency <= 0) throw MeasureError("frequency must be positive");
    if (t_end - t_begin < 1 / frequency) throw MeasureError("window shorter than one period");

    // Line by least squares on the trapezoid weights, then the Fourier sums
    double span = t_end - t_begin;
    double s0 = integral(time, value, t_begin, t_end) / span;
    std::vector<double> ramp(time.size()), ramp_value(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        ramp[i] = time[i] - (t_begin + t_end) / 2;
        ramp_value[i] = ramp[i] * value[i];
    }
    double slope_value = integral(time, ramp_value, t_begin, t_end) / (span * span * span / 12);
    std::vector<double> residual_cos(time.size()), residual_sin(time.size());
    const double omega = 2 * M_PI * frequency;
    for (std::size_t i = 0; i < time.size(); ++i) {
        double residual = value[i] - s0 - slope_value * ramp[i];
        residual_cos[i] = residual * std::cos(omega * time[i]);
        residual_sin[i] = residual * std::sin(omega * time[i]);
    }
    double a = 2 * integral(time, residual_cos, t_begin, t_end) / span;
    double b = 2 * integral(time, residual_sin, t_begin, t_end) / span;
    return std::hypot(a, b);
}

double fm_sideband_dbc(double amplitude, double hz_per_volt, double frequency) {
    if (amplitude <= 0 || hz_per_volt <= 0 || frequency <= 0)
        throw MeasureError("amplitude, gain and frequency must be positive");
    return 20 * std::log10(hz_per_volt * amplitude / (2 * frequency));
}

double integrating_response(const std::vector<double>& pulse_times, const std::vector<double>& pulse_charges,
                            double t_end, double r1, double c1, double c2) {
    if (pulse_times.size() != pulse_charges.size()) throw MeasureError("one charge is needed for each pulse");
    if (r1 <= 0 || c1 <= 0 || c2 <= 0) throw MeasureError("filter values must be positive");
    const double total = c1 + c2;
    const double tau = r1 * c1 * c2 / total;
    double move = 0;
    for (std::size_t k = 0; k < pulse_times.size(); ++k) {
        double age = t_end - pulse_times[k];
        if (age <= 0) continue;
        move += pulse_charges[k] / total * (1 - std::exp(-age / tau));
    }
    return move;
}

RunFigures read_run_figures(std::istream& in) {
    std::map<std::string, double> values;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string name, equals, text, extra;
        if (!(words >> name)) continue;
        if (!(words >> equals >> text) || equals != "=" || (words >> extra))
            throw MeasureError("figures line " + std::to_string(number) + ": not 'name = value'");
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != text.size() || !std::isfinite(value))
            throw MeasureError("figures line " + std::to_string(number) + ": not a number: '" + text + "'");
        values[name] = value;
    }
    auto get = [&](const std::string& name) {
        auto it = values.find(name);
        if (it == values.end()) throw MeasureError("figures lack " + name);
        return it->second;
    };
    RunFigures run{};
    run.charge_mean = get("charge_mean_fc") * 1e-15;
    run.width_mean = get("width_difference_mean_ps") * 1e-12;
    run.gain_cycle = get("charge_gain_cycle_ma") * 1e-3;
    run.node_max = get("node_max_v");
    run.node_min = get("node_min_v");
    run.up_at_peak = get("up_at_peak_ua") * 1e-6;
    run.sink_at_trough = get("sink_at_trough_ua") * 1e-6;
    run.ripple = get("vtune_ripple_uv") * 1e-6;
    run.spur_dbc = get("ref_spur_dbc");
    return run;
}

PairFigures pair_figures(const RunFigures& low, const RunFigures& high) {
    const double step = high.width_mean - low.width_mean;
    if (std::fabs(step) < 1e-12) throw MeasureError("the two runs' mean widths differ by less than 1 ps");
    PairFigures pair{};
    pair.gain = (high.charge_mean - low.charge_mean) / step;
    pair.gain_cycle = (low.gain_cycle + high.gain_cycle) / 2;
    const RunFigures& upper = high.node_max >= low.node_max ? high : low;
    const RunFigures& lower = high.node_min <= low.node_min ? high : low;
    pair.node_max = upper.node_max;
    pair.up_at_peak = upper.up_at_peak;
    pair.node_min = lower.node_min;
    pair.sink_at_trough = lower.sink_at_trough;
    pair.ripple = std::max(low.ripple, high.ripple);
    pair.spur_dbc = std::max(low.spur_dbc, high.spur_dbc);
    return pair;
}

Correction judge_correction(const std::vector<double>& all_reference_edges, const std::vector<double>& divider_edges,
                            const std::vector<double>& time, const std::vector<double>& node, double offset_s,
                            double icp, const Filter& filter, double from_s) {
    if (all_reference_edges.size() < 2) throw MeasureError("fewer than two reference edges");
    // The period from the last two edges: a deck may put an extra edge first
    const std::size_t n = all_reference_edges.size();
    const double reference_hz = 1.0 / (all_reference_edges[n - 1] - all_reference_edges[n - 2]);
    std::vector<double> reference_edges;
    for (double r : paired_reference_edges(all_reference_edges, divider_edges, reference_hz))
        if (r >= from_s) reference_edges.push_back(r);
    if (reference_edges.size() < 3) throw MeasureError("fewer than three reference edges");
    if (icp <= 0) throw MeasureError("pump current must be positive");
    const double t_end = reference_edges.back();

    std::vector<double> pulse_times, pulse_charges;
    double sum = 0;
    for (double r : reference_edges) {
        auto it = std::lower_bound(divider_edges.begin(), divider_edges.end(), r);
        double best = 1e300;
        if (it != divider_edges.end()) best = *it - r;
        if (it != divider_edges.begin() && std::fabs(*(it - 1) - r) < std::fabs(best)) best = *(it - 1) - r;
        if (std::fabs(best) > 0.5 / reference_hz) throw MeasureError("a reference edge has no divider edge near it");
        double error = best - offset_s;
        double t = r + offset_s + error / 2;
        if (t >= t_end) continue;
        pulse_times.push_back(t);
        pulse_charges.push_back(icp * error);
        sum += error;
    }

    Correction result{};
    result.cycles = static_cast<int>(pulse_times.size());
    result.phase_error_sum_ps = sum * 1e12;
    result.lumped_mv = icp * sum / (filter.c1 + filter.c2) * 1e3;
    result.predicted_mv = integrating_response(pulse_times, pulse_charges, t_end, filter.r1, filter.c1, filter.c2) * 1e3;
    result.measured_mv = (sample_at(time, node, t_end) - sample_at(time, node, reference_edges.front())) * 1e3;
    result.right_sign = (result.predicted_mv > 0) == (result.measured_mv > 0) && result.predicted_mv != 0;
    return result;
}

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

void show(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

// COL:LEVEL
std::pair<std::string, double> probe_of(const std::string& text) {
    auto colon = text.rfind(':');
    if (colon == std::string::npos) throw MeasureError("'" + text + "' needs a level after a colon");
    return {text.substr(0, colon), value_of(text.substr(colon + 1))};
}

std::vector<double> edges_of(const Waveform& wave, const std::string& text, Edge edge) {
    auto probe = probe_of(text);
    return crossings(wave.time, wave.column(probe.first), probe.second, edge, 0.1);
}

}  // namespace

int pattern_command(int argc, char** argv) {
    auto options = options_from(argc, argv, 2);
    double fraction = value_of(option(options, "fraction"));
    double cycles = value_of(option(options, "cycles"));
    double seed = value_of(option(options, "seed"));
    double period = value_of(option(options, "period"));
    if (cycles != std::floor(cycles) || seed != std::floor(seed) || seed < 0) throw MeasureError("cycles and seed must be whole");
    if (period <= 0) throw MeasureError("period must be positive");
    auto phase = mash_phase(fraction, static_cast<int>(cycles), static_cast<std::uint32_t>(seed));

    // Edge offsets about their mean, which the lead of the pattern absorbs
    double mean = 0;
    for (double p : phase) mean += p;
    mean /= static_cast<double>(phase.size());
    for (double p : phase) std::printf("%.6e\n", (p - mean) * period);
    return 0;
}

int pump_command(int argc, char** argv) {
    if (argc < 3) throw MeasureError("pump needs a waveform");
    Waveform wave = read_waveform_file(argv[2]);
    auto options = options_from(argc, argv, 3);
    double period = value_of(option(options, "period"));
    double skip = value_of(option(options, "skip"));
    double kvco = value_of(option(options, "kvco"));
    if (skip < 0 || skip != std::floor(skip)) throw MeasureError("skip must be a whole number");
    std::string pattern = options.count("pattern") ? options.at("pattern") : "modulator";
    if (pattern != "modulator" && pattern != "steady") throw MeasureError("--pattern is modulator or steady");
    const bool steady = pattern == "steady";

    auto reference = edges_of(wave, option(options, "ref"), Edge::rising);
    auto divider = edges_of(wave, option(options, "div"), Edge::rising);
    auto up_rising = edges_of(wave, option(options, "up"), Edge::rising);
    auto up_falling = edges_of(wave, option(options, "up"), Edge::falling);
    auto down_rising = edges_of(wave, option(options, "dn"), Edge::rising);
    auto down_falling = edges_of(wave, option(options, "dn"), Edge::falling);
    const auto& node = wave.column(option(options, "node"));
    const auto& vtune = wave.column(option(options, "vtune"));

    auto cycles = pump_cycles(wave.time, reference, divider, up_rising, up_falling, down_rising, down_falling,
                              wave.column(option(options, "current")), node, period);
    if (cycles.size() < skip + 8) throw MeasureError("fewer than eight cycles after the skipped ones");
    cycles.erase(cycles.begin(), cycles.begin() + static_cast<long>(skip));

    // A steady run must hold its lag, or the line it gives is not the steady one
    if (steady && edge_spread(cycles) > 5e-12)
        throw MeasureError("the divider lag of a steady run moves by " + std::to_string(edge_spread(cycles) * 1e12) +
                           " ps");

    // Ripple over the whole cycles kept
    double t_begin = cycles.front().reference - period / 2, t_end = cycles.back().reference + period / 2;
    double ripple = tone_amplitude(wave.time, vtune, 1 / period, t_begin, t_end);
    const auto& integrating = wave.column(option(options, "integrating"));
    double drift = sample_at(wave.time, integrating, cycles.back().reference) -
                   sample_at(wave.time, integrating, cycles.front().reference);

    PumpFigures figures = pump_figures(cycles, !steady);

    show("pump_cycles", static_cast<double>(cycles.size()));
    if (!steady) {
        show("charge_gain_cycle_ma", figures.gain * 1e3);
        show("charge_gain_edge_ma", figures.gain_edge * 1e3);
    }
    show("charge_mean_fc", figures.charge_mean * 1e15);
    show("width_difference_mean_ps", figures.width_mean * 1e12);
    if (!steady) {
        show("charge_fit_residual_fc", figures.residual * 1e15);
        show("width_difference_min_ps", figures.width_min * 1e12);
        show("width_difference_max_ps", figures.width_max * 1e12);
    }
    show("node_max_v", figures.node_max);
    show("node_min_v", figures.node_min);
    show("up_at_peak_ua", figures.current_at_peak * 1e6);
    show("sink_at_trough_ua", -figures.current_at_trough * 1e6);
    show("vtune_mean_v", time_average(wave.time, vtune, t_begin, t_end));
    show("integrating_drift_mv", drift * 1e3);
    show("vtune_ripple_uv", ripple * 1e6);
    show("ref_spur_dbc", fm_sideband_dbc(ripple, kvco, 1 / period));
    return 0;
}

int balance_command(int argc, char** argv) {
    if (argc < 3) throw MeasureError("balance needs a waveform");
    Waveform wave = read_waveform_file(argv[2]);
    auto options = options_from(argc, argv, 3);
    double period = value_of(option(options, "period"));
    double skip = value_of(option(options, "skip"));
    double gain = value_of(option(options, "gain"));
    if (skip < 0 || skip != std::floor(skip)) throw MeasureError("skip must be a whole number");
    if (gain <= 0) throw MeasureError("gain must be positive");
    auto charges = cycle_charges(wave.time, wave.column(option(options, "current")),
                                 edges_of(wave, option(options, "ref"), Edge::rising), period);
    if (charges.size() < skip + 2) throw MeasureError("fewer than two cycles after the skipped ones");
    double mean = 0;
    for (std::size_t k = static_cast<std::size_t>(skip); k < charges.size(); ++k) mean += charges[k];
    mean /= static_cast<double>(charges.size() - static_cast<std::size_t>(skip));
    show("balance_cycles", static_cast<double>(charges.size()) - skip);
    show("balance_charge_fc", mean * 1e15);
    show("lag_correction_ps", -mean / gain * 1e12);
    return 0;
}

int gain_command(int argc, char** argv) {
    if (argc < 4) throw MeasureError("gain needs two figure files");
    auto read = [](const char* path) {
        std::ifstream in(path);
        if (!in) throw MeasureError(std::string("cannot open '") + path + "'");
        return read_run_figures(in);
    };
    RunFigures low = read(argv[2]), high = read(argv[3]);
    auto options = options_from(argc, argv, 4);
    double design = value_of(option(options, "design"));
    if (design <= 0) throw MeasureError("design gain must be positive");
    PairFigures pair = pair_figures(low, high);
    show("charge_gain_ma", pair.gain * 1e3);
    show("charge_gain_cycle_ma", pair.gain_cycle * 1e3);
    show("design_gain_ma", design * 1e3);
    show("node_max_v", pair.node_max);
    show("node_min_v", pair.node_min);
    show("up_at_peak_ua", pair.up_at_peak * 1e6);
    show("sink_at_trough_ua", pair.sink_at_trough * 1e6);
    show("vtune_ripple_uv", pair.ripple * 1e6);
    show("ref_spur_dbc", pair.spur_dbc);
    show("charge_gain_ratio", pair.gain / design);
    return 0;
}

int correction_command(int argc, char** argv) {
    if (argc < 3) throw MeasureError("correction needs a waveform");
    Waveform wave = read_waveform_file(argv[2]);
    auto options = options_from(argc, argv, 3);
    auto reference = edges_of(wave, option(options, "ref"), Edge::rising);
    auto divider = edges_of(wave, option(options, "div"), Edge::rising);
    Filter filter{value_of(option(options, "r1")), value_of(option(options, "c1")), value_of(option(options, "c2"))};
    auto result = judge_correction(reference, divider, wave.time, wave.column(option(options, "node")),
                                   value_of(option(options, "offset")), value_of(option(options, "icp")), filter,
                                   options.count("from") ? value_of(option(options, "from")) : 0.0);
    show("correction_cycles", result.cycles);
    show("phase_error_sum_ps", result.phase_error_sum_ps);
    show("correction_lumped_mv", result.lumped_mv);
    show("correction_predicted_mv", result.predicted_mv);
    show("correction_measured_mv", result.measured_mv);
    show("correction_ratio", result.measured_mv / result.predicted_mv);
    show("correction_ok", result.right_sign);
    return 0;
}

}  // namespace sawquell
