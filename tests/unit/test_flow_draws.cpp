// ------------------------------------------------------------------------------
// test_flow_draws.cpp    posterior draws on the visited grid nodes
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <vector>

#include <Eigen/Dense>

#include "../cases/expect_error.hpp"
#include "flow/stage.hpp"
#include "model/driver.hpp"

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// Axes of 11 and 9 nodes with steps of 0.1 V and 0.15 V.
sds::SampledStage small_stage() {
    sds::SampledStage stage;
    stage.cell = "nokit_inv";
    stage.corner = "tt";
    stage.arc.pin = "A";
    stage.vdd = 0.9;
    stage.input_axis = {-0.1, 0.9, 11};
    stage.output_axis = {-0.15, 1.05, 9};
    return stage;
}

std::set<long> flat_set(const std::vector<long>& nodes) { return std::set<long>(nodes.begin(), nodes.end()); }

std::set<long> block(int i_low, int i_high, int j_low, int j_high, int outputs) {
    std::set<long> nodes;
    for (int i = i_low; i <= i_high; ++i)
        for (int j = j_low; j <= j_high; ++j) nodes.insert(static_cast<long>(i) * outputs + j);
    return nodes;
}

}  // namespace

TEST(FlowDraws, OnePointTakesTheNodesAroundItsCell) {
    auto stage = small_stage();
    // cell (3, 2): input 0.23 V between nodes 3 and 4, output 0.2 V between 2 and 3
    auto nodes = sds::visited_nodes(stage, {{0.23, 0.2}}, 2);
    EXPECT_EQ(flat_set(nodes), block(2, 5, 1, 4, 9));
    EXPECT_EQ(nodes.size(), flat_set(nodes).size());

    // reach 1 is the cell's own corners
    EXPECT_EQ(flat_set(sds::visited_nodes(stage, {{0.23, 0.2}}, 1)), block(3, 4, 2, 3, 9));
}

TEST(FlowDraws, LastIntervalAndAxisEndsStayOnTheGrid) {
    auto stage = small_stage();
    // the top corner belongs to the last cell
    EXPECT_EQ(flat_set(sds::visited_nodes(stage, {{0.9, 1.05}}, 2)), block(8, 10, 6, 8, 9));
    EXPECT_EQ(flat_set(sds::visited_nodes(stage, {{0.85, 0.95}}, 3)), block(7, 10, 5, 8, 9));
    EXPECT_EQ(flat_set(sds::visited_nodes(stage, {{-0.1, -0.15}}, 2)), block(0, 2, 0, 2, 9));
}

TEST(FlowDraws, PathBetweenFarPointsIsFollowed) {
    auto stage = small_stage();
    // from input node 0 to node 10 at an output of 0.3 V (node 3)
    auto nodes = flat_set(sds::visited_nodes(stage, {{-0.1, 0.3}, {0.9, 0.3}}, 1));
    EXPECT_EQ(nodes, block(0, 10, 3, 4, 9));

    // the same path both ways visits the same nodes
    EXPECT_EQ(flat_set(sds::visited_nodes(stage, {{0.9, 0.3}, {-0.1, 0.3}}, 1)), nodes);
}

TEST(FlowDraws, GarbledPathsThrow) {
    auto stage = small_stage();
    expect_error([&] { sds::visited_nodes(stage, {{0.2, 0.2}, {0.95, 0.2}}, 2); }, "off the grid");
    expect_error([&] { sds::visited_nodes(stage, {{0.2, -0.2}}, 2); }, "off the grid");
    expect_error([&] { sds::visited_nodes(stage, {{not_a_number, 0.2}}, 2); }, "not a number");
    expect_error([&] { sds::visited_nodes(stage, {{0.2, 0.2}}, 0); }, "reach of at least one");
}

// A fitted stage of a smooth current and two capacitances; draws outside
// the given nodes keep the fitted current exactly.
TEST(FlowDraws, DrawsMoveOnlyTheGivenNodes) {
    auto stage = small_stage();
    stage.output_axis = {-0.15, 1.35, 11};
    stage.c_oo_gp = sds::SplitFit(1, 0.125, 0.875);
    stage.c_oi_gp = sds::SplitFit(1, 0.125, 0.875);
    Eigen::MatrixXd points(64, 2);
    Eigen::VectorXd current(64), c_oo(64), c_oi(64);
    for (int k = 0; k < 64; ++k) {
        double u = (k % 8 + 0.5) / 8.0, w = (k / 8 + 0.3) / 8.0;
        points.row(k) << u, w;
        current(k) = 1e-3 * std::tanh(3 * (u - w));
        c_oo(k) = 2e-15 * (1 + 0.3 * u * w);
        c_oi(k) = -1e-15 * (1 + 0.2 * u);
    }
    stage.current_gp.fit(points, current);
    stage.c_oo_gp.fit(points, c_oo);
    stage.c_oi_gp.fit(points, c_oi);
    stage.current_calibration = stage.c_oo_calibration = stage.c_oi_calibration = 1.0;
    const long count = 11 * 11;
    Eigen::VectorXd flat = Eigen::VectorXd::LinSpaced(count, 1e-4, 2e-4);
    stage.current = sds::GridTable({stage.input_axis, stage.output_axis}, flat);
    stage.charge = sds::GridTable({stage.input_axis, stage.output_axis}, 1e-12 * flat);

    const std::vector<long> nodes = {12, 13, 21, 22, 50};
    auto drivers = sds::posterior_drivers(stage, 3, 7, nodes);
    ASSERT_EQ(drivers.size(), 3u);
    int moved = 0;
    for (const auto& driver : drivers) {
        const Eigen::VectorXd& values = driver.current[0].values();
        for (long r = 0; r < count; ++r) {
            bool given = std::find(nodes.begin(), nodes.end(), r) != nodes.end();
            if (!given) EXPECT_EQ(values(r), flat(r)) << "node " << r;
            else if (values(r) != flat(r)) ++moved;
        }
    }
    EXPECT_EQ(moved, 15);

    // a node off the grid, or axes of unequal counts, throw
    expect_error([&] { sds::posterior_drivers(stage, 2, 7, {count}); }, "off the grid");
    stage.output_axis = {-0.15, 1.05, 9};
    expect_error([&] { sds::posterior_drivers(stage, 2, 7, nodes); }, "axes of 11 and 9 nodes");
}
