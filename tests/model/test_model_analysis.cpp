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

}  // namespace

int main() {
    // Second-order filter (no R3 C3) and no delay. Choosing the gain so that the
    // loop crosses unity at 1 / sqrt(tau_z tau_p) puts the crossover at the peak
    // of the phase, where the margin is atan(sqrt(b + 1)) - atan(1 / sqrt(b + 1)), b = C1 / C2.
    const FilterValues second{8200, 94e-12, 2.1e-12, 0, 0};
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
    const FilterValues third{8200, 94e-12, 2.1e-12, 34800, 2.62e-13};
    Crossover full = crossover(third, {icp, kvco, n_vco, 0});
    check(full.margin_deg < plain.margin_deg, "third pole takes margin");
    near(std::abs(open_loop_gain(third, {icp, kvco, n_vco, 0}, full.bandwidth_hz)), 1, 1e-9, "unit gain with R3 C3");

    // Delay of the sampled loop
    ModelParams params = test::params();
    near(loop_delay(params), 0.5 / 150e6 + 1.5e-10 + 5e-10, 1e-15, "loop delay");
    near(effective_pump_gain(params), 8e-4, 1e-15, "pump gain with a charge gain of one");

    // Worst bands, an unequal pair in both orders
    for (int order = 0; order < 2; ++order) {
        ModelParams swept = test::params();
        int high = order ? 40 : 10, low = order ? 10 : 40;
        set_band_gain(swept, high, 90e6);
        set_band_gain(swept, low, 60e6);
        LoopSweep sweep = sweep_loop(swept, monitor_window_points());
        std::string tag = order ? " (reversed)" : "";
        check(sweep.points.size() == 64 * 5, "every band at five points");
        check(sweep.bandwidth_max.band == high, "widest band" + tag);
        check(sweep.bandwidth_min.band == low, "narrowest band" + tag);
        check(sweep.margin_min.band == high, "least margin at the widest band" + tag);
        check(sweep.jitter_max.band == high, "most modulator noise at the widest band" + tag);
        check(sweep.bandwidth_min.loop.bandwidth_hz < sweep.bandwidth_max.loop.bandwidth_hz, "range ordered" + tag);
        near(sweep.bandwidth_max.kvco_hz_per_v, 90e6, 1e-3, "gain of the widest band" + tag);
    }

    // Local gain over +- 50 mV, not a mean slope: 60 MHz/V below a kink at 0.40 V
    ModelParams kinked = test::params();
    for (auto& row : kinked.tuning.frequency_hz)
        for (std::size_t i = 0; i < row.size(); ++i)
            if (kinked.tuning.voltages[i] < 0.40) row[i] += 15e6 * (0.40 - kinked.tuning.voltages[i]);
    near(kinked.tuning.local_gain(0, 0.35), 60e6, 1e-3, "local gain below the kink");
    near(kinked.tuning.local_gain(0, 0.45), 75e6, 1e-3, "local gain above the kink");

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
