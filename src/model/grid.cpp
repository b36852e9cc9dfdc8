// ------------------------------------------------------------------------------
// grid.cpp    cubic Hermite tables on uniform grids
// ------------------------------------------------------------------------------
#include "model/grid.hpp"

#include <cmath>

#include "common/error.hpp"
#include "common/number.hpp"

namespace sds {

namespace {

// Weights of the four stencil samples for the value and the slope at one
// coordinate, for the stencil that starts at sample `start`.
struct Stencil {
    int start = 0;
    double weight[4] = {0.0, 0.0, 0.0, 0.0};
    double slope[4] = {0.0, 0.0, 0.0, 0.0};
};

// ==== node slopes =============================================================
// Coefficients of the scaled slope h*m at `node` over samples node-2..node+2,
// stored at offset (sample - node + 2).
void slope_coefficients(int count, int node, double coefficient[5]) {
    for (int k = 0; k < 5; ++k)
        coefficient[k] = 0.0;

    if (node == 0) {
        coefficient[2] = -1.5;
        coefficient[3] = 2.0;
        coefficient[4] = -0.5;
    } else if (node == count - 1) {
        coefficient[2] = 1.5;
        coefficient[1] = -2.0;
        coefficient[0] = 0.5;
    } else {
        coefficient[3] = 0.5;
        coefficient[1] = -0.5;
    }
}

// ==== 1-D stencil =============================================================
Stencil make_stencil(const Axis& axis, double x) {
    double h = axis.step();
    double u = (x - axis.min) / h;
    int cell = static_cast<int>(std::floor(u));
    if (cell < 0)
        cell = 0;
    if (cell > axis.count - 2)
        cell = axis.count - 2;
    double t = u - cell;

    // Hermite basis and its derivative in t
    double t2 = t * t;
    double t3 = t2 * t;
    double h00 = 2.0 * t3 - 3.0 * t2 + 1.0;
    double h10 = t3 - 2.0 * t2 + t;
    double h01 = -2.0 * t3 + 3.0 * t2;
    double h11 = t3 - t2;
    double d00 = 6.0 * t2 - 6.0 * t;
    double d10 = 3.0 * t2 - 4.0 * t + 1.0;
    double d01 = -6.0 * t2 + 6.0 * t;
    double d11 = 3.0 * t2 - 2.0 * t;

    Stencil stencil;
    stencil.start = std::min(std::max(cell - 1, 0), axis.count - 4);

    // node values
    stencil.weight[cell - stencil.start] += h00;
    stencil.weight[cell + 1 - stencil.start] += h01;
    stencil.slope[cell - stencil.start] += d00;
    stencil.slope[cell + 1 - stencil.start] += d01;

    // node slopes
    const double basis[2] = {h10, h11};
    const double derivative[2] = {d10, d11};
    for (int side = 0; side < 2; ++side) {
        int node = cell + side;
        double coefficient[5];
        slope_coefficients(axis.count, node, coefficient);
        for (int k = 0; k < 5; ++k) {
            if (coefficient[k] == 0.0)
                continue;
            int slot = node + k - 2 - stencil.start;
            stencil.weight[slot] += basis[side] * coefficient[k];
            stencil.slope[slot] += derivative[side] * coefficient[k];
        }
    }

    for (int k = 0; k < 4; ++k)
        stencil.slope[k] /= h;
    return stencil;
}

}  // namespace

// ==== axis ====================================================================
double Axis::at(int i) const {
    if (i == count - 1)
        return max;
    return min + (max - min) * i / (count - 1);
}

double Axis::step() const { return (max - min) / (count - 1); }

bool same_axes(const std::vector<Axis>& a, const std::vector<Axis>& b) {
    if (a.size() != b.size())
        return false;
    for (std::size_t i = 0; i < a.size(); ++i)
        if (a[i].min != b[i].min || a[i].max != b[i].max || a[i].count != b[i].count)
            return false;
    return true;
}

double scaled_node_slope(const double* samples, int count, long stride, int node) {
    double coefficient[5];
    slope_coefficients(count, node, coefficient);
    double sum = 0.0;
    for (int k = 0; k < 5; ++k)
        if (coefficient[k] != 0.0)
            sum += coefficient[k] * samples[(node + k - 2) * stride];
    return sum;
}

// ==== construction ============================================================
GridTable::GridTable(std::vector<Axis> axes, Eigen::VectorXd values,
                     std::vector<std::string> names)
    : axes_(std::move(axes)), values_(std::move(values)), names_(std::move(names)) {
    int dimension = static_cast<int>(axes_.size());
    if (dimension < 1 || dimension > max_table_axes)
        throw Error("grid table needs 1 to 4 axes, got " + std::to_string(dimension));
    if (!names_.empty() && static_cast<int>(names_.size()) != dimension)
        throw Error("grid table has " + std::to_string(dimension) + " axes but " +
                    std::to_string(names_.size()) + " axis names");

    // axes
    long size = 1;
    for (int a = 0; a < dimension; ++a) {
        const Axis& axis = axes_[a];
        if (axis.count < 4)
            throw Error("grid " + axis_label(a) + " has " + std::to_string(axis.count) +
                        " points, at least 4 are needed");
        if (!std::isfinite(axis.min) || !std::isfinite(axis.max) || !(axis.max > axis.min))
            throw Error("grid " + axis_label(a) + " has range [" + format_number(axis.min) +
                        ", " + format_number(axis.max) + "], max must exceed min");
        size *= axis.count;
    }

    // values
    if (values_.size() != size)
        throw Error("grid table has " + std::to_string(values_.size()) +
                    " values but its axes need " + std::to_string(size));
    for (long i = 0; i < size; ++i)
        if (std::isnan(values_[i]))
            throw Error("grid table value " + std::to_string(i) + " is NaN");

    strides_.assign(dimension, 1);
    for (int a = dimension - 2; a >= 0; --a)
        strides_[a] = strides_[a + 1] * axes_[a + 1].count;
}

std::string GridTable::axis_label(int axis) const {
    std::string label = "axis " + std::to_string(axis);
    if (!names_.empty())
        label += " (" + names_[axis] + ")";
    return label;
}

long GridTable::index(const std::vector<int>& node) const {
    if (node.size() != axes_.size())
        throw Error("grid node has " + std::to_string(node.size()) + " indices, table has " +
                    std::to_string(axes_.size()) + " axes");
    long flat = 0;
    for (std::size_t a = 0; a < node.size(); ++a) {
        if (node[a] < 0 || node[a] >= axes_[a].count)
            throw Error("grid node index " + std::to_string(node[a]) + " is outside " +
                        axis_label(static_cast<int>(a)));
        flat += node[a] * strides_[a];
    }
    return flat;
}

// ==== lookup ==================================================================
double GridTable::value(const double* point) const { return value(point, nullptr); }

double GridTable::value(const double* point, double* gradient) const {
    int dimension = static_cast<int>(axes_.size());
    if (dimension == 0)
        throw Error("lookup in an empty grid table");

    // stencils, with the range check
    Stencil stencil[max_table_axes];
    for (int a = 0; a < dimension; ++a) {
        const Axis& axis = axes_[a];
        double x = point[a];
        double margin = 1e-12 * (axis.max - axis.min);
        if (!(x >= axis.min - margin && x <= axis.max + margin))
            throw Error("table lookup off the grid on " + axis_label(a) + ": value " +
                        format_number(x) + " is outside [" + format_number(axis.min) + ", " +
                        format_number(axis.max) + "]");
        stencil[a] = make_stencil(axis, x);
    }

    // tensor product over the 4^d stencil samples
    double total = 0.0;
    double partial[max_table_axes] = {0.0, 0.0, 0.0, 0.0};
    int offset[max_table_axes] = {0, 0, 0, 0};
    int combinations = 1 << (2 * dimension);
    for (int combination = 0; combination < combinations; ++combination) {
        long flat = 0;
        for (int a = 0; a < dimension; ++a) {
            offset[a] = (combination >> (2 * a)) & 3;
            flat += (stencil[a].start + offset[a]) * strides_[a];
        }
        double sample = values_[flat];

        double weight = 1.0;
        for (int a = 0; a < dimension; ++a)
            weight *= stencil[a].weight[offset[a]];
        total += weight * sample;

        if (gradient == nullptr)
            continue;
        for (int a = 0; a < dimension; ++a) {
            double product = stencil[a].slope[offset[a]];
            for (int b = 0; b < dimension; ++b)
                if (b != a)
                    product *= stencil[b].weight[offset[b]];
            partial[a] += product * sample;
        }
    }

    if (gradient != nullptr)
        for (int a = 0; a < dimension; ++a)
            gradient[a] = partial[a];
    return total;
}

}  // namespace sds
