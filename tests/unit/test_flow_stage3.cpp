// ------------------------------------------------------------------------------
// test_flow_stage3.cpp    sampled stage of three axes, nand2_4
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "../cases/expect_error.hpp"
#include "../cases/flow/flow_case.hpp"
#include "../cases/listed_miss.hpp"
#include "common/kit.hpp"
#include "flow/arc.hpp"
#include "flow/stack.hpp"
#include "flow/stage.hpp"
#include "netlist/cell.hpp"

namespace fs = std::filesystem;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// nand2_4 read from the fixture netlist copied into FOLDER/extracted.
sds::CellContext nand_context(const std::string& folder, const std::string& library) {
    const std::string cell = sds::full_cell_name(sds::find_library(library), "nand2_4");
    fs::create_directories(folder + "/extracted");
    fs::copy_file(flow_case::fixtures() + "/extracted/" + cell + ".spice", folder + "/extracted/" + cell + ".spice");
    return sds::load_cell(sds::find_library(library), flow_case::typical(), "nand2_4", folder);
}

sds::ArcSpec nand_arc(const std::string& pin) {
    sds::ArcSpec arc;
    arc.pin = pin;
    arc.side = {{pin == "A" ? "B" : "A", 1}};
    arc.negative = true;
    return arc;
}

// Rows as wrdata writes them: input and output current, input and stack current.
std::vector<std::vector<double>> dense_rows(const sds::Axis& input, int nodes) {
    const auto volts = sds::dense_axis(input, nodes);
    std::vector<std::vector<double>> rows;
    for (int r = 0; r < nodes * nodes; ++r) rows.push_back({volts[r % nodes], 1e-4 * r, volts[r % nodes], -1e-5 * r});
    return rows;
}

// A figure past its limit stays in as a listed miss: the pending row of the
// cell must name it as printed here.
const std::string pending_row = "sds-hdll:liberty:sky130_fd_sc_hdll__nand2_4/tt_025C_1v80/present";

std::string percent(double share) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(2) << 100 * share << "%";
    return text.str();
}

void expect_listed(double share, const std::string& what) {
    EXPECT_TRUE(listed_miss::listed(listed_miss::pending_text(), pending_row, percent(share)))
        << what << " " << percent(share) << " is past its limit and the row " << pending_row
        << " of signoff/pending does not name it";
}

}  // namespace

// ==== fitted quantities =======================================================
TEST(FlowStage3, QuantitiesOfEachAxisCount) {
    EXPECT_EQ(sds::stacked_quantities(2), 1 + 2);
    EXPECT_EQ(sds::stacked_quantities(3), 2 + 6);
    EXPECT_EQ(sds::stacked_quantities(4), 3 + 12);
}

// ==== candidate subset ========================================================
TEST(FlowStage3, CandidateSubsetIsFixedBySeed) {
    const auto first = sds::candidate_subset(68921, 4096, 17);
    EXPECT_EQ(first, sds::candidate_subset(68921, 4096, 17));
    EXPECT_NE(first, sds::candidate_subset(68921, 4096, 18));
    ASSERT_EQ(first.size(), 4096u);
    for (size_t i = 1; i < first.size(); ++i) EXPECT_LT(first[i - 1], first[i]);
    EXPECT_GE(first.front(), 0);
    EXPECT_LT(first.back(), 68921);
}

TEST(FlowStage3, CandidateSubsetAroundTheTotal) {
    // one short of the total leaves exactly one out, the total and past it keep all
    auto short_one = sds::candidate_subset(10, 9, 3);
    EXPECT_EQ(short_one.size(), 9u);
    EXPECT_EQ(sds::candidate_subset(10, 10, 3), std::vector<int>({0, 1, 2, 3, 4, 5, 6, 7, 8, 9}));
    EXPECT_EQ(sds::candidate_subset(10, 11, 3).size(), 10u);
    EXPECT_EQ(sds::candidate_subset(1, 1, 3), std::vector<int>({0}));
    expect_error([] { sds::candidate_subset(10, 0, 3); }, "bad counts");
    expect_error([] { sds::candidate_subset(-1, 4, 3); }, "bad counts");
}

// ==== dense sweep with the stack node forced ==================================
TEST(FlowStage3, StackedDenseDeckForcesTheStackNode) {
    flow_case::Scratch scratch("flow_stage3_dense_deck");
    auto context = nand_context(scratch.path(), "hdll");
    auto ported = sds::with_ports(context, {"snda"});
    const sds::Axis input{-0.36, 2.16, 41}, output{-0.36, 2.16, 41};
    auto job = sds::stacked_dense_job(ported, nand_arc("A"), {"A", "Y", "snda"}, {0.45}, input, output, 21, "dense");
    EXPECT_NE(job.deck.find("vs0_0 s0_0 0 dc 0.45"), std::string::npos) << job.deck;
    EXPECT_NE(job.deck.find("wrdata dense.txt i(vy0) i(vs0_0)"), std::string::npos) << job.deck;
    EXPECT_NE(job.deck.find("dc va0"), std::string::npos);
    expect_error([&] { sds::stacked_dense_job(ported, nand_arc("A"), {"A", "Y", "snda"}, {}, input, output, 21, "x"); },
                 "one voltage per stack node");
    expect_error(
        [&] { sds::stacked_dense_job(ported, nand_arc("A"), {"A", "Y", "snda"}, {not_a_number}, input, output, 21, "x"); },
        "not a number");
    expect_error([&] { sds::stacked_dense_job(ported, nand_arc("A"), {"A", "Y", "snda"}, {0.4}, input, output, 20, "x"); },
                 "must be odd");
}

TEST(FlowStage3, StackedDenseCurrentsInRowOrder) {
    const sds::Axis input{-0.36, 2.16, 41};
    auto currents = sds::stacked_dense_currents(dense_rows(input, 5), input, 5, 1);
    ASSERT_EQ(currents.size(), 25u);
    EXPECT_DOUBLE_EQ(currents[7][0], 7e-4);
    EXPECT_DOUBLE_EQ(currents[7][1], -7e-5);
}

TEST(FlowStage3, StackedDenseCurrentsRejectGarbledTables) {
    const sds::Axis input{-0.36, 2.16, 41};
    auto rows = dense_rows(input, 5);
    auto short_table = rows;
    short_table.pop_back();
    expect_error([&] { sds::stacked_dense_currents(short_table, input, 5, 1); }, "24 rows, expected 25");
    auto narrow = rows;
    narrow[3].pop_back();
    expect_error([&] { sds::stacked_dense_currents(narrow, input, 5, 1); }, "row 3 is garbled");
    auto garbled = rows;
    garbled[4][3] = not_a_number;
    expect_error([&] { sds::stacked_dense_currents(garbled, input, 5, 1); }, "row 4 is garbled");
    auto moved = rows;
    moved[6][2] += 1e-3;
    expect_error([&] { sds::stacked_dense_currents(moved, input, 5, 1); }, "row 6 is not at the expected input");
}

// ==== dense sweep judgement ===================================================
namespace {

// Tables of zeros on three axes, so a measured current is its own error.
std::vector<sds::GridTable> zero_tables(size_t count) {
    const sds::Axis axis{0.0, 1.8, 4};
    return std::vector<sds::GridTable>(count, sds::GridTable({axis, axis, axis}, Eigen::VectorXd::Zero(64)));
}

}  // namespace

TEST(FlowStage3, StackedDenseWorstOfEitherCurrentInBothOrders) {
    const auto tables = zero_tables(2);
    const std::vector<sds::StackedDensePoint> output_worse = {{{0.3, 0.6, 0.9}, {2e-6, -1e-6}},
                                                              {{0.6, 0.9, 1.2}, {0.5e-6, 0.5e-6}}};
    auto check = sds::stacked_dense_worst(output_worse, tables, 1e-3, 0.005);
    EXPECT_DOUBLE_EQ(check.worst_error, 2e-3);
    EXPECT_DOUBLE_EQ(check.worst_at_vi, 0.3);
    const std::vector<sds::StackedDensePoint> stack_worse = {{{0.3, 0.6, 0.9}, {0.5e-6, 0.5e-6}},
                                                             {{0.6, 0.9, 1.2}, {-1e-6, -2e-6}}};
    check = sds::stacked_dense_worst(stack_worse, tables, 1e-3, 0.005);
    EXPECT_DOUBLE_EQ(check.worst_error, 2e-3);
    EXPECT_DOUBLE_EQ(check.worst_at_vi, 0.6);
    EXPECT_DOUBLE_EQ(check.worst_at_vo, 0.9);
    EXPECT_EQ(check.points, 2);
}

TEST(FlowStage3, StackedDenseWorstAroundItsLimit) {
    const auto tables = zero_tables(2);
    auto at = [&](double current) {
        return sds::stacked_dense_worst({{{0.3, 0.6, 0.9}, {0.0, current}}}, tables, 1e-3, 0.005);
    };
    auto inside = at(4.999e-6), past = at(5.001e-6);
    EXPECT_TRUE(inside.ok);
    EXPECT_TRUE(inside.beyond.empty());
    EXPECT_FALSE(past.ok);
    ASSERT_EQ(past.beyond.size(), 1u);
}

TEST(FlowStage3, StackedDenseWorstRejectsBadInput) {
    const auto tables = zero_tables(2);
    expect_error([&] { sds::stacked_dense_worst({}, tables, 1e-3, 0.005); }, "no points");
    expect_error([&] { sds::stacked_dense_worst({{{0.3, 0.6, 0.9}, {0.0}}}, tables, 1e-3, 0.005); },
                 "1 currents for 2 tables");
    expect_error([&] { sds::stacked_dense_worst({{{0.3, 0.6}, {0.0, 0.0}}}, tables, 1e-3, 0.005); },
                 "wrong number of voltages");
    expect_error([&] { sds::stacked_dense_worst({{{0.3, 0.6, 0.9}, {0.0, not_a_number}}}, tables, 1e-3, 0.005); },
                 "not a number");
    expect_error([&] { sds::stacked_dense_worst({{{0.3, 0.6, 0.9}, {0.0, 0.0}}}, tables, 0.0, 0.005); },
                 "bad switching current");
    expect_error([&] { sds::stacked_dense_worst({{{0.3, 0.6, 9.0}, {0.0, 0.0}}}, tables, 1e-3, 0.005); },
                 "off the grid");
}

// ==== capacitance scale on three axes =========================================
TEST(FlowStage3, ScaleReadsOnlyStackNodesBetweenTheRails) {
    const double vdd = 1.8;
    Eigen::MatrixXd volts(3, 3);
    volts << 0.9, 0.9, 0.9,
             0.9, 0.9, 1e-6 * vdd,      // stack node on the rail's edge, not read
             0.9, 0.9, 1.1e-6 * vdd;    // just inside
    Eigen::VectorXd values(3);
    values << 1e-15, 5e-15, 2e-15;
    EXPECT_DOUBLE_EQ(sds::largest_between_rails(volts, values, vdd), 2e-15);
    values << 3e-15, 5e-15, 2e-15;
    EXPECT_DOUBLE_EQ(sds::largest_between_rails(volts, values, vdd), 3e-15);
    Eigen::MatrixXd off(1, 3);
    off << 0.9, 0.9, 1.8;
    expect_error([&] { sds::largest_between_rails(off, Eigen::VectorXd::Ones(1), vdd); }, "no grid node");
    expect_error([&] { sds::largest_between_rails(Eigen::MatrixXd::Zero(2, 1), Eigen::VectorXd::Ones(2), vdd); },
                 "grid and values differ");
}

// ==== nand2_4 arc A, hdll =====================================================
// The whole sampling of the three-axis stage: probe, rounds, grids and the
// dense sweep of 21 nodes per axis.
TEST(FlowStage3, SampledStageOfNandArcA) {
    flow_case::Scratch scratch("flow_stage3_nand");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache(), 3);
    auto context = nand_context(scratch.path(), "hdll");
    const sds::SamplingOptions options;
    const sds::ArcSettings settings;
    const double fastest = sds::full_ramp_time(settings.slew_min, flow_case::kit_header("hdll"), true);
    sds::SampledStage stage = sds::sample_stage(context, nand_arc("A"), fastest, settings.load_min, options, pool);

    ASSERT_EQ(stage.dims(), 3);
    int used = 0, failed = 0;
    for (const auto& point : stage.points) (point.ok ? used : failed) += 1;
    std::cout << std::setprecision(4) << context.cell << " arc A: " << stage.rounds.size() << " rounds, " << used
              << " points used, " << failed << " failed, " << stage.runs << " runs; last batch current "
              << 100 * stage.rounds.back().worst_current << "%, capacitance "
              << 100 * stage.rounds.back().worst_capacitance << "%; dense sweep " << stage.dense.points
              << " points, worst " << 100 * stage.dense.worst_error << "% of switching "
              << stage.switching_current << " A, " << 100 * stage.dense.within_two_sd << "% within two sd\n";
    for (const auto& miss : sds::stage_misses(stage)) std::cout << "  miss: " << miss << "\n";

    // each quantity of the last batch against its own scale
    const auto& last = stage.rounds.back();
    ASSERT_EQ(last.scores.size(), 8u);
    for (size_t q = 0; q < last.scores.size(); ++q) {
        const double scale = q < 2 ? stage.switching_current : stage.state_scale.at(q - 2);
        std::cout << "  quantity " << q << ": worst " << 100 * last.scores[q].worst_abs_error / scale
                  << "% of its scale, calibration " << stage.calibration.at(q) << "\n";
    }
    EXPECT_EQ(stage.dense.nodes, 21);
    EXPECT_EQ(stage.dense.points, 21 * 21 * 21);
    EXPECT_TRUE(stage.dense.clear);
    EXPECT_EQ(stage.rounds.size(), static_cast<size_t>(options.max_rounds));
    if (!stage.converged) {
        expect_listed(stage.rounds.back().worst_current, "last batch current error");
        expect_listed(stage.rounds.back().worst_capacitance, "last batch capacitance error");
    }
    if (!stage.dense.ok) expect_listed(stage.dense.worst_error, "dense sweep error");

    // a ramp of the output and of the stack node on each of 20 swings
    ASSERT_EQ(stage.charges.size(), 40u);
    double worst_charge = 0.0;
    for (const auto& ramp : stage.charges) worst_charge = std::max(worst_charge, ramp.error);
    std::cout << "  worst charge ramp " << 100 * worst_charge << "%\n";
    EXPECT_EQ(stage.charges_ok, worst_charge <= options.charge_limit);
    if (!stage.charges_ok) expect_listed(worst_charge, "worst charge ramp error");
    ASSERT_EQ(stage.stack_current.size(), 1u);
    ASSERT_EQ(stage.stack_charge.size(), 1u);
    EXPECT_EQ(stage.current.dimension(), 3);

    auto driver = sds::driver_from(stage);
    EXPECT_EQ(sds::state_count(driver), 2);
    EXPECT_EQ(driver.axis_names, std::vector<std::string>({"v_A", "v_out", "v_snda"}));
}

// Check transients of the same arc through the evaluator's stage of three
// axes, each against its transistor run.
TEST(FlowStage3, CheckTransientsOfNandArcA) {
    flow_case::Scratch scratch("flow_stage3_checks");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache(), 3);
    auto context = nand_context(scratch.path(), "hdll");
    const sds::SamplingOptions options;
    const sds::ArcSettings settings;
    const auto header = flow_case::kit_header("hdll");
    const double fastest = sds::full_ramp_time(settings.slew_min, header, true);
    sds::SampledStage stage = sds::sample_stage(context, nand_arc("A"), fastest, settings.load_min, options, pool);
    int runs = 0;
    sds::ArcResult arc = sds::characterise_arc(context, stage, header, settings, pool, runs);

    ASSERT_EQ(arc.checks.size(), 2u * settings.checks);
    double worst = 0.0;
    for (const auto& check : arc.checks) {
        std::cout << std::setprecision(4) << "  check " << (check.input_rising ? "rise" : "fall") << " slew "
                  << 1e12 * check.slew << " ps, load " << 1e15 * check.load << " fF: delay " << 1e12 * check.spice_delay
                  << " ps, error " << 100 * check.delay_error << "%, slew " << 1e12 * check.spice_slew << " ps, error "
                  << 100 * check.slew_error << "%\n";
        EXPECT_TRUE(check.judged);
        if (check.judged) worst = std::max({worst, std::abs(check.delay_error), std::abs(check.slew_error)});
    }
    std::cout << "  worst check error " << 100 * worst << "%, max_capacitance " << 1e15 * arc.max_capacitance
              << " fF, " << arc.confidence.size() << " confidence points\n";
    for (const auto& miss : arc.misses) std::cout << "  miss: " << miss << "\n";
    EXPECT_EQ(arc.confidence.size(), 2u * settings.confidence_points * settings.confidence_points);
    if (worst > settings.residual_limit) expect_listed(worst, "worst check transient error");
}
