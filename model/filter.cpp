// Exact stepping of the loop filter by the matrix exponential
#include "filter.hpp"

#include <Eigen/Dense>
#include <unsupported/Eigen/MatrixFunctions>

namespace sawquell {

FilterState propagate(const FilterValues& filter, const FilterDrive& drive, const FilterState& state, double dt) {
    if (dt < 0) throw ModelError("filter stepped backwards in time");
    if (dt == 0) return state;

    // Time runs in ns inside the exponential, and the vtune integral in V ns,
    // so that every entry of the scaled matrix is near unity.
    constexpr double ns = 1e-9;
    const double g1 = 1 / filter.r1, g3 = 1 / filter.r3, gp = drive.precharge_siemens;
    const double pump_c = filter.pump_node_c(), vtune_c = filter.vtune_c();

    // State (integrating, pump, vtune, vtune integral, monitor input, pump sense, 1)
    enum { integrating, pump, vtune, integral, monitor, pump_sense, one, size };
    Eigen::Matrix<double, size, size> m = Eigen::Matrix<double, size, size>::Zero();
    m(integrating, integrating) = -(g1 + gp) / filter.c1;
    m(integrating, pump) = g1 / filter.c1;
    m(integrating, one) = gp * drive.precharge_v / filter.c1;
    m(pump, integrating) = g1 / pump_c;
    m(pump, pump) = (-g1 - g3 - gp + drive.conductance) / pump_c;
    m(pump, vtune) = g3 / pump_c;
    m(pump, one) = (drive.current - drive.conductance * drive.pump_at + gp * drive.precharge_v) / pump_c;
    m(vtune, pump) = g3 / vtune_c;
    m(vtune, vtune) = -g3 / vtune_c;
    m(integral, vtune) = 1 / ns;

    // Each sense low-pass draws its current from the node that it reads
    auto sense = [&](const FilterLoad& load, int node, double node_c, int far_end) {
        if (!load.senses()) return;
        const double g = 1 / load.sense_r;
        m(node, node) -= g / node_c;
        m(node, far_end) += g / node_c;
        m(far_end, node) = g / load.sense_c;
        m(far_end, far_end) = -g / load.sense_c;
    };
    sense(filter.monitor, vtune, vtune_c, monitor);
    sense(filter.pump, pump, pump_c, pump_sense);
    for (int row = 0; row < one; ++row) m.row(row) *= ns;

    Eigen::Matrix<double, size, size> step = (m * (dt / ns)).exp();
    Eigen::Matrix<double, size, 1> x;
    x << state.integrating, state.pump, state.vtune, 0.0, state.monitor, state.pump_sense, 1.0;
    Eigen::Matrix<double, size, 1> y = step * x;
    FilterState next{y(integrating), y(pump), y(vtune), state.vtune_integral + y(integral) * ns, y(monitor),
                     y(pump_sense)};
    if (!filter.monitor.senses()) next.monitor = next.vtune;
    if (!filter.pump.senses()) next.pump_sense = next.pump;
    return next;
}

}  // namespace sawquell
