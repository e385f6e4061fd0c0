// Third-order passive loop filter: R1 C1 parallel C2 at the pump node, then R3 C3 to vtune
#pragma once

#include "params.hpp"

namespace sawquell {

// A block that hangs on a filter node: its own capacitance there, and a sense
// low-pass, a series resistor into a capacitance, whose far end the block reads
struct FilterLoad {
    double shunt_c = 0;
    double sense_r = 0;  // zero where the block has no sense low-pass
    double sense_c = 0;

    bool senses() const { return sense_r > 0; }
};

struct FilterValues {
    double r1, c1, c2, r3, c3;
    FilterLoad pump;     // the charge pump's output and its replica amplifier's input low-pass
    FilterLoad monitor;  // the vtune monitor's input low-pass, which its comparators read

    static FilterValues from(const ModelParams& params) {
        return {params.r1_ohm,
                params.c1_f,
                params.c2_f,
                params.r3_ohm,
                params.c3_f,
                {params.pump_load_c_f, params.pump_sense_r_ohm, params.pump_sense_c_f},
                {params.monitor_load_c_f, params.monitor_sense_r_ohm, params.monitor_sense_c_f}};
    }
    // Everything on the pump node and on vtune, the loads' own capacitance included
    double pump_node_c() const { return c2 + pump.shunt_c; }
    double vtune_c() const { return c3 + monitor.shunt_c; }
};

// Node voltages, and the integral of vtune over time for the VCO phase
struct FilterState {
    double integrating = 0;  // C1 plate behind R1
    double pump = 0;         // pump node, C2
    double vtune = 0;        // C3, the VCO's tuning input
    double vtune_integral = 0;  // V s
    double monitor = 0;         // vtune as the monitor's comparators see it
    double pump_sense = 0;      // the pump node as the replica amplifier sees it
};

// What drives the filter over an interval. The pump is a Norton source,
// current + conductance (pump - pump_at), so a pump current that sags with the
// node voltage is exact along a straight piece of its curve. The precharge
// switch connects precharge_v through 1/precharge_siemens to the pump node and
// to the integrating node.
struct FilterDrive {
    double current = 0;
    double conductance = 0;
    double pump_at = 0;
    double precharge_siemens = 0;
    double precharge_v = 0;
};

// Exact state after dt seconds of a constant drive
FilterState propagate(const FilterValues& filter, const FilterDrive& drive, const FilterState& state, double dt);

}  // namespace sawquell
