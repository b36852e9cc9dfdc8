// ------------------------------------------------------------------------------
// test_flow_refine.cpp    refinement rounds around missed check transients
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <utility>
#include <vector>

#include "../cases/expect_error.hpp"
#include "../cases/flow/flow_case.hpp"
#include "flow/arc.hpp"
#include "flow/stage.hpp"

namespace {

using Rows = std::vector<std::vector<double>>;

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// 13 nodes a side, 0.1 V apart from -0.1 to 1.1 V, rails of a 1 V supply on
// nodes 1 and 11.
sds::SamplingOptions small_grid(int batch) {
    sds::SamplingOptions options;
    options.grid_nodes = 13;
    options.batch = batch;
    return options;
}

sds::SampledStage empty_stage() {
    sds::SampledStage stage;
    stage.vdd = 1.0;
    stage.input_axis = {-0.1, 1.1, 13};
    stage.output_axis = {-0.1, 1.1, 13};
    return stage;
}

sds::OperatingPoint point_at(double vi, double vo) {
    sds::OperatingPoint point;
    point.vi = vi;
    point.vo = vo;
    point.ok = true;
    return point;
}

// Output falling from 0.94 to 0.26 V with the input held at vi.
sds::RefineTarget falling_at(double vi, double share) {
    sds::RefineTarget target;
    target.slew = 100 * ps;
    target.load = 5 * ff;
    target.share = share;
    target.path = {{vi, 0.94}, {vi, 0.26}};
    return target;
}

void expect_rows(const Rows& got, const Rows& expected) {
    ASSERT_EQ(got.size(), expected.size());
    for (size_t k = 0; k < got.size(); ++k) {
        ASSERT_EQ(got[k].size(), expected[k].size()) << "point " << k;
        for (size_t a = 0; a < got[k].size(); ++a) EXPECT_NEAR(got[k][a], expected[k][a], 1e-9) << "point " << k;
    }
}

// Nodes down one column of the grid, a stack node voltage after the output when given.
Rows column(double vi, const std::vector<double>& outputs, const std::vector<double>& stack = {}) {
    Rows rows;
    for (double vo : outputs) {
        rows.push_back({vi, vo});
        rows.back().insert(rows.back().end(), stack.begin(), stack.end());
    }
    return rows;
}

}  // namespace

// ==== decision loop ===========================================================
namespace {

struct LoopRecord {
    int checks = 0;
    std::vector<int> rounds;
};

// Checks that pass from the given check on, counted from 1; 0 never passes.
int run_loop(int limit, int passing_from, LoopRecord& record) {
    return sds::refine_until_passed(
        limit, [&] { return ++record.checks == passing_from; },
        [&](int round) { record.rounds.push_back(round); });
}

}  // namespace

TEST(FlowRefine, LoopStopsAfterTwoRoundsWhileChecksMiss) {
    LoopRecord record;
    EXPECT_EQ(run_loop(2, 0, record), 2);
    EXPECT_EQ(record.checks, 3);
    EXPECT_EQ(record.rounds, (std::vector<int>{1, 2}));
}

TEST(FlowRefine, LoopStopsAfterOneRoundWhenChecksPass) {
    LoopRecord record;
    EXPECT_EQ(run_loop(2, 2, record), 1);
    EXPECT_EQ(record.checks, 2);
    EXPECT_EQ(record.rounds, (std::vector<int>{1}));
}

TEST(FlowRefine, LoopPassingAtOnceRunsNoRound) {
    LoopRecord record;
    EXPECT_EQ(run_loop(2, 1, record), 0);
    EXPECT_EQ(record.checks, 1);
    EXPECT_TRUE(record.rounds.empty());

    LoopRecord none;
    EXPECT_EQ(run_loop(0, 0, none), 0);
    EXPECT_EQ(none.checks, 1);
    EXPECT_TRUE(none.rounds.empty());
}

TEST(FlowRefine, LoopRejectsNegativeLimit) {
    LoopRecord record;
    expect_error([&] { run_loop(-1, 0, record); }, "must not be negative");
    EXPECT_EQ(record.checks, 0);
}

// ==== points along a path =====================================================
// A path between two columns of nodes takes the nearer column only.
TEST(FlowRefine, PointsFollowThePath) {
    auto stage = empty_stage();
    auto volts = sds::refinement_points(stage, {falling_at(0.5, 2.0)}, small_grid(48));
    expect_rows(volts, column(0.5, {0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3}));
    volts = sds::refinement_points(stage, {falling_at(0.54, 2.0)}, small_grid(48));
    expect_rows(volts, column(0.5, {0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3}));

    // Diagonal from (0.1, 0.9) to (0.9, 0.1): every node on it in order, and
    // no node further than half a step from it where it passes a cell corner.
    sds::RefineTarget diagonal = falling_at(0.0, 2.0);
    diagonal.path = {{0.1, 0.9}, {0.5, 0.5}, {0.9, 0.1}};
    volts = sds::refinement_points(stage, {diagonal}, small_grid(48));
    size_t next = 0;
    for (const auto& row : volts) {
        const double vi = row[0], vo = row[1];
        EXPECT_LE(std::abs(vi + vo - 1.0) / 2, 0.05 + 1e-9) << vi << ", " << vo;
        if (next < 9 && std::abs(vi - (0.1 + 0.1 * next)) < 1e-9 && std::abs(vo - (0.9 - 0.1 * next)) < 1e-9) ++next;
    }
    EXPECT_EQ(next, 9u);

    // a path that stays next to the upper rail gives nothing
    sds::RefineTarget rail = falling_at(0.5, 2.0);
    rail.path = {{0.5, 1.04}, {0.5, 0.96}};
    EXPECT_TRUE(sds::refinement_points(stage, {rail}, small_grid(48)).empty());
}

TEST(FlowRefine, PointsKeepTheirSpacing) {
    auto stage = empty_stage();
    stage.points = {point_at(0.5, 0.6), point_at(0.55, 0.45)};

    // the path runs down and back up over the same nodes
    sds::RefineTarget target = falling_at(0.5, 2.0);
    target.path = {{0.5, 0.94}, {0.5, 0.26}, {0.5, 0.94}};
    auto volts = sds::refinement_points(stage, {target}, small_grid(48));
    expect_rows(volts, column(0.5, {0.9, 0.8, 0.7, 0.3}));

    auto far = [](double a, double b) { return std::abs(a - b) > 0.1 - 1e-6; };
    for (size_t k = 0; k < volts.size(); ++k) {
        for (const auto& point : stage.points)
            EXPECT_TRUE(far(volts[k][0], point.vi) || far(volts[k][1], point.vo)) << "point " << k;
        for (size_t m = 0; m < k; ++m)
            EXPECT_TRUE(far(volts[k][0], volts[m][0]) || far(volts[k][1], volts[m][1]))
                << "points " << m << " and " << k;
    }
}

TEST(FlowRefine, PointsAreLimitedToTheBatch) {
    auto stage = empty_stage();
    expect_rows(sds::refinement_points(stage, {falling_at(0.5, 2.0)}, small_grid(3)), column(0.5, {0.9, 0.8, 0.7}));
    EXPECT_TRUE(sds::refinement_points(stage, {falling_at(0.5, 2.0)}, small_grid(0)).empty());
}

TEST(FlowRefine, LargestMissFirstInBothOrders) {
    auto stage = empty_stage();
    auto larger = falling_at(0.2, 3.0), smaller = falling_at(0.8, 1.5);
    Rows expected = column(0.2, {0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3});
    expected.push_back({0.8, 0.9});
    expected.push_back({0.8, 0.8});
    for (const auto& targets : {std::vector<sds::RefineTarget>{larger, smaller},
                                std::vector<sds::RefineTarget>{smaller, larger}}) {
        SCOPED_TRACE(targets.front().share);
        expect_rows(sds::refinement_points(stage, targets, small_grid(9)), expected);
        expect_rows(sds::refinement_points(stage, targets, small_grid(4)), column(0.2, {0.9, 0.8, 0.7, 0.6}));
    }
}

TEST(FlowRefine, GarbledTargetsThrow) {
    auto stage = empty_stage();
    auto no_path = falling_at(0.5, 2.0);
    no_path.path.clear();
    expect_error([&] { sds::refinement_points(stage, {falling_at(0.2, 3.0), no_path}, small_grid(48)); },
                 "without a path");
    for (const auto& bad : {std::make_pair(not_a_number, 0.5), std::make_pair(0.5, not_a_number)}) {
        auto garbled = falling_at(0.5, 2.0);
        garbled.path.insert(garbled.path.begin() + 1, bad);
        expect_error([&] { sds::refinement_points(stage, {garbled}, small_grid(48)); }, "not a number");
    }
    expect_error([&] { sds::refinement_points(stage, {falling_at(0.2, 3.0), falling_at(0.5, not_a_number)},
                                              small_grid(48)); },
                 "share that is not a number");
    expect_error([&] { sds::refinement_points(stage, {falling_at(0.5, 2.0)}, small_grid(-1)); }, "batch");
}

// ==== points on three axes ====================================================
namespace {

// The stage above with a stack node whose axis runs from -0.2 to 2.2 V, so
// its grid step is 0.2 V against 0.1 V on the other axes. The fits are
// split on the given planes, in unit coordinates.
sds::SampledStage stacked_stage(const std::vector<sds::SplitPlane>& planes = {}) {
    auto stage = empty_stage();
    stage.nets = {"A", "Y", "s0"};
    stage.stack_axes = {{-0.2, 2.2, 13}};
    stage.state_gp.assign(6, sds::SurfaceSplitFit(planes, 3));
    return stage;
}

sds::OperatingPoint stacked_point(double vi, double vo, double vs) {
    auto point = point_at(vi, vo);
    point.stack = {vs};
    return point;
}

// Output falling from 0.94 to 0.26 V with the input at vi and the stack node at vs.
sds::RefineTarget stacked_falling_at(double vi, double vs, double share) {
    auto target = falling_at(vi, share);
    target.path.clear();
    target.states = {{vi, 0.94, vs}, {vi, 0.26, vs}};
    return target;
}

const std::vector<double> falling_nodes = {0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3};

}  // namespace

TEST(FlowRefine, StackedPointsAreTheNearestNodes) {
    auto stage = stacked_stage();
    expect_rows(sds::refinement_points(stage, {stacked_falling_at(0.54, 0.49, 2.0)}, small_grid(48)),
                column(0.5, falling_nodes, {0.4}));
    expect_rows(sds::refinement_points(stage, {stacked_falling_at(0.46, 0.51, 2.0)}, small_grid(48)),
                column(0.5, falling_nodes, {0.6}));

    // the stack node alone moves, from 0.22 to 0.98 V
    auto rising = stacked_falling_at(0.5, 0.0, 2.0);
    rising.states = {{0.5, 0.6, 0.22}, {0.5, 0.6, 0.98}};
    expect_rows(sds::refinement_points(stage, {rising}, small_grid(48)),
                {{0.5, 0.6, 0.2}, {0.5, 0.6, 0.4}, {0.5, 0.6, 0.6}, {0.5, 0.6, 0.8}, {0.5, 0.6, 1.0}});

    // down and back up over the same nodes gives each once
    auto twice = stacked_falling_at(0.5, 0.4, 2.0);
    twice.states.push_back({0.5, 0.94, 0.4});
    expect_rows(sds::refinement_points(stage, {twice}, small_grid(48)), column(0.5, falling_nodes, {0.4}));
}

// One grid step is 0.2 V on the stack axis and 0.1 V on the others, and a
// point is free when its larger difference on any axis reaches one step.
TEST(FlowRefine, StackedPointsKeepOneGridStep) {
    auto stage = stacked_stage();
    const auto target = stacked_falling_at(0.5, 0.4, 2.0);
    const auto without_06 = column(0.5, {0.9, 0.8, 0.7, 0.5, 0.4, 0.3}, {0.4});

    stage.points = {stacked_point(0.5, 0.6, 0.2 + 2e-6)};
    expect_rows(sds::refinement_points(stage, {target}, small_grid(48)), without_06);
    stage.points = {stacked_point(0.5, 0.6, 0.2 - 2e-6)};
    expect_rows(sds::refinement_points(stage, {target}, small_grid(48)), column(0.5, falling_nodes, {0.4}));

    // the larger of the axis differences decides
    stage.points = {stacked_point(0.45, 0.6, 0.2 - 2e-6)};
    expect_rows(sds::refinement_points(stage, {target}, small_grid(48)), column(0.5, falling_nodes, {0.4}));
    stage.points = {stacked_point(0.4 + 1e-6, 0.6, 0.3)};
    expect_rows(sds::refinement_points(stage, {target}, small_grid(48)), without_06);
    stage.points = {stacked_point(0.4 - 1e-6, 0.6, 0.3)};
    expect_rows(sds::refinement_points(stage, {target}, small_grid(48)), column(0.5, falling_nodes, {0.4}));
}

// Split on the plane where the stack node's unit coordinate equals the
// output's, which meets the column at the output node 0.5 V for a stack
// node at 1.0 V.
TEST(FlowRefine, StackedPointsSkipSplitPlanesAndOutputRails) {
    sds::SplitPlane plane;
    plane.weights = Eigen::Vector3d(0.0, 1.0, -1.0);
    plane.name = "output against stack";
    auto stage = stacked_stage({plane});
    expect_rows(sds::refinement_points(stage, {stacked_falling_at(0.5, 1.0, 2.0)}, small_grid(48)),
                column(0.5, {0.9, 0.8, 0.7, 0.6, 0.4, 0.3}, {1.0}));

    // the upper output rail is left out, the node above it is taken
    auto rail = stacked_falling_at(0.5, 1.4, 2.0);
    rail.states = {{0.5, 1.08, 1.4}, {0.5, 0.86, 1.4}};
    expect_rows(sds::refinement_points(stage, {rail}, small_grid(48)), {{0.5, 1.1, 1.4}, {0.5, 0.9, 1.4}});
}

TEST(FlowRefine, StackedLargestMissFirstInBothOrders) {
    auto stage = stacked_stage();
    auto larger = stacked_falling_at(0.2, 0.4, 3.0), smaller = stacked_falling_at(0.8, 1.6, 1.5);
    Rows expected = column(0.2, falling_nodes, {0.4});
    expected.push_back({0.8, 0.9, 1.6});
    expected.push_back({0.8, 0.8, 1.6});
    for (const auto& targets : {std::vector<sds::RefineTarget>{larger, smaller},
                                std::vector<sds::RefineTarget>{smaller, larger}}) {
        SCOPED_TRACE(targets.front().share);
        expect_rows(sds::refinement_points(stage, targets, small_grid(9)), expected);
    }
}

TEST(FlowRefine, StackedPointsAreLimitedToTheBatch) {
    auto stage = stacked_stage();
    const auto target = stacked_falling_at(0.5, 0.4, 2.0);
    expect_rows(sds::refinement_points(stage, {target}, small_grid(3)), column(0.5, {0.9, 0.8, 0.7}, {0.4}));
    expect_rows(sds::refinement_points(stage, {target}, small_grid(7)), column(0.5, falling_nodes, {0.4}));
    expect_rows(sds::refinement_points(stage, {target}, small_grid(8)), column(0.5, falling_nodes, {0.4}));
    EXPECT_TRUE(sds::refinement_points(stage, {target}, small_grid(0)).empty());
}

TEST(FlowRefine, StackedGarbledTargetsThrow) {
    auto stage = stacked_stage();
    auto no_states = falling_at(0.5, 2.0);
    expect_error([&] { sds::refinement_points(stage, {stacked_falling_at(0.2, 0.4, 3.0), no_states}, small_grid(48)); },
                 "without its states");
    for (int axis = 0; axis < 3; ++axis) {
        SCOPED_TRACE(axis);
        auto garbled = stacked_falling_at(0.5, 0.4, 2.0);
        garbled.states[1][axis] = not_a_number;
        expect_error([&] { sds::refinement_points(stage, {garbled}, small_grid(48)); }, "not a number");
    }
    auto short_row = stacked_falling_at(0.5, 0.4, 2.0);
    short_row.states[1].pop_back();
    expect_error([&] { sds::refinement_points(stage, {short_row}, small_grid(48)); }, "2 voltages on 3 axes");
    expect_error([&] { sds::refinement_points(stage, {stacked_falling_at(0.5, 0.4, not_a_number)}, small_grid(48)); },
                 "not a number");

    // at the top of the stack axis and just past it, at the bottom of the input axis and just below
    expect_rows(sds::refinement_points(stage, {stacked_falling_at(0.5, 2.2, 2.0)}, small_grid(1)),
                {{0.5, 0.9, 2.2}});
    expect_error([&] { sds::refinement_points(stage, {stacked_falling_at(0.5, 2.2 + 1e-6, 2.0)}, small_grid(48)); },
                 "off the grid");
    expect_rows(sds::refinement_points(stage, {stacked_falling_at(-0.1, 0.4, 2.0)}, small_grid(1)),
                {{-0.1, 0.9, 0.4}});
    expect_error([&] { sds::refinement_points(stage, {stacked_falling_at(-0.1 - 1e-6, 0.4, 2.0)}, small_grid(48)); },
                 "off the grid");
}

// Nothing free along the targets: the round stops before any run and the
// stage keeps its points and rounds.
TEST(FlowRefine, StackedRoundWithoutFreeNodeRunsNothing) {
    flow_case::Scratch scratch("refine_stacked_taken");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto stage = stacked_stage();
    for (double vo : falling_nodes) stage.points.push_back(stacked_point(0.5, vo, 0.4));
    stage.rounds.resize(3);
    stage.rounds.back().round = 3;
    const sds::CellContext unread;
    expect_error([&] { sds::refine_stage(stage, unread, {stacked_falling_at(0.5, 0.4, 2.0)}, small_grid(48), pool); },
                 "no grid node along the missed check transients is free");
    expect_error([&] { sds::refine_stage(stage, unread, {stacked_falling_at(0.5, 2.3, 2.0)}, small_grid(48), pool); },
                 "off the grid");
    EXPECT_EQ(stage.points.size(), falling_nodes.size());
    EXPECT_EQ(stage.rounds.size(), 3u);
    EXPECT_EQ(stage.runs, 0);
    EXPECT_EQ(pool.runs(), 0);
    EXPECT_EQ(pool.cache_hits(), 0);
}

// ==== missed checks ===========================================================
// A made-up inverter on the hd kit thresholds: the output is pulled towards
// vdd - vi through 10 kOhm, with 1 fF of its own.
TEST(FlowRefine, MissedChecksAreTheTargets) {
    const double vdd = 1.8;
    const std::vector<sds::Axis> axes = {{-0.36, 2.16, 15}, {-0.36, 2.16, 15}};
    Eigen::VectorXd current(15 * 15), charge(15 * 15);
    for (int i = 0; i < 15; ++i)
        for (int j = 0; j < 15; ++j) {
            double vi = axes[0].at(i), vo = axes[1].at(j);
            current[i * 15 + j] = (vdd - vi - vo) / 1e4;
            charge[i * 15 + j] = 1 * ff * (vo - axes[1].min);
        }
    sds::DriverStage driver;
    driver.axis_names = {"v_A", "v_out"};
    driver.current = {sds::GridTable(axes, current, driver.axis_names)};
    driver.charge = {sds::GridTable(axes, charge, driver.axis_names)};
    auto header = flow_case::kit_header("hd");

    sds::ArcResult arc;
    arc.spec.pin = "A";
    arc.spec.negative = true;
    auto check = [](bool judged, double delay_error, double slew_error, bool rising) {
        sds::CheckCase c;
        c.slew = 50 * ps;
        c.load = 10 * ff;
        c.input_rising = rising;
        c.judged = judged;
        c.delay_error = delay_error;
        c.slew_error = slew_error;
        c.delay_bound = c.slew_bound = 0.02;
        c.ok = judged && std::abs(delay_error) <= 0.02 && std::abs(slew_error) <= 0.02;
        return c;
    };
    arc.checks = {check(true, 0.01, -0.019, true), check(true, 0.005, -0.03, true), check(false, 0.5, 0.5, false),
                  check(true, -0.04, 0.01, false)};
    auto targets = sds::missed_checks(arc, driver, header, vdd);
    ASSERT_EQ(targets.size(), 2u);
    EXPECT_TRUE(targets[0].input_rising);
    EXPECT_NEAR(targets[0].share, 1.5, 1e-12);
    EXPECT_FALSE(targets[1].input_rising);
    EXPECT_NEAR(targets[1].share, 2.0, 1e-12);

    // rising input: from (0, vdd) until the output passes its lower slew threshold
    const auto& path = targets[0].path;
    ASSERT_GT(path.size(), 10u);
    EXPECT_NEAR(path.front().first, 0.0, 1e-12);
    EXPECT_NEAR(path.front().second, vdd, 1e-3);
    EXPECT_NEAR(path.back().second, header.slew_lower_threshold_pct_fall / 100 * vdd, 0.02 * vdd);
    for (size_t k = 1; k < path.size(); ++k) EXPECT_GE(path[k].first, path[k - 1].first);

    // falling input: the output rises
    EXPECT_NEAR(targets[1].path.front().first, vdd, 1e-12);
    EXPECT_GT(targets[1].path.back().second, 0.5 * vdd);
}

// ==== coarse inverter =========================================================
// hdll inv_2 sampled for a few rounds only, so that check transients miss.
// The stage fails its own targets as well, which leaves the arc out whatever
// the refinement gives; only the checks are asserted here.
namespace {

struct CoarseRun {
    sds::SampledStage stage;
    sds::ArcResult arc;
};

CoarseRun coarse_inverter(const std::string& name, int rounds) {
    flow_case::Scratch scratch(name);
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto context = flow_case::inverter("hdll");
    auto header = flow_case::kit_header("hdll");
    auto arcs = sds::find_arcs(sds::run_logic(context, pool));
    if (arcs.size() != 1) throw sds::Error("inv_2 has " + std::to_string(arcs.size()) + " arcs");
    sds::SamplingOptions options;
    options.max_rounds = rounds;
    options.dense_refinements = 0;
    sds::ArcSettings settings;
    CoarseRun run;
    run.stage = sds::sample_stage(context, arcs[0], sds::full_ramp_time(settings.slew_min, header, true),
                                  settings.load_min, options, pool);
    int decks = 0;
    run.arc = sds::characterise_refined_arc(context, run.stage, header, settings, options, pool, decks);
    return run;
}

bool any_check_missed(const sds::ArcResult& arc) {
    for (const auto& check : arc.checks)
        if (check.judged && !check.ok) return true;
    return false;
}

// The stage's refinement records, each with its own points and with targets
// that stand among the arc's check transients, which stay where they were.
void expect_refinement_records(const sds::SampledStage& stage, const sds::ArcResult& arc, int expected) {
    int records = 0;
    for (const auto& record : stage.rounds) {
        if (!record.refinement) continue;
        ++records;
        EXPECT_FALSE(record.around.empty());
        for (const auto& target : record.around) {
            bool found = false;
            for (const auto& check : arc.checks)
                found = found || (check.slew == target.slew && check.load == target.load &&
                                  check.input_rising == target.input_rising);
            EXPECT_TRUE(found) << "no check transient at " << target.slew << " s, " << target.load << " F";
            EXPECT_TRUE(target.path.empty());
        }
        EXPECT_GT(record.points, 0);
        int joined = 0;
        for (const auto& point : stage.points)
            if (point.round == record.round) ++joined;
        EXPECT_EQ(joined, record.points + record.failed);
        EXPECT_LE(joined, sds::SamplingOptions{}.batch);
    }
    EXPECT_EQ(records, expected);
    EXPECT_EQ(sds::stage_json(stage).at("refinement_rounds").get<int>(), expected);
}

}  // namespace

// With four sampling rounds the first build misses, the first refinement
// round still misses and the second passes. (Five rounds passed at once
// after the charge tables were integrated from the fits.)
TEST(FlowRefine, CoarseInverterPassesAfterTwoRounds) {
    auto run = coarse_inverter("refine_pass", 4);
    const auto& shares = run.arc.worst_shares;
    std::cout << "worst check share of its bound by build:";
    for (double share : shares) std::cout << " " << share;
    std::cout << "\n";

    ASSERT_EQ(shares.size(), 3u);
    EXPECT_GT(shares[0], 1.0);
    EXPECT_GT(shares[1], 1.0);
    EXPECT_LE(shares[2], 1.0);
    EXPECT_EQ(run.arc.refinement_rounds, 2);
    EXPECT_FALSE(any_check_missed(run.arc));
    EXPECT_EQ(sds::arc_json(run.arc).at("refinement_rounds").get<int>(), 2);
    expect_refinement_records(run.stage, run.arc, 2);
}

TEST(FlowRefine, CoarseInverterStopsAfterTwoRounds) {
    auto run = coarse_inverter("refine_twice", 1);
    const auto& shares = run.arc.worst_shares;
    std::cout << "worst check share of its bound by build:";
    for (double share : shares) std::cout << " " << share;
    std::cout << "\n";

    ASSERT_EQ(shares.size(), 3u);
    EXPECT_GT(shares.back(), 1.0);
    EXPECT_LT(shares.back(), shares.front());
    EXPECT_EQ(run.arc.refinement_rounds, 2);
    EXPECT_TRUE(any_check_missed(run.arc));
    EXPECT_FALSE(run.arc.ok);
    bool listed = false;
    for (const auto& miss : run.arc.misses)
        listed = listed || (miss.rfind("check transient at slew", 0) == 0 && miss.find("(bound 2.00%)") != std::string::npos);
    EXPECT_TRUE(listed);
    expect_refinement_records(run.stage, run.arc, 2);
}

// ==== dense sweep refinement ==================================================
namespace {

sds::DensePoint dense_at(double vi, double vo, double measured) { return sds::DensePoint{vi, vo, measured}; }

}  // namespace

TEST(FlowRefine, DenseCornersOfTheWorstPointFirstInBothOrders) {
    auto stage = empty_stage();
    const std::pair<sds::VoltPair, double> worse = {{0.25, 0.45}, 0.009}, milder = {{0.75, 0.65}, 0.006};
    Rows expected = {{0.2, 0.4}, {0.3, 0.4}, {0.3, 0.5}, {0.2, 0.5}};
    for (const auto& beyond : {std::vector<std::pair<sds::VoltPair, double>>{worse, milder},
                               std::vector<std::pair<sds::VoltPair, double>>{milder, worse}}) {
        stage.dense.beyond = beyond;
        expect_rows(sds::dense_refinement_points(stage, small_grid(4)), expected);
        auto all = sds::dense_refinement_points(stage, small_grid(48));
        ASSERT_EQ(all.size(), 8u);
        EXPECT_NEAR(all[4][0], 0.7, 1e-9);
        EXPECT_NEAR(all[4][1], 0.6, 1e-9);
    }

    // none past the limit gives no round
    stage.dense.beyond.clear();
    EXPECT_TRUE(sds::dense_refinement_points(stage, small_grid(48)).empty());

    // a point that is not a number throws
    stage.dense.beyond = {{{not_a_number, 0.5}, 0.009}};
    expect_error([&] { sds::dense_refinement_points(stage, small_grid(48)); }, "not a number");
}

TEST(FlowRefine, DenseLimitJustPastAndJustInside) {
    // a flat table of 1 mA, switching current 1 mA, limit 0.5%
    sds::Axis axis{0.0, 1.0, 5};
    sds::GridTable table({axis, axis}, Eigen::VectorXd::Constant(25, 1e-3));
    std::vector<sds::DensePoint> points = {dense_at(0.1, 0.3, 1e-3 * (1 + 0.00501)),
                                           dense_at(0.7, 0.3, 1e-3 * (1 - 0.00499)), dense_at(0.5, 0.5, 1e-3)};
    auto check = sds::dense_worst(points, table, 1e-3, 0.005);
    EXPECT_FALSE(check.ok);
    ASSERT_EQ(check.beyond.size(), 1u);
    EXPECT_NEAR(check.beyond[0].first.first, 0.1, 1e-12);
    EXPECT_NEAR(check.beyond[0].second, 0.00501, 1e-9);

    points.erase(points.begin());
    check = sds::dense_worst(points, table, 1e-3, 0.005);
    EXPECT_TRUE(check.ok);
    EXPECT_TRUE(check.beyond.empty());
}
