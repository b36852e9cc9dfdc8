// ------------------------------------------------------------------------------
// grid.hpp    cubic Hermite tables on uniform grids
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <Eigen/Dense>

#include "common/number.hpp"

namespace sds {

// ==== axis ====================================================================
struct Axis {
    double min = 0.0;
    double max = 0.0;
    int count = 0;

    double at(int i) const;
    double step() const;
};

// ==== table ===================================================================
// Tensor product of C1 cubic Hermite pieces (Catmull-Rom slopes inside,
// second-order one-sided slopes at both ends), so quadratics are reproduced
// exactly and value and gradient are continuous across cell boundaries.
// A point more than 1e-12 of the span outside an axis throws, and nothing
// is clamped.
class GridTable {
public:
    GridTable() = default;
    // Values are row-major with the last axis fastest. Names are optional
    // and only used in messages.
    GridTable(std::vector<Axis> axes, Eigen::VectorXd values,
              std::vector<std::string> names = {});

    double value(const double* point) const;
    double value(const double* point, double* gradient) const;

    const std::vector<Axis>& axes() const { return axes_; }
    const Eigen::VectorXd& values() const { return values_; }
    const std::vector<std::string>& names() const { return names_; }
    int dimension() const { return static_cast<int>(axes_.size()); }

    std::string axis_label(int axis) const;
    // Flat index of a grid node, one index per axis.
    long index(const std::vector<int>& node) const;

private:
    std::vector<Axis> axes_;
    Eigen::VectorXd values_;
    std::vector<std::string> names_;
    std::vector<long> strides_;
};

constexpr int max_table_axes = 4;

// Slope of the 1-D interpolant through equally spaced samples at node i,
// times the spacing, as used by the tables and the charge integration.
double scaled_node_slope(const double* samples, int count, long stride, int node);

bool same_axes(const std::vector<Axis>& a, const std::vector<Axis>& b);

}  // namespace sds
