// ------------------------------------------------------------------------------
// test_flow_inner_charge.cpp    inner-net charge check of a chain of two
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "../cases/expect_error.hpp"
#include "../cases/flow/flow_case.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "flow/inner_charge.hpp"
#include "spice/output.hpp"

namespace fs = std::filesystem;

namespace {

const double vdd = 1.8;
const double ramp = 20e-12, tail = 30e-12;

sds::ArcSpec pin_a() {
    sds::ArcSpec arc;
    arc.pin = "A";
    arc.negative = false;
    return arc;
}

// Buffer fixture copied into FOLDER/extracted, so that the inner-port copy
// is written in the scratch folder.
sds::CellContext buffer(const std::string& folder) {
    const auto& library = sds::find_library("hdll");
    const std::string cell = sds::full_cell_name(library, "buf_8");
    fs::create_directories(folder + "/extracted");
    std::ofstream out(folder + "/extracted/" + cell + ".spice");
    out << sds::read_text_file(flow_case::fixtures() + "/extracted/" + cell + ".spice");
    out.close();
    if (!out) throw sds::Error("cannot write the buffer copy");
    return sds::load_cell(library, flow_case::typical(), "buf_8", folder);
}

int count_of(const std::string& text, const std::string& line) {
    int count = 0;
    size_t start = 0;
    while (start < text.size()) {
        size_t end = text.find('\n', start);
        if (end == std::string::npos) end = text.size();
        if (text.compare(start, end - start, line) == 0 && line.size() == end - start) ++count;
        start = end + 1;
    }
    return count;
}

// ==== synthetic results =======================================================
// Sweep current linear in the inner net, g x v, at the case's sweep nodes.
sds::Table sweep_rows(const sds::InnerChargeCase& path, double conductance) {
    sds::Table rows;
    const int count = sds::inner_charge_sweep_points;
    for (int r = 0; r < count; ++r) {
        double volts = path.from + (path.to - path.from) * r / (count - 1);
        rows.push_back({volts, conductance * volts});
    }
    return rows;
}

sds::JobResult passed(const std::vector<sds::InnerChargeCase>& cases, const std::vector<double>& totals,
                      double conductance) {
    sds::JobResult result;
    result.ok = true;
    for (size_t k = 0; k < cases.size(); ++k) {
        result.values["q" + std::to_string(k)] = totals[k];
        result.tables["inner" + std::to_string(k) + ".txt"] = sweep_rows(cases[k], conductance);
    }
    return result;
}

// ==== synthetic chain =========================================================
// Quadratic in each axis, so the cubic Hermite tables give it exactly.
double inner_charge_function(double a, double x, double n) {
    return 1e-15 * (2.0 + 0.7 * a - 0.4 * x + 11.0 * n + 0.5 * a * n - 0.8 * x * n + 0.9 * n * n + 0.3 * a * x +
                    0.2 * a * a - 0.15 * x * x + 0.25 * a * x * n);
}

double output_charge_function(double a, double x, double n) { return 1e-15 * (1.0 - 2.0 * a + 5.0 * x + 0.6 * n); }

const std::vector<sds::Axis> chain_axes = {{-0.36, 2.16, 8}, {-0.3, 2.1, 9}, {-0.2, 2.0, 12}};

sds::GridTable chain_table(double (*function)(double, double, double)) {
    const auto& axes = chain_axes;
    Eigen::VectorXd values(axes[0].count * axes[1].count * axes[2].count);
    long flat = 0;
    for (int i = 0; i < axes[0].count; ++i)
        for (int j = 0; j < axes[1].count; ++j)
            for (int l = 0; l < axes[2].count; ++l)
                values(flat++) = function(axes[0].at(i), axes[1].at(j), axes[2].at(l));
    return sds::GridTable(axes, values, {"v_A", "v_X", "v_inner"});
}

sds::DriverStage synthetic_chain() {
    sds::DriverStage chain;
    chain.axis_names = {"v_A", "v_X", "v_inner"};
    sds::GridTable zero(chain_axes, Eigen::VectorXd::Zero(8 * 9 * 12));
    chain.current = {zero, zero};
    chain.charge = {chain_table(output_charge_function), chain_table(inner_charge_function)};
    return chain;
}

}  // namespace

// ==== cases ===================================================================
TEST(InnerCharge, CasesSwingBothWaysAwayFromTheSampledHolds) {
    auto cases = sds::inner_charge_cases(vdd);
    ASSERT_EQ(cases.size(), 18u);
    std::set<std::pair<double, double>> held;
    for (size_t k = 0; k < 6; ++k) {
        SCOPED_TRACE(sds::inner_case_name(cases[k]));
        const bool rising = k % 2 == 0;
        EXPECT_DOUBLE_EQ(cases[k].from, rising ? 0.0 : vdd);
        EXPECT_DOUBLE_EQ(cases[k].to, rising ? vdd : 0.0);
        EXPECT_FALSE(cases[k].input == 0.0 && cases[k].output == 0.0);
        held.insert({cases[k].input, cases[k].output});
    }
    EXPECT_EQ(held, (std::set<std::pair<double, double>>{{vdd, vdd}, {0.0, vdd}, {vdd, 0.0}}));

    // A, then X, both ways at three held inner voltages, the other held at vdd
    std::set<std::pair<int, double>> moved;
    for (size_t k = 6; k < cases.size(); ++k) {
        SCOPED_TRACE(sds::inner_case_name(cases[k]));
        EXPECT_NE(cases[k].moving, sds::MovingNode::inner);
        EXPECT_DOUBLE_EQ(cases[k].moving == sds::MovingNode::input ? cases[k].output : cases[k].input, vdd);
        EXPECT_DOUBLE_EQ(std::abs(cases[k].to - cases[k].from), vdd);
        moved.insert({static_cast<int>(cases[k].moving), cases[k].inner / vdd});
    }
    EXPECT_EQ(moved.size(), 6u);
    EXPECT_EQ(sds::inner_case_name(cases[7]), "A 1.8 to 0 V, X at 1.8 V, inner at 0.36 V");
    EXPECT_EQ(sds::inner_case_name(cases[3]), "inner 1.8 to 0 V, A at 0 V, X at 1.8 V");
    expect_error([] { sds::inner_charge_cases(0.0); }, "positive vdd");
    expect_error([] { sds::inner_charge_cases(std::numeric_limits<double>::quiet_NaN()); }, "positive vdd");
}

// ==== deck ====================================================================
TEST(InnerCharge, DeckForcesTheInnerNetAtHeldPinAndOutput) {
    flow_case::Scratch scratch("inner_charge_deck");
    auto context = sds::with_inner_port(buffer(scratch.path()));
    auto job = sds::inner_charge_job(context, pin_a(), sds::inner_charge_cases(vdd), ramp, tail);
    EXPECT_EQ(job.label, "sky130_fd_sc_hdll__buf_8/tt_025C_1v80/A/inner-charge");
    EXPECT_EQ(job.deck.rfind("* sds inner-net charge ramps: sky130_fd_sc_hdll__buf_8 at tt_025C_1v80\n", 0), 0u);
    EXPECT_EQ(job.deck.find("{{"), std::string::npos);
    const std::string end = "echo SDS_END\n.endc\n.end\n";
    EXPECT_EQ(job.deck.substr(job.deck.size() - end.size()), end);
    for (const std::string line :
         {"vvdd vdd 0 1.8", "va0 a0 0 dc 1.8", "vy0 y0 0 dc 1.8", "vn0 n0 0 pwl(0 0 1e-11 0 3e-11 1.8)",
          "vn1 n1 0 pwl(0 1.8 1e-11 1.8 3e-11 0)", "va3 a3 0 dc 0", "vy3 y3 0 dc 1.8", "va4 a4 0 dc 1.8",
          "vy4 y4 0 dc 0", "xc0 a0 0 0 vdd vdd y0 n0 sky130_fd_sc_hdll__buf_8",
          "xc5 a5 0 0 vdd vdd y5 n5 sky130_fd_sc_hdll__buf_8", "tran 5e-14 6.1e-11 0 5e-14",
          "meas tran q0 integ i(vn0) from=1e-11 to=6e-11", "meas tran q5 integ i(vn5) from=1e-11 to=6e-11",
          "dc vn0 0 1.805 0.01", "dc vn1 1.8 -0.005 -0.01", "wrdata inner0.txt i(vn0)", "wrdata inner5.txt i(vn5)"})
        EXPECT_EQ(count_of(job.deck, line), 1) << line;
    EXPECT_NE(job.deck.find(".include " + context.netlist_path + "\n"), std::string::npos);
    std::vector<std::string> tables;
    for (int k = 0; k < 18; ++k) tables.push_back("inner" + std::to_string(k) + ".txt");
    EXPECT_EQ(job.tables, tables);

    // A moves in case 6 and X in case 12, each with the inner net held
    for (const std::string line : {"va6 a6 0 pwl(0 0 1e-11 0 3e-11 1.8)", "vy6 y6 0 dc 1.8", "vn6 n6 0 dc 0.36",
                                   "dc va6 0 1.805 0.01", "wrdata inner6.txt i(vn6)", "va12 a12 0 dc 1.8",
                                   "vy12 y12 0 pwl(0 0 1e-11 0 3e-11 1.8)", "vn12 n12 0 dc 0.36",
                                   "dc vy12 0 1.805 0.01", "meas tran q12 integ i(vn12) from=1e-11 to=6e-11"})
        EXPECT_EQ(count_of(job.deck, line), 1) << line;

    // each sweep writes its own table before the next sweep
    EXPECT_LT(job.deck.find("dc vn2 "), job.deck.find("wrdata inner2.txt"));
    EXPECT_LT(job.deck.find("wrdata inner2.txt"), job.deck.find("dc vn3 "));
}

TEST(InnerCharge, DeckRefusesBadInputs) {
    flow_case::Scratch scratch("inner_charge_refusals");
    auto plain = buffer(scratch.path());
    auto context = sds::with_inner_port(plain);
    const auto cases = sds::inner_charge_cases(vdd);
    expect_error([&] { sds::inner_charge_job(plain, pin_a(), cases, ramp, tail); },
                 "needs the netlist with the inner port");
    expect_error([&] { sds::inner_charge_job(context, pin_a(), {}, ramp, tail); }, "without a case");
    expect_error([&] { sds::inner_charge_job(context, pin_a(), cases, 0.0, tail); }, "positive ramp");
    expect_error([&] { sds::inner_charge_job(context, pin_a(), cases, ramp, -1e-12); }, "positive ramp");
    expect_error([&] { sds::inner_charge_job(context, pin_a(), {{vdd, vdd, 0.9, 0.9}}, ramp, tail); },
                 "does not move its node");
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { sds::inner_charge_job(context, pin_a(), {{vdd, nan, 0.0, vdd}}, ramp, tail); },
                 "not a number");
}

// ==== reader ==================================================================
TEST(InnerCharge, ReaderTakesTheDcPartOff) {
    flow_case::Scratch scratch("inner_charge_reader");
    auto context = sds::with_inner_port(buffer(scratch.path()));
    const std::vector<sds::InnerChargeCase> cases = {{vdd, vdd, 0.0, vdd}, {0.0, vdd, vdd, 0.0}};
    auto job = sds::inner_charge_job(context, pin_a(), cases, ramp, tail);

    // Sweep current g v: the DC charge is g vdd / 2 over the ramp and g v_end over the tail.
    const double conductance = 1e-3;
    const std::vector<double> dc = {conductance * vdd * (0.5 * ramp + tail), conductance * vdd * 0.5 * ramp};
    const std::vector<double> wanted = {36e-15, -29e-15};
    auto result = passed(cases, {dc[0] - wanted[0], dc[1] - wanted[1]}, conductance);
    EXPECT_NO_THROW(job.result_check(result));
    auto charges = sds::read_inner_charges(job, result, cases, ramp, tail);
    ASSERT_EQ(charges.size(), 2u);
    for (size_t k = 0; k < 2; ++k) EXPECT_NEAR(charges[k], wanted[k], 1e-9 * std::abs(wanted[k])) << k;
}

TEST(InnerCharge, ReaderRefusesMissingAndGarbledTables) {
    flow_case::Scratch scratch("inner_charge_garbled");
    auto context = sds::with_inner_port(buffer(scratch.path()));
    const std::vector<sds::InnerChargeCase> cases = {{vdd, vdd, 0.0, vdd}, {0.0, vdd, vdd, 0.0}};
    auto job = sds::inner_charge_job(context, pin_a(), cases, ramp, tail);
    const auto good = passed(cases, {1e-14, -1e-14}, 1e-4);
    const double nan = std::numeric_limits<double>::quiet_NaN();

    // every broken result fails both the pool's check and the reader
    std::map<std::string, sds::JobResult> broken;
    broken["missing table"] = good;
    broken["missing table"].tables.erase("inner1.txt");
    broken["missing charge"] = good;
    broken["missing charge"].values.erase("q0");
    broken["charge not a number"] = good;
    broken["charge not a number"].values["q1"] = nan;
    broken["short table"] = good;
    broken["short table"].tables["inner0.txt"].pop_back();
    broken["long table"] = good;
    broken["long table"].tables["inner1.txt"].push_back({0.0, 0.0});
    broken["empty table"] = good;
    broken["empty table"].tables["inner1.txt"].clear();
    broken["row of one column"] = good;
    broken["row of one column"].tables["inner1.txt"][90].resize(1);
    broken["current not a number"] = good;
    broken["current not a number"].tables["inner0.txt"][7][1] = nan;
    broken["row off its voltage"] = good;
    broken["row off its voltage"].tables["inner0.txt"][100][0] += 1e-3;
    broken["rows reversed"] = good;
    auto& reversed = broken["rows reversed"].tables["inner1.txt"];
    std::reverse(reversed.begin(), reversed.end());
    for (const auto& [name, result] : broken) {
        SCOPED_TRACE(name);
        EXPECT_THROW(job.result_check(result), sds::Error);
        expect_error([&] { sds::read_inner_charges(job, result, cases, ramp, tail); }, job.label);
    }

    auto failed = good;
    failed.ok = false;
    failed.error = "timestep too small";
    expect_error([&] { sds::read_inner_charges(job, failed, cases, ramp, tail); }, job.label + " failed");
}

// ==== model ===================================================================
TEST(InnerCharge, ModelBetweenGridNodes) {
    auto chain = synthetic_chain();

    // the table's corners all differ
    std::set<double> corners;
    for (double a : {chain_axes[0].min, chain_axes[0].max})
        for (double x : {chain_axes[1].min, chain_axes[1].max})
            for (double n : {chain_axes[2].min, chain_axes[2].max}) {
                double point[3] = {a, x, n};
                corners.insert(chain.charge[1].value(point));
            }
    EXPECT_EQ(corners.size(), 8u);

    // held A and X between nodes, the swing ending in the last interval
    const sds::InnerChargeCase rising = {1.0, 0.75, 0.1, 1.95};
    const double wanted = inner_charge_function(1.0, 0.75, 1.95) - inner_charge_function(1.0, 0.75, 0.1);
    EXPECT_NEAR(sds::model_inner_charge(chain, rising), wanted, 1e-12 * std::abs(wanted));
    const sds::InnerChargeCase falling = {1.0, 0.75, 1.95, 0.1};
    EXPECT_NEAR(sds::model_inner_charge(chain, falling), -wanted, 1e-12 * std::abs(wanted));

    // the same swing at A and X swapped gives another charge
    const sds::InnerChargeCase swapped = {0.75, 1.0, 0.1, 1.95};
    const double other = inner_charge_function(0.75, 1.0, 1.95) - inner_charge_function(0.75, 1.0, 0.1);
    EXPECT_NEAR(sds::model_inner_charge(chain, swapped), other, 1e-12 * std::abs(other));
    EXPECT_GT(std::abs(other - wanted), 1e-3 * std::abs(wanted));
}

TEST(InnerCharge, ModelRefusesOtherStagesAndPointsOffTheGrid) {
    const sds::InnerChargeCase path = {1.0, 0.75, 0.1, 1.95};

    // a stage of one state node
    sds::DriverStage single;
    single.axis_names = {"v_A", "v_out"};
    sds::GridTable plane({{-0.36, 2.16, 8}, {-0.3, 2.1, 9}}, Eigen::VectorXd::Zero(72));
    single.current = {plane};
    single.charge = {plane};
    expect_error([&] { sds::model_inner_charge(single, path); }, "three axes");
    expect_error([&] { sds::model_inner_charge(single, path); }, sds::inner_case_name(path));

    // a chain short of its inner-net tables
    auto short_chain = synthetic_chain();
    short_chain.charge.pop_back();
    expect_error([&] { sds::model_inner_charge(short_chain, path); }, "charge tables");

    // held values and swing ends just past the grid
    auto chain = synthetic_chain();
    const std::vector<sds::InnerChargeCase> off = {
        {2.17, 0.75, 0.1, 1.95}, {1.0, -0.31, 0.1, 1.95}, {1.0, 0.75, 0.1, 2.01}, {1.0, 0.75, -0.21, 1.95}};
    for (const auto& each : off) {
        SCOPED_TRACE(sds::inner_case_name(each));
        expect_error([&] { sds::model_inner_charge(chain, each); }, sds::inner_case_name(each));
        expect_error([&] { sds::model_inner_charge(chain, each); }, "off the grid");
    }
}

// ==== judgement ===============================================================
TEST(InnerCharge, JudgeAtTheLimit) {
    const sds::InnerChargeCase path = {vdd, vdd, 0.0, vdd};
    for (double measured : {36e-15, -36e-15}) {
        SCOPED_TRACE(measured);
        for (double side : {1.0, -1.0}) {
            auto inside = sds::judge_inner_charge(path, measured, measured * (1 + side * 0.0199));
            EXPECT_TRUE(inside.ok);
            EXPECT_NEAR(inside.error, 0.0199, 1e-9);
            auto past = sds::judge_inner_charge(path, measured, measured * (1 + side * 0.0201));
            EXPECT_FALSE(past.ok);
            EXPECT_NEAR(past.error, 0.0201, 1e-9);
        }
    }
    auto looser = sds::judge_inner_charge(path, 36e-15, 36e-15 * 1.04, 0.05);
    EXPECT_TRUE(looser.ok);
    EXPECT_DOUBLE_EQ(looser.measured, 36e-15);
    EXPECT_DOUBLE_EQ(looser.model, 36e-15 * 1.04);
    EXPECT_DOUBLE_EQ(looser.path.to, vdd);
}

TEST(InnerCharge, JudgeRefusesZeroAndNotANumber) {
    const sds::InnerChargeCase path = {vdd, vdd, 0.0, vdd};
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinite = std::numeric_limits<double>::infinity();
    expect_error([&] { sds::judge_inner_charge(path, 0.0, 36e-15); }, "no charge");
    expect_error([&] { sds::judge_inner_charge(path, -0.0, 36e-15); }, sds::inner_case_name(path));
    expect_error([&] { sds::judge_inner_charge(path, nan, 36e-15); }, "not a number");
    expect_error([&] { sds::judge_inner_charge(path, infinite, 36e-15); }, "not a number");
    expect_error([&] { sds::judge_inner_charge(path, 36e-15, nan); }, "not a number");
    expect_error([&] { sds::judge_inner_charge(path, 36e-15, 36e-15, 0.0); }, "limit");
    expect_error([&] { sds::judge_inner_charge(path, 36e-15, 36e-15, nan); }, "limit");
}

TEST(InnerCharge, JsonListsEveryCase) {
    const auto cases = sds::inner_charge_cases(vdd);
    std::vector<sds::InnerChargeCheck> checks = {sds::judge_inner_charge(cases[0], 36e-15, 36.5e-15),
                                                 sds::judge_inner_charge(cases[5], -30e-15, -31e-15)};
    auto list = sds::inner_charge_json(checks);
    ASSERT_TRUE(list.is_array());
    ASSERT_EQ(list.size(), 2u);
    EXPECT_EQ(list[0]["path"], "inner 0 to 1.8 V, A at 1.8 V, X at 1.8 V");
    EXPECT_DOUBLE_EQ(list[0]["measured_C"].get<double>(), 36e-15);
    EXPECT_DOUBLE_EQ(list[0]["model_C"].get<double>(), 36.5e-15);
    EXPECT_TRUE(list[0]["ok"].get<bool>());
    EXPECT_DOUBLE_EQ(list[1]["input_V"].get<double>(), vdd);
    EXPECT_DOUBLE_EQ(list[1]["output_V"].get<double>(), 0.0);
    EXPECT_DOUBLE_EQ(list[1]["from_V"].get<double>(), vdd);
    EXPECT_DOUBLE_EQ(list[1]["to_V"].get<double>(), 0.0);
    EXPECT_NEAR(list[1]["error"].get<double>(), 1.0 / 30, 1e-12);
    EXPECT_FALSE(list[1]["ok"].get<bool>());
    EXPECT_TRUE(sds::inner_charge_json({}).is_array());
}

// ==== transistor run ==========================================================
TEST(InnerCharge, TransistorRunOfTheBuffer) {
    flow_case::Scratch scratch("inner_charge_run");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto context = sds::with_inner_port(buffer(scratch.path()));
    const std::vector<sds::InnerChargeCase> cases = {sds::inner_charge_cases(context.corner.vdd).front()};
    auto job = sds::inner_charge_job(context, pin_a(), cases, ramp, tail);
    auto result = pool.run({job}).front();
    auto charges = sds::read_inner_charges(job, result, cases, ramp, tail);
    ASSERT_EQ(charges.size(), 1u);
    std::cout << context.cell << " " << context.structure.inner_net << " " << sds::inner_case_name(cases[0]) << ": "
              << charges[0] << " C, source total " << result.values.at("q0") << " C\n";

    // A rising inner net takes charge from its source. The net's capacitance
    // is of the order of 10 to 25 fF.
    EXPECT_GT(charges[0], 10e-15 * context.corner.vdd);
    EXPECT_LT(charges[0], 25e-15 * context.corner.vdd);
}
