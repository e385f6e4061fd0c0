// The filter's exact stepping against the closed form of its step response
#include <algorithm>
#include <complex>
#include <cstdio>

#include "filter.hpp"
#include "support.hpp"

using namespace sawquell;
using namespace test;

namespace {

// Current step I into the pump node from rest. With tau1 = R1 C1 and tau3 = R3 C3,
// vtune / I = (1 + s tau1) / (s P(s)) and pump / I = (1 + s tau1)(1 + s tau3) / (s P(s)),
// P(s) = a s^2 + b s + c, a = C2 tau1 tau3, b = C2 (tau1 + tau3) + C1 tau3 + C3 tau1,
// c = C1 + C2 + C3. The step adds 1/s; partial fractions over the double pole at zero
// and the two real roots of P give the closed forms below.
struct ClosedForm {
    FilterValues f;
    double a, b, c, p1, p2;

    explicit ClosedForm(const FilterValues& values) : f(values) {
        double tau1 = f.r1 * f.c1, tau3 = f.r3 * f.c3;
        a = f.c2 * tau1 * tau3;
        b = f.c2 * (tau1 + tau3) + f.c1 * tau3 + f.c3 * tau1;
        c = f.c1 + f.c2 + f.c3;
        double root = std::sqrt(b * b - 4 * a * c);
        p1 = (-b + root) / (2 * a);
        p2 = (-b - root) / (2 * a);
    }

    // Response of N(s) / (s^2 P(s)) to a unit step of current, N a polynomial given by its value and slope at 0
    double response(double t, const std::function<double(double)>& numerator, double n0, double n1) const {
        double first = n0 / c;                            // coefficient of t
        double constant = (n1 * c - n0 * b) / (c * c);    // constant term
        double r1 = numerator(p1) / (p1 * p1 * a * (p1 - p2));
        double r2 = numerator(p2) / (p2 * p2 * a * (p2 - p1));
        return first * t + constant + r1 * std::exp(p1 * t) + r2 * std::exp(p2 * t);
    }

    double vtune(double t) const {
        double tau1 = f.r1 * f.c1;
        return response(t, [&](double s) { return 1 + s * tau1; }, 1, tau1);
    }

    double pump(double t) const {
        double tau1 = f.r1 * f.c1, tau3 = f.r3 * f.c3;
        return response(t, [&](double s) { return (1 + s * tau1) * (1 + s * tau3); }, 1, tau1 + tau3);
    }

    // Integral of vtune from 0 to t
    double vtune_integral(double t) const {
        double tau1 = f.r1 * f.c1;
        double n0 = 1, n1 = tau1;
        double first = n0 / c, constant = (n1 * c - n0 * b) / (c * c);
        double r1 = (1 + p1 * tau1) / (p1 * p1 * a * (p1 - p2));
        double r2 = (1 + p2 * tau1) / (p2 * p2 * a * (p2 - p1));
        return first * t * t / 2 + constant * t + r1 * (std::exp(p1 * t) - 1) / p1 + r2 * (std::exp(p2 * t) - 1) / p2;
    }
};

}  // namespace

int main() {
    const FilterValues filter{8200, 94e-12, 2.1e-12, 34800, 2.62e-13, {}, {}};
    const double current = 8e-4;
    const ClosedForm exact(filter);

    // Step response in one step and in many short ones
    FilterDrive drive;
    drive.current = current;
    for (double t : {0.5e-9, 3e-9, 20e-9, 150e-9, 1e-6, 5e-6}) {
        FilterState once = propagate(filter, drive, FilterState{}, t);
        FilterState stepped;
        for (int i = 0; i < 50; ++i) stepped = propagate(filter, drive, stepped, t / 50);
        std::string at = " at " + std::to_string(t * 1e9) + " ns";
        double scale = current * exact.vtune(t);
        near(once.vtune, scale, 1e-9 * std::fabs(scale) + 1e-12, "vtune" + at);
        near(stepped.vtune, scale, 1e-9 * std::fabs(scale) + 1e-12, "vtune in 50 steps" + at);
        near(once.pump, current * exact.pump(t), 1e-9 * std::fabs(current * exact.pump(t)) + 1e-12, "pump node" + at);
        near(once.vtune_integral, current * exact.vtune_integral(t),
             1e-8 * std::fabs(current * exact.vtune_integral(t)) + 1e-21, "vtune integral" + at);
    }

    // Charge is conserved: C1 v1 + C2 v2 + C3 v3 = I t
    FilterState late = propagate(filter, drive, FilterState{}, 2e-6);
    near(filter.c1 * late.integrating + filter.c2 * late.pump + filter.c3 * late.vtune, current * 2e-6, 1e-18,
         "charge on the three capacitors");

    // A Norton pump: current 0.8 mA at 0.5 V falling 1 mA/V is the same as the plain source it equals
    FilterDrive norton;
    norton.current = 8e-4;
    norton.conductance = -1e-3;
    norton.pump_at = 0.5;
    FilterState start{0.5, 0.5, 0.5, 0};
    FilterState short_step = propagate(filter, norton, start, 1e-12);
    near((short_step.pump - 0.5) * filter.c2 / 1e-12, 8e-4, 1e-6, "Norton source at its own voltage");
    FilterDrive shifted = norton;
    shifted.pump_at = 0.4;
    short_step = propagate(filter, shifted, start, 1e-12);
    near((short_step.pump - 0.5) * filter.c2 / 1e-12, 7e-4, 1e-6, "Norton source 0.1 V up its slope");

    // Precharge pulls every node to vpre against the offset current
    FilterDrive precharge;
    precharge.current = -8e-5;
    precharge.precharge_siemens = 1 / 200.0;
    precharge.precharge_v = 0.6;
    // The offset flows through the pump node's switch in parallel with R1 and the other switch
    FilterState settled = propagate(filter, precharge, FilterState{}, 2e-6);
    double through_r1 = 8e-5 * 200 / (200 + 200 + 8200);
    near(settled.pump, 0.6 - (8e-5 - through_r1) * 200, 1e-6, "precharged pump node less the offset drop");
    near(settled.vtune, 0.6 - (8e-5 - through_r1) * 200, 1e-6, "precharged vtune");
    near(settled.integrating, 0.6 - through_r1 * 200, 1e-6, "precharged integrating node");

    // A sense low-pass shares charge with its node: with R3 and R1 open, vtune and the
    // monitor's input meet at the charge-weighted mean with tau = Rm Cv Cm / (Cv + Cm)
    FilterValues watched = filter;
    watched.r1 = watched.r3 = 1e18;
    watched.monitor = {3e-15, 1e6, 100e-15};
    const double vtune_c = watched.c3 + 3e-15, sense_tau = 1e6 * vtune_c * 100e-15 / (vtune_c + 100e-15);
    const double meeting = vtune_c / (vtune_c + 100e-15);
    FilterState held{1, 1, 1, 0, 0, 1};
    for (double t : {30e-9, 100e-9, 400e-9}) {
        FilterState after = propagate(watched, FilterDrive{}, held, t);
        std::string at = " at " + std::to_string(t * 1e9) + " ns";
        near(after.monitor, meeting * (1 - std::exp(-t / sense_tau)), 1e-9, "monitor input" + at);
        near(after.vtune, meeting + (1 - meeting) * std::exp(-t / sense_tau), 1e-9, "vtune loaded by the monitor" + at);
        near(after.pump, 1, 1e-9, "pump node apart" + at);
    }

    // The same on the pump node for the replica's sense low-pass, with the pump's own capacitance
    FilterValues replica = watched;
    replica.monitor = {};
    replica.pump = {600e-15, 1.5e6, 130e-15};
    const double pump_c = replica.c2 + 600e-15, replica_tau = 1.5e6 * pump_c * 130e-15 / (pump_c + 130e-15);
    FilterState after = propagate(replica, FilterDrive{}, FilterState{1, 1, 1, 0, 1, 0}, 200e-9);
    near(after.pump_sense, pump_c / (pump_c + 130e-15) * (1 - std::exp(-200e-9 / replica_tau)), 1e-9,
         "replica's sense input at 200 ns");
    near(after.monitor, after.vtune, 1e-12, "no monitor low-pass: the monitor sees vtune");

    // Charge is conserved with both loads: a current step ends on every capacitor
    FilterValues loaded = filter;
    loaded.pump = replica.pump;
    loaded.monitor = watched.monitor;
    late = propagate(loaded, drive, FilterState{}, 2e-6);
    near(loaded.c1 * late.integrating + loaded.pump_node_c() * late.pump + loaded.vtune_c() * late.vtune +
             130e-15 * late.pump_sense + 100e-15 * late.monitor,
         current * 2e-6, 1e-18, "charge on the capacitors and the loads");
    check(late.vtune < propagate(filter, drive, FilterState{}, 2e-6).vtune, "loads take charge from vtune");

    // a sawtooth of 60 mV at the reference rate comes through about a hundred times smaller
    FilterState swing{0.6, 0.6, 0.6, 0, 0.6, 0.6};
    double lowest = 1, highest = 0;
    for (int cycle = 0; cycle < 300; ++cycle) {
        swing.vtune = swing.pump = swing.integrating = 0.63;
        swing = propagate(watched, FilterDrive{}, swing, 1e-12);
        for (int k = 0; k < 20; ++k) {
            double v = 0.63 - 0.06 * (k + 1) / 20;
            swing.vtune = swing.pump = swing.integrating = v;
            swing = propagate(watched, FilterDrive{}, swing, 6.6667e-9 / 20);
            if (cycle >= 250) {
                lowest = std::min(lowest, swing.monitor);
                highest = std::max(highest, swing.monitor);
            }
        }
    }
    std::printf("     sawtooth at the monitor's comparators: %.2f mV\n", (highest - lowest) * 1e3);
    check(highest - lowest < 1.5e-3 && highest - lowest > 0.3e-3, "reference-rate sawtooth about a hundred times smaller");

    throws([&] { propagate(filter, drive, FilterState{}, -1e-9); }, "negative time step");
    return summary();
}
