// Linear loop: textbook unity-gain frequency and margin, the worst band in both orders, modulator noise
#include "analysis.hpp"
#include "support.hpp"

using namespace sawquell;
using namespace test;

namespace {

constexpr double pi = 3.14159265358979323846;

// A band's tuning line replaced by one of slope kvco through the same point at 0.6 V
void set_band_gain(ModelParams& params, int band, double kvco) {
    auto& row = params.tuning.frequency_hz[static_cast<std::size_t>(band)];
    double centre = params.tuning.frequency(band, 0.6);
    for (std::size_t i = 0; i < row.size(); ++i) row[i] = centre + kvco * (params.tuning.voltages[i] - 0.6);
}

// The model bench's eight voltages, every band at 75 MHz/V as in the test corner
const std::vector<double> bench_voltages{0.30, 0.40, 0.50, 0.55, 0.65, 0.70, 0.80, 0.90};

ModelParams bench_table(const Corner& corner = {}) {
    ModelParams params = test::params(corner);
    params.tuning.voltages = bench_voltages;
    for (int band = 0; band < 64; ++band) {
        auto& row = params.tuning.frequency_hz[static_cast<std::size_t>(band)];
        row.clear();
        for (double v : bench_voltages) row.push_back(corner.f_centre * (1 + corner.step * band) + corner.kvco * (v - 0.6));
    }
    return params;
}

// A band's row from its frequency at 0.30 V and the slope of each of the seven segments
void set_row(ModelParams& params, int band, double f_start, const std::vector<double>& slopes) {
    auto& row = params.tuning.frequency_hz[static_cast<std::size_t>(band)];
    row.assign(1, f_start);
    for (std::size_t i = 0; i < slopes.size(); ++i)
        row.push_back(row.back() + slopes[i] * (params.tuning.voltages[i + 1] - params.tuning.voltages[i]));
}

void set_slope(ModelParams& params, int band, std::size_t segment, double kvco) {
    std::vector<double> slopes(7, 75e6);
    slopes[segment] = kvco;
    set_row(params, band, params.tuning.frequency_hz[static_cast<std::size_t>(band)].front(), slopes);
}

const Segment* find(const LoopSweep& sweep, int band, double from) {
    for (const auto& segment : sweep.segments)
        if (segment.band == band && std::fabs(segment.from_v - from) < 1e-9) return &segment;
    return nullptr;
}

// What the sweep must give for one band on one segment, from the linear loop directly
Crossover expected_crossover(const ModelParams& params, int band, double from, double to) {
    const Curve row = params.tuning.band(band);
    double kvco = (row.value(to) - row.value(from)) / (to - from);
    double n_vco = (row.value(from) + row.value(to)) / 2 / params.fref_hz;
    double gain = params.charge_gain_at((from + to) / 2);
    return crossover(FilterValues::from(params), {params.icp_a * gain, kvco, n_vco, loop_delay(params),
                                                  params.offset_siemens_at((from + to) / 2)});
}

// vtune over a current into the pump node by nodal analysis of the five nodes
// (pump, C1, vtune, monitor input, replica input), solved by elimination
std::complex<double> nodal_transimpedance(const FilterValues& f, double hz, double pump_siemens) {
    using C = std::complex<double>;
    const C s(0, 2 * pi * hz);
    C y[5][6] = {};
    auto branch = [&](int a, int b, C admittance) {
        y[a][a] += admittance;
        if (b >= 0) {
            y[b][b] += admittance;
            y[a][b] -= admittance;
            y[b][a] -= admittance;
        }
    };
    branch(0, -1, s * (f.c2 + f.pump.shunt_c) + pump_siemens);
    branch(0, 1, 1 / f.r1);
    branch(1, -1, s * f.c1);
    branch(0, 2, 1 / f.r3);
    branch(2, -1, s * (f.c3 + f.monitor.shunt_c));
    branch(2, 3, 1 / f.monitor.sense_r);
    branch(3, -1, s * f.monitor.sense_c);
    branch(0, 4, 1 / f.pump.sense_r);
    branch(4, -1, s * f.pump.sense_c);
    y[0][5] = 1;
    for (int k = 0; k < 5; ++k)
        for (int i = k + 1; i < 5; ++i) {
            C factor = y[i][k] / y[k][k];
            for (int j = k; j < 6; ++j) y[i][j] -= factor * y[k][j];
        }
    C v[5];
    for (int i = 4; i >= 0; --i) {
        C sum = y[i][5];
        for (int j = i + 1; j < 5; ++j) sum -= y[i][j] * v[j];
        v[i] = sum / y[i][i];
    }
    return v[2];
}

bool same_segment(const Segment& segment, int band, double from, double to) {
    return segment.band == band && std::fabs(segment.from_v - from) < 1e-9 && std::fabs(segment.to_v - to) < 1e-9;
}

}  // namespace

int main() {
    // Second-order filter (no R3 C3) and no delay. Choosing the gain so that the
    // loop crosses unity at 1 / sqrt(tau_z tau_p) puts the crossover at the peak
    // of the phase, where the margin is atan(sqrt(b + 1)) - atan(1 / sqrt(b + 1)), b = C1 / C2.
    const FilterValues second{8200, 94e-12, 2.1e-12, 0, 0, {}, {}};
    const double tau_z = second.r1 * second.c1;
    const double tau_p = second.r1 * second.c1 * second.c2 / (second.c1 + second.c2);
    const double w = 1 / std::sqrt(tau_z * tau_p);
    const double icp = 8e-4, n_vco = 52;
    const double kvco = n_vco * (second.c1 + second.c2) * w * w / icp * std::sqrt(1 + w * w * tau_p * tau_p) /
                        std::sqrt(1 + w * w * tau_z * tau_z);
    const double b = second.c1 / second.c2;
    const double textbook_margin = (std::atan(std::sqrt(b + 1)) - std::atan(1 / std::sqrt(b + 1))) * 180 / pi;

    Crossover plain = crossover(second, {icp, kvco, n_vco, 0});
    near(plain.bandwidth_hz, w / (2 * pi), 1e-6 * w / (2 * pi), "textbook unity-gain frequency");
    near(plain.margin_deg, textbook_margin, 1e-6, "textbook margin");
    near(std::abs(open_loop_gain(second, {icp, kvco, n_vco, 0}, w / (2 * pi))), 1, 1e-9, "unit gain there");

    // A delay leaves the magnitude and takes w T off the phase
    Crossover delayed = crossover(second, {icp, kvco, n_vco, 4.3e-9});
    near(delayed.bandwidth_hz, plain.bandwidth_hz, 1e-6 * plain.bandwidth_hz, "delay keeps the crossover");
    near(delayed.margin_deg, textbook_margin - w * 4.3e-9 * 180 / pi, 1e-6, "delay takes w T of margin");

    // Twice the pump current: far from a second-order loop crossover is ~1/f^2 at low
    // frequency, so check only that the crossover moves up and the gain scales exactly
    Crossover doubled = crossover(second, {2 * icp, kvco, n_vco, 0});
    check(doubled.bandwidth_hz > 1.3 * plain.bandwidth_hz, "twice the pump current raises the bandwidth");
    near(std::abs(open_loop_gain(second, {2 * icp, kvco, n_vco, 0}, 1e6)),
         2 * std::abs(open_loop_gain(second, {icp, kvco, n_vco, 0}, 1e6)), 1e-9, "gain is linear in the pump current");

    // The third pole loads the filter and takes phase
    const FilterValues third{8200, 94e-12, 2.1e-12, 34800, 2.62e-13, {}, {}};
    Crossover full = crossover(third, {icp, kvco, n_vco, 0});
    check(full.margin_deg < plain.margin_deg, "third pole takes margin");
    near(std::abs(open_loop_gain(third, {icp, kvco, n_vco, 0}, full.bandwidth_hz)), 1, 1e-9, "unit gain with R3 C3");

    // The loads: the transimpedance against nodal analysis, at and around the crossover
    FilterValues loaded = third;
    loaded.pump = {600e-15, 150e3, 1.3e-12};
    loaded.monitor = {3e-15, 200e3, 580e-15};
    for (double hz : {1e5, 1.5e6, 2e7}) {
        for (double siemens : {0.0, 3e-6}) {
            std::complex<double> model = transimpedance(loaded, hz, siemens), nodal = nodal_transimpedance(loaded, hz, siemens);
            near(std::abs(model / nodal - 1.0), 0, 1e-9,
                 "loaded transimpedance at " + std::to_string(hz) + " Hz, " + std::to_string(siemens) + " S");
        }
    }
    // Against a measurement: exact, then 5 % off at one frequency in either place
    std::vector<MeasuredImpedance> measured;
    for (double hz : {1e6, 1.5e6, 2e6}) measured.push_back({hz, transimpedance(loaded, hz, 3e-6)});
    near(transimpedance_error_pct(loaded, 3e-6, measured), 0, 1e-9, "model against itself");
    for (std::size_t off : {std::size_t{0}, std::size_t{2}}) {
        auto shifted = measured;
        shifted[off].ohm *= std::polar(1.0, 0.05);
        near(transimpedance_error_pct(loaded, 3e-6, shifted), 100 * std::abs(std::polar(1.0, -0.05) - 1.0), 1e-9,
             "2.9 degrees of phase is 5 % at point " + std::to_string(off));
    }
    check(transimpedance_error_pct(third, 3e-6, measured) > 10, "the bare filter misses the loaded one");
    check(transimpedance_error_pct(loaded, 0, measured) > 0.3, "the pump's conductance counts");
    throws([&] { transimpedance_error_pct(loaded, 0, {}); }, "no measurement");
    throws([&] { transimpedance_error_pct(loaded, 0, {{0, 1e4}}); }, "zero frequency");

    Crossover heavy = crossover(loaded, {icp, kvco, n_vco, 0});
    check(heavy.margin_deg < full.margin_deg - 3, "heavy loads take margin");
    check(heavy.bandwidth_hz < full.bandwidth_hz, "heavy loads take bandwidth");
    near(std::arg(open_loop_gain(loaded, {icp, kvco, n_vco, 0}, heavy.bandwidth_hz)) * 180 / pi,
         heavy.margin_deg - 180, 1e-9, "margin is the loaded gain's phase at the crossover");
    Crossover leaky = crossover(loaded, {icp, kvco, n_vco, 0, 3e-6});
    check(leaky.bandwidth_hz < heavy.bandwidth_hz && leaky.margin_deg > heavy.margin_deg,
          "the pump's conductance lowers the gain and the phase lag");

    // Delay of the sampled loop
    ModelParams params = test::params();
    near(loop_delay(params), 0.5 / 150e6 + 1.5e-10 + 5e-10, 1e-15, "loop delay");
    near(effective_pump_gain(params, 0.6), 8e-4, 1e-15, "pump gain with a charge gain of one");

    // Worst bands, an unequal pair in both orders
    for (int order = 0; order < 2; ++order) {
        ModelParams swept = test::params();
        int high = order ? 40 : 10, low = order ? 10 : 40;
        set_band_gain(swept, high, 90e6);
        set_band_gain(swept, low, 60e6);
        LoopSweep sweep = sweep_loop(swept);
        std::string tag = order ? " (reversed)" : "";
        check(sweep.segments.size() == 64 * 8, "every band on the eight segments inside 0.35 to 0.85 V" + tag);
        check(sweep.all.bandwidth_max.band == high, "widest band" + tag);
        check(sweep.all.bandwidth_min.band == low, "narrowest band" + tag);
        check(sweep.all.margin_min.band == high, "least margin at the widest band" + tag);
        check(sweep.all.jitter_max.band == high, "most modulator noise at the widest band" + tag);
        check(sweep.all.bandwidth_min.loop.bandwidth_hz < sweep.all.bandwidth_max.loop.bandwidth_hz,
              "range ordered" + tag);
        near(sweep.all.bandwidth_max.kvco_hz_per_v, 90e6, 1e-3, "gain of the widest band" + tag);
    }

    // The bench's table, steepest on 0.50 to 0.55 V, which no +-50 mV span about
    // 0.35, 0.45, 0.6, 0.75 or 0.85 V sees. A second band, steep on 0.65 to
    // 0.70 V, takes the top in the other order.
    for (int order = 0; order < 2; ++order) {
        ModelParams steep = bench_table();
        set_slope(steep, 37, 2, order ? 100e6 : 110e6);
        set_slope(steep, 20, 4, order ? 110e6 : 100e6);
        LoopSweep sweep = sweep_loop(steep);
        std::string tag = order ? " (reversed)" : "";
        check(sweep.segments.size() == 64 * 7, "every band on the seven segments of the bench's table" + tag);
        const Segment& widest = sweep.all.bandwidth_max;
        int band = order ? 20 : 37;
        double from = order ? 0.65 : 0.50, to = order ? 0.70 : 0.55;
        check(same_segment(widest, band, from, to), "widest on the steep segment" + tag);
        near(widest.kvco_hz_per_v, 110e6, 1e-3, "the steep segment's slope" + tag);
        near(widest.loop.bandwidth_hz, expected_crossover(steep, band, from, to).bandwidth_hz, 1e-6,
             "the steep segment's bandwidth" + tag);
        const Curve row = steep.tuning.band(band);
        near(widest.n_vco, (row.value(from) + row.value(to)) / 2 / 150e6, 1e-9, "N_VCO at the segment's mean" + tag);
        check(same_segment(sweep.all.margin_min, band, from, to), "least margin on the steep segment" + tag);
        const Segment* below = find(sweep, band, from == 0.50 ? 0.40 : 0.55);
        const Segment* above = find(sweep, band, from == 0.50 ? 0.55 : 0.70);
        check(below && above && std::fabs(below->kvco_hz_per_v - 75e6) < 1 && std::fabs(above->kvco_hz_per_v - 75e6) < 1,
              "the neighbouring segments keep 75 MHz/V" + tag);
        check(widest.loop.bandwidth_hz > 1.2 * below->loop.bandwidth_hz, "the steep segment stands out" + tag);
    }

    // Each segment at the charge gain at its centre: a low gain at one threshold
    // puts the narrowest loop on the segment there, in both orders
    for (int order = 0; order < 2; ++order) {
        Corner sagging;
        sagging.charge_gain[order ? 2 : 0] = 0.8;
        ModelParams sag = bench_table(sagging);
        LoopSweep sweep = sweep_loop(sag);
        std::string tag = order ? " (at the top)" : " (at the bottom)";
        double from = order ? 0.80 : 0.30, to = order ? 0.90 : 0.40;
        const Segment& narrowest = sweep.all.bandwidth_min;
        check(same_segment(narrowest, 63, from, to), "narrowest on the segment of the low charge gain" + tag);
        near(narrowest.charge_gain, 0.8, 1e-12, "charge gain at the segment's centre, a threshold" + tag);
        near(narrowest.loop.bandwidth_hz, expected_crossover(sag, 63, from, to).bandwidth_hz, 1e-6,
             "bandwidth at that charge gain" + tag);
        const Segment* middle = find(sweep, 63, 0.55);
        check(middle && std::fabs(middle->charge_gain - 1.0) < 1e-12, "charge gain of one at 0.6 V" + tag);
        const Segment* between = find(sweep, 63, order ? 0.65 : 0.50);
        double centre = order ? 0.675 : 0.525;
        double expected = order ? 1.0 - 0.2 * (centre - 0.6) / 0.25 : 1.0 - 0.2 * (0.6 - centre) / 0.25;
        check(between && std::fabs(between->charge_gain - expected) < 1e-12,
              "charge gain interpolated at a segment's centre" + tag);
    }

    // Lockable segments: those that reach 7.60 to 7.98 GHz inside the window,
    // a segment that straddles an edge counted, and only its part inside the window
    {
        ModelParams table = bench_table();
        // Band 12 crosses 7.98 GHz inside 0.50 to 0.55 V at 95 MHz/V
        set_row(table, 12, 7.98e9 - 1e6 - 75e6 * 0.2, {75e6, 75e6, 95e6, 75e6, 75e6, 75e6, 75e6});
        // Band 13 is above 7.98 GHz over the whole window, steepest on 0.55 to 0.65 V
        set_row(table, 13, 7.99e9, {75e6, 75e6, 75e6, 100e6, 75e6, 75e6, 75e6});
        // Band 14 reaches 7.98 GHz on 0.30 to 0.40 V below the window alone, at 120 MHz/V there
        set_row(table, 14, 7.979e9, {120e6, 75e6, 75e6, 75e6, 75e6, 75e6, 75e6});
        LoopSweep sweep = sweep_loop(table);
        check(sweep.any_lockable, "some segment is lockable");
        check(same_segment(sweep.all.bandwidth_max, 14, 0.30, 0.40), "widest of all on band 14 below the window");
        check(same_segment(sweep.lockable.bandwidth_max, 12, 0.50, 0.55), "widest lockable on band 12 across 7.98 GHz");
        check(find(sweep, 12, 0.50)->lockable && !find(sweep, 12, 0.55)->lockable,
              "band 12 lockable up to its crossing, not above it");
        check(!find(sweep, 13, 0.55)->lockable && !find(sweep, 14, 0.30)->lockable, "bands 13 and 14 not lockable");
        check(find(sweep, 0, 0.30)->lockable && find(sweep, 0, 0.80)->lockable, "band 0 lockable throughout");
        check(!find(sweep, 63, 0.30)->lockable, "band 63 not lockable");
        check(same_segment(sweep.lockable.margin_min, 12, 0.50, 0.55), "least lockable margin on band 12");
        check(sweep.lockable.bandwidth_min.band < 12, "narrowest lockable below band 12");
        check(sweep.all.bandwidth_min.band == 63, "narrowest of all on band 63");

        ModelParams high = bench_table();
        for (auto& row : high.tuning.frequency_hz)
            for (auto& f : row) f += 1e9;
        LoopSweep none = sweep_loop(high);
        check(!none.any_lockable, "no segment lockable on a table above 7.98 GHz");
    }

    // Segments of the window alone: a window of 0.52 to 0.68 V holds three of the seven
    {
        ModelParams narrow = bench_table();
        narrow.monitor_low_v = 0.52;
        narrow.monitor_high_v = 0.68;
        LoopSweep sweep = sweep_loop(narrow);
        check(sweep.segments.size() == 64 * 3, "three segments overlap 0.52 to 0.68 V");
        check(!find(sweep, 0, 0.40) && find(sweep, 0, 0.50) && find(sweep, 0, 0.65) && !find(sweep, 0, 0.70),
              "the segments that overlap the window");
    }

    // A band that does not tune up on one segment is refused
    {
        ModelParams flat = bench_table();
        set_slope(flat, 5, 3, -1e6);
        throws([&] { sweep_loop(flat); }, "a segment that tunes down");
    }

    // Modulator noise: with a very wide loop (T = 1) the summed quantisation error,
    // (1 - z^-1)^2 applied to uniform noise of 1/12, has a variance of 6/12 core cycles^2
    // over 0 to fref/2
    const double fref = 150e6;
    LoopSettings wide{1e3, kvco, n_vco, 0};
    double jitter = mash_jitter_s(second, wide, fref, 1, fref / 2);
    double core_hz = n_vco * fref / 2;
    near(jitter * core_hz, std::sqrt(0.5), 0.005, "modulator noise of a wide loop");
    LoopSettings design{icp, kvco, n_vco, 4e-9};
    check(mash_jitter_s(third, design, fref, 10e3, 100e6) < 0.1 * jitter, "the loop filters the modulator noise");

    throws([&] { crossover(second, {0, kvco, n_vco, 0}); }, "no pump current");
    return summary();
}
