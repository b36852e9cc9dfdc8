// ------------------------------------------------------------------------------
// network.hpp    linear RC load of a driver stage
// ------------------------------------------------------------------------------
#pragma once

#include <vector>

#include <Eigen/Dense>

namespace sds {

constexpr int ground_node = -1;

// ==== network =================================================================
// Nodes are numbered 0..N-1 and node 0 is the driver output. Either end of a
// resistor or a capacitor may be ground (-1).
class Network {
public:
    explicit Network(int nodes = 1);

    void add_resistor(int a, int b, double ohms);
    void add_capacitor(int a, int b, double farads);

    int nodes() const { return nodes_; }
    const Eigen::MatrixXd& conductance() const { return conductance_; }
    const Eigen::MatrixXd& capacitance() const { return capacitance_; }
    double total_capacitance() const { return total_capacitance_; }

    // Throws sds::Error naming the first node with no resistive path to
    // node 0 or ground.
    void check_dc_paths() const;

    // Elmore delay of every node with node 0 held by an ideal source. Each
    // capacitor counts as grounded at both of its ends.
    Eigen::VectorXd elmore_delays() const;
    double far_end_elmore() const;

private:
    void check_node(int node, bool ground_allowed, const char* element) const;

    int nodes_;
    Eigen::MatrixXd conductance_;
    Eigen::MatrixXd capacitance_;
    Eigen::VectorXd grounded_capacitance_;
    double total_capacitance_ = 0.0;
    std::vector<std::pair<int, int>> resistors_;
};

}  // namespace sds
