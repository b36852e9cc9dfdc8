// ------------------------------------------------------------------------------
// test_flow_stack.cpp    nand2_4 stage with its stack node forced
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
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

constexpr double ff = 1e-15;
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

std::string nand_cell(const std::string& library) { return sds::full_cell_name(sds::find_library(library), "nand2_4"); }

std::string fixture_text(const std::string& cell) {
    return sds::read_text_file(flow_case::fixtures() + "/extracted/" + cell + ".spice");
}

// Copy of a nand2_4 fixture into FOLDER/extracted with extra element lines
// ahead of .ends, so that the port copies are written in the scratch folder.
sds::CellContext nand_copy(const std::string& folder, const std::string& library,
                           const std::vector<std::string>& extra = {}) {
    const std::string cell = nand_cell(library);
    std::string text = fixture_text(cell);
    size_t ends = text.find(".ends");
    if (ends == std::string::npos) throw sds::Error("fixture netlist of " + cell + " has no .ends");
    std::string lines;
    for (const auto& line : extra) lines += line + "\n";
    text.insert(ends, lines);
    fs::create_directories(folder + "/extracted");
    std::ofstream out(folder + "/extracted/" + cell + ".spice");
    out << text;
    if (!out) throw sds::Error("cannot write the copy of " + cell);
    out.close();
    return sds::load_cell(sds::find_library(library), flow_case::typical(), "nand2_4", folder);
}

// Arc of one nand input, the other input held at 1.
sds::ArcSpec nand_arc(const std::string& pin) {
    sds::ArcSpec arc;
    arc.pin = pin;
    arc.side = {{pin == "A" ? "B" : "A", 1}};
    arc.negative = true;
    return arc;
}

const std::map<std::string, std::string> stack_net = {{"hdll", "snda"}, {"hd", "a_27_47"}};

}  // namespace

// ==== stage nets ==============================================================
TEST(FlowStack, StageNetsInAxisOrder) {
    flow_case::Scratch scratch("flow_stack_nets");
    for (const char* library : {"hdll", "hd"}) {
        SCOPED_TRACE(library);
        auto context = nand_copy(scratch.path() + "/" + library, library);
        for (const char* pin : {"A", "B"})
            EXPECT_EQ(sds::stage_nets(context, nand_arc(pin)),
                      (std::vector<std::string>{pin, "Y", stack_net.at(library)}));
    }
    sds::ArcSpec inverter_arc;
    inverter_arc.pin = "A";
    EXPECT_EQ(sds::stage_nets(flow_case::inverter("hdll"), inverter_arc), (std::vector<std::string>{"A", "Y"}));
    expect_error([&] { sds::stage_nets(flow_case::inverter("hdll"), nand_arc("B")); }, "does not read the pin B");
    auto buffer = sds::load_cell(sds::find_library("hdll"), flow_case::typical(), "buf_8", flow_case::fixtures());
    expect_error([&] { sds::stage_nets(buffer, inverter_arc); }, "chain of two");
}

// ==== stack net as a port =====================================================
TEST(FlowStack, StackNetBecomesTheLastPort) {
    flow_case::Scratch scratch("flow_stack_ports");
    for (const char* library : {"hdll", "hd"}) {
        SCOPED_TRACE(library);
        auto context = nand_copy(scratch.path() + "/" + library, library);
        const std::string net = stack_net.at(library);
        auto ported = sds::with_ports(context, {net});
        EXPECT_EQ(fs::path(ported.netlist_path).filename().string(), nand_cell(library) + ".ports-" + net + ".spice");
        EXPECT_EQ(fs::path(ported.netlist_path).parent_path(), fs::path(context.netlist_path).parent_path());
        EXPECT_EQ(ported.netlist.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", net}));
        EXPECT_EQ(ported.netlist.transistors.size(), context.netlist.transistors.size());
        EXPECT_EQ(ported.netlist.transistors.size(), 16u);
        EXPECT_EQ(ported.netlist.capacitors, context.netlist.capacitors);
        EXPECT_EQ(ported.structure.stages.front().stack_nodes, std::vector<std::string>{net});

        // the same netlist gives the same copy
        auto again = sds::with_ports(context, {net});
        EXPECT_EQ(sds::read_text_file(again.netlist_path), sds::read_text_file(ported.netlist_path));
    }
}

TEST(FlowStack, PortsKeepTheirOrder) {
    flow_case::Scratch scratch("flow_stack_order");
    auto context = nand_copy(scratch.path(), "hdll", {"Cextra snda extra 1e-18"});
    auto forward = sds::with_ports(context, {"snda", "extra"});
    auto backward = sds::with_ports(context, {"extra", "snda"});
    EXPECT_EQ(std::vector<std::string>(forward.netlist.ports.end() - 2, forward.netlist.ports.end()),
              (std::vector<std::string>{"snda", "extra"}));
    EXPECT_EQ(std::vector<std::string>(backward.netlist.ports.end() - 2, backward.netlist.ports.end()),
              (std::vector<std::string>{"extra", "snda"}));
    EXPECT_NE(forward.netlist_path, backward.netlist_path);
}

TEST(FlowStack, PortsRejectPortsUnusedAndOddNets) {
    flow_case::Scratch scratch("flow_stack_reject");
    auto context = nand_copy(scratch.path(), "hdll");
    expect_error([&] { sds::with_ports(context, {"Y"}); }, "is a subcircuit port already");
    expect_error([&] { sds::with_ports(context, {"a_27_47"}); }, "uses the net a_27_47");
    expect_error([&] { sds::with_ports(context, {"snda", "snda"}); }, "snda is a subcircuit port already");
    expect_error([&] { sds::with_ports(context, {}); }, "no net to add");
    expect_error([&] { sds::with_ports(context, {"snda/x"}); }, "cannot name the netlist copy");
    expect_error([&] { sds::with_ports(context, {""}); }, "cannot name the netlist copy");

    // a netlist that is gone
    auto gone = context;
    gone.netlist_path = scratch.path() + "/extracted/missing.spice";
    EXPECT_THROW(sds::with_ports(gone, {"snda"}), sds::Error);
}


// ==== probe deck ==============================================================
TEST(FlowStack, ProbeDeckWatchesEveryStageNode) {
    flow_case::Scratch scratch("flow_stack_probe_deck");
    auto context = nand_copy(scratch.path(), "hdll");
    auto ported = sds::with_ports(context, {"snda"});
    auto job = sds::stage_probe_job(ported, nand_arc("A"), {"Y", "snda"}, 12.5e-12, 0.5e-15);
    for (const std::string line :
         {"va0 a0 0 pwl(0 0 2e-11 0 3.25e-11 1.8)", "va1 a1 0 pwl(0 1.8 2e-11 1.8 3.25e-11 0)", "cl1 y1 0 5e-16",
          "xc0 a0 vdd 0 0 vdd vdd y0 w0_1 sky130_fd_sc_hdll__nand2_4",
          "xc1 a1 vdd 0 0 vdd vdd y1 w1_1 sky130_fd_sc_hdll__nand2_4", "meas tran w0_high0 max v(y0)",
          "meas tran w0_low1 min v(y1)", "meas tran w1_high0 max v(w0_1)", "meas tran w1_low1 min v(w1_1)"})
        EXPECT_NE(job.deck.find(line + "\n"), std::string::npos) << line;
    EXPECT_EQ(job.deck.find("{{"), std::string::npos);

    // arc B holds A high
    auto other = sds::stage_probe_job(ported, nand_arc("B"), {"Y", "snda"}, 12.5e-12, 0.5e-15);
    EXPECT_NE(other.deck.find("xc0 vdd a0 0 0 vdd vdd y0 w0_1 sky130_fd_sc_hdll__nand2_4\n"), std::string::npos);

    expect_error([&] { sds::stage_probe_job(context, nand_arc("A"), {"Y", "snda"}, 12.5e-12, 0.5e-15); },
                 "snda is no port");
    expect_error([&] { sds::stage_probe_job(ported, nand_arc("A"), {"A", "snda"}, 12.5e-12, 0.5e-15); },
                 "cannot watch it");
    expect_error([&] { sds::stage_probe_job(ported, nand_arc("A"), {"Y", "B"}, 12.5e-12, 0.5e-15); },
                 "held at a rail");
    expect_error([&] { sds::stage_probe_job(ported, nand_arc("A"), {}, 12.5e-12, 0.5e-15); }, "watches no net");
    expect_error([&] { sds::stage_probe_job(ported, nand_arc("A"), {"Y"}, 0.0, 0.5e-15); }, "positive");
    expect_error([&] { sds::stage_probe_job(ported, nand_arc("A"), {"Y"}, 12.5e-12, not_a_number); }, "positive");
}

// ==== probe values ============================================================
namespace {

const double vdd = 1.8;
const std::vector<std::string> watched = {"Y", "snda"};

// Output and stack node of both edges: wM_highK and wM_lowK.
std::map<std::string, double> probe_values(double stack_low0, double stack_low1, double stack_high0 = 1.6,
                                           double stack_high1 = 1.1) {
    return {{"w0_high0", 2.2},        {"w0_low0", 0.0},         {"w0_high1", 1.8},        {"w0_low1", -0.45},
            {"w1_high0", stack_high0}, {"w1_low0", stack_low0}, {"w1_high1", stack_high1}, {"w1_low1", stack_low1}};
}

void expect_covers(const sds::Axis& axis, double low, double high, const sds::SamplingOptions& options) {
    EXPECT_LE(axis.min, low - options.probe_margin * vdd + 1e-12);
    EXPECT_GE(axis.max, high + options.probe_margin * vdd - 1e-12);
    EXPECT_EQ(axis.count, options.grid_nodes);
}

}  // namespace

TEST(FlowStack, ProbeExtremesInBothEdgeOrders) {
    const sds::SamplingOptions options;
    auto first = sds::read_stage_probe(probe_values(-0.3, -0.1), watched, vdd, options);
    auto second = sds::read_stage_probe(probe_values(-0.1, -0.3), watched, vdd, options);
    for (const auto* probe : {&first, &second}) {
        ASSERT_EQ(probe->nets.size(), 2u);
        EXPECT_EQ(probe->nets[0].net, "Y");
        EXPECT_DOUBLE_EQ(probe->nets[0].low, -0.45);
        EXPECT_DOUBLE_EQ(probe->nets[0].high, 2.2);
        EXPECT_EQ(probe->nets[1].net, "snda");
        EXPECT_DOUBLE_EQ(probe->nets[1].low, -0.3);
        EXPECT_DOUBLE_EQ(probe->nets[1].high, 1.6);
        expect_covers(probe->nets[1].axis, -0.3, 1.6, options);
    }

    // the highest value on either edge
    auto high_first = sds::read_stage_probe(probe_values(0.0, 0.0, 1.95, 1.1), watched, vdd, options);
    auto high_second = sds::read_stage_probe(probe_values(0.0, 0.0, 1.1, 1.95), watched, vdd, options);
    EXPECT_DOUBLE_EQ(high_first.nets[1].high, 1.95);
    EXPECT_DOUBLE_EQ(high_second.nets[1].high, 1.95);
}

TEST(FlowStack, ProbeAxisJustInsideAndJustPastTheRails) {
    const sds::SamplingOptions options;
    auto inside = sds::read_stage_probe(probe_values(1e-3, 0.2, vdd - 1e-3, 1.1), watched, vdd, options);
    EXPECT_DOUBLE_EQ(inside.nets[1].low, 1e-3);
    EXPECT_DOUBLE_EQ(inside.nets[1].high, vdd - 1e-3);
    expect_covers(inside.nets[1].axis, 1e-3, vdd - 1e-3, options);

    auto past = sds::read_stage_probe(probe_values(-1e-3, 0.2, vdd + 1e-3, 1.1), watched, vdd, options);
    EXPECT_DOUBLE_EQ(past.nets[1].low, -1e-3);
    EXPECT_DOUBLE_EQ(past.nets[1].high, vdd + 1e-3);
    expect_covers(past.nets[1].axis, -1e-3, vdd + 1e-3, options);
}

TEST(FlowStack, ProbeRejectsMissingAndGarbledValues) {
    const sds::SamplingOptions options;
    auto missing = probe_values(-0.3, -0.1);
    missing.erase("w1_low1");
    expect_error([&] { sds::read_stage_probe(missing, watched, vdd, options); }, "probe of snda: no w1_low1 measured");
    auto garbled = probe_values(-0.3, not_a_number);
    expect_error([&] { sds::read_stage_probe(garbled, watched, vdd, options); }, "w1_low1 is not a number");
    auto output_gone = probe_values(-0.3, -0.1);
    output_gone.erase("w0_high0");
    expect_error([&] { sds::read_stage_probe(output_gone, watched, vdd, options); }, "probe of Y: no w0_high0");

    // the job refuses such a result, so it is never cached
    flow_case::Scratch scratch("flow_stack_probe_check");
    auto ported = sds::with_ports(nand_copy(scratch.path(), "hdll"), {"snda"});
    auto job = sds::stage_probe_job(ported, nand_arc("A"), watched, 12.5e-12, 0.5e-15);
    sds::JobResult result;
    result.ok = true;
    result.values = missing;
    expect_error([&] { job.result_check(result); }, "no w1_low1 measured");
    result.values = probe_values(-0.3, -0.1);
    EXPECT_NO_THROW(job.result_check(result));
}

// ==== probe of hdll nand2_4 ===================================================
TEST(FlowStack, ProbeOfTheStackNodeOnBothArcs) {
    flow_case::Scratch scratch("flow_stack_probe");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto context = nand_copy(scratch.path(), "hdll");
    const sds::SamplingOptions options;
    const sds::ArcSettings settings;
    const double fastest = sds::full_ramp_time(settings.slew_min, flow_case::kit_header("hdll"), true);
    auto ported = sds::with_ports(context, {"snda"});
    for (const char* pin : {"A", "B"}) {
        SCOPED_TRACE(pin);
        int runs = 0;
        sds::StageProbe probe = sds::probe_stage(context, nand_arc(pin), fastest, settings.load_min, options, pool, runs);
        EXPECT_EQ(runs, 1);
        ASSERT_EQ(probe.nets.size(), 2u);
        EXPECT_EQ(probe.nets[0].net, "Y");
        EXPECT_EQ(probe.nets[1].net, "snda");

        // the same deck, read edge by edge
        auto job = sds::stage_probe_job(ported, nand_arc(pin), watched, fastest, settings.load_min);
        auto result = pool.run({job}).front();
        ASSERT_TRUE(result.ok) << result.error;
        const auto& values = result.values;
        std::cout << std::setprecision(4) << context.cell << " arc " << pin << " probe, " << fastest
                  << " s ramp into " << settings.load_min << " F: snda lowest " << values.at("w1_low0")
                  << " V on the rising input, " << values.at("w1_low1") << " V on the falling input, highest "
                  << values.at("w1_high0") << " and " << values.at("w1_high1") << " V; axis " << probe.nets[1].axis.min
                  << " to " << probe.nets[1].axis.max << " V. Y " << probe.nets[0].low << " to "
                  << probe.nets[0].high << " V, axis " << probe.nets[0].axis.min << " to "
                  << probe.nets[0].axis.max << " V\n";

        // On both arcs the falling input edge kicks the stack node below ground.
        EXPECT_LT(values.at("w1_low1"), 0.0);
        EXPECT_LT(probe.nets[1].low, 0.0);
        EXPECT_DOUBLE_EQ(probe.nets[1].low, std::min(values.at("w1_low0"), values.at("w1_low1")));
        for (const auto& net : probe.nets) expect_covers(net.axis, net.low, net.high, options);
    }
}

// ==== operating point deck ====================================================
TEST(FlowStack, NodeDeckForcesEveryNode) {
    flow_case::Scratch scratch("flow_stack_node_deck");
    auto ported = sds::with_ports(nand_copy(scratch.path(), "hdll"), {"snda"});
    const sds::SamplingOptions options;
    auto job = sds::node_points_job(ported, nand_arc("A"), {"A", "Y", "snda"}, {{0.9, 0.3, 0.05}, {0.0, 1.8, 1.2}},
                                    "stack deck", options);
    for (const std::string line :
         {"va0 a0 0 dc 0.9 ac 0", "vy0 y0 0 dc 0.3 ac 0", "vs0_0 s0_0 0 dc 0.05 ac 0", "vs1_0 s1_0 0 dc 1.2 ac 0",
          "xc0 a0 vdd 0 0 vdd vdd y0 s0_0 sky130_fd_sc_hdll__nand2_4",
          "xc1 a1 vdd 0 0 vdd vdd y1 s1_0 sky130_fd_sc_hdll__nand2_4", "print i(vy0) i(vs0_0) i(vy1) i(vs1_0)",
          "alter va0 acmag=1", "alter va1 acmag=0", "alter vs1_0 acmag=1",
          "wrdata ac_s0_high.txt i(va0) i(vy0) i(vs0_0) i(va1) i(vy1) i(vs1_0)", "ac lin 1 1000000 1000000",
          "ac lin 1 1000000000 1000000000"})
        EXPECT_NE(job.deck.find(line + "\n"), std::string::npos) << line;
    EXPECT_EQ(job.deck.find("{{"), std::string::npos);
    EXPECT_EQ(job.tables, (std::vector<std::string>{"ac_a_low.txt", "ac_a_high.txt", "ac_y_low.txt", "ac_y_high.txt",
                                                    "ac_s0_low.txt", "ac_s0_high.txt"}));

    // every node is switched on before its analyses and off after them
    for (const std::string node : {"a", "y", "s0"}) {
        const std::string source = node == "s0" ? "vs0_0" : "v" + node + "0";
        size_t on = job.deck.find("alter " + source + " acmag=1\n");
        size_t low = job.deck.find("wrdata ac_" + node + "_low.txt");
        size_t high = job.deck.find("wrdata ac_" + node + "_high.txt");
        size_t off = job.deck.find("alter " + source + " acmag=0\n");
        ASSERT_NE(on, std::string::npos) << node;
        EXPECT_LT(on, low) << node;
        EXPECT_LT(low, high) << node;
        EXPECT_LT(high, off) << node;
    }

    // eight currents to a print line
    std::vector<std::vector<double>> many(5, {0.9, 0.3, 0.05});
    auto wide = sds::node_points_job(ported, nand_arc("A"), {"A", "Y", "snda"}, many, "stack deck", options);
    EXPECT_NE(wide.deck.find("print i(vy0) i(vs0_0) i(vy1) i(vs1_0) i(vy2) i(vs2_0) i(vy3) i(vs3_0)\n"),
              std::string::npos);
    EXPECT_NE(wide.deck.find("print i(vy4) i(vs4_0)\n"), std::string::npos);
}

TEST(FlowStack, NodeDeckRejectsWrongCountsAndNets) {
    flow_case::Scratch scratch("flow_stack_node_reject");
    auto plain = nand_copy(scratch.path(), "hdll");
    auto ported = sds::with_ports(plain, {"snda"});
    const sds::SamplingOptions options;
    const std::vector<std::string> nets = {"A", "Y", "snda"};
    const auto arc = nand_arc("A");
    expect_error([&] { sds::node_points_job(ported, arc, nets, {{0.9, 0.3}}, "x", options); },
                 "a point of 2 voltages for 3 nodes");
    expect_error([&] { sds::node_points_job(ported, arc, nets, {{0.9, 0.3, 0.1, 0.0}}, "x", options); },
                 "a point of 4 voltages for 3 nodes");
    expect_error([&] { sds::node_points_job(ported, arc, nets, {}, "x", options); }, "without a point");
    expect_error([&] { sds::node_points_job(ported, arc, {"A"}, {{0.9}}, "x", options); }, "input and output");
    expect_error([&] { sds::node_points_job(ported, arc, {"A", "Y", "Y"}, {{0.9, 0.3, 0.3}}, "x", options); },
                 "named twice");
    expect_error([&] { sds::node_points_job(plain, arc, nets, {{0.9, 0.3, 0.1}}, "x", options); }, "snda is no port");
    expect_error([&] { sds::node_points_job(ported, arc, {"B", "Y", "snda"}, {{0.9, 0.3, 0.1}}, "x", options); },
                 "held at a rail");
    expect_error([&] { sds::node_points_job(ported, arc, nets, {{0.9, not_a_number, 0.1}}, "x", options); },
                 "not a number");

    // the pool is never reached
    flow_case::Scratch pool_scratch("flow_stack_node_pool");
    sds::JobPool pool(pool_scratch.work(), flow_case::shared_cache());
    sds::SamplingOptions no_copies;
    no_copies.points_per_deck = 0;
    int runs = 0;
    expect_error([&] { sds::measure_node_points(ported, arc, nets, {{0.9, 0.3, 0.1}}, "x", no_copies, pool, runs); },
                 "at least one point per deck");
    expect_error([&] { sds::measure_node_points(ported, arc, nets, {}, "x", options, pool, runs); }, "without a point");
    EXPECT_EQ(runs, 0);
}

// ==== operating point tables ==================================================
namespace {

constexpr double two_pi = 6.283185307179586;
const char* const node_tags[] = {"a", "y", "s0"};

// Result of a three-node deck whose copies all carry the matrices given:
// C(j, k) is written as the current of node j with node k excited.
sds::JobResult node_result(const std::vector<Eigen::Matrix3d>& low, const std::vector<Eigen::Matrix3d>& high,
                           const sds::SamplingOptions& options) {
    sds::JobResult result;
    result.ok = true;
    for (int excited = 0; excited < 3; ++excited) {
        for (bool at_high : {false, true}) {
            const double frequency = at_high ? options.frequency_high : options.frequency_low;
            std::vector<double> row;
            for (size_t k = 0; k < high.size(); ++k)
                for (int j = 0; j < 3; ++j) {
                    const double c = (at_high ? high[k] : low[k])(j, excited);
                    row.insert(row.end(), {frequency, 1e-9, -c * two_pi * frequency});
                }
            result.tables[std::string("ac_") + node_tags[excited] + (at_high ? "_high.txt" : "_low.txt")] = {row};
        }
    }
    for (size_t k = 0; k < high.size(); ++k) {
        result.values["i(vy" + std::to_string(k) + ")"] = -1e-4 * (k + 1);
        result.values["i(vs" + std::to_string(k) + "_0)"] = 2e-6 * (k + 1);
    }
    return result;
}

// Every entry differs, so a transposed or shifted read shows.
Eigen::Matrix3d sample_matrix(double scale = 1.0) {
    Eigen::Matrix3d c;
    c << 1.9, -0.3, -0.7, -1.4, 5.8, -0.9, -0.2, -1.1, 3.3;
    return scale * c * ff;
}

struct NodeCase {
    flow_case::Scratch scratch{"flow_stack_node_case"};
    sds::CellContext ported = sds::with_ports(nand_copy(scratch.path(), "hdll"), {"snda"});
    sds::SamplingOptions options;
    std::vector<std::vector<double>> volts = {{0.9, 0.3, 0.05}, {0.0, 1.8, 1.2}};
    sds::Job job = sds::node_points_job(ported, nand_arc("A"), {"A", "Y", "snda"}, volts, "stack case", options);
};

}  // namespace

TEST(FlowStack, NodeReaderBuildsTheMatrix) {
    NodeCase fixture;
    const Eigen::Matrix3d first = sample_matrix(), second = sample_matrix(1.5);
    auto result = node_result({first, second}, {first, second}, fixture.options);
    EXPECT_NO_THROW(fixture.job.result_check(result));
    auto points = sds::read_node_points(fixture.job, result, fixture.volts, 3, fixture.options);
    ASSERT_EQ(points.size(), 2u);
    for (size_t k = 0; k < 2; ++k) {
        SCOPED_TRACE(k);
        const auto& point = points[k];
        EXPECT_TRUE(point.ok) << point.error;
        EXPECT_EQ(point.volts, fixture.volts[k]);
        ASSERT_EQ(point.currents.size(), 2u);
        EXPECT_DOUBLE_EQ(point.currents[0], -1e-4 * (k + 1));
        EXPECT_DOUBLE_EQ(point.currents[1], 2e-6 * (k + 1));
        ASSERT_EQ(point.capacitance.rows(), 3);
        ASSERT_EQ(point.capacitance.cols(), 3);
        const Eigen::Matrix3d& expected = k == 0 ? first : second;
        for (int j = 0; j < 3; ++j)
            for (int m = 0; m < 3; ++m) EXPECT_NEAR(point.capacitance(j, m), expected(j, m), 1e-12 * ff) << j << m;
        EXPECT_NEAR(point.frequency_spread, 0.0, 1e-12);
    }
}

TEST(FlowStack, NodeSpreadAroundItsLimit) {
    NodeCase fixture;
    const double limit = fixture.options.frequency_limit;
    ASSERT_DOUBLE_EQ(limit, 0.01);
    const Eigen::Matrix3d high = sample_matrix();
    const double largest = high.cwiseAbs().maxCoeff();
    for (auto [larger, smaller] : {std::pair{2, 7}, std::pair{7, 2}}) {
        for (double share : {0.0099, 0.0101}) {
            SCOPED_TRACE(share);
            Eigen::Matrix3d low = high;
            low(larger / 3, larger % 3) += share * largest;
            low(smaller / 3, smaller % 3) -= 0.4 * share * largest;
            auto points =
                sds::read_node_points(fixture.job, node_result({high, low}, {high, high}, fixture.options),
                                      fixture.volts, 3, fixture.options);
            EXPECT_TRUE(points[0].ok) << points[0].error;
            EXPECT_NEAR(points[1].frequency_spread, share, 1e-9);
            EXPECT_EQ(points[1].ok, share <= limit);
            if (share > limit) {
                EXPECT_NE(points[1].error.find("1000000 and 1000000000 Hz differ by 1.01%"), std::string::npos)
                    << points[1].error;
            }
        }
    }
}

TEST(FlowStack, NodeReaderRejectsMissingAndGarbledTables) {
    NodeCase fixture;
    const Eigen::Matrix3d c = sample_matrix();
    const auto good = node_result({c, c}, {c, c}, fixture.options);
    auto fails = [&](const sds::JobResult& result, const std::string& part) {
        expect_error([&] { fixture.job.result_check(result); }, part);
        expect_error([&] { sds::read_node_points(fixture.job, result, fixture.volts, 3, fixture.options); },
                     "stack case: " + part);
    };

    auto missing = good;
    missing.tables.erase("ac_s0_high.txt");
    fails(missing, "no table ac_s0_high.txt");

    auto two_rows = good;
    two_rows.tables["ac_y_low.txt"].push_back(two_rows.tables["ac_y_low.txt"].front());
    fails(two_rows, "table ac_y_low.txt has the wrong shape");

    auto short_row = good;
    short_row.tables["ac_a_high.txt"][0].pop_back();
    fails(short_row, "table ac_a_high.txt has the wrong shape");

    auto empty = good;
    empty.tables["ac_a_low.txt"].clear();
    fails(empty, "table ac_a_low.txt has the wrong shape");

    auto garbled = good;
    garbled.tables["ac_s0_low.txt"][0][5] = not_a_number;
    fails(garbled, "table ac_s0_low.txt holds a value that is not a number");

    // the tables of the two frequencies swapped
    auto swapped = good;
    std::swap(swapped.tables["ac_y_low.txt"], swapped.tables["ac_y_high.txt"]);
    fails(swapped, "table ac_y_low.txt is not at 1000000 Hz");

    auto no_current = good;
    no_current.values.erase("i(vs1_0)");
    fails(no_current, "i(vs1_0) was not printed");

    auto bad_current = good;
    bad_current.values["i(vy0)"] = not_a_number;
    fails(bad_current, "i(vy0) is not a number");

    // the reader wants as many points as the deck has copies
    expect_error([&] { sds::read_node_points(fixture.job, good, {{0.9, 0.3, 0.05}}, 3, fixture.options); },
                 "wrong shape");

    // a zero matrix has no scale for its spread
    auto zeros = node_result({c, Eigen::Matrix3d::Zero()}, {c, Eigen::Matrix3d::Zero()}, fixture.options);
    expect_error([&] { sds::read_node_points(fixture.job, zeros, fixture.volts, 3, fixture.options); },
                 "point 1: capacitance matrix of zeros");
}

TEST(FlowStack, NodeReaderOnFailedAndLostRuns) {
    NodeCase fixture;
    sds::JobResult failed;
    failed.ok = false;
    failed.error = "ngspice printed 'gmin stepping failed'";
    auto points = sds::read_node_points(fixture.job, failed, fixture.volts, 3, fixture.options);
    ASSERT_EQ(points.size(), 2u);
    for (const auto& point : points) {
        EXPECT_FALSE(point.ok);
        EXPECT_EQ(point.error, failed.error);
        EXPECT_EQ(point.capacitance.size(), 0);
    }

    sds::JobResult lost = failed;
    lost.lost = true;
    lost.error = "killed on every attempt";
    expect_error([&] { sds::read_node_points(fixture.job, lost, fixture.volts, 3, fixture.options); },
                 "stack case was lost: killed on every attempt");
}

// ==== spread of a matrix ======================================================
TEST(FlowStack, MatrixSpreadInBothOrders) {
    const Eigen::Matrix3d high = sample_matrix();
    const double largest = 5.8 * ff;
    Eigen::Matrix3d low = high;
    low(0, 2) += 0.02 * largest;
    low(2, 0) -= 0.01 * largest;
    EXPECT_NEAR(sds::matrix_spread(low, high), 0.02, 1e-12);
    Eigen::Matrix3d turned = high;
    turned(0, 2) -= 0.01 * largest;
    turned(2, 0) += 0.02 * largest;
    EXPECT_NEAR(sds::matrix_spread(turned, high), 0.02, 1e-12);

    // the largest entry is the high matrix's, wherever it lies
    Eigen::Matrix3d moved = high;
    std::swap(moved(1, 1), moved(2, 2));
    Eigen::Matrix3d moved_low = moved;
    moved_low(0, 0) += 0.03 * largest;
    EXPECT_NEAR(sds::matrix_spread(moved_low, moved), 0.03, 1e-12);
}

TEST(FlowStack, MatrixSpreadRejectsGarbledMatrices) {
    const Eigen::Matrix3d good = sample_matrix();
    Eigen::Matrix3d with_nan = good;
    with_nan(1, 2) = not_a_number;
    expect_error([&] { sds::matrix_spread(with_nan, good); }, "not a number");
    expect_error([&] { sds::matrix_spread(good, with_nan); }, "not a number");
    expect_error([&] { sds::matrix_spread(good, Eigen::Matrix3d::Zero()); }, "matrix of zeros");
    expect_error([&] { sds::matrix_spread(Eigen::Matrix2d::Zero(), good); }, "different shapes");
    expect_error([&] { sds::matrix_spread(Eigen::MatrixXd(), Eigen::MatrixXd()); }, "different shapes");
}

// ==== against the two-node deck ===============================================
// The two decks hold the same elements in the same order, so ngspice solves
// the same circuit, and only the printed digits may differ.
TEST(FlowStack, TwoNodesMatchTheOpacDeck) {
    flow_case::Scratch scratch("flow_stack_two_nodes");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto context = flow_case::inverter("hdll");
    sds::ArcSpec arc;
    arc.pin = "A";
    const sds::SamplingOptions options;
    const std::vector<std::pair<double, double>> pairs = {{0.0, 0.0}, {0.9, 0.9}, {1.8, 0.3}, {0.45, 2.1}, {-0.2, -0.3}};
    std::vector<std::vector<double>> volts;
    for (const auto& [vi, vo] : pairs) volts.push_back({vi, vo});

    int runs = 0;
    auto plain = sds::measure_points(context, arc, pairs, 0, options, pool, runs);
    auto forced = sds::measure_node_points(context, arc, {"A", "Y"}, volts, "inv_2 two nodes", options, pool, runs);
    EXPECT_EQ(runs, 2);
    ASSERT_EQ(forced.size(), plain.size());
    auto near = [](double value, double reference) {
        return std::abs(value - reference) <= 1e-9 * std::abs(reference);
    };
    for (size_t k = 0; k < pairs.size(); ++k) {
        SCOPED_TRACE(k);
        const auto& point = forced[k];
        ASSERT_TRUE(plain[k].ok) << plain[k].error;
        ASSERT_TRUE(point.ok) << point.error;
        ASSERT_EQ(point.currents.size(), 1u);
        EXPECT_PRED2(near, point.currents[0], plain[k].current);
        EXPECT_PRED2(near, point.capacitance(0, 0), plain[k].c_ii);
        EXPECT_PRED2(near, point.capacitance(0, 1), plain[k].c_io);
        EXPECT_PRED2(near, point.capacitance(1, 0), plain[k].c_oi);
        EXPECT_PRED2(near, point.capacitance(1, 1), plain[k].c_oo);
        EXPECT_NEAR(point.frequency_spread, plain[k].frequency_spread, 1e-9 * plain[k].frequency_spread + 1e-15);
    }
}

// ==== sign of the matrix ======================================================
TEST(FlowStack, AddedOutputCapacitorRaisesCyy) {
    flow_case::Scratch scratch("flow_stack_added");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    const std::vector<std::string> nets = {"A", "Y", "snda"};
    const std::vector<std::vector<double>> volts = {{0.0, 0.0, 0.0}, {0.9, 0.6, 0.2}, {0.0, 1.5, 1.3}};
    auto base_context = sds::with_ports(nand_copy(scratch.path() + "/base", "hdll"), {"snda"});
    auto added_context =
        sds::with_ports(nand_copy(scratch.path() + "/added", "hdll", {"Cadded Y VGND 1e-15"}), {"snda"});

    // two decks for each netlist, read back in point order
    sds::SamplingOptions options;
    options.points_per_deck = 2;
    int runs = 0;
    auto base = sds::measure_node_points(base_context, nand_arc("A"), nets, volts, "base", options, pool, runs);
    auto added = sds::measure_node_points(added_context, nand_arc("A"), nets, volts, "added", options, pool, runs);
    EXPECT_EQ(runs, 4);
    ASSERT_EQ(base.size(), volts.size());
    ASSERT_EQ(added.size(), volts.size());
    for (size_t k = 0; k < volts.size(); ++k) {
        SCOPED_TRACE(k);
        EXPECT_EQ(base[k].volts, volts[k]);
        EXPECT_EQ(added[k].volts, volts[k]);
        ASSERT_TRUE(base[k].ok) << base[k].error;
        ASSERT_TRUE(added[k].ok) << added[k].error;
        const Eigen::MatrixXd change = added[k].capacitance - base[k].capacitance;
        std::cout << std::setprecision(9) << "hdll nand2_4 at (" << volts[k][0] << ", " << volts[k][1] << ", "
                  << volts[k][2] << ") V: Cyy " << base[k].capacitance(1, 1) / ff << " fF, 1 fF added raises it by "
                  << change(1, 1) / ff << " fF\n";
        EXPECT_GT(base[k].capacitance(1, 1), 0.0);
        EXPECT_NEAR(change(1, 1), 1.00 * ff, 0.01 * ff);
        for (int j = 0; j < 3; ++j)
            for (int m = 0; m < 3; ++m)
                if (j != 1 || m != 1) {
                    EXPECT_NEAR(change(j, m), 0.0, 1e-4 * std::abs(base[k].capacitance(j, m)) + 1e-21) << j << m;
                }
    }
}

// ==== hidden stack node (R14) =================================================
// Arc B holds A high, so with B low the stack node hangs from the output
// through the top device near its threshold. Arc A holds the bottom device
// on, which ties the node to ground.
TEST(FlowStack, ForcedStackNodePassesTheFrequencyCheck) {
    flow_case::Scratch scratch("flow_stack_hidden");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto context = nand_copy(scratch.path(), "hdll");
    auto ported = sds::with_ports(context, {"snda"});
    const sds::SamplingOptions options;
    const std::map<std::string, std::vector<std::vector<double>>> cases = {
        {"A", {{0.9, 0.3, 0.05}, {0.9, 0.3, 0.2}, {1.35, 0.3, 0.15}, {1.8, 0.6, 0.3}}},
        {"B", {{0.0, 1.2, 1.2}, {0.45, 1.2, 1.0}, {0.45, 1.5, 1.3}, {0.45, 1.8, 1.5}}}};
    for (const auto& [pin, volts] : cases) {
        SCOPED_TRACE(pin);
        const auto arc = nand_arc(pin);
        std::vector<std::pair<double, double>> pairs;
        for (const auto& point : volts) pairs.emplace_back(point[0], point[1]);
        int runs = 0;
        auto free_points = sds::measure_points(context, arc, pairs, 0, options, pool, runs);
        auto forced = sds::measure_node_points(ported, arc, sds::stage_nets(context, arc), volts,
                                               "hidden " + pin, options, pool, runs);
        for (size_t k = 0; k < volts.size(); ++k) {
            SCOPED_TRACE(k);
            std::cout << std::setprecision(3) << context.cell << " arc " << pin << " at " << pin << " "
                      << volts[k][0] << " V, Y " << volts[k][1] << " V: snda free, spread "
                      << 100 * free_points[k].frequency_spread << "%, Cyy " << free_points[k].c_oo / ff
                      << " fF; snda forced to " << volts[k][2] << " V, spread " << 100 * forced[k].frequency_spread
                      << "%, Cyy " << forced[k].capacitance(1, 1) / ff << " fF\n";
            EXPECT_TRUE(forced[k].ok) << forced[k].error;
            EXPECT_LE(forced[k].frequency_spread, options.frequency_limit);
            if (pin == "B") {
                EXPECT_FALSE(free_points[k].ok);
                EXPECT_GT(free_points[k].frequency_spread, options.frequency_limit);
            }
        }
    }
}

// ==== stack axis ==============================================================
namespace {

// Whether `volts` is a node of the axis.
bool on_node(const sds::Axis& axis, double volts) {
    const double k = (volts - axis.min) / axis.step();
    return std::abs(k - std::round(k)) < 1e-9 && k > -1e-9 && k < axis.count - 1 + 1e-9;
}

}  // namespace

TEST(FlowStack, StackAxisFromItsOwnExtremes) {
    // hdll nand2_4 arc A: the stack node stays near ground
    const sds::Axis low = sds::stack_axis(-0.14, 0.307, vdd, 0.1, 41);
    EXPECT_LE(low.min, -0.14 - 0.18 + 1e-12);
    EXPECT_GE(low.max, 0.307 + 0.18 - 1e-12);
    EXPECT_LT(low.max, 0.6);
    EXPECT_TRUE(on_node(low, 0.0));
    EXPECT_EQ(low.count, 41);

    // a range of neither rail, as a pull-up stack node, holds vdd where it reaches it
    const sds::Axis high = sds::stack_axis(1.0, 1.7, vdd, 0.1, 41);
    EXPECT_LE(high.min, 0.82 + 1e-12);
    EXPECT_GE(high.max, 1.88 - 1e-12);
    EXPECT_TRUE(on_node(high, vdd));
    const sds::Axis inside = sds::stack_axis(0.5, 1.0, vdd, 0.1, 41);
    EXPECT_NEAR(inside.min, 0.32, 1e-12);
    EXPECT_NEAR(inside.max, 1.18 + (1.18 - 0.32) / 39, 1e-12);

    // both rails inside: the rail axis
    const sds::Axis both = sds::stack_axis(-0.257, 1.665, vdd, 0.1, 41);
    const sds::Axis rails = sds::rail_axis(-0.257 - 0.18, 1.665 + 0.18, vdd, 41);
    EXPECT_DOUBLE_EQ(both.min, rails.min);
    EXPECT_DOUBLE_EQ(both.max, rails.max);

    // the margin's edge just reaching ground, and just short of it
    const sds::Axis reaching = sds::stack_axis(0.18, 0.5, vdd, 0.1, 41);
    EXPECT_TRUE(on_node(reaching, 0.0));
    const sds::Axis short_of = sds::stack_axis(0.18 + 1e-6, 0.5, vdd, 0.1, 41);
    EXPECT_GT(short_of.min, 0.0);
}

TEST(FlowStack, StackAxisRejectsBadRanges) {
    expect_error([] { sds::stack_axis(0.3, 0.2, vdd, 0.1, 41); }, "stack axis");
    expect_error([] { sds::stack_axis(not_a_number, 0.2, vdd, 0.1, 41); }, "stack axis");
    expect_error([] { sds::stack_axis(0.0, 0.2, vdd, -0.1, 41); }, "probe margin");
    expect_error([] { sds::stack_axis(0.0, 0.2, vdd, 0.1, 3); }, "stack axis");
    expect_error([] { sds::node_extremes({{"w1_high0", 1.0}}, "w1_"); }, "no w1_low0 measured");

    // a probe whose lowest value lies above its highest is garbled
    const std::map<std::string, double> crossed = {
        {"w1_high0", 0.2}, {"w1_low0", 0.3}, {"w1_high1", 0.25}, {"w1_low1", 0.31}};
    expect_error([&] { sds::node_extremes(crossed, "w1_"); }, "lowest value above the highest");
    auto garbled = crossed;
    garbled["w1_high1"] = not_a_number;
    expect_error([&] { sds::node_extremes(garbled, "w1_"); }, "w1_high1 is not a number");
}

// ==== channel groups ==========================================================
TEST(FlowStack, ChannelGroupsOfTheNandStackNode) {
    flow_case::Scratch scratch("flow_stack_channels");
    auto ported = sds::with_ports(nand_copy(scratch.path(), "hdll"), {"snda"});
    const auto groups = sds::channel_groups(ported, {"snda"});
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0].other, "VGND");
    EXPECT_EQ(groups[0].port, "snda_ch0");
    EXPECT_EQ(groups[1].other, "Y");
    EXPECT_EQ(groups[1].port, "snda_ch1");

    // four fingers of each device moved, the capacitors left on snda
    const auto split = sds::with_channel_ports(ported, groups);
    int to_ground = 0, to_output = 0;
    for (const auto& device : split.netlist.transistors) {
        EXPECT_NE(device.drain, "snda");
        EXPECT_NE(device.source, "snda");
        if (device.drain == "snda_ch0" || device.source == "snda_ch0") ++to_ground;
        if (device.drain == "snda_ch1" || device.source == "snda_ch1") ++to_output;
    }
    EXPECT_EQ(to_ground, 4);
    EXPECT_EQ(to_output, 4);
    const std::string text = sds::read_text_file(split.netlist_path);
    EXPECT_NE(text.find("Cw27 Y snda "), std::string::npos);
    EXPECT_EQ(split.netlist.ports.back(), "snda_ch1");

    expect_error([&] { sds::channel_groups(ported, {"VPB"}); }, "no channel ends on the stack node VPB");
    expect_error([&] { sds::with_channel_ports(nand_copy(scratch.path(), "hdll"), groups); }, "snda is no port");
    expect_error([&] { sds::move_channel_end(text, ported.cell, "snda", "VPWR", "snda_ch9"); },
                 "no channel joins snda to VPWR");
    expect_error([&] { sds::move_channel_end(text, ported.cell, "snda", "Y", "Y"); }, "in use already");
}

TEST(FlowStack, NodeDeckForcesEveryChannelGroup) {
    flow_case::Scratch scratch("flow_stack_channel_deck");
    auto ported = sds::with_ports(nand_copy(scratch.path(), "hdll"), {"snda"});
    const auto groups = sds::channel_groups(ported, {"snda"});
    const auto split = sds::with_channel_ports(ported, groups);
    const sds::SamplingOptions options;
    auto job = sds::node_points_job(split, nand_arc("A"), {"A", "Y", "snda"}, {{0.9, 0.3, 0.05}}, "channel deck",
                                    options, groups);
    for (const std::string line :
         {"vs0_0 s0_0 0 dc 0.05 ac 0", "vs0_0_ch0 s0_0_ch0 0 dc 0.05 ac 0", "vs0_0_ch1 s0_0_ch1 0 dc 0.05 ac 0",
          "xc0 a0 vdd 0 0 vdd vdd y0 s0_0 s0_0_ch0 s0_0_ch1 sky130_fd_sc_hdll__nand2_4",
          "print i(vy0) i(vs0_0) i(vs0_0_ch0) i(vs0_0_ch1)", "alter vs0_0_ch1 acmag=1",
          "wrdata ac_s0_high.txt i(va0) i(vy0) i(vs0_0) i(vs0_0_ch0) i(vs0_0_ch1)"})
        EXPECT_NE(job.deck.find(line + "\n"), std::string::npos) << line;

    // the node's current and matrix row are sums over its three sources
    sds::JobResult result;
    result.ok = true;
    const double omega_low = 2 * M_PI * options.frequency_low, omega_high = 2 * M_PI * options.frequency_high;
    const std::vector<double> sources = {1.0, 2.0, 4.0, 8.0, 16.0};  // a, y, s, s_ch0, s_ch1
    const char* tags[] = {"a", "y", "s0"};
    for (int excited = 0; excited < 3; ++excited)
        for (bool high : {false, true}) {
            std::vector<double> row;
            const double omega = high ? omega_high : omega_low;
            const double f = high ? options.frequency_high : options.frequency_low;
            for (size_t i = 0; i < sources.size(); ++i)
                row.insert(row.end(), {f, 0.0, -sources[i] * (excited + 1) * ff * omega});
            result.tables[std::string("ac_") + tags[excited] + (high ? "_high.txt" : "_low.txt")] = {row};
        }
    result.values = {{"i(vy0)", -1e-4}, {"i(vs0_0)", 1e-15}, {"i(vs0_0_ch0)", -3e-5}, {"i(vs0_0_ch1)", 2e-5}};
    EXPECT_NO_THROW(job.result_check(result));
    auto points = sds::read_node_points(job, result, {{0.9, 0.3, 0.05}}, 3, options, {"A", "Y", "snda"}, groups);
    ASSERT_EQ(points.size(), 1u);
    ASSERT_TRUE(points[0].ok) << points[0].error;
    ASSERT_EQ(points[0].currents.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].currents[0], -1e-4);
    EXPECT_NEAR(points[0].currents[1], -1e-5 + 1e-15, 1e-20);
    ASSERT_EQ(points[0].channel_currents.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].channel_currents[0], -3e-5);
    EXPECT_DOUBLE_EQ(points[0].channel_currents[1], 2e-5);
    EXPECT_NEAR(points[0].capacitance(2, 1), 28.0 * 2 * ff, 1e-6 * ff);
    EXPECT_NEAR(points[0].capacitance(1, 2), 2.0 * 3 * ff, 1e-6 * ff);

    // a group's current that was not printed
    result.values.erase("i(vs0_0_ch1)");
    expect_error([&] { job.result_check(result); }, "i(vs0_0_ch1) was not printed");
    expect_error([&] { sds::node_points_job(split, nand_arc("A"), {"A", "Y"}, {{0.9, 0.3}}, "x", options, groups); },
                 "no stack node");
}
