// ------------------------------------------------------------------------------
// network.cpp    linear RC load of a driver stage
// ------------------------------------------------------------------------------
#include "model/network.hpp"

#include <cmath>
#include <string>

#include "common/error.hpp"
#include "model/grid.hpp"

namespace sds {

namespace {

void stamp(Eigen::MatrixXd& matrix, int a, int b, double value) {
    if (a >= 0)
        matrix(a, a) += value;
    if (b >= 0)
        matrix(b, b) += value;
    if (a >= 0 && b >= 0) {
        matrix(a, b) -= value;
        matrix(b, a) -= value;
    }
}

}  // namespace

// ==== elements ================================================================
Network::Network(int nodes) : nodes_(nodes) {
    if (nodes < 1)
        throw Error("load network needs at least one node, got " + std::to_string(nodes));
    conductance_ = Eigen::MatrixXd::Zero(nodes, nodes);
    capacitance_ = Eigen::MatrixXd::Zero(nodes, nodes);
    grounded_capacitance_ = Eigen::VectorXd::Zero(nodes);
}

void Network::check_node(int node, bool ground_allowed, const char* element) const {
    if (node == ground_node && ground_allowed)
        return;
    if (node < 0 || node >= nodes_)
        throw Error(std::string(element) + " node " + std::to_string(node) +
                    " is outside the network nodes 0.." + std::to_string(nodes_ - 1) +
                    " and ground (-1)");
}

void Network::add_resistor(int a, int b, double ohms) {
    check_node(a, true, "resistor");
    check_node(b, true, "resistor");
    if (a == b)
        throw Error("resistor connects node " + std::to_string(a) + " to itself");
    if (!(ohms > 0.0) || !std::isfinite(ohms))
        throw Error("resistor value must be positive and finite, got " + format_number(ohms));

    stamp(conductance_, a, b, 1.0 / ohms);
    resistors_.emplace_back(a, b);
}

void Network::add_capacitor(int a, int b, double farads) {
    check_node(a, true, "capacitor");
    check_node(b, true, "capacitor");
    if (a == b)
        throw Error("capacitor connects node " + std::to_string(a) + " to itself");
    if (!(farads > 0.0) || !std::isfinite(farads))
        throw Error("capacitor value must be positive and finite, got " +
                    format_number(farads));

    stamp(capacitance_, a, b, farads);
    if (a >= 0)
        grounded_capacitance_[a] += farads;
    if (b >= 0)
        grounded_capacitance_[b] += farads;
    total_capacitance_ += farads;
}

// ==== dc paths ================================================================
void Network::check_dc_paths() const {
    // spread from node 0 and ground along resistors
    std::vector<bool> reached(nodes_, false);
    reached[0] = true;
    bool changed = true;
    while (changed) {
        changed = false;
        for (const auto& [a, b] : resistors_) {
            bool a_held = a == ground_node || reached[a];
            bool b_held = b == ground_node || reached[b];
            if (a_held && b >= 0 && !reached[b]) {
                reached[b] = true;
                changed = true;
            }
            if (b_held && a >= 0 && !reached[a]) {
                reached[a] = true;
                changed = true;
            }
        }
    }

    for (int node = 0; node < nodes_; ++node)
        if (!reached[node])
            throw Error("load node " + std::to_string(node) +
                        " has no resistive path to the driver output or ground");
}

// ==== elmore ==================================================================
Eigen::VectorXd Network::elmore_delays() const {
    Eigen::VectorXd delay = Eigen::VectorXd::Zero(nodes_);
    if (nodes_ == 1)
        return delay;
    check_dc_paths();

    // Transfer resistances with node 0 grounded.
    int inner = nodes_ - 1;
    Eigen::MatrixXd reduced = conductance_.bottomRightCorner(inner, inner);
    Eigen::VectorXd charge = grounded_capacitance_.tail(inner);
    delay.tail(inner) = reduced.ldlt().solve(charge);
    return delay;
}

double Network::far_end_elmore() const { return elmore_delays().maxCoeff(); }

}  // namespace sds
