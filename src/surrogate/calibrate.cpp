// ------------------------------------------------------------------------------
// calibrate.cpp    surrogate error against predicted spread
// ------------------------------------------------------------------------------
#include "surrogate/calibrate.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "common/error.hpp"

namespace sds {

// ==== batch score =============================================================
BatchScore score_batch(const Eigen::VectorXd& measured, const Eigen::VectorXd& predicted,
                       const Eigen::VectorXd& sd) {
    const std::string where = "score_batch";
    if (measured.size() == 0) throw Error(where + ": no measured values");
    if (predicted.size() != measured.size() || sd.size() != measured.size())
        throw Error(where + ": " + std::to_string(measured.size()) + " measured, " +
                    std::to_string(predicted.size()) + " predicted and " +
                    std::to_string(sd.size()) + " sd values do not match");

    BatchScore score;
    double squared_ratio = 0.0;
    int covered = 0;
    for (Eigen::Index i = 0; i < measured.size(); ++i) {
        if (!std::isfinite(measured(i)) || !std::isfinite(predicted(i)))
            throw Error(where + ": value " + std::to_string(i) + " is not a finite number");
        if (!std::isfinite(sd(i)) || !(sd(i) > 0.0))
            throw Error(where + ": sd " + std::to_string(i) + " must be positive and finite");
        double error = std::abs(measured(i) - predicted(i));
        score.worst_abs_error = std::max(score.worst_abs_error, error);
        squared_ratio += (error / sd(i)) * (error / sd(i));
        if (error <= 2.0 * sd(i)) ++covered;
    }
    score.count = static_cast<int>(measured.size());
    score.rms_ratio = std::sqrt(squared_ratio / score.count);
    score.coverage_2sd = static_cast<double>(covered) / score.count;
    return score;
}

// ==== calibration factor ======================================================
double calibration_factor(const std::vector<BatchScore>& history) {
    const std::string where = "calibration_factor";
    if (history.empty()) throw Error(where + ": no batches recorded");

    double squared_sum = 0.0;
    double points = 0.0;
    for (std::size_t b = 0; b < history.size(); ++b) {
        const BatchScore& batch = history[b];
        if (batch.count < 1)
            throw Error(where + ": batch " + std::to_string(b) + " has no points");
        if (!std::isfinite(batch.rms_ratio) || batch.rms_ratio < 0.0)
            throw Error(where + ": batch " + std::to_string(b) + " has an invalid RMS ratio");
        squared_sum += batch.count * batch.rms_ratio * batch.rms_ratio;
        points += batch.count;
    }
    return std::max(std::sqrt(squared_sum / points), 1e-3);
}

}  // namespace sds
