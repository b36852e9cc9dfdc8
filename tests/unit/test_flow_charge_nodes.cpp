// ------------------------------------------------------------------------------
// test_flow_charge_nodes.cpp    charge ramps with every stage node forced
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "../cases/expect_error.hpp"
#include "../cases/flow/flow_case.hpp"
#include "common/kit.hpp"
#include "flow/charge_nodes.hpp"
#include "flow/stack.hpp"
#include "spice/output.hpp"

namespace fs = std::filesystem;

namespace {

const double vdd = 1.8;
const double ramp = 20e-12, tail = 30e-12;
const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const std::vector<std::string> nand_nets = {"A", "Y", "snda"};

// nand2_4 read from the fixture netlist copied into FOLDER/extracted.
sds::CellContext nand_cell(const std::string& folder) {
    const auto& library = sds::find_library("hdll");
    const std::string cell = sds::full_cell_name(library, "nand2_4");
    fs::create_directories(folder + "/extracted");
    fs::copy_file(flow_case::fixtures() + "/extracted/" + cell + ".spice", folder + "/extracted/" + cell + ".spice");
    return sds::load_cell(library, flow_case::typical(), "nand2_4", folder);
}

sds::CellContext ported_nand(const std::string& folder) { return sds::with_ports(nand_cell(folder), {"snda"}); }

// ==== synthetic stage =========================================================
// Quadratic in each axis, so the cubic Hermite tables give it exactly.
double output_charge(double a, double y, double s) {
    return 1e-15 * (1.0 - 2.0 * a + 9.0 * y + 1.5 * s + 0.4 * a * y - 0.7 * y * s + 0.3 * y * y + 0.2 * a * s);
}

double stack_charge(double a, double y, double s) {
    return 1e-15 * (0.5 + 1.2 * a - 0.9 * y + 6.0 * s + 0.6 * a * s - 0.5 * y * s + 0.4 * s * s + 0.1 * a * y * s);
}

const std::vector<sds::Axis> stage_axes = {{-0.36, 2.16, 8}, {-0.45, 2.25, 9}, {-0.54, 2.34, 10}};

sds::GridTable table_of(double (*function)(double, double, double)) {
    const auto& axes = stage_axes;
    const long outputs = axes[1].count, stacks = axes[2].count;
    Eigen::VectorXd values(axes[0].count * outputs * stacks);
    for (long flat = 0; flat < values.size(); ++flat)
        values(flat) = function(axes[0].at(static_cast<int>(flat / (outputs * stacks))),
                                axes[1].at(static_cast<int>(flat / stacks % outputs)),
                                axes[2].at(static_cast<int>(flat % stacks)));
    return sds::GridTable(axes, values, {"v_A", "v_out", "v_snda"});
}

// Arc A of nand2_4 with B at vdd, probed from -0.05 to 1.85 V on the output
// and -0.14 to 1.8 V on the stack node.
sds::SampledStage nand_stage() {
    sds::SampledStage stage;
    stage.cell = "sky130_fd_sc_hdll__nand2_4";
    stage.corner = "tt_025C_1v80";
    stage.arc.pin = "A";
    stage.arc.side = {{"B", 1}};
    stage.arc.negative = true;
    stage.vdd = vdd;
    stage.nets = nand_nets;
    stage.input_axis = stage_axes[0];
    stage.output_axis = stage_axes[1];
    stage.stack_axes = {stage_axes[2]};
    stage.probe_low = -0.05;
    stage.probe_high = 1.85;
    stage.stack_probe = {{-0.14, 1.8}};
    const sds::GridTable zero(stage_axes, Eigen::VectorXd::Zero(8 * 9 * 10));
    stage.current = zero;
    stage.stack_current = {zero};
    stage.charge = table_of(output_charge);
    stage.stack_charge = {table_of(stack_charge)};
    return stage;
}

// ==== synthetic results =======================================================
// Sweep rows of every measured node, current g_i x v after the swept voltage.
sds::Table sweep_rows(const sds::NodeSwing& swing, const std::vector<double>& conductances) {
    sds::Table rows;
    const int count = sds::swing_sweep_points;
    for (int r = 0; r < count; ++r) {
        const double volts = swing.from + (swing.to - swing.from) * r / (count - 1);
        std::vector<double> row;
        for (double conductance : conductances) {
            row.push_back(volts);
            row.push_back(conductance * volts);
        }
        rows.push_back(row);
    }
    return rows;
}

// Source totals that leave exactly `wanted` once the DC part is taken off.
sds::JobResult passed(const std::vector<sds::NodeSwing>& swings, const std::vector<std::vector<double>>& wanted,
                      const std::vector<double>& conductances) {
    sds::JobResult result;
    result.ok = true;
    for (size_t k = 0; k < swings.size(); ++k) {
        const auto& swing = swings[k];
        for (size_t i = 0; i < conductances.size(); ++i) {
            const double dc = conductances[i] * (0.5 * (swing.from + swing.to) * ramp + swing.to * tail);
            result.values["q" + std::to_string(k) + "_" + std::to_string(i)] = dc - wanted[k][i];
        }
        result.tables["swing" + std::to_string(k) + ".txt"] = sweep_rows(swing, conductances);
    }
    return result;
}

// Measured charges equal to the stage's own table differences.
std::vector<std::vector<double>> table_charges(const sds::SampledStage& stage,
                                               const std::vector<sds::NodeSwing>& swings) {
    std::vector<std::vector<double>> charges;
    for (const auto& swing : swings)
        charges.push_back(
            {sds::swing_table_charge(stage.charge, swing), sds::swing_table_charge(stage.stack_charge[0], swing)});
    return charges;
}

// Every line of a deck, to count a line's copies.
std::multiset<std::string> deck_lines(const std::string& deck) {
    std::multiset<std::string> lines;
    std::istringstream text(deck);
    for (std::string line; std::getline(text, line);) lines.insert(line);
    return lines;
}

// The deck of arc A on the synthetic stage, and its cases.
struct NandDeck {
    explicit NandDeck(const std::string& name)
        : scratch(name), context(ported_nand(scratch.path())), stage(nand_stage()),
          job(sds::stacked_charge_job(context, stage, options)), cases(sds::stacked_charge_cases(stage)) {}

    flow_case::Scratch scratch;
    sds::CellContext context;
    sds::SampledStage stage;
    sds::SamplingOptions options;
    sds::Job job;
    std::vector<sds::NodeSwing> cases;
};

}  // namespace

// ==== swings ==================================================================
TEST(ChargeNodes, SwingNameAndEnds) {
    const sds::NodeSwing swing = {{0.18, 1.62, 0.0}, 2, 0.0, vdd};
    EXPECT_EQ(sds::swing_name(nand_nets, swing), "snda 0 to 1.8 V, A at 0.18 V, Y at 1.62 V");
    EXPECT_EQ(sds::swing_point(swing, false), std::vector<double>({0.18, 1.62, 0.0}));
    EXPECT_EQ(sds::swing_point(swing, true), std::vector<double>({0.18, 1.62, vdd}));
    expect_error([&] { sds::swing_name({"A", "Y"}, swing); }, "do not match");
    expect_error([&] { sds::swing_point({{0.18, 1.62, 0.0}, 3, 0.0, vdd}, true); }, "not one of its nodes");
}

TEST(ChargeNodes, TableChargeBetweenTheEnds) {
    const auto stage = nand_stage();
    const sds::NodeSwing rising = {{1.0, 0.75, 0.0}, 2, 0.1, 1.95};
    const double wanted = stack_charge(1.0, 0.75, 1.95) - stack_charge(1.0, 0.75, 0.1);
    EXPECT_NEAR(sds::swing_table_charge(stage.stack_charge[0], rising), wanted, 1e-12 * std::abs(wanted));
    const sds::NodeSwing falling = {{1.0, 0.75, 0.0}, 2, 1.95, 0.1};
    EXPECT_NEAR(sds::swing_table_charge(stage.stack_charge[0], falling), -wanted, 1e-12 * std::abs(wanted));

    // the output's table along the same swing
    const double output = output_charge(1.0, 0.75, 1.95) - output_charge(1.0, 0.75, 0.1);
    EXPECT_NEAR(sds::swing_table_charge(stage.charge, rising), output, 1e-12 * std::abs(output));

    expect_error([&] { sds::swing_table_charge(stage.charge, {{1.0, 0.75}, 1, 0.1, 1.95}); }, "2 nodes");
    expect_error([&] { sds::swing_table_charge(stage.charge, {{1.0, 0.75, 0.0}, 2, 0.1, 2.35}); }, "off the grid");
}

// ==== cases ===================================================================
TEST(ChargeNodes, StackedCasesInsideTheProbedRangesAndOffThePlanes) {
    const auto stage = nand_stage();
    const auto cases = sds::stacked_charge_cases(stage);
    ASSERT_EQ(cases.size(), 20u);

    std::map<size_t, int> moved;
    std::set<std::vector<double>> held_sets;
    for (const auto& swing : cases) {
        SCOPED_TRACE(sds::swing_name(nand_nets, swing));
        ++moved[swing.moving];

        // across the supply, or the stack node across its probed range, both ways
        const double low = swing.moving == 2 ? stage.stack_probe[0].first : 0.0;
        const double high = swing.moving == 2 ? stage.stack_probe[0].second : vdd;
        EXPECT_DOUBLE_EQ(std::abs(swing.to - swing.from), high - low);
        EXPECT_TRUE(swing.from == low || swing.from == high);

        // held levels off the rails and off the planes Y = snda and snda = 0
        for (size_t m = 0; m < 3; ++m) {
            if (m == swing.moving) continue;
            EXPECT_GT(swing.held[m], 0.0);
            EXPECT_LT(swing.held[m], vdd);
        }
        if (swing.moving == 0) {
            EXPECT_NE(swing.held[1], swing.held[2]);
        }

        // inside the probed ranges
        for (bool at_end : {false, true}) {
            const auto volts = sds::swing_point(swing, at_end);
            EXPECT_GE(volts[1], stage.probe_low);
            EXPECT_LE(volts[1], stage.probe_high);
            EXPECT_GE(volts[2], stage.stack_probe[0].first);
            EXPECT_LE(volts[2], stage.stack_probe[0].second);
        }
        std::vector<double> held = swing.held;
        held[swing.moving] = -1.0;
        held.push_back(static_cast<double>(swing.moving));
        held_sets.insert(held);
    }

    // the stack node against the input and the output, and each of them against it
    EXPECT_EQ(moved[2], 6);
    EXPECT_EQ(moved[0], 6);
    EXPECT_EQ(moved[1], 8);
    EXPECT_EQ(held_sets.size(), 10u);
    EXPECT_EQ(sds::swing_name(nand_nets, cases[3]), "snda 1.8 to -0.14 V, A at 0.18 V, Y at 1.62 V");
    EXPECT_EQ(sds::swing_name(nand_nets, cases[6]), "A 0 to 1.8 V, Y at 1.62 V, snda at 0.248 V");
    EXPECT_EQ(sds::swing_name(nand_nets, cases[19]), "Y 1.8 to 0 V, A at 0.18 V, snda at 0.83 V");
}

TEST(ChargeNodes, StackedCasesRefuseRangesJustShortAndOtherStages) {
    const double short_of = 1e-9;
    auto stage = nand_stage();

    // a probed range that reaches exactly to a rail holds every case
    stage.probe_low = 0.0;
    stage.probe_high = vdd;
    stage.stack_probe = {{0.0, vdd}};
    EXPECT_EQ(sds::stacked_charge_cases(stage).size(), 20u);

    std::map<std::string, sds::SampledStage> short_ranges;
    short_ranges["output top"] = stage;
    short_ranges["output top"].probe_high = vdd - short_of;
    short_ranges["output bottom"] = stage;
    short_ranges["output bottom"].probe_low = short_of;
    short_ranges["input axis"] = stage;
    short_ranges["input axis"].input_axis.max = vdd - short_of;
    for (const auto& [name, each] : short_ranges) {
        SCOPED_TRACE(name);
        expect_error([&] { sds::stacked_charge_cases(each); }, "outside its probed range");
    }

    // the stack node's own range sets its levels, which must miss 0 V and the output's level
    auto at_ground = stage;
    at_ground.stack_probe = {{-0.25, 1.0}};
    expect_error([&] { sds::stacked_charge_cases(at_ground); }, "holds the stack node at 0 V");
    at_ground.stack_probe = {{-0.25 - 1e-2, 1.0}};
    EXPECT_NO_THROW(sds::stacked_charge_cases(at_ground));
    auto at_output = stage;
    at_output.stack_probe = {{0.0, 2.025}};
    expect_error([&] { sds::stacked_charge_cases(at_output); }, "at the output's level");

    auto two_stack = stage;
    two_stack.stack_axes.push_back(stage_axes[2]);
    two_stack.stack_probe.push_back({0.0, vdd});
    expect_error([&] { sds::stacked_charge_cases(two_stack); }, "one stack node, the stage has 2");
    auto plain = stage;
    plain.stack_axes.clear();
    plain.stack_probe.clear();
    expect_error([&] { sds::stacked_charge_cases(plain); }, "one stack node, the stage has 0");
    auto no_supply = stage;
    no_supply.vdd = not_a_number;
    expect_error([&] { sds::stacked_charge_cases(no_supply); }, "positive vdd");
}

// ==== judgement ===============================================================
TEST(ChargeNodes, JudgeJustPastTheLimitOnLargeCharges) {
    const sds::NodeSwing swing = {{0.18, 1.62, 0.0}, 2, 0.0, vdd};
    for (double sign : {1.0, -1.0})
        for (double side : {1.0, -1.0}) {
            SCOPED_TRACE(sign * side);
            const double large = sign * 30e-15, other = 20e-15;
            auto inside = sds::judge_swing_charges(nand_nets, swing, {large, other},
                                                   {large * (1 + side * 0.0199), other}, 0.02, 0.1);
            ASSERT_EQ(inside.size(), 2u);
            EXPECT_TRUE(inside[0].ok);
            EXPECT_NEAR(inside[0].error, 0.0199, 1e-9);
            EXPECT_DOUBLE_EQ(inside[0].floor, 3e-15);
            auto past = sds::judge_swing_charges(nand_nets, swing, {large, other},
                                                 {large * (1 + side * 0.0201), other}, 0.02, 0.1);
            EXPECT_FALSE(past[0].ok);
            EXPECT_NEAR(past[0].error, 0.0201, 1e-9);
            EXPECT_TRUE(past[1].ok);
        }
}

TEST(ChargeNodes, JudgeSmallChargesOverATenthOfTheLargest) {
    const sds::NodeSwing swing = {{0.18, 1.62, 0.0}, 2, 0.0, vdd};
    const double large = 30e-15, floor = 3e-15;

    // below the floor the error is taken over the floor, in both orders of the nodes
    const double below = 2.9e-15;
    for (bool swapped : {false, true}) {
        SCOPED_TRACE(swapped);
        const size_t small = swapped ? 0 : 1;
        std::vector<double> measured = {large, below}, inside = {large, below + 0.0199 * floor},
                            past = {large, below + 0.0201 * floor};
        if (swapped)
            for (auto* row : {&measured, &inside, &past}) std::swap((*row)[0], (*row)[1]);
        auto kept = sds::judge_swing_charges(nand_nets, swing, measured, inside, 0.02, 0.1);
        EXPECT_TRUE(kept[small].ok);
        EXPECT_NEAR(kept[small].error, 0.0199, 1e-9);
        EXPECT_DOUBLE_EQ(kept[small].floor, floor);
        auto missed = sds::judge_swing_charges(nand_nets, swing, measured, past, 0.02, 0.1);
        EXPECT_FALSE(missed[small].ok);
        EXPECT_NEAR(missed[small].error, 0.0201, 1e-9);
    }

    // the largest by magnitude sets the floor, whatever its sign
    auto negative = sds::judge_swing_charges(nand_nets, swing, {-large, below}, {-large, below}, 0.02, 0.1);
    EXPECT_DOUBLE_EQ(negative[1].floor, floor);

    // just above the floor a charge is judged on its own
    const double above = 3.1e-15;
    auto own = sds::judge_swing_charges(nand_nets, swing, {large, above}, {large, above * 1.0201}, 0.02, 0.1);
    EXPECT_FALSE(own[1].ok);
    EXPECT_NEAR(own[1].error, 0.0201, 1e-9);

    // a node that moved no charge at all is judged over the floor
    auto zero = sds::judge_swing_charges(nand_nets, swing, {large, 0.0}, {large, 0.05e-15}, 0.02, 0.1);
    EXPECT_TRUE(zero[1].ok);
    EXPECT_NEAR(zero[1].error, 0.05 / 3, 1e-9);
    EXPECT_EQ(zero[1].path, "snda 0 to 1.8 V, A at 0.18 V, Y at 1.62 V, charge of snda");
    EXPECT_EQ(zero[0].path, "snda 0 to 1.8 V, A at 0.18 V, Y at 1.62 V, charge of Y");
}

TEST(ChargeNodes, JudgeRefusesGarbledFigures) {
    const sds::NodeSwing swing = {{0.18, 1.62, 0.0}, 2, 0.0, vdd};
    const std::vector<double> good = {30e-15, 2e-15};
    expect_error([&] { sds::judge_swing_charges(nand_nets, swing, {30e-15}, {30e-15}, 0.02, 0.1); },
                 "1 measured and 1 model charges for 2 state nodes");
    expect_error([&] { sds::judge_swing_charges(nand_nets, swing, good, {30e-15}, 0.02, 0.1); }, "state nodes");
    expect_error([&] { sds::judge_swing_charges(nand_nets, swing, {not_a_number, 2e-15}, good, 0.02, 0.1); },
                 "not a number");
    expect_error([&] { sds::judge_swing_charges(nand_nets, swing, good, {30e-15, not_a_number}, 0.02, 0.1); },
                 "charge of snda");
    expect_error([&] { sds::judge_swing_charges(nand_nets, swing, {0.0, -0.0}, good, 0.02, 0.1); }, "moved no charge");
    expect_error([&] { sds::judge_swing_charges(nand_nets, swing, good, good, 0.0, 0.1); }, "limit");
    expect_error([&] { sds::judge_swing_charges(nand_nets, swing, good, good, 0.02, -0.1); }, "floor");
    expect_error([&] { sds::judge_swing_charges(nand_nets, swing, good, good, 0.02, 1.1); }, "floor");
    expect_error([&] { sds::judge_swing_charges(nand_nets, swing, good, good, 0.02, not_a_number); }, "floor");

    // the floor of a single ramp
    EXPECT_NEAR(sds::charge_error(1.1e-15, 1e-15, 2e-15), 0.05, 1e-12);
    EXPECT_NEAR(sds::charge_error(2.2e-15, 2e-15, 1e-15), 0.1, 1e-12);
    expect_error([] { sds::charge_error(1e-15, 1e-15, -1e-18); }, "floor");
    expect_error([] { sds::charge_error(1e-15, 1e-15, not_a_number); }, "floor");
    expect_error([] { sds::charge_error(1e-15, 0.0, 0.0); }, "no charge");
}

// ==== deck ====================================================================
TEST(ChargeNodes, StackedDeckForcesEveryNodeAndMeasuresEveryStateNode) {
    const NandDeck nand("charge_nodes_deck");
    const auto& job = nand.job;
    EXPECT_EQ(job.label, "sky130_fd_sc_hdll__nand2_4/tt_025C_1v80/A/stack-charge");
    EXPECT_EQ(job.deck.rfind("* sds stack-node charge ramps: sky130_fd_sc_hdll__nand2_4 at tt_025C_1v80\n", 0), 0u);
    EXPECT_EQ(job.deck.find("{{"), std::string::npos);
    const auto lines = deck_lines(job.deck);
    for (const std::string line :
         {"va0 a0 0 dc 1.62", "vy0 y0 0 dc 1.62", "vs0_0 s0_0 0 pwl(0 -0.14 1e-11 -0.14 3e-11 1.8)",
          "vs1_0 s1_0 0 pwl(0 1.8 1e-11 1.8 3e-11 -0.14)", "va6 a6 0 pwl(0 0 1e-11 0 3e-11 1.8)", "vs6_0 s6_0 0 dc 0.248",
          "vy12 y12 0 pwl(0 0 1e-11 0 3e-11 1.8)", "va12 a12 0 dc 1.62",
          "meas tran q0_0 integ i(vy0) from=1e-11 to=6e-11", "meas tran q0_1 integ i(vs0_0) from=1e-11 to=6e-11",
          "meas tran q19_1 integ i(vs19_0) from=1e-11 to=6e-11", "dc va6 0 1.805 0.01",
          "dc vy19 1.8 -0.005 -0.01", "wrdata swing0.txt i(vy0) i(vs0_0)", "wrdata swing19.txt i(vy19) i(vs19_0)",
          "xc0 a0 vdd 0 0 vdd vdd y0 s0_0 sky130_fd_sc_hdll__nand2_4"})
        EXPECT_EQ(lines.count(line), 1u) << line;
    ASSERT_EQ(job.tables.size(), 20u);
    EXPECT_EQ(job.tables[19], "swing19.txt");

    // the stack node sweeps its probed range in 180 steps
    const double step = (1.8 + 0.14) / 180;
    EXPECT_EQ(lines.count("dc vs0_0 -0.14 " + sds::format_number(1.8 + 0.5 * step) + " " + sds::format_number(step)),
              1u);

    // each sweep writes its own table before the next sweep
    EXPECT_LT(job.deck.find("dc vs2_0 "), job.deck.find("wrdata swing2.txt"));
    EXPECT_LT(job.deck.find("wrdata swing2.txt"), job.deck.find("dc vs3_0 "));

    // the netlist without the stack port
    flow_case::Scratch other("charge_nodes_plain");
    const auto plain = nand_cell(other.path());
    expect_error([&] { sds::stacked_charge_job(plain, nand.stage, nand.options); }, "with the port snda");
    auto unnamed = nand.stage;
    unnamed.nets.pop_back();
    expect_error([&] { sds::stacked_charge_job(nand.context, unnamed, nand.options); }, "2 nets for 3 axes");
}

TEST(ChargeNodes, DeckRefusesBadSwings) {
    flow_case::Scratch scratch("charge_nodes_refusals");
    const auto context = ported_nand(scratch.path());
    auto deck_of = [&](const sds::NodeSwing& swing) {
        sds::SwingDeck deck;
        deck.title = "stack-node charge ramps";
        deck.label = "refusal";
        deck.table = "swing";
        deck.names = nand_nets;
        deck.measured = {1, 2};
        deck.copies.push_back({swing, {"a0", "y0", "s0_0"}, "xc0 a0 vdd 0 0 vdd vdd y0 s0_0 " + context.cell});
        return deck;
    };
    const sds::NodeSwing good = {{0.18, 1.62, 0.0}, 2, 0.0, vdd};
    EXPECT_NO_THROW(sds::swing_charge_job(context, deck_of(good), ramp, tail));
    expect_error([&] { sds::swing_charge_job(context, deck_of({{0.18, 1.62, 0.9}, 2, 0.9, 0.9}), ramp, tail); },
                 "does not move its node");
    expect_error([&] { sds::swing_charge_job(context, deck_of({{0.18, not_a_number, 0.0}, 2, 0.0, vdd}), ramp, tail); },
                 "not a number");
    expect_error([&] { sds::swing_charge_job(context, deck_of({{0.18, 1.62, 0.0}, 2, 0.0, not_a_number}), ramp, tail); },
                 "not a number");
    expect_error([&] { sds::swing_charge_job(context, deck_of({{0.18, 1.62}, 1, 0.0, vdd}), ramp, tail); },
                 "2 nodes for 3 node names");
    expect_error([&] { sds::swing_charge_job(context, deck_of(good), 0.0, tail); }, "positive ramp");
    expect_error([&] { sds::swing_charge_job(context, deck_of(good), ramp, -1e-12); }, "positive ramp");
    auto empty = deck_of(good);
    empty.copies.clear();
    expect_error([&] { sds::swing_charge_job(context, empty, ramp, tail); }, "without a case");
    auto unmeasured = deck_of(good);
    unmeasured.measured.clear();
    expect_error([&] { sds::swing_charge_job(context, unmeasured, ramp, tail); }, "without a measured node");
    auto beyond = deck_of(good);
    beyond.measured = {3};
    expect_error([&] { sds::swing_charge_job(context, beyond, ramp, tail); }, "without a name");
    auto short_nets = deck_of(good);
    short_nets.copies[0].nets.pop_back();
    expect_error([&] { sds::swing_charge_job(context, short_nets, ramp, tail); }, "a net for every node");
}

// ==== reader ==================================================================
TEST(ChargeNodes, ReaderTakesTheDcPartOffEveryNode) {
    const NandDeck nand("charge_nodes_reader");
    const auto& cases = nand.cases;

    // unequal conductances and charges on every node
    std::vector<std::vector<double>> wanted;
    for (size_t k = 0; k < cases.size(); ++k) wanted.push_back({(k + 1) * 1e-15, -(2.0 * k + 3) * 1e-15});
    const auto result = passed(cases, wanted, {1e-3, -4e-4});
    EXPECT_NO_THROW(nand.job.result_check(result));
    auto charges = sds::read_swing_charges(nand.job, result, cases, 2, ramp, tail);
    ASSERT_EQ(charges.size(), cases.size());
    for (size_t k = 0; k < cases.size(); ++k)
        for (size_t i = 0; i < 2; ++i) EXPECT_NEAR(charges[k][i], wanted[k][i], 1e-9 * std::abs(wanted[k][i])) << k;
}

TEST(ChargeNodes, ReaderRefusesMissingGarbledAndWrongLengthResults) {
    const NandDeck nand("charge_nodes_garbled");
    const auto& job = nand.job;
    const auto& cases = nand.cases;
    const auto good = passed(cases, table_charges(nand.stage, cases), {1e-3, -4e-4});

    // every broken result fails both the pool's check and the reader
    std::map<std::string, sds::JobResult> broken;
    broken["missing charge of the stack node"] = good;
    broken["missing charge of the stack node"].values.erase("q4_1");
    broken["missing charge of the output"] = good;
    broken["missing charge of the output"].values.erase("q19_0");
    broken["charge not a number"] = good;
    broken["charge not a number"].values["q7_0"] = not_a_number;
    broken["missing table"] = good;
    broken["missing table"].tables.erase("swing11.txt");
    broken["short table"] = good;
    broken["short table"].tables["swing0.txt"].pop_back();
    broken["long table"] = good;
    broken["long table"].tables["swing3.txt"].push_back({0.0, 0.0, 0.0, 0.0});
    broken["empty table"] = good;
    broken["empty table"].tables["swing5.txt"].clear();
    broken["row without the stack current"] = good;
    broken["row without the stack current"].tables["swing1.txt"][90].resize(2);
    broken["row of an extra column"] = good;
    broken["row of an extra column"].tables["swing1.txt"][90].push_back(0.0);
    broken["current not a number"] = good;
    broken["current not a number"].tables["swing2.txt"][7][3] = not_a_number;
    broken["second column off its voltage"] = good;
    broken["second column off its voltage"].tables["swing8.txt"][100][2] += 1e-3;
    broken["rows reversed"] = good;
    auto& reversed = broken["rows reversed"].tables["swing9.txt"];
    std::reverse(reversed.begin(), reversed.end());
    for (const auto& [name, result] : broken) {
        SCOPED_TRACE(name);
        EXPECT_THROW(job.result_check(result), sds::Error);
        expect_error([&] { sds::read_swing_charges(job, result, cases, 2, ramp, tail); }, job.label);
        auto copy = nand.stage;
        expect_error([&] { sds::read_stacked_charges(job, result, copy, nand.options); }, job.label);
    }

    // the reader's swings and node count must match the deck
    expect_error([&] { sds::read_swing_charges(job, good, {cases.begin(), cases.end() - 1}, 2, ramp, tail); },
                 "19 swings");
    expect_error([&] { sds::read_swing_charges(job, good, cases, 0, ramp, tail); }, "0 measured nodes");

    auto failed = good;
    failed.ok = false;
    failed.error = "timestep too small";
    expect_error([&] { sds::read_swing_charges(job, failed, cases, 2, ramp, tail); }, job.label + " failed");
}

// ==== stage ===================================================================
TEST(ChargeNodes, StackedChargesFillTheStage) {
    const NandDeck nand("charge_nodes_stage");
    const auto& cases = nand.cases;
    const auto& options = nand.options;
    auto stage = nand.stage;
    stage.converged = true;
    stage.dense.ok = true;
    stage.dense.clear = true;

    // measured charges on the tables pass, one ramp per state node and case
    auto measured = table_charges(stage, cases);
    sds::read_stacked_charges(nand.job, passed(cases, measured, {1e-3, -4e-4}), stage, options);
    ASSERT_EQ(stage.charges.size(), 2 * cases.size());
    EXPECT_TRUE(stage.charges_ok);
    EXPECT_TRUE(sds::stage_misses(stage).empty());
    EXPECT_EQ(stage.charges[1].path, "snda -0.14 to 1.8 V, A at 1.62 V, Y at 1.62 V, charge of snda");
    for (const auto& charge : stage.charges) EXPECT_LT(charge.error, 1e-6) << charge.path;

    // the stack node's charge of case 6, the larger of the two, just past the limit is the one miss
    ASSERT_GT(std::abs(measured[6][1]), std::abs(measured[6][0]));
    measured[6][1] /= 1.0201;
    sds::read_stacked_charges(nand.job, passed(cases, measured, {1e-3, -4e-4}), stage, options);
    EXPECT_FALSE(stage.charges_ok);
    const auto misses = sds::stage_misses(stage);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_NE(misses[0].find("charge ramp A 0 to 1.8 V, Y at 1.62 V, snda at 0.248 V, charge of snda: error 2.01"),
              std::string::npos)
        << misses[0];
    EXPECT_NEAR(stage.charges[13].error, 0.0201, 1e-6);

    // the model file lists every ramp with its floor
    const auto model = sds::stage_json(stage);
    ASSERT_EQ(model.at("charge_ramps").size(), 2 * cases.size());
    EXPECT_FALSE(model.at("charge_ramps")[13].at("ok").get<bool>());
    EXPECT_DOUBLE_EQ(model.at("charge_ramps")[13].at("floor_C").get<double>(), stage.charges[13].floor);
}

// ==== transistor run ==========================================================
TEST(ChargeNodes, TransistorRunOfTheNand) {
    const NandDeck nand("charge_nodes_run");
    sds::JobPool pool(nand.scratch.work(), flow_case::shared_cache());
    const auto& cases = nand.cases;
    const auto result = pool.run({nand.job}).front();
    const auto charges =
        sds::read_swing_charges(nand.job, result, cases, 2, nand.options.charge_ramp, nand.options.charge_tail);
    ASSERT_EQ(charges.size(), cases.size());
    for (size_t k = 0; k < cases.size(); ++k)
        std::cout << std::setprecision(4) << sds::swing_name(nand_nets, cases[k]) << ": Y " << 1e15 * charges[k][0]
                  << " fC, snda " << 1e15 * charges[k][1] << " fC\n";

    // Charge is a function of the node voltages, so a swing back returns it
    // to within a small share of the swing's largest charge.
    for (size_t k = 0; k + 1 < cases.size(); k += 2) {
        SCOPED_TRACE(sds::swing_name(nand_nets, cases[k]));
        ASSERT_EQ(cases[k].from, cases[k + 1].to);
        const double largest = std::max(std::abs(charges[k][0]), std::abs(charges[k][1]));
        for (size_t i = 0; i < 2; ++i) EXPECT_LT(std::abs(charges[k][i] + charges[k + 1][i]), 0.005 * largest) << i;
    }

    // A node driven up takes charge from its source. The stack node holds
    // some 4 to 6 fF and the output some 6 to 7 fF here.
    for (size_t k : {0, 2, 4}) {
        EXPECT_GT(charges[k][1], 4e-15 * vdd) << k;
        EXPECT_LT(charges[k][1], 6e-15 * vdd) << k;
    }
    for (size_t k : {12, 14, 16, 18}) {
        EXPECT_GT(charges[k][0], 6e-15 * vdd) << k;
        EXPECT_LT(charges[k][0], 7e-15 * vdd) << k;
    }
}

// ==== DC part of a ramp =======================================================
// A current linear in the swept voltage, 1 uA at 0 V to 3 uA at 1.8 V: over
// a 20 ps ramp it carries the mean 2 uA for 20 ps, and the tail of 30 ps the
// last 3 uA, 40 fC and 90 fC.
TEST(ChargeNodes, DcPartOfARampByHand) {
    std::vector<std::vector<double>> rows;
    for (int r = 0; r <= 180; ++r) {
        const double volts = 1.8 * r / 180;
        rows.push_back({volts, 1e-6 + volts / 1.8 * 2e-6});
    }
    EXPECT_NEAR(sds::dc_ramp_charge(rows, 1, 1.8, 20e-12, 30e-12), 40e-18 + 90e-18, 1e-24);

    // falling the same sweep: the sweep runs down, so its integral and span change sign together
    std::vector<std::vector<double>> down(rows.rbegin(), rows.rend());
    EXPECT_NEAR(sds::dc_ramp_charge(down, 1, -1.8, 20e-12, 30e-12), 40e-18 + 30e-18, 1e-24);

    expect_error([] { sds::dc_ramp_charge({}, 1, 1.8, 20e-12, 30e-12); }, "without a sweep or a span");
    expect_error([&] { sds::dc_ramp_charge(rows, 1, 0.0, 20e-12, 30e-12); }, "without a sweep or a span");
}
