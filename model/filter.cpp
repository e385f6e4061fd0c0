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

    // State (integrating, pump, vtune, vtune integral, monitor input, 1)
    Eigen::Matrix<double, 6, 6> m = Eigen::Matrix<double, 6, 6>::Zero();
    m(0, 0) = -(g1 + gp) / filter.c1;
    m(0, 1) = g1 / filter.c1;
    m(0, 5) = gp * drive.precharge_v / filter.c1;
    m(1, 0) = g1 / filter.c2;
    m(1, 1) = (-g1 - g3 - gp + drive.conductance) / filter.c2;
    m(1, 2) = g3 / filter.c2;
    m(1, 5) = (drive.current - drive.conductance * drive.pump_at + gp * drive.precharge_v) / filter.c2;
    m(2, 1) = g3 / filter.c3;
    m(2, 2) = -g3 / filter.c3;
    m(3, 2) = 1 / ns;
    if (filter.monitor_s > 0) {
        m(4, 2) = 1 / filter.monitor_s;
        m(4, 4) = -1 / filter.monitor_s;
    }
    for (int row = 0; row < 5; ++row) m.row(row) *= ns;

    Eigen::Matrix<double, 6, 6> step = (m * (dt / ns)).exp();
    Eigen::Matrix<double, 6, 1> x;
    x << state.integrating, state.pump, state.vtune, 0.0, state.monitor, 1.0;
    Eigen::Matrix<double, 6, 1> y = step * x;
    FilterState next{y(0), y(1), y(2), state.vtune_integral + y(3) * ns, y(4)};
    if (filter.monitor_s <= 0) next.monitor = next.vtune;
    return next;
}

}  // namespace sawquell
