// ------------------------------------------------------------------------------
// driver.cpp    current-source stage model of a cell output
// ------------------------------------------------------------------------------
#include "model/driver.hpp"

#include "common/error.hpp"

namespace sds {

// ==== stage ===================================================================
void check_stage(const DriverStage& stage) {
    if (stage.current.empty())
        throw Error("driver stage has no current tables");
    const std::vector<Axis>& axes = stage.current.front().axes();
    int dimension = static_cast<int>(axes.size());
    if (dimension < 2)
        throw Error("driver stage needs an input and an output axis, it has " +
                    std::to_string(dimension) + " axes");
    if (static_cast<int>(stage.axis_names.size()) != dimension)
        throw Error("driver stage has " + std::to_string(dimension) + " axes but " +
                    std::to_string(stage.axis_names.size()) + " axis names");

    std::size_t states = static_cast<std::size_t>(dimension - 1);
    if (stage.current.size() != states || stage.charge.size() != states)
        throw Error("driver stage has " + std::to_string(states) + " state nodes but " +
                    std::to_string(stage.current.size()) + " current and " +
                    std::to_string(stage.charge.size()) + " charge tables");

    for (std::size_t k = 0; k < states; ++k) {
        if (!same_axes(stage.current[k].axes(), axes))
            throw Error("current table of node '" + stage.axis_names[k + 1] +
                        "' does not share the stage axes");
        if (!same_axes(stage.charge[k].axes(), axes))
            throw Error("charge table of node '" + stage.axis_names[k + 1] +
                        "' does not share the stage axes");
    }
}

int state_count(const DriverStage& stage) {
    return static_cast<int>(stage_axes(stage).size()) - 1;
}

const std::vector<Axis>& stage_axes(const DriverStage& stage) {
    if (stage.current.empty())
        throw Error("driver stage has no current tables");
    return stage.current.front().axes();
}

// ==== charge ==================================================================
GridTable integrate_charge(const GridTable& c_self, const GridTable& c_input) {
    if (c_self.dimension() != 2 || c_input.dimension() != 2)
        throw Error("charge integration needs 2-axis capacitance tables, got " +
                    std::to_string(c_self.dimension()) + " and " +
                    std::to_string(c_input.dimension()) + " axes");
    if (!same_axes(c_self.axes(), c_input.axes()))
        throw Error("charge integration needs both capacitance tables on the same axes");

    const Axis& input = c_self.axes()[0];
    const Axis& output = c_self.axes()[1];
    int rows = input.count;
    int columns = output.count;
    const double* self = c_self.values().data();
    const double* coupling = c_input.values().data();
    Eigen::VectorXd charge(static_cast<long>(rows) * columns);

    // Exact integral of a Hermite piece: h (f0 + f1) / 2 + h (h m0 - h m1) / 12.
    // first leg along the input axis at the first output value
    double h_input = input.step();
    double along_input = 0.0;
    charge[0] = 0.0;
    for (int i = 0; i + 1 < rows; ++i) {
        double f0 = coupling[static_cast<long>(i) * columns];
        double f1 = coupling[static_cast<long>(i + 1) * columns];
        double m0 = scaled_node_slope(coupling, rows, columns, i);
        double m1 = scaled_node_slope(coupling, rows, columns, i + 1);
        along_input += h_input * (0.5 * (f0 + f1) + (m0 - m1) / 12.0);
        charge[static_cast<long>(i + 1) * columns] = along_input;
    }

    // second leg along the output axis, row by row
    double h_output = output.step();
    for (int i = 0; i < rows; ++i) {
        const double* row = self + static_cast<long>(i) * columns;
        double sum = charge[static_cast<long>(i) * columns];
        for (int j = 0; j + 1 < columns; ++j) {
            double m0 = scaled_node_slope(row, columns, 1, j);
            double m1 = scaled_node_slope(row, columns, 1, j + 1);
            sum += h_output * (0.5 * (row[j] + row[j + 1]) + (m0 - m1) / 12.0);
            charge[static_cast<long>(i) * columns + j + 1] = sum;
        }
    }

    return GridTable(c_self.axes(), charge, c_self.names());
}

// ==== charge from fitted capacitances ========================================
GridTable integrate_fitted_gradient(const std::vector<Axis>& axes, const std::vector<FittedMean>& gradient,
                                    std::vector<std::string> names) {
    const int dims = static_cast<int>(axes.size());
    if (dims < 1 || dims > max_table_axes) throw Error("fitted charge: bad number of axes");
    if (static_cast<int>(gradient.size()) != dims)
        throw Error("fitted charge: " + std::to_string(gradient.size()) + " capacitances for " +
                    std::to_string(dims) + " axes");
    for (const auto& axis : axes)
        if (axis.count < 2 || !(axis.max > axis.min)) throw Error("fitted charge: an axis of fewer than two nodes");
    const double offset[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563, 0.8611363115940526};
    const double weight[4] = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461, 0.3478548451374538};

    // row-major with the last axis fastest
    long total = 1;
    std::vector<long> stride(dims, 1);
    for (int d = dims - 1; d >= 0; --d) {
        stride[d] = total;
        total *= axes[d].count;
    }
    auto index_of = [&](long flat, int d) { return static_cast<int>((flat / stride[d]) % axes[d].count); };

    // The leg of a node is its last axis off the first node; its interval
    // ends at the node, and the node one step back on that axis comes first.
    std::vector<std::vector<long>> legs(dims);
    std::vector<int> leg_of(total, -1);
    for (long flat = 1; flat < total; ++flat) {
        int leg = dims - 1;
        while (index_of(flat, leg) == 0) --leg;
        leg_of[flat] = leg;
        legs[leg].push_back(flat);
    }

    // four points inside every interval of every leg, each leg's fit at once
    std::vector<Eigen::VectorXd> means(dims);
    for (int d = 0; d < dims; ++d) {
        if (legs[d].empty()) continue;
        Eigen::MatrixXd points(4 * static_cast<long>(legs[d].size()), dims);
        for (size_t n = 0; n < legs[d].size(); ++n) {
            const long flat = legs[d][n];
            for (int g = 0; g < 4; ++g)
                for (int k = 0; k < dims; ++k) {
                    const double unit = 1.0 / (axes[k].count - 1);
                    const int node = index_of(flat, k);
                    points(4 * static_cast<long>(n) + g, k) =
                        k == d ? (node - 0.5 + 0.5 * offset[g]) * unit : node * unit;
                }
        }
        gradient[d](points, means[d]);
        if (means[d].size() != points.rows() || !means[d].allFinite())
            throw Error("fitted charge: the capacitance against axis " + std::to_string(d) + " is not a number");
    }

    Eigen::VectorXd values = Eigen::VectorXd::Zero(total);
    std::vector<size_t> place(dims, 0);
    for (long flat = 1; flat < total; ++flat) {
        const int d = leg_of[flat];
        const size_t n = place[d]++;
        double charge = values(flat - stride[d]);
        for (int g = 0; g < 4; ++g) charge += 0.5 * axes[d].step() * weight[g] * means[d](4 * static_cast<long>(n) + g);
        values(flat) = charge;
    }
    return GridTable(axes, values, std::move(names));
}

}  // namespace sds
