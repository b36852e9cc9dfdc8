// ------------------------------------------------------------------------------
// channels.hpp    stack-node current from channel conductances
// ------------------------------------------------------------------------------
#pragma once

#include <vector>

#include <Eigen/Core>

#include "model/grid.hpp"
#include "surrogate/gp.hpp"

namespace sds {

// Far end of one channel group: an axis of the stage, or a fixed voltage
// where the channels end on a rail.
struct ChannelEnd {
    int axis = -1;       // stage axis of the far net, -1 for a fixed voltage
    double volts = 0.0;  // V, of a fixed far end
};

// Current into a stack node as the sum over its channel groups. Each group
// is fitted twice: its current as it is, and (V_far - V_node) exp(h) with h
// a Gaussian process of the log of its chord conductance. A channel passes
// current from its higher end to its lower one, so the second form keeps
// the sign and the picoamperes of a group that is off, where a fit of the
// current leaves microamperes of either sign on a floating node. The
// exponential magnifies the fit's error where the group conducts, so there
// the current fit is used. The switch runs over the magnitude of the log
// form, whose relative error is small where the current fit's absolute
// error would decide, smoothly in its logarithm, from the log form below
// `log_below` of the scale current to the plain form above `plain_above`.
class ChannelCurrentFit {
public:
    static constexpr double log_below = 0.01;   // of the scale current
    static constexpr double plain_above = 0.04; // of the scale current

    // Conductances below this are fitted as this (a few tenths of a pA
    // across the stage's span), as are those of the wrong sign where a
    // junction's leakage outweighs an off channel.
    static constexpr double least_conductance = 1e-13;  // S
    // Points whose channel drop is smaller are left out of that group's
    // fit, because the simulator's absolute tolerance swamps the ratio.
    static constexpr double least_drop = 1e-3;  // V

    ChannelCurrentFit() = default;
    ChannelCurrentFit(std::vector<Axis> axes, int node_axis, std::vector<ChannelEnd> ends);

    // Current that sets the switch, the stage's switching current.
    void set_scale(double current) { scale_ = current; }
    double scale() const { return scale_; }

    // Share of the log form at a magnitude of `current`: 1 below log_below
    // of the scale, 0 above plain_above, a smooth step in log |current|
    // between.
    double log_share(double current) const;

    // Rows of X are normalised points; column g of `currents` is group g's
    // current into the node. A shape that does not match, a value that is
    // not a number, and a group with fewer than four usable points throw.
    void fit(const Eigen::MatrixXd& X, const Eigen::MatrixXd& currents);

    // Summed current and its sd to first order in each group's h.
    void predict(const Eigen::MatrixXd& Xs, Eigen::VectorXd& mean, Eigen::VectorXd* sd = nullptr) const;

    // Joint draws of every group's h, summed into currents, one column per
    // draw. Groups are drawn independently.
    Eigen::MatrixXd sample(const Eigen::MatrixXd& Xs, int count, unsigned seed) const;

    bool fitted() const;
    int groups() const { return static_cast<int>(ends_.size()); }
    const GaussianProcess& fit_of(int group) const { return fits_.at(group); }
    const GaussianProcess& plain_fit_of(int group) const { return plain_.at(group); }

    // V_far - V_node of group g at normalised points.
    Eigen::VectorXd drop(const Eigen::MatrixXd& X, int group) const;

private:
    std::vector<Axis> axes_;
    int node_axis_ = -1;
    std::vector<ChannelEnd> ends_;
    std::vector<GaussianProcess> fits_;   // log conductance
    std::vector<GaussianProcess> plain_;  // current
    double scale_ = 0.0;
};

}  // namespace sds
