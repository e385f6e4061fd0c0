// Linear loop analysis
#include "analysis.hpp"

#include <cmath>

namespace sawquell {

namespace {
constexpr double pi = 3.14159265358979323846;
}

std::complex<double> transimpedance(const FilterValues& filter, double f_hz) {
    const std::complex<double> s(0, 2 * pi * f_hz);
    const std::complex<double> third = 1.0 + s * filter.r3 * filter.c3;
    const std::complex<double> admittance =
        s * filter.c2 + s * filter.c1 / (1.0 + s * filter.r1 * filter.c1) + s * filter.c3 / third;
    return 1.0 / (admittance * third);
}

std::complex<double> open_loop_gain(const FilterValues& filter, const LoopSettings& loop, double f_hz) {
    const std::complex<double> s(0, 2 * pi * f_hz);
    return loop.icp_a * transimpedance(filter, f_hz) * loop.kvco_hz_per_v / (loop.n_vco * s) *
           std::exp(-s * loop.delay_s);
}

Crossover crossover(const FilterValues& filter, const LoopSettings& loop) {
    if (loop.icp_a <= 0 || loop.kvco_hz_per_v <= 0 || loop.n_vco <= 0)
        throw ModelError("the loop needs a positive pump gain, VCO gain and ratio");

    // The magnitude falls with frequency, so bisect on a log scale
    double low = 1.0, high = 1e11;
    if (std::abs(open_loop_gain(filter, loop, low)) < 1 || std::abs(open_loop_gain(filter, loop, high)) > 1)
        throw ModelError("the open-loop gain does not cross unity between 1 Hz and 100 GHz");
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(low * high);
        if (std::abs(open_loop_gain(filter, loop, middle)) > 1) low = middle;
        else high = middle;
    }
    double f = std::sqrt(low * high);

    // Phase as a sum of its parts, so that nothing wraps: two integrations, the
    // filter's admittance past its own integration (real part always positive),
    // the third pole and the delay
    const double w = 2 * pi * f;
    const std::complex<double> s(0, w);
    const std::complex<double> inner =
        filter.c2 + filter.c1 / (1.0 + s * filter.r1 * filter.c1) + filter.c3 / (1.0 + s * filter.r3 * filter.c3);
    double phase = -pi - std::arg(inner) - std::atan(w * filter.r3 * filter.c3) - w * loop.delay_s;
    double margin = 180 + phase * 180 / pi;
    return {f, margin};
}

double loop_delay(const ModelParams& params) {
    return 0.5 / params.fref_hz + params.divider_delay_s + params.reset_delay_s;
}

double effective_pump_gain(const ModelParams& params) { return params.icp_a * params.charge_gain; }

const std::vector<double>& monitor_window_points() {
    static const std::vector<double> points{0.35, 0.45, 0.60, 0.75, 0.85};
    return points;
}

double mash_jitter_s(const FilterValues& filter, const LoopSettings& loop, double fref_hz, double f_low_hz,
                     double f_high_hz) {
    // Trapezoid on a log grid; the integrand is smooth at this density
    const int per_decade = 400;
    const int steps = static_cast<int>(std::ceil(std::log10(f_high_hz / f_low_hz) * per_decade));
    double sum = 0, previous = 0, previous_f = 0;
    for (int i = 0; i <= steps; ++i) {
        double f = f_low_hz * std::pow(f_high_hz / f_low_hz, static_cast<double>(i) / steps);
        std::complex<double> gain = open_loop_gain(filter, loop, f);
        double closed = std::norm(gain / (1.0 + gain));
        double shaping = std::pow(2 * std::sin(pi * f / fref_hz), 4);
        // One-sided density of the summed quantisation error, core cycles^2 per Hz
        double density = 2.0 / 12.0 / fref_hz * shaping * closed;
        if (i > 0) sum += 0.5 * (density + previous) * (f - previous_f);
        previous = density;
        previous_f = f;
    }
    double core_hz = loop.n_vco * fref_hz / 2;
    return std::sqrt(sum) / core_hz;
}

LoopSweep sweep_loop(const ModelParams& params, const std::vector<double>& vtune_points) {
    require_all_bands(params, "the sweep over every band");
    const FilterValues filter = FilterValues::from(params);
    LoopSweep sweep;
    for (int band = 0; band < params.tuning.codes(); ++band) {
        for (double vtune : vtune_points) {
            BandPoint point;
            point.band = band;
            point.vtune = vtune;
            point.kvco_hz_per_v = params.tuning.local_gain(band, vtune);
            point.n_vco = params.tuning.frequency(band, vtune) / params.fref_hz;
            if (point.kvco_hz_per_v <= 0)
                throw ModelError("band " + std::to_string(band) + " does not tune up at " + std::to_string(vtune) + " V");
            LoopSettings loop{effective_pump_gain(params), point.kvco_hz_per_v, point.n_vco, loop_delay(params)};
            point.loop = crossover(filter, loop);
            point.mash_jitter_s = mash_jitter_s(filter, loop, params.fref_hz, 10e3, 100e6);
            sweep.points.push_back(point);
        }
    }
    if (sweep.points.empty()) throw ModelError("no band to sweep");

    // Worst of each, the first one found on a tie
    sweep.bandwidth_min = sweep.bandwidth_max = sweep.margin_min = sweep.jitter_max = sweep.points.front();
    for (const auto& point : sweep.points) {
        if (point.loop.bandwidth_hz < sweep.bandwidth_min.loop.bandwidth_hz) sweep.bandwidth_min = point;
        if (point.loop.bandwidth_hz > sweep.bandwidth_max.loop.bandwidth_hz) sweep.bandwidth_max = point;
        if (point.loop.margin_deg < sweep.margin_min.loop.margin_deg) sweep.margin_min = point;
        if (point.mash_jitter_s > sweep.jitter_max.mash_jitter_s) sweep.jitter_max = point;
    }
    return sweep;
}

}  // namespace sawquell
