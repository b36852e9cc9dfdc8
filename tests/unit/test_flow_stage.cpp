// ------------------------------------------------------------------------------
// test_flow_stage.cpp    capacitance scales, dense sweep and stage misses
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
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
    for (double vo : sds::dense_axis(axes[1], nodes))
        for (double vi : sds::dense_axis(axes[0], nodes)) {
            double at[2] = {vi, vo};
            rows.push_back({vi, table.value(at)});
        }
    return rows;
}

// Axes of 41 nodes of hdll and hd inv_2 at tt, as the main job places them
// (output -0.626 to 2.504 V and -0.504 to 2.376 V).
const sds::Axis input_axis = sds::rail_axis(-0.36, 2.16, vdd, 41);
const sds::Axis hdll_output_axis{-8 * vdd / 23, vdd + 9 * vdd / 23, 41};
const sds::Axis hd_output_axis{-7 * vdd / 25, vdd + 8 * vdd / 25, 41};

std::vector<double> grid_nodes(const sds::Axis& axis) {
    std::vector<double> nodes;
    for (int j = 0; j < axis.count; ++j) nodes.push_back(axis.min + j * (axis.max - axis.min) / (axis.count - 1));
    return nodes;
}

// Nodes of the 5 by 5 Chebyshev design on one axis.
std::vector<double> chebyshev_nodes(const sds::Axis& axis) {
    std::vector<double> nodes;
    for (double unit : {0.0, 0.5 * (1 - std::sqrt(0.5)), 0.5, 0.5 * (1 + std::sqrt(0.5)), 1.0})
        nodes.push_back(axis.min + unit * (axis.max - axis.min));
    return nodes;
}

std::vector<sds::VoltPair> pairs_of(const std::vector<double>& inputs, const std::vector<double>& outputs) {
    std::vector<sds::VoltPair> pairs;
    for (double vo : outputs)
        for (double vi : inputs) pairs.emplace_back(vi, vo);
    return pairs;
}

// Grid nodes and Chebyshev design of the two axes, the points the sweep must miss.
std::vector<sds::VoltPair> fitted_and_grid(const sds::Axis& input, const sds::Axis& output) {
    auto points = pairs_of(grid_nodes(input), grid_nodes(output));
    auto design = pairs_of(chebyshev_nodes(input), chebyshev_nodes(output));
    points.insert(points.end(), design.begin(), design.end());
    return points;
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
    // three grid steps per axis: the first node half a step in, then span / 5
    auto table = current_table();
    auto points = sds::dense_points(sweep_rows(table, 5), table.axes()[0], table.axes()[1], 5);
    ASSERT_EQ(points.size(), 25u);
    EXPECT_NEAR(points[0].vi, 0.3, 1e-12);
    EXPECT_NEAR(points[1].vi, 0.66, 1e-12);
    EXPECT_NEAR(points[1].vo, -0.2 + 2.2 / 6, 1e-12);
    EXPECT_NEAR(points[5].vi, 0.3, 1e-12);
    EXPECT_NEAR(points[5].vo, -0.2 + 2.2 / 6 + 0.44, 1e-12);
    EXPECT_NEAR(points[24].vi, 1.74, 1e-12);
    EXPECT_NEAR(points[24].vo, -0.2 + 2.2 / 6 + 4 * 0.44, 1e-12);
}

// ==== dense placement =========================================================
TEST(FlowStage, DenseNodesMeetNoGridNodeOnEitherLibrarysAxes) {
    for (const sds::Axis& axis : {input_axis, hdll_output_axis, hd_output_axis}) {
        auto nodes = sds::dense_axis(axis, 61);
        ASSERT_EQ(nodes.size(), 61u);
        const double span = axis.max - axis.min;
        EXPECT_NEAR(nodes.front(), axis.min + span / 80, 1e-12);
        EXPECT_NEAR(nodes[1] - nodes[0], span / 61, 1e-12);
        EXPECT_LT(nodes.back(), axis.max);

        // no node on a grid node, the centre or a Chebyshev node
        std::vector<double> targets = grid_nodes(axis);
        for (double node : chebyshev_nodes(axis)) targets.push_back(node);
        double least = 1.0;
        for (double node : nodes)
            for (double target : targets) least = std::min(least, std::abs(node - target));
        EXPECT_GT(least, span / 4880 * (1 - 1e-9)) << axis.min << " to " << axis.max;
    }

    // both libraries in two dimensions, with the clearance of the stage
    for (const sds::Axis& output : {hdll_output_axis, hd_output_axis}) {
        auto nodes = pairs_of(sds::dense_axis(input_axis, 61), sds::dense_axis(output, 61));
        sds::DenseCheck check;
        sds::judge_clearance(check, nodes, fitted_and_grid(input_axis, output), 1e-9);
        EXPECT_TRUE(check.clear);
        EXPECT_GT(check.least_distance, 1e-4);
    }
}

TEST(FlowStage, DenseNodesMeetNoGridNodeForAnyOddCount) {
    // Node i sits at (n + 80 i) / (80 n) of the span, grid node j at
    // 2 n j / (80 n): an odd numerator against an even one.
    const sds::Axis unit{0.0, 1.0, 41};
    for (int n = 3; n < 80; n += 2) {
        auto nodes = sds::dense_axis(unit, n);
        for (int i = 0; i < n; ++i) {
            double nearest = std::round(nodes[i] * 40) / 40;
            EXPECT_GT(std::abs(nodes[i] - nearest), 1.0 / (80.0 * n) * (1 - 1e-9)) << n << " nodes, node " << i;
        }
    }
}

TEST(FlowStage, DenseAxisRejectsGarbledCounts) {
    for (int nodes : {-1, 0, 1, 60, 62, 80, 81})
        EXPECT_THROW(sds::dense_axis(input_axis, nodes), sds::Error) << nodes;
    EXPECT_THROW(sds::dense_axis(sds::Axis{0.0, 1.0, 1}, 3), sds::Error);
    EXPECT_THROW(sds::dense_axis(sds::Axis{1.0, 1.0, 41}, 61), sds::Error);
    EXPECT_THROW(sds::dense_axis(sds::Axis{1.0, 0.0, 41}, 61), sds::Error);
    EXPECT_THROW(sds::dense_axis(sds::Axis{not_a_number, 1.0, 41}, 61), sds::Error);
    EXPECT_NO_THROW(sds::dense_axis(input_axis, 77));
}

// The placement of the release, 61 nodes from the bottom of the axis to its
// top, puts every third node on every second grid node.
TEST(FlowStage, ReleasePlacementFailsTheClearance) {
    auto release_axis = [](const sds::Axis& axis) {
        std::vector<double> nodes;
        for (int i = 0; i < 61; ++i) nodes.push_back(axis.min + i * (axis.max - axis.min) / 60);
        return nodes;
    };
    for (const sds::Axis& output : {hdll_output_axis, hd_output_axis}) {
        auto nodes = pairs_of(release_axis(input_axis), release_axis(output));
        auto targets = fitted_and_grid(input_axis, output);
        sds::DenseCheck check;
        sds::judge_clearance(check, nodes, targets, 1e-9);
        EXPECT_FALSE(check.clear);
        EXPECT_LT(check.least_distance, 1e-12);

        int on_grid = 0;
        for (const auto& node : nodes)
            if (sds::least_distance({node}, targets) <= 1e-9) ++on_grid;
        EXPECT_EQ(on_grid, 21 * 21);
    }
}

// ==== least distance ==========================================================
TEST(FlowStage, ClearanceJustPastAndInside) {
    sds::DenseCheck check;
    sds::judge_clearance(check, {{0.5, 0.5}}, {{0.5 + 1.001e-9, 0.5 - 0.5e-9}}, 1e-9);
    EXPECT_TRUE(check.clear);
    EXPECT_NEAR(check.least_distance, 1.001e-9, 1e-15);
    EXPECT_DOUBLE_EQ(check.clearance, 1e-9);
    sds::judge_clearance(check, {{0.5, 0.5}}, {{0.5 + 0.999e-9, 0.5 - 0.5e-9}}, 1e-9);
    EXPECT_FALSE(check.clear);
    sds::judge_clearance(check, {{0.5, 0.5}}, {{0.5 - 0.5e-9, 0.5 - 0.999e-9}}, 1e-9);
    EXPECT_FALSE(check.clear);

    // the same input with another output is no coincidence
    EXPECT_DOUBLE_EQ(sds::least_distance({{0.5, 0.5}}, {{0.5, 1.5}}), 1.0);
}

TEST(FlowStage, LeastDistanceInBothOrders) {
    std::vector<sds::VoltPair> nodes = {{0.0, 0.0}, {1.0, 1.0}}, points = {{0.3, 0.1}, {1.02, 0.99}};
    for (int flip = 0; flip < 4; ++flip) {
        auto n = nodes, p = points;
        if (flip & 1) std::swap(n[0], n[1]);
        if (flip & 2) std::swap(p[0], p[1]);
        EXPECT_NEAR(sds::least_distance(n, p), 0.02, 1e-12) << flip;
    }
}

TEST(FlowStage, LeastDistanceRejectsGarbledInput) {
    std::vector<sds::VoltPair> some = {{0.0, 0.0}};
    EXPECT_THROW(sds::least_distance({}, some), sds::Error);
    EXPECT_THROW(sds::least_distance(some, {}), sds::Error);
    EXPECT_THROW(sds::least_distance({{not_a_number, 0.0}}, some), sds::Error);
    EXPECT_THROW(sds::least_distance(some, {{0.0, not_a_number}}), sds::Error);
    sds::DenseCheck check;
    EXPECT_THROW(sds::judge_clearance(check, some, {{1.0, 1.0}}, 0.0), sds::Error);
    EXPECT_THROW(sds::judge_clearance(check, some, {{1.0, 1.0}}, not_a_number), sds::Error);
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
    stage.dense.clear = true;
    EXPECT_EQ(sds::stage_misses(stage), std::vector<std::string>{"charge ramps: none measured"});
    stage.charges.push_back({"output 0 to vdd, input at 0", 1e-15, 1.01e-15, 0.01, true});
    EXPECT_TRUE(sds::stage_misses(stage).empty());

    stage.dense.ok = false;
    stage.dense.worst_error = 0.0051;
    auto misses = sds::stage_misses(stage);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_NE(misses[0].find("dense sweep"), std::string::npos) << misses[0];
    EXPECT_NE(misses[0].find("0.51%"), std::string::npos) << misses[0];
}

TEST(FlowStage, ClearanceMissLeavesTheStageOut) {
    sds::SampledStage stage;
    stage.converged = true;
    stage.dense.ok = true;
    stage.dense.clear = false;
    stage.dense.least_distance = 0.0;
    stage.dense.clearance = 1e-9;
    stage.charges.push_back({"output 0 to vdd, input at 0", 1e-15, 1.01e-15, 0.01, true});
    auto misses = sds::stage_misses(stage);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_NE(misses[0].find("dense sweep: a node lies 0 V from a fitted point or grid node"), std::string::npos)
        << misses[0];
}

TEST(FlowStage, SamplingAndChargeMissesAreListed) {
    sds::SampledStage stage;
    stage.converged = false;
    stage.failure = "targets not met after 16 rounds";
    stage.dense.ok = true;
    stage.dense.clear = true;
    stage.charges.push_back({"output 0 to vdd, input at 0", 1e-15, 1.03e-15, 0.03, false});
    stage.charges.push_back({"output vdd to 0, input at vdd", 1e-15, 1.01e-15, 0.01, true});
    auto misses = sds::stage_misses(stage);
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_NE(misses[0].find("targets not met"), std::string::npos);
    EXPECT_NE(misses[1].find("output 0 to vdd"), std::string::npos);
}
