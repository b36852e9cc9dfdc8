// ------------------------------------------------------------------------------
// calibrate.hpp    surrogate error against predicted spread
// ------------------------------------------------------------------------------
#pragma once

#include <vector>

#include <Eigen/Core>

namespace sds {

// ==== batch score =============================================================
struct BatchScore {
    double worst_abs_error = 0.0;
    double rms_ratio = 0.0;     // sqrt(mean((error / sd)^2))
    double coverage_2sd = 0.0;  // share of points with |error| <= 2 sd
    int count = 0;
};

BatchScore score_batch(const Eigen::VectorXd& measured, const Eigen::VectorXd& predicted,
                       const Eigen::VectorXd& sd);

// ==== calibration factor ======================================================
// Multiplier for the reported sd. It is the RMS of error / sd pooled over
// every point of every batch (each batch weighted by its count), floored at
// 1e-3. Errors of exactly one sd give 1, and the factor scales linearly with
// the size of the errors.
double calibration_factor(const std::vector<BatchScore>& history);

}  // namespace sds
