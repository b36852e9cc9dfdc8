// ------------------------------------------------------------------------------
// test_flow_stage.cpp    capacitance scales, dense sweep and stage misses
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <limits>
#include <vector>

#include <Eigen/Dense>

#include "common/error.hpp"
#include "flow/stage.hpp"

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double vdd = 1.8;

// Rows (vi, vo) in volts.
Eigen::MatrixXd volts(std::initializer_list<std::pair<double, double>> pairs) {
    Eigen::MatrixXd rows(pairs.size(), 2);
    int r = 0;
    for (const auto& [vi, vo] : pairs) rows.row(r++) << vi, vo;
    return rows;
}

// Current table over two axes of four nodes whose entries all differ.
sds::GridTable current_table() {
    sds::Axis input{0.0, 1.8, 4}, output{-0.2, 2.0, 4};
    Eigen::VectorXd values(16);
    for (int k = 0; k < 16; ++k) values(k) = (k % 2 ? -1.0 : 1.0) * (k + 1) * (k + 3);
    return sds::GridTable({input, output}, values * 1e-6, {"v_A", "v_out"});
}

// Dense sweep rows of the table's own values, input innermost.
std::vector<std::vector<double>> sweep_rows(const sds::GridTable& table, int nodes) {
    const auto& axes = table.axes();
    std::vector<std::vector<double>> rows;
    for (int o = 0; o < nodes; ++o)
        for (int i = 0; i < nodes; ++i) {
            double vi = axes[0].min + i * (axes[0].max - axes[0].min) / (nodes - 1);
            double vo = axes[1].min + o * (axes[1].max - axes[1].min) / (nodes - 1);
            double at[2] = {vi, vo};
            rows.push_back({vi, table.value(at)});
        }
    return rows;
}

}  // namespace

// ==== capacitance scale =======================================================
TEST(FlowStage, ScaleIgnoresValuesPastTheRails) {
    // The largest entry of the grid lies past the upper output rail, as the
    // junction capacitance does; the whole-grid largest would be 9 fF.
    auto grid = volts({{0.0, -0.2}, {0.9, 0.9}, {1.8, 1.7}, {0.9, 2.0}, {-0.3, 0.9}, {2.1, 0.9}, {0.9, 0.0}, {0.9, 1.8}});
    Eigen::VectorXd values(8);
    values << 7e-15, 2e-15, 3e-15, 9e-15, 8e-15, 8.5e-15, 6e-15, 6.5e-15;
    EXPECT_DOUBLE_EQ(sds::largest_between_rails(grid, values, vdd), 3e-15);
    EXPECT_NE(sds::largest_between_rails(grid, values, vdd), values.maxCoeff());

    // the larger of two unequal entries, in both orders, and by magnitude
    values(1) = 3e-15;
    values(2) = 2e-15;
    EXPECT_DOUBLE_EQ(sds::largest_between_rails(grid, values, vdd), 3e-15);
    values(2) = -4e-15;
    EXPECT_DOUBLE_EQ(sds::largest_between_rails(grid, values, vdd), 4e-15);
}

TEST(FlowStage, ScaleOfEachEntryIsItsOwn) {
    auto grid = volts({{0.0, 0.9}, {1.8, 0.9}});
    Eigen::VectorXd c_oo(2), c_oi(2);
    c_oo << 4e-15, 3e-15;
    c_oi << 0.2e-15, 0.5e-15;
    EXPECT_DOUBLE_EQ(sds::largest_between_rails(grid, c_oo, vdd), 4e-15);
    EXPECT_DOUBLE_EQ(sds::largest_between_rails(grid, c_oi, vdd), 0.5e-15);
}

TEST(FlowStage, ScaleRejectsGarbledInput) {
    auto grid = volts({{0.9, 0.9}, {0.9, 2.0}});
    Eigen::VectorXd values(2);
    values << not_a_number, 1e-15;
    EXPECT_THROW(sds::largest_between_rails(grid, values, vdd), sds::Error);
    values << 1e-15, not_a_number;
    EXPECT_NO_THROW(sds::largest_between_rails(grid, values, vdd));  // past the rail, not read
    EXPECT_THROW(sds::largest_between_rails(volts({{0.9, 0.0}, {0.9, 1.8}}), values, vdd), sds::Error);
    EXPECT_THROW(sds::largest_between_rails(grid, Eigen::VectorXd::Ones(3), vdd), sds::Error);
}

// ==== dense sweep =============================================================
TEST(FlowStage, DensePointsInRowOrder) {
    auto table = current_table();
    auto points = sds::dense_points(sweep_rows(table, 5), table.axes()[0], table.axes()[1], 5);
    ASSERT_EQ(points.size(), 25u);
    EXPECT_DOUBLE_EQ(points[1].vi, 0.45);
    EXPECT_DOUBLE_EQ(points[1].vo, -0.2);
    EXPECT_DOUBLE_EQ(points[5].vi, 0.0);
    EXPECT_NEAR(points[5].vo, 0.35, 1e-12);
    EXPECT_DOUBLE_EQ(points[24].vo, 2.0);
}

TEST(FlowStage, DenseTableShortLongOrGarbledFails) {
    auto table = current_table();
    const auto& axes = table.axes();
    auto rows = sweep_rows(table, 5);
    auto shorter = rows;
    shorter.pop_back();
    EXPECT_THROW(sds::dense_points(shorter, axes[0], axes[1], 5), sds::Error);
    auto longer = rows;
    longer.push_back(rows.back());
    EXPECT_THROW(sds::dense_points(longer, axes[0], axes[1], 5), sds::Error);
    auto one_column = rows;
    one_column[7].resize(1);
    EXPECT_THROW(sds::dense_points(one_column, axes[0], axes[1], 5), sds::Error);
    auto garbled = rows;
    garbled[7][1] = not_a_number;
    EXPECT_THROW(sds::dense_points(garbled, axes[0], axes[1], 5), sds::Error);
    auto shifted = rows;
    shifted[7][0] += 0.01;
    EXPECT_THROW(sds::dense_points(shifted, axes[0], axes[1], 5), sds::Error);
    EXPECT_THROW(sds::dense_points({}, axes[0], axes[1], 5), sds::Error);
}

TEST(FlowStage, DenseWorstInBothOrders) {
    auto table = current_table();
    double at_a[2] = {0.3, 0.1}, at_b[2] = {1.5, 1.9};
    std::vector<sds::DensePoint> points = {{0.3, 0.1, table.value(at_a) + 2e-6},
                                           {1.5, 1.9, table.value(at_b) - 3e-6}};
    auto check = sds::dense_worst(points, table, 1e-3, 0.005);
    EXPECT_NEAR(check.worst_error, 0.003, 1e-12);
    EXPECT_DOUBLE_EQ(check.worst_at_vi, 1.5);
    EXPECT_DOUBLE_EQ(check.worst_at_vo, 1.9);
    EXPECT_EQ(check.points, 2);

    std::swap(points[0], points[1]);
    check = sds::dense_worst(points, table, 1e-3, 0.005);
    EXPECT_NEAR(check.worst_error, 0.003, 1e-12);
    EXPECT_DOUBLE_EQ(check.worst_at_vi, 1.5);
}

TEST(FlowStage, DenseLimitJustInsideAndPast) {
    auto table = current_table();
    double at[2] = {0.7, 0.6};
    std::vector<sds::DensePoint> points = {{0.7, 0.6, table.value(at) + 4.99e-6}};
    auto inside = sds::dense_worst(points, table, 1e-3, 0.005);
    EXPECT_TRUE(inside.ok);
    EXPECT_DOUBLE_EQ(inside.limit, 0.005);
    points[0].measured = table.value(at) - 5.01e-6;
    EXPECT_FALSE(sds::dense_worst(points, table, 1e-3, 0.005).ok);
}

TEST(FlowStage, DenseWorstRejectsGarbledInput) {
    auto table = current_table();
    std::vector<sds::DensePoint> points = {{0.7, 0.6, not_a_number}};
    EXPECT_THROW(sds::dense_worst(points, table, 1e-3, 0.005), sds::Error);
    points[0].measured = 0.0;
    EXPECT_THROW(sds::dense_worst({}, table, 1e-3, 0.005), sds::Error);
    EXPECT_THROW(sds::dense_worst(points, table, 0.0, 0.005), sds::Error);
    EXPECT_THROW(sds::dense_worst(points, table, 1e-3, not_a_number), sds::Error);
}

// ==== stage misses ============================================================
TEST(FlowStage, DenseMissLeavesTheStageOut) {
    sds::SampledStage stage;
    stage.converged = true;
    stage.dense.ok = true;
    stage.dense.limit = 0.005;
    EXPECT_TRUE(sds::stage_misses(stage).empty());

    stage.dense.ok = false;
    stage.dense.worst_error = 0.0051;
    auto misses = sds::stage_misses(stage);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_NE(misses[0].find("dense sweep"), std::string::npos) << misses[0];
    EXPECT_NE(misses[0].find("0.51%"), std::string::npos) << misses[0];
}

TEST(FlowStage, SamplingAndChargeMissesAreListed) {
    sds::SampledStage stage;
    stage.converged = false;
    stage.failure = "targets not met after 16 rounds";
    stage.dense.ok = true;
    stage.charges.push_back({"output 0 to vdd, input at 0", 1e-15, 1.03e-15, 0.03, false});
    stage.charges.push_back({"output vdd to 0, input at vdd", 1e-15, 1.01e-15, 0.01, true});
    auto misses = sds::stage_misses(stage);
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_NE(misses[0].find("targets not met"), std::string::npos);
    EXPECT_NE(misses[1].find("output 0 to vdd"), std::string::npos);
}
