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

}  // namespace sds
