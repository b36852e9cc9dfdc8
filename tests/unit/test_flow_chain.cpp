// ------------------------------------------------------------------------------
// test_flow_chain.cpp    chain of two stages and its composition
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "../cases/expect_error.hpp"
#include "../cases/flow/flow_case.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "flow/arc.hpp"
#include "flow/chain.hpp"
#include "flow/decks.hpp"
#include "model/driver.hpp"
#include "model/grid.hpp"

namespace fs = std::filesystem;

namespace {

// Axes of unequal spans and node counts, each holding 0 as a node.
const sds::Axis input_axis{-0.36, 2.16, 8};   // step 0.36
const sds::Axis inner_axis{-0.4, 2.2, 14};    // step 0.2
const sds::Axis output_axis{-0.3, 2.1, 9};    // step 0.3

// Quadratics, which the cubic Hermite tables reproduce exactly, with every
// corner of every table different.
double first_part(double a, double n) { return 1.0 + 0.3 * a + 0.7 * n + 0.11 * a * n - 0.05 * n * n; }
double last_part(double n, double x) { return -0.4 + 0.2 * n + 0.9 * x + 0.13 * n * x + 0.03 * x * x; }

sds::GridTable table_of(const sds::Axis& first, const sds::Axis& second,
                        const std::function<double(double, double)>& value) {
    Eigen::VectorXd values(first.count * second.count);
    for (int i = 0; i < first.count; ++i)
        for (int j = 0; j < second.count; ++j) values(i * second.count + j) = value(first.at(i), second.at(j));
    return sds::GridTable({first, second}, values);
}

// Charges as the two sweeps see them: the first stage with the output held
// at 0 V, the last stage's input row with the input held at 0 V.
sds::GridTable first_sweep() {
    return table_of(input_axis, inner_axis, [](double a, double n) { return first_part(a, n) + last_part(n, 0.0); });
}
sds::GridTable last_sweep() {
    return table_of(inner_axis, output_axis, [](double n, double x) { return first_part(0.0, n) + last_part(n, x); });
}

double at(const sds::GridTable& table, double a, double x, double n) {
    double point[3] = {a, x, n};
    return table.value(point);
}

const std::string buffer_cell = "sky130_fd_sc_hdll__buf_8";

// The fixture copied into FOLDER/extracted, so that the inner-port copy is
// written in the scratch folder.
sds::CellContext buffer_copy(const std::string& folder) {
    fs::create_directories(folder + "/extracted");
    fs::copy_file(flow_case::fixtures() + "/extracted/" + buffer_cell + ".spice",
                  folder + "/extracted/" + buffer_cell + ".spice", fs::copy_options::overwrite_existing);
    return sds::load_cell(sds::find_library("hdll"), flow_case::typical(), "buf_8", folder);
}

sds::CellContext buffer_with_port(const std::string& folder) { return sds::with_inner_port(buffer_copy(folder)); }

}  // namespace

// ==== inner-net charge ========================================================
TEST(FlowChain, InnerChargeIsBothStagesLessTheSelfTerm) {
    auto charge = sds::chain_inner_charge(first_sweep(), last_sweep(), 0.0);
    ASSERT_EQ(charge.dimension(), 3);

    // off the grid on every axis, the last interval of each included; the
    // constant of the charge is free, so differences are compared
    const double a0 = 0.5, x0 = 0.1, n0 = 0.3;
    const std::vector<std::array<double, 3>> points = {
        {1.23, 1.71, 0.87}, {2.05, 2.0, 2.1}, {-0.2, -0.2, -0.33}, {0.77, 0.45, 1.99}};
    for (const auto& p : points) {
        double expected = first_part(p[0], p[2]) + last_part(p[2], p[1]) - first_part(a0, n0) - last_part(n0, x0);
        double model = at(charge, p[0], p[1], p[2]) - at(charge, a0, x0, n0);
        EXPECT_NEAR(model, expected, 1e-12) << p[0] << " " << p[1] << " " << p[2];
    }
}

TEST(FlowChain, SelfTermCountedTwiceMissesTheSwing) {
    // swing of the inner net from 0 to 1.8 V at held input and output of 1.8 V
    const double a = 1.8, x = 1.8;
    const double expected = first_part(a, 1.8) + last_part(1.8, x) - first_part(a, 0.0) - last_part(0.0, x);
    auto right = sds::chain_inner_charge(first_sweep(), last_sweep(), 0.0);
    const double swing = at(right, a, x, 1.8) - at(right, a, x, 0.0);
    EXPECT_LE(std::abs(swing - expected), 0.02 * std::abs(expected));

    // Q1 + Q2 alone holds the self term of the held values twice
    auto first = first_sweep(), last = last_sweep();
    auto twice = [&](double n) {
        double one[2] = {a, n}, two[2] = {n, x};
        return first.value(one) + last.value(two);
    };
    const double doubled = twice(1.8) - twice(0.0);
    EXPECT_GT(std::abs(doubled - expected), 0.02 * std::abs(expected));
}

TEST(FlowChain, HeldOutputMustBeANode) {
    expect_error([&] { sds::chain_inner_charge(first_sweep(), last_sweep(), 0.15); }, "is not a node of the axis");
    EXPECT_NO_THROW(sds::chain_inner_charge(first_sweep(), last_sweep(), 0.3));
}

TEST(FlowChain, InnerAxesMustAgree) {
    auto other = table_of(sds::Axis{-0.4, 2.2, 15}, output_axis, [](double n, double x) { return n + x; });
    expect_error([&] { sds::chain_inner_charge(first_sweep(), other, 0.0); }, "is not the last stage's input axis");
    auto three = sds::chain_inner_charge(first_sweep(), last_sweep(), 0.0);
    expect_error([&] { sds::chain_inner_charge(three, last_sweep(), 0.0); }, "must have two axes");
}

// ==== composed stage ==========================================================
TEST(FlowChain, ComposedStageTakesEachCurrentFromItsStage) {
    sds::DriverStage first, last;
    first.axis_names = {"v_A.first", "v_out"};
    first.current = {table_of(input_axis, inner_axis, [](double a, double n) { return 1e-3 * (0.5 * a - n + a * n); })};
    first.charge = {first_sweep()};
    last.axis_names = {"v_ab", "v_out"};
    last.current = {table_of(inner_axis, output_axis, [](double n, double x) { return 2e-3 * (n - 0.3 * x * x); })};
    last.charge = {table_of(inner_axis, output_axis, [](double n, double x) { return 3e-15 * (x + 0.2 * n * x); })};

    auto chain = sds::compose_chain(first, last, last_sweep(), 0.0);
    EXPECT_EQ(chain.axis_names, (std::vector<std::string>{"v_A", "v_out", "v_inner"}));
    ASSERT_EQ(chain.current.size(), 2u);
    for (const auto& p : std::vector<std::array<double, 3>>{{1.23, 1.71, 0.87}, {2.05, 2.0, 2.1}, {-0.3, 0.2, -0.37}}) {
        const double a = p[0], x = p[1], n = p[2];
        EXPECT_NEAR(at(chain.current[0], a, x, n), 2e-3 * (n - 0.3 * x * x), 1e-15);
        EXPECT_NEAR(at(chain.current[1], a, x, n), 1e-3 * (0.5 * a - n + a * n), 1e-15);
        EXPECT_NEAR(at(chain.charge[0], a, x, n), 3e-15 * (x + 0.2 * n * x), 1e-27);
    }

    // the inner axis of the last stage must be the first stage's output axis
    last.current = {table_of(output_axis, output_axis, [](double, double) { return 0.0; })};
    last.charge = last.current;
    expect_error([&] { sds::compose_chain(first, last, last_sweep(), 0.0); }, "is not the last stage's input axis");
}

// ==== stage views =============================================================
TEST(FlowChain, StageViewsForceTheirOwnNets) {
    flow_case::Scratch scratch("flow_chain_views");
    auto inner_port = buffer_with_port(scratch.path());
    sds::ArcSpec arc;
    arc.pin = "A";
    arc.negative = false;
    sds::SamplingOptions options;
    const std::vector<std::pair<double, double>> volts = {{0.3, 1.2}};

    // ports: A VGND VNB VPB VPWR X ab
    auto first = sds::stage_view(inner_port, arc, true);
    auto deck = sds::opac_deck(first, arc, volts, "first", options).deck;
    EXPECT_NE(deck.find("xc0 a0 0 0 vdd vdd 0 y0 " + buffer_cell + "\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("va0 a0 0 dc 0.3 ac 0\n"), std::string::npos);
    EXPECT_NE(deck.find("vy0 y0 0 dc 1.2 ac 0\n"), std::string::npos);

    auto last = sds::stage_view(inner_port, arc, false);
    deck = sds::opac_deck(last, arc, volts, "last", options).deck;
    EXPECT_NE(deck.find("xc0 0 0 0 vdd vdd y0 a0 " + buffer_cell + "\n"), std::string::npos) << deck;

    // the whole cell without the port has no view
    auto plain = sds::load_cell(sds::find_library("hdll"), flow_case::typical(), "buf_8", scratch.path());
    expect_error([&] { sds::stage_view(plain, arc, true); }, "needs the inner net as a port");
}

// ==== refinement of a chain ==================================================
TEST(FlowChain, EachStageIsRefinedAlongItsOwnNodes) {
    sds::RefineTarget target;
    target.share = 1.5;
    target.path = {{0.0, 0.0}};
    target.states = {{0.1, 0.2, 1.7}, {0.9, 0.6, 0.8}};
    auto first = sds::stage_targets({target}, true);
    auto last = sds::stage_targets({target}, false);
    ASSERT_EQ(first.size(), 1u);
    EXPECT_EQ(first[0].path, (std::vector<std::pair<double, double>>{{0.1, 1.7}, {0.9, 0.8}}));
    EXPECT_EQ(last[0].path, (std::vector<std::pair<double, double>>{{1.7, 0.2}, {0.8, 0.6}}));
    EXPECT_EQ(last[0].share, 1.5);

    auto bare = target;
    bare.states.clear();
    expect_error([&] { sds::stage_targets({target, bare}, true); }, "without its states");
    auto short_row = target;
    short_row.states[1] = {0.9, 0.6};
    expect_error([&] { sds::stage_targets({short_row}, false); }, "a state row of 2 voltages");
}

// ==== the sampled buffer ======================================================
// The whole chain of hdll buf_8 is sampled here, served from the main job's
// cache where it has run.
TEST(FlowChain, InnerChargeOfTheSampledBufferAgainstTransistorRuns) {
    flow_case::Scratch scratch("flow_chain_buffer");
    auto context = buffer_copy(scratch.path());
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    sds::ArcSpec arc;
    arc.pin = "A";
    arc.negative = false;
    sds::SamplingOptions options;
    const sds::ArcSettings settings;
    const double fastest = sds::full_ramp_time(settings.slew_min, flow_case::kit_header("hdll"), true);
    auto chain = sds::sample_chain(context, arc, fastest, 0.5e-15, options, pool);
    ASSERT_TRUE(sds::is_chain(chain));
    ASSERT_EQ(chain.inner_checks.size(), 18u);
    for (const auto& check : chain.inner_checks)
        EXPECT_LE(check.error, 0.02) << sds::inner_case_name(check.path) << ": " << check.model << " C against "
                                     << check.measured << " C";

    // With the self term counted twice the same swings miss by far more than
    // the limit, so the check can tell the two apart on its values.
    auto driver = sds::chain_driver(chain);
    const auto& inner = driver.charge[1];
    const auto& axes = inner.axes();
    const sds::Axis& output = axes[1];
    const int held = static_cast<int>(std::lround((chain.output_held - output.min) / output.step()));
    Eigen::VectorXd twice = inner.values();
    long k = 0;
    for (int a = 0; a < axes[0].count; ++a)
        for (int x = 0; x < output.count; ++x)
            for (int n = 0; n < axes[2].count; ++n)
                twice(k++) += chain.input_charge.values()(static_cast<long>(n) * output.count + held);
    sds::DriverStage doubled = driver;
    doubled.charge[1] = sds::GridTable(axes, twice);
    for (const auto& check : chain.inner_checks) {
        if (check.path.moving != sds::MovingNode::inner) continue;
        auto wrong = sds::judge_inner_charge(check.path, check.measured, sds::model_inner_charge(doubled, check.path));
        EXPECT_FALSE(wrong.ok) << sds::inner_case_name(check.path);
        EXPECT_GT(wrong.error, 0.1) << sds::inner_case_name(check.path);
    }

    // An inner-net charge that ignores A or X moves nothing on their swings,
    // which the full swings of the inner net alone could not tell.
    sds::DriverStage flat = driver;
    Eigen::VectorXd only_inner = inner.values();
    k = 0;
    for (int a = 0; a < axes[0].count; ++a)
        for (int x = 0; x < output.count; ++x)
            for (int n = 0; n < axes[2].count; ++n, ++k)
                only_inner(k) = inner.values()((static_cast<long>(0) * output.count + held) * axes[2].count + n);
    flat.charge[1] = sds::GridTable(axes, only_inner);
    for (const auto& check : chain.inner_checks) {
        if (check.path.moving == sds::MovingNode::inner) continue;
        auto wrong = sds::judge_inner_charge(check.path, check.measured, sds::model_inner_charge(flat, check.path));
        EXPECT_FALSE(wrong.ok) << sds::inner_case_name(check.path);
    }
}
