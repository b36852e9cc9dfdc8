// ------------------------------------------------------------------------------
// driver.hpp    current-source stage model of a cell output
// ------------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "model/grid.hpp"

namespace sds {

// ==== stage ===================================================================
// Axis 0 is the input node, driven by a waveform. Axes 1..d-1 are the state
// nodes: axis 1 is the output, further axes are inner or stack nodes. The
// tables are indexed by state node (entry k belongs to axis k+1) and all
// share the stage axes.
struct DriverStage {
    std::vector<std::string> axis_names;
    // DC current flowing from the cell into the node, A
    std::vector<GridTable> current;
    // charge held by the cell at the node, C, whose gradient is the
    // capacitance row C_jk = dQ_j/dV_k
    std::vector<GridTable> charge;
};

// Throws sds::Error unless the stage has at least two axes, one current and
// one charge table per state node and the same axes on every table.
void check_stage(const DriverStage& stage);

int state_count(const DriverStage& stage);
const std::vector<Axis>& stage_axes(const DriverStage& stage);

// ==== charge ==================================================================
// Output charge of a 2-axis stage from its capacitances, on the same grid:
//
//   Q(vi, vo) = integral of C_oi(u, vo0) du from vi0 to vi
//             + integral of C_oo(vi, v) dv from vo0 to vo
//
// where (vi0, vo0) is the first grid node, so Q is zero there. The path runs
// along the input axis at the first output value and then along the output
// axis. Each leg integrates the cubic interpolant of the capacitance exactly.
// If C_oi and C_oo are not the gradient of one charge, Q depends on this path.
GridTable integrate_charge(const GridTable& c_self, const GridTable& c_input);

// Mean of a fitted capacitance at points in unit coordinates (each axis
// mapped to [0, 1] over its range), one row a point.
using FittedMean = std::function<void(const Eigen::MatrixXd& points, Eigen::VectorXd& mean)>;

// Charge of one node on a grid of any number of axes from the fitted
// capacitances against every axis (gradient[k] is dQ/dV_k). The path runs
// along axis 0 with every later axis at its first node, then along axis 1,
// and so on, so Q is zero at the first node. Every grid interval of a leg is
// integrated by four-point Gauss-Legendre on the fits' means, so a fit
// split on a plane through grid nodes keeps its step at the node. Fewer
// than two nodes on an axis, a gradient count other than the axis count or
// a mean that is not a number throws.
GridTable integrate_fitted_gradient(const std::vector<Axis>& axes, const std::vector<FittedMean>& gradient,
                                    std::vector<std::string> names = {});

}  // namespace sds
