// ------------------------------------------------------------------------------
// test_surrogate_split.cpp    fits split at the supply rails
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>

#include "common/error.hpp"
#include "flow/stage.hpp"
#include "surrogate/split.hpp"

namespace {

// A step of 0.25 at u = 0.7 on a gentle slope, like C_oo where the output crosses vdd.
double stepped(double x, double u) { return 1.0 + 0.3 * x + 0.5 * u + (u > 0.7 ? -0.25 : 0.0); }

void grid_points(int per_axis, double skip_edge, Eigen::MatrixXd& points, Eigen::VectorXd& values) {
    std::vector<Eigen::RowVector2d> rows;
    for (int i = 0; i < per_axis; ++i)
        for (int j = 0; j < per_axis; ++j) {
            Eigen::RowVector2d p(double(i) / (per_axis - 1), double(j) / (per_axis - 1));
            if (std::abs(p(1) - skip_edge) < 1e-9) continue;
            rows.push_back(p);
        }
    points.resize(rows.size(), 2);
    values.resize(rows.size());
    for (size_t r = 0; r < rows.size(); ++r) {
        points.row(r) = rows[r];
        values(r) = stepped(rows[r](0), rows[r](1));
    }
}

}  // namespace

// ==== pieces ==================================================================
TEST(SurrogateSplit, EdgesBelongToTheMiddlePiece) {
    sds::SplitFit fit(1, 0.2, 0.7);
    EXPECT_EQ(fit.piece(0.2), 1);
    EXPECT_EQ(fit.piece(0.7), 1);
    EXPECT_EQ(fit.piece(0.2 - 1e-6), 0);
    EXPECT_EQ(fit.piece(0.7 + 1e-6), 2);
    EXPECT_EQ(fit.piece(0.5), 1);
    EXPECT_THROW(fit.piece(std::nan("")), sds::Error);
}

TEST(SurrogateSplit, GarbledEdgesThrow) {
    EXPECT_THROW(sds::SplitFit(1, 0.7, 0.2), sds::Error);
    EXPECT_THROW(sds::SplitFit(1, 0.5, 0.5), sds::Error);
    EXPECT_THROW(sds::SplitFit(1, -0.1, 0.5), sds::Error);
    EXPECT_THROW(sds::SplitFit(1, 0.1, 1.1), sds::Error);
    EXPECT_THROW(sds::SplitFit(-1, 0.1, 0.9), sds::Error);
}

TEST(SurrogateSplit, TooFewPointsInAPieceThrow) {
    // four points in the upper piece pass, three fail
    Eigen::MatrixXd points(12, 2);
    Eigen::VectorXd values(12);
    for (int r = 0; r < 12; ++r) {
        double u = r < 4 ? 0.05 : (r < 8 ? 0.5 : 0.95);
        points.row(r) << (r % 4) / 3.0, u;
        values(r) = stepped(points(r, 0), u);
    }
    sds::SplitFit fit(1, 0.2, 0.7);
    EXPECT_NO_THROW(fit.fit(points, values));
    sds::SplitFit short_fit(1, 0.2, 0.7);
    EXPECT_THROW(short_fit.fit(points.topRows(11), values.head(11)), sds::Error);
    EXPECT_THROW(short_fit.fit(points, values.head(11)), sds::Error);
}

TEST(SurrogateSplit, PredictBeforeFitThrows) {
    sds::SplitFit fit(1, 0.2, 0.7);
    Eigen::MatrixXd at(1, 2);
    at << 0.5, 0.5;
    Eigen::VectorXd mean;
    EXPECT_THROW(fit.predict(at, mean), sds::Error);
    EXPECT_THROW(fit.sample(at, 2, 1), sds::Error);
}

TEST(SurrogateSplit, PiecesFittedTogetherMatchOneAfterTheOther) {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    grid_points(9, -1.0, points, values);
    sds::SplitFit sequential(1, 0.2, 0.7), together(1, 0.2, 0.7);
    sequential.fit(points, values);
    std::vector<sds::ParallelJob> jobs = together.fit_jobs(points, values);
    ASSERT_EQ(jobs.size(), 3u);
    EXPECT_FALSE(together.fitted());
    sds::run_together(jobs);
    ASSERT_TRUE(together.fitted());

    Eigen::MatrixXd at(3, 2);
    at << 0.3, 0.1, 0.6, 0.45, 0.2, 0.85;
    Eigen::VectorXd sequential_mean, sequential_sd, together_mean, together_sd;
    sequential.predict(at, sequential_mean, &sequential_sd);
    together.predict(at, together_mean, &together_sd);
    for (int r = 0; r < at.rows(); ++r) {
        EXPECT_EQ(sequential_mean(r), together_mean(r));
        EXPECT_EQ(sequential_sd(r), together_sd(r));
    }
    for (int piece = 0; piece < 3; ++piece)
        EXPECT_EQ(sequential.fit_of(piece).hyper().length_scales, together.fit_of(piece).hyper().length_scales);
}

TEST(SurrogateSplit, EmptyEndPieceGetsNoJob) {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    grid_points(9, -1.0, points, values);
    sds::SplitFit split(1, 0.0, 0.7);
    std::vector<sds::ParallelJob> jobs = split.fit_jobs(points, values);
    EXPECT_EQ(jobs.size(), 2u);
    sds::run_together(jobs);
    EXPECT_TRUE(split.fitted());
    EXPECT_FALSE(split.fit_of(0).fitted());
}

// ==== step ====================================================================
TEST(SurrogateSplit, StepAtTheEdgeIsKept) {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    grid_points(11, 0.7, points, values);

    sds::SplitFit split(1, 0.0, 0.7);
    split.fit(points, values);
    sds::GaussianProcess single;
    single.fit(points, values);

    // unseen points on both sides near the step
    Eigen::MatrixXd at(4, 2);
    at << 0.35, 0.66, 0.35, 0.74, 0.65, 0.68, 0.65, 0.72;
    Eigen::VectorXd split_mean, single_mean;
    split.predict(at, split_mean);
    single.predict(at, single_mean);
    double split_worst = 0.0, single_worst = 0.0;
    for (int r = 0; r < at.rows(); ++r) {
        double truth = stepped(at(r, 0), at(r, 1));
        split_worst = std::max(split_worst, std::abs(split_mean(r) - truth));
        single_worst = std::max(single_worst, std::abs(single_mean(r) - truth));
    }
    std::cout << "step 0.25: split fit worst " << split_worst << ", single fit worst " << single_worst << "\n";
    EXPECT_LT(split_worst, 0.01);
    EXPECT_GT(single_worst, 4 * split_worst);
}

TEST(SurrogateSplit, DrawsFollowTheirPiece) {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    grid_points(9, -1.0, points, values);
    sds::SplitFit split(1, 0.2, 0.7);
    split.fit(points, values);
    Eigen::MatrixXd at(3, 2);
    at << 0.5, 0.1, 0.5, 0.5, 0.5, 0.9;
    Eigen::MatrixXd draws = split.sample(at, 200, 7);
    ASSERT_EQ(draws.rows(), 3);
    ASSERT_EQ(draws.cols(), 200);
    Eigen::VectorXd mean;
    split.predict(at, mean);
    for (int r = 0; r < 3; ++r) EXPECT_NEAR(draws.row(r).mean(), mean(r), 0.01);
}

// ==== rail axis ===============================================================
TEST(FlowRailAxis, RailsAreNodes) {
    // hdll inv_2 at tt: probe -0.4207 to 2.2169 V, 0.18 V to spare
    sds::Axis axis = sds::rail_axis(-0.6007198, 2.396879, 1.8, 41);
    double step = axis.step();
    EXPECT_NEAR(step, 1.8 / 23, 1e-12);
    EXPECT_NEAR(axis.min, -8 * step, 1e-12);
    EXPECT_NEAR(axis.max, 1.8 + 9 * step, 1e-12);
    EXPECT_LE(axis.min, -0.6007198);
    EXPECT_GE(axis.max, 2.396879);
    double zero = -axis.min / step, top = (1.8 - axis.min) / step;
    EXPECT_NEAR(zero, std::round(zero), 1e-9);
    EXPECT_NEAR(top, std::round(top), 1e-9);
}

TEST(FlowRailAxis, RangeJustPastAStepTakesTheNextStep) {
    // a range that fits exactly uses vdd/20 with 10 steps each side
    sds::Axis exact = sds::rail_axis(-0.9, 2.7, 1.8, 41);
    EXPECT_NEAR(exact.step(), 0.09, 1e-12);
    // just past it, the step grows
    sds::Axis wider = sds::rail_axis(-0.9 - 1e-6, 2.7, 1.8, 41);
    EXPECT_GT(wider.step(), 0.09);
    EXPECT_LE(wider.min, -0.9 - 1e-6);
}

TEST(FlowRailAxis, GarbledRangeThrows) {
    EXPECT_THROW(sds::rail_axis(0.1, 2.0, 1.8, 41), sds::Error);
    EXPECT_THROW(sds::rail_axis(-0.1, 1.7, 1.8, 41), sds::Error);
    EXPECT_THROW(sds::rail_axis(-0.1, 2.0, 0.0, 41), sds::Error);
    EXPECT_THROW(sds::rail_axis(std::nan(""), 2.0, 1.8, 41), sds::Error);
    EXPECT_THROW(sds::rail_axis(-0.1, 2.0, 1.8, 3), sds::Error);
    EXPECT_THROW(sds::rail_axis(-100.0, 2.0, 1.8, 41), sds::Error);
}

// ==== stop rule ===============================================================
TEST(FlowStopRule, BothTargetsMustBeMetInOneBatch) {
    sds::SamplingOptions options;
    sds::RoundRecord record;
    record.points = 48;
    record.worst_current = 0.0049;
    record.worst_capacitance = 0.0199;
    EXPECT_TRUE(sds::batch_meets_targets(record, options));

    // just past each target, one at a time and in both orders
    record.worst_current = 0.0051;
    EXPECT_FALSE(sds::batch_meets_targets(record, options));
    record.worst_current = 0.0049;
    record.worst_capacitance = 0.0201;
    EXPECT_FALSE(sds::batch_meets_targets(record, options));
    record.worst_current = 0.0201;
    record.worst_capacitance = 0.0049;
    EXPECT_FALSE(sds::batch_meets_targets(record, options));
}

TEST(FlowStopRule, EmptyOrGarbledBatchDoesNotStop) {
    sds::SamplingOptions options;
    sds::RoundRecord record;
    record.points = 0;
    EXPECT_FALSE(sds::batch_meets_targets(record, options));
    record.points = 48;
    record.worst_current = std::nan("");
    EXPECT_THROW(sds::batch_meets_targets(record, options), sds::Error);
}
