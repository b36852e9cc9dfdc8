// ------------------------------------------------------------------------------
// split.cpp    Gaussian processes split at the supply rails
// ------------------------------------------------------------------------------
#include "surrogate/split.hpp"

#include <cmath>
#include <string>

#include "common/error.hpp"

namespace sds {

namespace {

constexpr int fewest_points = 4;
constexpr double edge_slack = 1e-9;

Eigen::MatrixXd take_rows(const Eigen::MatrixXd& X, const std::vector<int>& rows) {
    Eigen::MatrixXd out(rows.size(), X.cols());
    for (size_t i = 0; i < rows.size(); ++i) out.row(i) = X.row(rows[i]);
    return out;
}

}  // namespace

SplitFit::SplitFit(int axis, double lower, double upper) : axis_(axis), lower_(lower), upper_(upper) {
    if (axis < 0) throw Error("split fit: negative axis");
    if (!(lower >= 0.0) || !(upper <= 1.0) || !(lower < upper))
        throw Error("split fit: edges must satisfy 0 <= lower < upper <= 1");
}

int SplitFit::piece(double coordinate) const {
    if (!std::isfinite(coordinate)) throw Error("split fit: coordinate that is not a number");
    if (coordinate < lower_ - edge_slack) return 0;
    if (coordinate > upper_ + edge_slack) return 2;
    return 1;
}

std::vector<int> SplitFit::rows_of(const Eigen::MatrixXd& X, int which) const {
    if (X.cols() <= axis_) throw Error("split fit: points have no axis " + std::to_string(axis_));
    std::vector<int> rows;
    for (int r = 0; r < X.rows(); ++r)
        if (piece(X(r, axis_)) == which) rows.push_back(r);
    return rows;
}

bool SplitFit::empty_piece(int which) const {
    return (which == 0 && lower_ <= 0.0) || (which == 2 && upper_ >= 1.0);
}

bool SplitFit::fitted() const {
    for (int which = 0; which < 3; ++which)
        if (!empty_piece(which) && !pieces_[which].fitted()) return false;
    return true;
}

void SplitFit::fit(const Eigen::MatrixXd& X, const Eigen::VectorXd& y) {
    for (const auto& job : fit_jobs(X, y)) job();
}

std::vector<ParallelJob> SplitFit::fit_jobs(const Eigen::MatrixXd& X, const Eigen::VectorXd& y) {
    if (X.rows() != y.size()) throw Error("split fit: point and value counts differ");
    std::vector<ParallelJob> jobs;
    for (int which = 0; which < 3; ++which) {
        auto rows = rows_of(X, which);
        if (empty_piece(which)) continue;
        if (static_cast<int>(rows.size()) < fewest_points)
            throw Error("split fit: piece " + std::to_string(which) + " holds " + std::to_string(rows.size()) +
                        " points, fewer than " + std::to_string(fewest_points));
        Eigen::VectorXd values(rows.size());
        for (size_t i = 0; i < rows.size(); ++i) values(i) = y(rows[i]);
        GaussianProcess* piece = &pieces_[which];
        jobs.push_back([piece, points = take_rows(X, rows), values] { piece->fit(points, values); });
    }
    return jobs;
}

void SplitFit::predict(const Eigen::MatrixXd& Xs, Eigen::VectorXd& mean, Eigen::VectorXd* sd) const {
    if (!fitted()) throw Error("split fit: predict before fit");
    mean.resize(Xs.rows());
    if (sd) sd->resize(Xs.rows());
    for (int which = 0; which < 3; ++which) {
        auto rows = rows_of(Xs, which);
        if (rows.empty()) continue;
        if (!pieces_[which].fitted()) throw Error("split fit: a point lies in a piece with no fit");
        Eigen::VectorXd piece_mean, piece_sd;
        pieces_[which].predict(take_rows(Xs, rows), piece_mean, sd ? &piece_sd : nullptr);
        for (size_t i = 0; i < rows.size(); ++i) {
            mean(rows[i]) = piece_mean(i);
            if (sd) (*sd)(rows[i]) = piece_sd(i);
        }
    }
}

Eigen::MatrixXd SplitFit::sample(const Eigen::MatrixXd& Xs, int count, unsigned seed) const {
    if (!fitted()) throw Error("split fit: sample before fit");
    Eigen::MatrixXd draws(Xs.rows(), count);
    for (int which = 0; which < 3; ++which) {
        auto rows = rows_of(Xs, which);
        if (rows.empty()) continue;
        if (!pieces_[which].fitted()) throw Error("split fit: a point lies in a piece with no fit");
        Eigen::MatrixXd piece = pieces_[which].sample(take_rows(Xs, rows), count, seed + 101u * which);
        for (size_t i = 0; i < rows.size(); ++i) draws.row(rows[i]) = piece.row(i);
    }
    return draws;
}

}  // namespace sds
