// ------------------------------------------------------------------------------
// channels.cpp    stack-node current from channel conductances
// ------------------------------------------------------------------------------
#include "surrogate/channels.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "common/error.hpp"

namespace sds {

ChannelCurrentFit::ChannelCurrentFit(std::vector<Axis> axes, int node_axis, std::vector<ChannelEnd> ends)
    : axes_(std::move(axes)), node_axis_(node_axis), ends_(std::move(ends)), fits_(ends_.size()),
      plain_(ends_.size()) {
    const int dims = static_cast<int>(axes_.size());
    if (node_axis_ < 0 || node_axis_ >= dims) throw Error("channel fit: the node is no axis of the stage");
    if (ends_.empty()) throw Error("channel fit: a node without a channel group");
    for (const auto& end : ends_) {
        if (end.axis == node_axis_) throw Error("channel fit: a channel from the node to itself");
        if (end.axis >= dims || (end.axis < 0 && !std::isfinite(end.volts)))
            throw Error("channel fit: a far end that is no axis and no voltage");
    }
}

Eigen::VectorXd ChannelCurrentFit::drop(const Eigen::MatrixXd& X, int group) const {
    if (X.cols() != static_cast<long>(axes_.size()))
        throw Error("channel fit: points of " + std::to_string(X.cols()) + " axes, expected " +
                    std::to_string(axes_.size()));
    auto volts = [&](int axis) -> Eigen::VectorXd {
        const Axis& a = axes_[axis];
        return (a.min + (a.max - a.min) * X.col(axis).array()).matrix();
    };
    const ChannelEnd& end = ends_.at(group);
    const Eigen::VectorXd node = volts(node_axis_);
    if (end.axis < 0) return (end.volts - node.array()).matrix();
    return volts(end.axis) - node;
}

void ChannelCurrentFit::fit(const Eigen::MatrixXd& X, const Eigen::MatrixXd& currents) {
    if (currents.rows() != X.rows() || currents.cols() != groups())
        throw Error("channel fit: currents of the wrong shape");
    if (!X.allFinite() || !currents.allFinite()) throw Error("channel fit: a value that is not a number");
    for (int g = 0; g < groups(); ++g) {
        const Eigen::VectorXd across = drop(X, g);
        std::vector<long> rows;
        for (long r = 0; r < X.rows(); ++r)
            if (std::abs(across(r)) >= least_drop) rows.push_back(r);
        if (rows.size() < 4)
            throw Error("channel fit: group " + std::to_string(g) + " has " + std::to_string(rows.size()) +
                        " points with a drop of at least 1 mV, fewer than 4");
        Eigen::MatrixXd points(rows.size(), X.cols());
        Eigen::VectorXd log_conductance(rows.size());
        for (size_t i = 0; i < rows.size(); ++i) {
            points.row(i) = X.row(rows[i]);
            log_conductance(i) = std::log(std::max(currents(rows[i], g) / across(rows[i]), least_conductance));
        }
        fits_[g].fit(points, log_conductance);
        plain_[g].fit(X, currents.col(g));
    }
}

bool ChannelCurrentFit::fitted() const {
    auto all = [](const std::vector<GaussianProcess>& fits) {
        return !fits.empty() && std::all_of(fits.begin(), fits.end(), [](const GaussianProcess& f) { return f.fitted(); });
    };
    return all(fits_) && all(plain_);
}

double ChannelCurrentFit::log_share(double current) const {
    if (!(scale_ > 0)) throw Error("channel fit: no scale current");
    const double magnitude = std::abs(current) / scale_;
    if (!(magnitude > log_below)) return 1.0;
    if (magnitude >= plain_above) return 0.0;
    const double t = std::log(magnitude / log_below) / std::log(plain_above / log_below);
    return 1.0 - t * t * (3.0 - 2.0 * t);
}

void ChannelCurrentFit::predict(const Eigen::MatrixXd& Xs, Eigen::VectorXd& mean, Eigen::VectorXd* sd) const {
    if (!fitted()) throw Error("channel fit: predict before fit");
    mean = Eigen::VectorXd::Zero(Xs.rows());
    Eigen::VectorXd variance = Eigen::VectorXd::Zero(Xs.rows());
    for (int g = 0; g < groups(); ++g) {
        Eigen::VectorXd h, h_sd, plain, plain_sd;
        fits_[g].predict(Xs, h, sd ? &h_sd : nullptr);
        plain_[g].predict(Xs, plain, sd ? &plain_sd : nullptr);
        const Eigen::ArrayXd logged = drop(Xs, g).array() * h.array().exp();
        for (long r = 0; r < Xs.rows(); ++r) {
            const double share = log_share(logged(r));
            mean(r) += share * logged(r) + (1.0 - share) * plain(r);
            if (sd) variance(r) += std::pow(share * logged(r) * h_sd(r) + (1.0 - share) * plain_sd(r), 2);
        }
    }
    if (sd) *sd = variance.cwiseSqrt();
}

// The shares are those of the means, so a draw switches where the fit does.
Eigen::MatrixXd ChannelCurrentFit::sample(const Eigen::MatrixXd& Xs, int count, unsigned seed) const {
    if (!fitted()) throw Error("channel fit: sample before fit");
    Eigen::MatrixXd draws = Eigen::MatrixXd::Zero(Xs.rows(), count);
    for (int g = 0; g < groups(); ++g) {
        const unsigned own = seed + 101u * static_cast<unsigned>(g);
        const Eigen::MatrixXd h = fits_[g].sample(Xs, count, own);
        const Eigen::MatrixXd plain = plain_[g].sample(Xs, count, own + 50u);
        Eigen::VectorXd h_mean;
        fits_[g].predict(Xs, h_mean);
        const Eigen::VectorXd across = drop(Xs, g);
        for (long r = 0; r < Xs.rows(); ++r) {
            const double share = log_share(across(r) * std::exp(h_mean(r)));
            for (int c = 0; c < count; ++c)
                draws(r, c) += share * across(r) * std::exp(h(r, c)) + (1.0 - share) * plain(r, c);
        }
    }
    return draws;
}

}  // namespace sds
