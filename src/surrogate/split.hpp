// ------------------------------------------------------------------------------
// split.hpp    Gaussian processes split at the supply rails
// ------------------------------------------------------------------------------
#pragma once

#include <vector>

#include <Eigen/Core>

#include "common/parallel.hpp"
#include "surrogate/gp.hpp"

namespace sds {

// Three fits over one normalised axis: below `lower`, from `lower` to `upper`
// and above `upper`; a point on an edge belongs to the middle piece. BSIM4
// capacitances jump where drain and source of the conducting device swap
// (Vds = 0), which is the output at a rail, and one smooth fit across such
// a step rings on both sides of it.
class SplitFit {
public:
    SplitFit() = default;
    SplitFit(int axis, double lower, double upper);

    void fit(const Eigen::MatrixXd& X, const Eigen::VectorXd& y);
    // Checks and splits the points, and gives one job per piece. The jobs are
    // independent and can run at the same time (run_together); the fit is
    // complete once every job has returned.
    std::vector<ParallelJob> fit_jobs(const Eigen::MatrixXd& X, const Eigen::VectorXd& y);
    void predict(const Eigen::MatrixXd& Xs, Eigen::VectorXd& mean, Eigen::VectorXd* sd = nullptr) const;
    // Draws of the three pieces are independent.
    Eigen::MatrixXd sample(const Eigen::MatrixXd& Xs, int count, unsigned seed) const;

    int piece(double coordinate) const;  // 0, 1 or 2
    bool fitted() const;                 // every piece that can hold points
    const GaussianProcess& fit_of(int piece) const { return pieces_[piece]; }
    int axis() const { return axis_; }
    double lower() const { return lower_; }
    double upper() const { return upper_; }

private:
    std::vector<int> rows_of(const Eigen::MatrixXd& X, int piece) const;
    bool empty_piece(int piece) const;
    int axis_ = 1;
    double lower_ = 0.0, upper_ = 1.0;
    GaussianProcess pieces_[3];
};

}  // namespace sds
