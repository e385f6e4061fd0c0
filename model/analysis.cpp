// Linear loop analysis
#include "analysis.hpp"

#include <algorithm>
#include <cmath>

namespace sawquell {

namespace {
constexpr double pi = 3.14159265358979323846;
}

namespace {

// A load's sense low-pass, the series resistor into its capacitance
std::complex<double> sense_admittance(const FilterLoad& load, std::complex<double> s) {
    if (!load.senses()) return 0.0;
    return s * load.sense_c / (1.0 + s * load.sense_r * load.sense_c);
}

// The transimpedance as 1 / (s inner third): inner is the pump node's
// admittance past its own integration, with a positive real part, and third is
// what R3 adds towards vtune, in the first quadrant. Taking the phase from the
// two keeps it free of wrapping.
struct FilterParts {
    std::complex<double> inner, third;
};

FilterParts filter_parts(const FilterValues& filter, double f_hz, double pump_siemens) {
    const std::complex<double> s(0, 2 * pi * f_hz);
    const std::complex<double> vtune = s * filter.vtune_c() + sense_admittance(filter.monitor, s);
    const std::complex<double> third = 1.0 + filter.r3 * vtune;
    const std::complex<double> inner = filter.pump_node_c() + filter.c1 / (1.0 + s * filter.r1 * filter.c1) +
                                       (sense_admittance(filter.pump, s) + pump_siemens) / s + vtune / s / third;
    if (!(inner.real() > 0)) throw ModelError("the loaded filter's pump node has no capacitive part");
    return {inner, third};
}

}  // namespace

std::complex<double> transimpedance(const FilterValues& filter, double f_hz, double pump_siemens) {
    const std::complex<double> s(0, 2 * pi * f_hz);
    const FilterParts parts = filter_parts(filter, f_hz, pump_siemens);
    return 1.0 / (s * parts.inner * parts.third);
}

double transimpedance_error_pct(const FilterValues& filter, double pump_siemens,
                                const std::vector<MeasuredImpedance>& measured) {
    if (measured.empty()) throw ModelError("no measured transimpedance");
    double worst = 0;
    for (const auto& point : measured) {
        if (!(point.hz > 0) || !(std::abs(point.ohm) > 0))
            throw ModelError("a measured frequency and transimpedance must be positive");
        const std::complex<double> model = transimpedance(filter, point.hz, pump_siemens);
        worst = std::max(worst, std::abs(model - point.ohm) / std::abs(point.ohm) * 100);
    }
    return worst;
}

std::complex<double> open_loop_gain(const FilterValues& filter, const LoopSettings& loop, double f_hz) {
    const std::complex<double> s(0, 2 * pi * f_hz);
    return loop.icp_a * transimpedance(filter, f_hz, loop.pump_siemens) * loop.kvco_hz_per_v / (loop.n_vco * s) *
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
    // filter's two parts and the delay
    const FilterParts parts = filter_parts(filter, f, loop.pump_siemens);
    double phase = -pi - std::arg(parts.inner) - std::arg(parts.third) - 2 * pi * f * loop.delay_s;
    double margin = 180 + phase * 180 / pi;
    return {f, margin};
}

double loop_delay(const ModelParams& params) {
    return 0.5 / params.fref_hz + params.divider_delay_s + params.reset_delay_s;
}

double effective_pump_gain(const ModelParams& params, double vtune) {
    return params.icp_a * params.charge_gain_at(vtune);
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

namespace {

WorstSegments worst_of(const std::vector<const Segment*>& segments) {
    // The first one found on a tie
    WorstSegments worst{*segments.front(), *segments.front(), *segments.front(), *segments.front()};
    for (const Segment* segment : segments) {
        if (segment->loop.bandwidth_hz < worst.bandwidth_min.loop.bandwidth_hz) worst.bandwidth_min = *segment;
        if (segment->loop.bandwidth_hz > worst.bandwidth_max.loop.bandwidth_hz) worst.bandwidth_max = *segment;
        if (segment->loop.margin_deg < worst.margin_min.loop.margin_deg) worst.margin_min = *segment;
        if (segment->mash_jitter_s > worst.jitter_max.mash_jitter_s) worst.jitter_max = *segment;
    }
    return worst;
}

}  // namespace

LoopSweep sweep_loop(const ModelParams& params) {
    require_all_bands(params, "the sweep over every band");
    const FilterValues filter = FilterValues::from(params);
    const std::vector<double>& voltages = params.tuning.voltages;
    const double low = params.monitor_low_v, high = params.monitor_high_v;
    LoopSweep sweep;
    for (int band = 0; band < params.tuning.codes(); ++band) {
        const Curve curve = params.tuning.band(band);
        for (std::size_t i = 0; i + 1 < voltages.size(); ++i) {
            const double from = voltages[i], to = voltages[i + 1];
            if (to <= low || from >= high) continue;

            Segment segment;
            segment.band = band;
            segment.from_v = from;
            segment.to_v = to;
            segment.kvco_hz_per_v = (curve.y[i + 1] - curve.y[i]) / (to - from);
            segment.n_vco = 0.5 * (curve.y[i] + curve.y[i + 1]) / params.fref_hz;
            segment.charge_gain = params.charge_gain_at(0.5 * (from + to));
            if (segment.kvco_hz_per_v <= 0)
                throw ModelError("band " + std::to_string(band) + " does not tune up from " + std::to_string(from) +
                                 " to " + std::to_string(to) + " V");

            // Frequencies that the segment reaches inside the window
            const double f_low = curve.value(std::max(from, low)), f_high = curve.value(std::min(to, high));
            segment.lockable = f_high >= lockable_low_hz && f_low <= lockable_high_hz;

            LoopSettings loop{params.icp_a * segment.charge_gain, segment.kvco_hz_per_v, segment.n_vco,
                              loop_delay(params), params.offset_siemens_at(0.5 * (from + to))};
            segment.loop = crossover(filter, loop);
            segment.mash_jitter_s = mash_jitter_s(filter, loop, params.fref_hz, 10e3, 100e6);
            sweep.segments.push_back(segment);
        }
    }
    if (sweep.segments.empty()) throw ModelError("no segment of the tuning table lies in the monitor's window");

    std::vector<const Segment*> all, lockable;
    for (const auto& segment : sweep.segments) {
        all.push_back(&segment);
        if (segment.lockable) lockable.push_back(&segment);
    }
    sweep.all = worst_of(all);
    sweep.any_lockable = !lockable.empty();
    if (sweep.any_lockable) sweep.lockable = worst_of(lockable);
    return sweep;
}

}  // namespace sawquell
