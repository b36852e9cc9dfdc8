// ------------------------------------------------------------------------------
// test_surrogate_design.cpp    sample designs and batch selection
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <set>
#include <vector>

#include <Eigen/Dense>

#include "common/error.hpp"
#include "surrogate/design.hpp"

namespace {

using Eigen::MatrixXd;
using Eigen::VectorXd;

std::vector<int> indices(std::initializer_list<int> values) { return std::vector<int>(values); }

}  // namespace

// ==== chebyshev design ========================================================
TEST(SurrogateDesign, ChebyshevCountsAndEndpoints) {
    MatrixXd square = sds::chebyshev_design(2, 5);
    ASSERT_EQ(square.rows(), 25);
    ASSERT_EQ(square.cols(), 2);
    EXPECT_EQ(sds::chebyshev_design(3, 5).rows(), 125);
    EXPECT_EQ(sds::chebyshev_design(1, 2).rows(), 2);

    // nodes of the first rows, last axis fastest
    const double inner = 0.5 * (1.0 - std::cos(M_PI / 4.0));
    const double expected[5] = {0.0, inner, 0.5, 1.0 - inner, 1.0};
    for (int j = 0; j < 5; ++j) {
        EXPECT_DOUBLE_EQ(square(j, 0), 0.0);
        EXPECT_DOUBLE_EQ(square(j, 1), expected[j]) << "node " << j;
        EXPECT_DOUBLE_EQ(square(5 * j, 0), expected[j]) << "node " << j;
    }
    EXPECT_EQ(square(0, 1), 0.0);
    EXPECT_EQ(square(4, 1), 1.0);
    EXPECT_EQ(square(2, 1), 0.5);
    EXPECT_EQ(square(24, 0), 1.0);
    EXPECT_EQ(square(24, 1), 1.0);
    EXPECT_EQ(square(1, 1) + square(3, 1), 1.0);
}

TEST(SurrogateDesign, ChebyshevRejectsBadSizes) {
    EXPECT_THROW(sds::chebyshev_design(0, 5), sds::Error);
    EXPECT_THROW(sds::chebyshev_design(2, 1), sds::Error);
    EXPECT_THROW(sds::chebyshev_design(2, -3), sds::Error);
    EXPECT_THROW(sds::chebyshev_design(30, 5), sds::Error);
}

// ==== uniform grid ============================================================
TEST(SurrogateDesign, UniformGridOrder) {
    MatrixXd grid = sds::uniform_grid(2, 41);
    ASSERT_EQ(grid.rows(), 1681);
    EXPECT_EQ(grid(0, 0), 0.0);
    EXPECT_EQ(grid(0, 1), 0.0);
    EXPECT_EQ(grid(1, 0), 0.0);
    EXPECT_DOUBLE_EQ(grid(1, 1), 0.025);
    EXPECT_DOUBLE_EQ(grid(41, 0), 0.025);
    EXPECT_EQ(grid(41, 1), 0.0);
    EXPECT_EQ(grid(1680, 0), 1.0);
    EXPECT_EQ(grid(1680, 1), 1.0);

    MatrixXd cube = sds::uniform_grid(3, 41);
    ASSERT_EQ(cube.rows(), 68921);
    EXPECT_DOUBLE_EQ(cube(1, 2), 0.025);
    EXPECT_DOUBLE_EQ(cube(41, 1), 0.025);
    EXPECT_DOUBLE_EQ(cube(1681, 0), 0.025);
    EXPECT_THROW(sds::uniform_grid(2, 1), sds::Error);

    // two million points at most
    EXPECT_EQ(sds::uniform_grid(2, 1414).rows(), 1999396);
    EXPECT_THROW(sds::uniform_grid(2, 1415), sds::Error);
    EXPECT_THROW(sds::uniform_grid(0, 41), sds::Error);
}

// ==== space filling ===========================================================
TEST(SurrogateDesign, SpaceFillingIsLatinAndRepeatable) {
    const int count = 50;
    MatrixXd design = sds::space_filling(3, count, 4);
    ASSERT_EQ(design.rows(), count);
    ASSERT_EQ(design.cols(), 3);
    for (int axis = 0; axis < 3; ++axis) {
        std::set<int> cells;
        for (int i = 0; i < count; ++i) {
            EXPECT_GE(design(i, axis), 0.0);
            EXPECT_LT(design(i, axis), 1.0);
            cells.insert(static_cast<int>(std::floor(design(i, axis) * count)));
        }
        EXPECT_EQ(static_cast<int>(cells.size()), count) << "axis " << axis;
    }

    MatrixXd again = sds::space_filling(3, count, 4);
    MatrixXd other = sds::space_filling(3, count, 5);
    EXPECT_TRUE((design.array() == again.array()).all());
    EXPECT_FALSE((design.array() == other.array()).all());

    EXPECT_EQ(sds::space_filling(2, 1, 0).rows(), 1);
    EXPECT_THROW(sds::space_filling(0, 10, 1), sds::Error);
    EXPECT_THROW(sds::space_filling(2, 0, 1), sds::Error);
}

// ==== batch selection =========================================================
TEST(SurrogateDesign, BatchTakesHighestScoreFirst) {
    MatrixXd candidates(2, 1);
    candidates << 0.2, 0.8;
    MatrixXd none(0, 1);

    EXPECT_EQ(sds::select_batch(candidates, (VectorXd(2) << 1.0, 2.0).finished(), none, 1, 0.1),
              indices({1}));
    EXPECT_EQ(sds::select_batch(candidates, (VectorXd(2) << 2.0, 1.0).finished(), none, 1, 0.1),
              indices({0}));
    EXPECT_EQ(sds::select_batch(candidates, (VectorXd(2) << 1.0, 2.0).finished(), none, 2, 0.1),
              indices({1, 0}));

    // ties go to the lower index
    EXPECT_EQ(sds::select_batch(candidates, (VectorXd(2) << 3.0, 3.0).finished(), none, 2, 0.1),
              indices({0, 1}));
}

TEST(SurrogateDesign, BatchKeepsSpacing) {
    MatrixXd candidates(4, 2);
    candidates << 0.50, 0.50,   // best
                  0.55, 0.90,   // 0.05 from the best in x, far in y
                  0.52, 0.51,   // too close to the best
                  0.80, 0.10;   // close to an existing point
    VectorXd score = (VectorXd(4) << 4.0, 3.0, 2.0, 1.0).finished();
    MatrixXd existing = (MatrixXd(1, 2) << 0.85, 0.12).finished();

    // max-norm distance, so the second candidate counts as 0.4 away
    EXPECT_EQ(sds::select_batch(candidates, score, existing, 4, 0.1), indices({0, 1}));

    // candidates run out before the batch is full
    EXPECT_EQ(sds::select_batch(candidates, score, existing, 10, 0.1).size(), 2u);
    EXPECT_EQ(sds::select_batch(candidates, score, existing, 0, 0.1).size(), 0u);
    EXPECT_EQ(sds::select_batch(candidates, score, existing, 10, 0.0).size(), 4u);
}

TEST(SurrogateDesign, BatchSpacingLimitIsInclusive) {
    MatrixXd candidates(2, 1);
    candidates << 0.25, 0.5;
    VectorXd score = (VectorXd(2) << 2.0, 1.0).finished();
    MatrixXd none(0, 1);

    // exactly at the spacing is accepted, just past it is skipped
    EXPECT_EQ(sds::select_batch(candidates, score, none, 2, 0.25), indices({0, 1}));
    EXPECT_EQ(sds::select_batch(candidates, score, none, 2, 0.25 + 1e-12), indices({0}));

    MatrixXd existing = (MatrixXd(1, 1) << 0.0).finished();
    EXPECT_EQ(sds::select_batch(candidates, score, existing, 2, 0.25), indices({0, 1}));
    EXPECT_EQ(sds::select_batch(candidates, score, existing, 2, 0.25 + 1e-12), indices({1}));
}

TEST(SurrogateDesign, BatchRejectsGarbledInput) {
    MatrixXd candidates = (MatrixXd(2, 2) << 0.1, 0.1, 0.9, 0.9).finished();
    VectorXd score = (VectorXd(2) << 1.0, 2.0).finished();
    MatrixXd none(0, 2);

    EXPECT_THROW(sds::select_batch(candidates, VectorXd::Ones(3), none, 1, 0.1), sds::Error);
    EXPECT_THROW(sds::select_batch(candidates, (VectorXd(2) << 1.0, std::nan("")).finished(),
                                   none, 1, 0.1),
                 sds::Error);
    EXPECT_THROW(sds::select_batch(candidates, score, MatrixXd::Zero(1, 3), 1, 0.1), sds::Error);
    EXPECT_THROW(sds::select_batch(candidates, score, none, -1, 0.1), sds::Error);
    EXPECT_THROW(sds::select_batch(candidates, score, none, 1, -0.1), sds::Error);
    EXPECT_THROW(sds::select_batch(candidates, score, none, 1, std::nan("")), sds::Error);

    MatrixXd garbled = candidates;
    garbled(1, 0) = std::numeric_limits<double>::infinity();
    EXPECT_THROW(sds::select_batch(garbled, score, none, 1, 0.1), sds::Error);
}

// ==== shared batches ==========================================================
TEST(SurrogateDesign, SharedBatchGivesEachScoreItsShare) {
    MatrixXd candidates(6, 1);
    candidates << 0.0, 0.2, 0.4, 0.6, 0.8, 1.0;
    VectorXd first(6), second(6);
    first << 9, 8, 1, 1, 1, 1;
    second << 1, 1, 1, 1, 8, 9;
    auto chosen = sds::select_shared_batch(candidates, {first, second}, MatrixXd(0, 1), 2, 0.1);
    EXPECT_EQ(chosen, indices({0, 5}));

    // a point that both scores rank first is taken once
    second << 9, 1, 1, 1, 1, 8;
    chosen = sds::select_shared_batch(candidates, {first, second}, MatrixXd(0, 1), 2, 0.1);
    EXPECT_EQ(chosen, indices({0, 5}));

    // the odd point goes to the first score
    chosen = sds::select_shared_batch(candidates, {first, second}, MatrixXd(0, 1), 3, 0.1);
    EXPECT_EQ(chosen, indices({0, 1, 5}));
}

TEST(SurrogateDesign, SharedBatchKeepsSpacingToExistingPoints) {
    MatrixXd candidates(4, 1);
    candidates << 0.0, 0.3, 0.6, 0.9;
    VectorXd score(4);
    score << 4, 3, 2, 1;
    MatrixXd existing(1, 1);
    existing << 0.05;
    auto chosen = sds::select_shared_batch(candidates, {score, score}, existing, 2, 0.1);
    EXPECT_EQ(chosen, indices({1, 2}));
}

TEST(SurrogateDesign, SharedBatchRejectsGarbledInput) {
    MatrixXd candidates(2, 1);
    candidates << 0.0, 1.0;
    EXPECT_THROW(sds::select_shared_batch(candidates, {}, MatrixXd(0, 1), 2, 0.1), sds::Error);
    EXPECT_THROW(sds::select_shared_batch(candidates, {VectorXd::Ones(3)}, MatrixXd(0, 1), 2, 0.1), sds::Error);
    EXPECT_THROW(sds::select_shared_batch(candidates, {VectorXd::Ones(2)}, MatrixXd(0, 1), -1, 0.1), sds::Error);
    EXPECT_THROW(sds::select_shared_batch(candidates, {VectorXd::Ones(2)}, MatrixXd::Zero(1, 2), 2, 0.1),
                 sds::Error);
}

// One score far larger than the others everywhere, as the smallest
// capacitance entry's is against its own target, still gets only its share.
TEST(SurrogateDesign, SharedBatchIsNotTakenByTheLargestScore) {
    MatrixXd candidates(9, 1);
    for (int i = 0; i < 9; ++i) candidates(i, 0) = 0.1 * i;
    VectorXd current(9), small_entry(9), large_entry(9);
    current << 9, 8, 7, 1, 1, 1, 1, 1, 1;
    small_entry << 1, 1, 1, 1, 1, 1, 7, 8, 9;
    large_entry << 100, 100, 100, 300, 200, 250, 100, 100, 100;
    for (int order = 0; order < 2; ++order) {
        std::vector<VectorXd> scores = order == 0 ? std::vector<VectorXd>{current, small_entry, large_entry}
                                                  : std::vector<VectorXd>{large_entry, small_entry, current};
        auto chosen = sds::select_shared_batch(candidates, scores, MatrixXd(0, 1), 3, 0.05);
        std::set<int> picked(chosen.begin(), chosen.end());
        EXPECT_EQ(picked, (std::set<int>{0, 3, 8})) << "order " << order;
    }
}
