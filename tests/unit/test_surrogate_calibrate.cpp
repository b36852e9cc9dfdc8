// ------------------------------------------------------------------------------
// test_surrogate_calibrate.cpp    batch scores and calibration factor
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include <Eigen/Dense>

#include "common/error.hpp"
#include "surrogate/calibrate.hpp"

namespace {

using Eigen::VectorXd;

// Errors of the given multiples of sd, alternating in sign.
sds::BatchScore batch_at(double multiple, int count) {
    VectorXd sd = VectorXd::LinSpaced(count, 0.5, 2.0);
    VectorXd predicted = VectorXd::LinSpaced(count, -1.0, 1.0);
    VectorXd measured = predicted;
    for (int i = 0; i < count; ++i) measured(i) += (i % 2 ? -1.0 : 1.0) * multiple * sd(i);
    return sds::score_batch(measured, predicted, sd);
}

}  // namespace

// ==== batch score =============================================================
TEST(SurrogateCalibrate, ScoresOneSdErrors) {
    sds::BatchScore score = batch_at(1.0, 8);
    EXPECT_EQ(score.count, 8);
    EXPECT_NEAR(score.rms_ratio, 1.0, 1e-12);
    EXPECT_DOUBLE_EQ(score.coverage_2sd, 1.0);
    EXPECT_NEAR(score.worst_abs_error, 2.0, 1e-12);
}

TEST(SurrogateCalibrate, WorstErrorInBothOrders) {
    VectorXd sd = VectorXd::Ones(2);
    VectorXd predicted = VectorXd::Zero(2);
    sds::BatchScore first = sds::score_batch((VectorXd(2) << 0.3, -0.7).finished(), predicted, sd);
    sds::BatchScore second = sds::score_batch((VectorXd(2) << -0.7, 0.3).finished(), predicted, sd);
    EXPECT_DOUBLE_EQ(first.worst_abs_error, 0.7);
    EXPECT_DOUBLE_EQ(second.worst_abs_error, 0.7);
    EXPECT_DOUBLE_EQ(first.rms_ratio, std::sqrt((0.09 + 0.49) / 2.0));
}

TEST(SurrogateCalibrate, CoverageLimitIsInclusive) {
    VectorXd sd = (VectorXd(2) << 0.5, 0.25).finished();
    VectorXd predicted = VectorXd::Zero(2);

    // exactly 2 sd is covered, just past it is not
    sds::BatchScore at = sds::score_batch((VectorXd(2) << 1.0, -0.5).finished(), predicted, sd);
    EXPECT_DOUBLE_EQ(at.coverage_2sd, 1.0);
    sds::BatchScore past =
        sds::score_batch((VectorXd(2) << 1.0 + 1e-12, -0.5).finished(), predicted, sd);
    EXPECT_DOUBLE_EQ(past.coverage_2sd, 0.5);
}

TEST(SurrogateCalibrate, RejectsGarbledBatch) {
    VectorXd three = VectorXd::Ones(3);
    EXPECT_THROW(sds::score_batch(VectorXd(0), VectorXd(0), VectorXd(0)), sds::Error);
    EXPECT_THROW(sds::score_batch(three, VectorXd::Ones(2), three), sds::Error);
    EXPECT_THROW(sds::score_batch(three, three, VectorXd::Ones(4)), sds::Error);
    EXPECT_THROW(sds::score_batch(three, three, (VectorXd(3) << 1.0, 0.0, 1.0).finished()),
                 sds::Error);
    EXPECT_THROW(sds::score_batch(three, three, (VectorXd(3) << 1.0, -2.0, 1.0).finished()),
                 sds::Error);
    EXPECT_THROW(sds::score_batch((VectorXd(3) << 1.0, std::nan(""), 1.0).finished(), three, three),
                 sds::Error);
    EXPECT_THROW(sds::score_batch(three, (VectorXd(3) << std::nan(""), 1.0, 1.0).finished(), three),
                 sds::Error);
    EXPECT_THROW(sds::score_batch(three, three, (VectorXd(3) << 1.0, 1.0, std::nan("")).finished()),
                 sds::Error);
}

// ==== calibration factor ======================================================
TEST(SurrogateCalibrate, FactorFollowsErrorScale) {
    EXPECT_NEAR(sds::calibration_factor({batch_at(1.0, 10)}), 1.0, 1e-12);
    EXPECT_NEAR(sds::calibration_factor({batch_at(2.0, 10)}), 2.0, 1e-12);
    EXPECT_NEAR(sds::calibration_factor({batch_at(1.0, 6), batch_at(1.0, 9)}), 1.0, 1e-12);
    EXPECT_NEAR(sds::calibration_factor({batch_at(0.3, 10)}), 0.3, 1e-12);
    EXPECT_NEAR(sds::calibration_factor({batch_at(3.0, 10)}), 3.0, 1e-12);
}

TEST(SurrogateCalibrate, FactorPoolsByPointCount) {
    // 1 point at 4 sd and 3 points at 0 sd: sqrt(16 / 4) = 2
    sds::BatchScore large{0.0, 4.0, 0.0, 1};
    sds::BatchScore small{0.0, 0.0, 1.0, 3};
    EXPECT_NEAR(sds::calibration_factor({large, small}), 2.0, 1e-12);
    EXPECT_NEAR(sds::calibration_factor({small, large}), 2.0, 1e-12);
}

TEST(SurrogateCalibrate, FactorFloor) {
    sds::BatchScore perfect{0.0, 0.0, 1.0, 5};
    EXPECT_DOUBLE_EQ(sds::calibration_factor({perfect}), 1e-3);
    sds::BatchScore above{0.0, 1.1e-3, 1.0, 5};
    EXPECT_DOUBLE_EQ(sds::calibration_factor({above}), 1.1e-3);
}

TEST(SurrogateCalibrate, FactorRejectsGarbledHistory) {
    EXPECT_THROW(sds::calibration_factor({}), sds::Error);
    EXPECT_THROW(sds::calibration_factor({sds::BatchScore{0.0, 1.0, 1.0, 0}}), sds::Error);
    EXPECT_THROW(sds::calibration_factor({sds::BatchScore{0.0, -1.0, 1.0, 4}}), sds::Error);
    EXPECT_THROW(sds::calibration_factor({sds::BatchScore{0.0, std::nan(""), 1.0, 4}}),
                 sds::Error);
}
