// Phase-step responses and the model agreement: known answers, the peak in both orders, bad inputs
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "step.hpp"

using namespace sawquell;

namespace {

int failures = 0;
int checks = 0;

void check(bool condition, const std::string& what) {
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok) std::printf("     %s: got %.9g, expected %.9g\n", what.c_str(), value, expected);
    check(ok, what);
}

void throws(const std::function<void()>& action, const std::string& what) {
    bool thrown = false;
    try {
        action();
    } catch (const MeasureError&) {
        thrown = true;
    }
    check(thrown, what);
}

const double ratio = 25.9;
const double fref = 150e6;
const double period = 1 / fref;
const double core_period = 1 / (ratio * fref);

// Decaying step of -300 ps with a small overshoot, settled to zero long before the end
double response(int k) { return -300e-12 * std::exp(-k / 25.0) * std::cos(k / 40.0); }

// Core clock at its nominal rate from t0, with every edge moved by lead(t) earlier
std::vector<double> core_edges(double t0, double t_end, const std::function<double(double)>& lead) {
    std::vector<double> edges;
    for (double t = t0; t < t_end; t += core_period) edges.push_back(t - lead(t));
    return edges;
}

std::vector<double> series(std::size_t count, const std::vector<std::pair<std::size_t, double>>& levels) {
    // levels: (cycles, value) runs in order, then zero
    std::vector<double> values;
    for (const auto& level : levels) values.insert(values.end(), level.first, level.second);
    values.resize(count, 0.0);
    return values;
}

std::string step_file(const std::vector<double>& errors_ps) {
    std::ostringstream text;
    text << "# model phase step, typical: N 25.9, band 26\n";
    text << "cycle time_s phase_error_ps vtune_v integrating_v\n";
    for (std::size_t k = 0; k < errors_ps.size(); ++k)
        text << k << " " << 1e-6 + k * period << " " << errors_ps[k] << " 0.62 0.62\n";
    return text.str();
}

std::vector<double> parse_step(const std::string& text) {
    std::istringstream in(text);
    return read_model_step(in);
}

}  // namespace

int main() {
    const int cycles = 450;

    // Reference edges moved early on a steady core clock: the error follows the move, negative
    std::vector<double> reference;
    for (int k = 0; k < cycles; ++k) reference.push_back(5e-9 + k * period + response(k));
    auto steady = core_edges(0.1e-9, 5e-9 + (cycles + 1) * period, [](double) { return 0.0; });
    auto early = step_phase_errors(steady, reference, ratio, fref);
    check(early.size() == static_cast<std::size_t>(cycles), "one error a reference edge");
    near(early.front(), -300e-12, 0.05e-12, "early reference gives -300 ps at the first edge");
    double worst = 0;
    for (int k = 0; k < cycles; ++k) worst = std::max(worst, std::fabs(early[k] - response(k)));
    near(worst, 0, 0.05e-12, "every cycle follows the reference's move");

    // The core clock leading by the same amount gives the opposite sign
    std::vector<double> grid;
    for (int k = 0; k < cycles; ++k) grid.push_back(5e-9 + k * period);
    auto leading = core_edges(0.1e-9, 5e-9 + (cycles + 1) * period, [](double t) {
        double k = (t - 5e-9) / (1 / fref);
        return k < 0 ? 300e-12 : -response(static_cast<int>(std::lround(k)));
    });
    auto ahead = step_phase_errors(leading, grid, ratio, fref);
    near(ahead.front(), 300e-12, 0.05e-12, "core clock 300 ps ahead gives +300 ps");

    // Against the mean of the last 40 edges: a constant offset there is taken out
    std::vector<double> shifted(reference);
    for (double& t : shifted) t += 50e-12;
    auto offset = step_phase_errors(steady, shifted, ratio, fref);
    near(offset.front(), -300e-12, 0.05e-12, "a fixed shift of every edge does not enter");

    // Agreement with a known answer: a 60 ps difference over half of 200 cycles
    // is 42.4 ps rms, 14.1 % of the transistor's 300 ps peak
    auto transistor = series(200, {{100, -300e-12}});
    auto model = series(200, {{100, -240e-12}});
    StepAgreement known = step_agreement(transistor, model);
    near(known.error_pct, 100 * 60 * std::sqrt(0.5) / 300, 1e-9, "known rms over the peak");
    near(known.transistor_peak_s, -300e-12, 1e-18, "transistor peak, signed");
    near(known.model_peak_s, -240e-12, 1e-18, "model peak, signed");
    check(known.cycles == 200, "compared over the transistor run");

    // The peak is the transistor's, so swapping the two changes the figure
    StepAgreement swapped = step_agreement(model, transistor);
    near(swapped.error_pct, 100 * 60 * std::sqrt(0.5) / 240, 1e-9, "swapped: over the 240 ps peak");

    // The largest magnitude is the peak, whichever sign comes first
    auto overshoot_last = series(200, {{50, 100e-12}, {50, -300e-12}});
    auto overshoot_first = series(200, {{50, -300e-12}, {50, 100e-12}});
    for (auto* shape : {&overshoot_last, &overshoot_first}) {
        std::vector<double> moved(*shape);
        for (std::size_t k = 0; k < 100; ++k) moved[k] += 30e-12;
        StepAgreement result = step_agreement(*shape, moved);
        near(result.error_pct, 100 * 30 * std::sqrt(0.5) / 300, 1e-9, "peak of 300 ps against 100 ps, either order");
    }
    auto positive_larger = series(200, {{50, 300e-12}, {50, -100e-12}});
    std::vector<double> moved(positive_larger);
    for (std::size_t k = 0; k < 100; ++k) moved[k] += 30e-12;
    near(step_agreement(positive_larger, moved).transistor_peak_s, 300e-12, 1e-18, "positive peak kept with its sign");

    // Each response against its own settled mean, over the compared cycles only
    std::vector<double> model_offset(transistor);
    for (double& e : model_offset) e += 10e-12;
    near(step_agreement(transistor, model_offset).error_pct, 0, 1e-9, "a constant offset of the model does not count");
    std::vector<double> longer(transistor);
    longer.insert(longer.end(), 60, 1e-9);
    near(step_agreement(transistor, longer).error_pct, 0, 1e-9, "model cycles past the run are not compared");

    // Twice the response is told apart: 100 % of the peak for a flat step
    std::vector<double> doubled(transistor);
    for (double& e : doubled) e *= 2;
    near(step_agreement(transistor, doubled).error_pct, 100 * std::sqrt(0.5), 1e-9, "twice the step");

    // The model's step file
    std::vector<double> errors_ps;
    for (int k = 0; k < 100; ++k) errors_ps.push_back(response(k) * 1e12);
    auto read = parse_step(step_file(errors_ps));
    check(read.size() == 100, "every cycle of the step file");
    near(read.front(), -300e-12, 1e-15, "phase error in seconds");
    near(read[37], response(37), 1e-15, "a later cycle");

    // Bad inputs must fail
    const std::string good = step_file(errors_ps);
    auto without = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        auto at = text.find(from);
        text.replace(at, from.size(), to);
        return text;
    };
    throws([&] { parse_step(without("phase_error_ps", "phase_ps")); }, "header without phase_error_ps");
    throws([&] { parse_step(without("cycle time_s", "time_s")); }, "header without cycle");
    throws([&] { parse_step(without("\n5 ", "\n6 ")); }, "a cycle out of order");
    throws([&] { parse_step(without(" 0.62 0.62\n", " 0.62\n")); }, "a line short of a value");
    throws([&] { parse_step(without(" 0.62 0.62\n", " 0.62 0.62x\n")); }, "a value with trailing text");
    throws([&] { parse_step("# nothing\n"); }, "no header");
    throws([&] { parse_step("cycle time_s phase_error_ps\n"); }, "no cycle");
    throws([&] { parse_step("cycle time_s phase_error_ps\n0 1e-6 nan\n"); }, "not a finite number");
    throws([] { read_model_step_file("tests/cases/no_such_step.txt"); }, "missing file");
    throws([&] { step_agreement(transistor, std::vector<double>(transistor.begin(), transistor.end() - 1)); },
           "model shorter than the run");
    throws([&] { step_agreement(std::vector<double>(79, -1e-12), std::vector<double>(79, 0.0)); },
           "fewer than 80 cycles");
    throws([&] { step_agreement(std::vector<double>(200, 0.0), std::vector<double>(200, 0.0)); }, "no step at all");
    auto late_core = core_edges(6e-9, 5e-9 + (cycles + 1) * period, [](double) { return 0.0; });
    throws([&] { step_phase_errors(late_core, reference, ratio, fref); }, "reference before the core clock starts");
    throws([&] { step_phase_errors(steady, {}, ratio, fref); }, "no reference edge");
    std::vector<double> short_run(reference.begin(), reference.begin() + 60);
    throws([&] { step_phase_errors(steady, short_run, ratio, fref); }, "too few reference cycles");
    throws([&] { step_phase_errors(steady, reference, -ratio, fref); }, "negative ratio");

    std::printf("%d passed, %d failed\n", checks - failures, failures);
    return failures ? 1 : 0;
}
