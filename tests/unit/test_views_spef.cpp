// ------------------------------------------------------------------------------
// test_views_spef.cpp    SPEF and Verilog views of a route and the STA check
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <sys/stat.h>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "load/route.hpp"
#include "views/spef.hpp"
#include "views/spef_check.hpp"

namespace fs = std::filesystem;

namespace {

// Two sections of 40 and 60 ohm, unequal capacitors
sds::Ladder two_sections() {
    sds::Ladder ladder;
    ladder.resistors = {40.0, 60.0};
    ladder.capacitors = {1.5e-15, 5.25e-15, 2.125e-15};
    return ladder;
}

// 1 mm of met1 in two pi sections
sds::Ladder met1_ladder() {
    auto layers = sds::read_routing_layers(sds::find_library("hd"));
    sds::RouteLoad load = sds::route_load(layers, {"met1", 1000.0, 0.0});
    sds::Ladder ladder;
    ladder.resistors = {load.resistance / 2, load.resistance / 2};
    ladder.capacitors = {load.capacitance / 4, load.capacitance / 2, load.capacitance / 4};
    return ladder;
}

std::vector<std::string> section(const std::string& text, const std::string& begin, const std::string& end) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    bool inside = false;
    while (std::getline(stream, line)) {
        if (line == end) inside = false;
        if (inside) lines.push_back(line);
        if (line == begin) inside = true;
    }
    return lines;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word) result.push_back(word);
    return result;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("text lacks " + from);
    return text.replace(at, from.size(), to);
}

std::string sample_liberty(const std::string& short_name) {
    std::string name = "sky130_fd_sc_" + short_name;
    return std::string(SDS_SOURCE_DIR) + "/lib/" + name + "/tt_025C_1v80/sds_" + name + "__tt_025C_1v80.lib";
}

class ViewsSpef : public ::testing::Test {
protected:
    void SetUp() override {
        std::string pattern = ::testing::TempDir() + "sds_views_spef_XXXXXX";
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        folder = pattern;
    }
    void TearDown() override { fs::remove_all(folder); }

    std::string write(const std::string& name, const std::string& text) {
        std::string path = folder + "/" + name;
        std::ofstream output(path);
        output << text;
        if (!output) throw std::logic_error("cannot write " + path);
        return path;
    }

    // Netlist of the library sample and the given SPEF text, checked by sta.
    sds::SpefCheck run_check(const std::string& short_name, const std::string& spef_text, double expected,
                             double time_limit = 120.0, const std::string& program = "sta") {
        sds::SpefCheckInputs inputs;
        inputs.liberty = sample_liberty(short_name);
        inputs.verilog = write("route.v", sds::write_route_verilog(sds::find_library(short_name), names));
        inputs.top = names.design;
        inputs.spef = write("route.spef", spef_text);
        inputs.net = names.net;
        inputs.expected_capacitance = expected;
        return sds::check_spef_with_sta(inputs, folder + "/sta", time_limit, program);
    }

    sds::RouteNetNames names;
    std::string folder;
};

}  // namespace

// ==== SPEF text ===============================================================
TEST_F(ViewsSpef, TwoSectionLadderReadsBack) {
    sds::Ladder ladder = two_sections();
    std::string text = sds::write_spef(ladder, names);
    EXPECT_EQ(text.rfind("*SPEF \"IEEE 1481-1998\"\n", 0), 0u) << text;
    for (const char* line : {"*C_UNIT 1 FF\n", "*R_UNIT 1 OHM\n", "*T_UNIT 1 NS\n", "*DIVIDER /\n",
                             "*DELIMITER :\n", "*I driver:Y O\n", "*I receiver:A I\n", "*END\n"})
        EXPECT_NE(text.find(line), std::string::npos) << line;

    // capacitors, node 0 at the driver pin and the last node at the receiver pin
    std::vector<std::string> caps = section(text, "*CAP", "*RES");
    ASSERT_EQ(caps.size(), 3u) << text;
    const char* nodes[] = {"driver:Y", "route:1", "receiver:A"};
    double capacitance = 0.0;
    for (size_t k = 0; k < caps.size(); ++k) {
        auto fields = words(caps[k]);
        ASSERT_EQ(fields.size(), 3u) << caps[k];
        EXPECT_EQ(fields[0], std::to_string(k + 1));
        EXPECT_EQ(fields[1], nodes[k]);
        capacitance += std::stod(fields[2]) * 1e-15;
    }
    EXPECT_NEAR(capacitance, ladder.total_capacitance(), 1e-9 * ladder.total_capacitance());

    // resistors
    std::vector<std::string> resistors = section(text, "*RES", "*END");
    ASSERT_EQ(resistors.size(), 2u) << text;
    double resistance = 0.0;
    for (size_t k = 0; k < resistors.size(); ++k) {
        auto fields = words(resistors[k]);
        ASSERT_EQ(fields.size(), 4u) << resistors[k];
        EXPECT_EQ(fields[1], nodes[k]);
        EXPECT_EQ(fields[2], nodes[k + 1]);
        resistance += std::stod(fields[3]);
    }
    EXPECT_NEAR(resistance, ladder.total_resistance(), 1e-9 * ladder.total_resistance());

    // total on the net line
    auto net_line = words(section(text, "", "*CONN").back());
    ASSERT_EQ(net_line.size(), 3u);
    EXPECT_EQ(net_line[0], "*D_NET");
    EXPECT_EQ(net_line[1], "route");
    EXPECT_NEAR(std::stod(net_line[2]) * 1e-15, ladder.total_capacitance(), 1e-9 * ladder.total_capacitance());

    EXPECT_EQ(text, sds::write_spef(ladder, names));
}

TEST_F(ViewsSpef, ZeroCapacitorsAreLeftOut) {
    sds::Ladder ladder = two_sections();
    ladder.capacitors[0] = 0.0;
    std::vector<std::string> caps = section(sds::write_spef(ladder, names), "*CAP", "*RES");
    ASSERT_EQ(caps.size(), 2u);
    EXPECT_EQ(words(caps[0])[1], "route:1");
    EXPECT_EQ(words(caps[1])[0], "2");
}

TEST_F(ViewsSpef, RejectsBrokenLadderAndNames) {
    sds::Ladder ladder = two_sections();
    ladder.capacitors.pop_back();
    EXPECT_THROW(sds::write_spef(ladder, names), sds::Error);

    ladder = two_sections();
    ladder.resistors[1] = 0.0;
    EXPECT_THROW(sds::write_spef(ladder, names), sds::Error);

    ladder = two_sections();
    ladder.capacitors[2] = -1e-18;
    EXPECT_THROW(sds::write_spef(ladder, names), sds::Error);

    EXPECT_THROW(sds::write_spef(sds::Ladder{{}, {1e-15}}, names), sds::Error);

    sds::RouteNetNames spaced = names;
    spaced.net = "route net";
    EXPECT_THROW(sds::write_spef(two_sections(), spaced), sds::Error);
    sds::RouteNetNames twice = names;
    twice.receiver = twice.driver;
    EXPECT_THROW(sds::write_route_verilog(sds::find_library("hd"), twice), sds::Error);
}

TEST_F(ViewsSpef, VerilogSharesTheNames) {
    std::string text = sds::write_route_verilog(sds::find_library("hdll"), names);
    EXPECT_NE(text.find("module route_load (in, out);"), std::string::npos) << text;
    EXPECT_NE(text.find("sky130_fd_sc_hdll__inv_2 driver (.A(in), .Y(route));"), std::string::npos) << text;
    EXPECT_NE(text.find("sky130_fd_sc_hdll__inv_2 receiver (.A(route), .Y(out));"), std::string::npos) << text;
}

// ==== OpenSTA =================================================================
TEST_F(ViewsSpef, StaReadsHdllSample) {
    sds::Ladder ladder = met1_ladder();
    auto check = run_check("hdll", sds::write_spef(ladder, names), ladder.total_capacitance());
    EXPECT_TRUE(check.ok) << check.message << "\n" << check.output;
    EXPECT_EQ(check.exit_code, 0);
    EXPECT_NEAR(check.wire_capacitance, ladder.total_capacitance(), 1e-6 * ladder.total_capacitance());
}

TEST_F(ViewsSpef, StaReadsHdSample) {
    sds::Ladder ladder = two_sections();
    auto check = run_check("hd", sds::write_spef(ladder, names), ladder.total_capacitance());
    EXPECT_TRUE(check.ok) << check.message << "\n" << check.output;
}

TEST_F(ViewsSpef, StaFailsWithoutNetEnd) {
    sds::Ladder ladder = two_sections();
    auto check = run_check("hdll", replaced(sds::write_spef(ladder, names), "*END\n", ""),
                           ladder.total_capacitance());
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("syntax error"), std::string::npos) << check.message << "\n" << check.output;
}

// A second net that the netlist lacks draws exactly one warning, while the
// route net is still annotated and the result line is printed.
TEST_F(ViewsSpef, StaFailsOnOneWarning) {
    sds::Ladder ladder = two_sections();
    std::string text = sds::write_spef(ladder, names) +
                       "\n*D_NET ghost 1\n*CONN\n*I receiver:Y O\n*CAP\n1 receiver:Y 1\n*END\n";
    auto check = run_check("hdll", text, ladder.total_capacitance());
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("Warning 1650"), std::string::npos) << check.message;
    EXPECT_NE(check.message.find("net ghost not found"), std::string::npos) << check.message;
    EXPECT_EQ(check.exit_code, 0);
    EXPECT_NE(check.output.find("SPEF READ OK route"), std::string::npos) << check.output;
}

TEST_F(ViewsSpef, StaFailsOnMissingSpef) {
    sds::SpefCheckInputs inputs;
    inputs.liberty = sample_liberty("hdll");
    inputs.verilog = write("route.v", sds::write_route_verilog(sds::find_library("hdll"), names));
    inputs.top = names.design;
    inputs.spef = folder + "/absent.spef";
    inputs.net = names.net;
    inputs.expected_capacitance = 1e-15;
    auto check = sds::check_spef_with_sta(inputs, folder + "/sta");
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("absent.spef"), std::string::npos) << check.message;
}

TEST_F(ViewsSpef, StaCapacitanceTolerance) {
    sds::Ladder ladder = two_sections();
    std::string text = sds::write_spef(ladder, names);
    double total = ladder.total_capacitance();
    EXPECT_TRUE(run_check("hdll", text, total * (1 + 0.5 * sds::spef_capacitance_tolerance)).ok);
    auto high = run_check("hdll", text, total * (1 + 2 * sds::spef_capacitance_tolerance));
    EXPECT_FALSE(high.ok);
    EXPECT_NE(high.message.find("was written"), std::string::npos) << high.message;
    EXPECT_FALSE(run_check("hdll", text, total * (1 - 2 * sds::spef_capacitance_tolerance)).ok);
}

TEST_F(ViewsSpef, MissingStaFails) {
    sds::Ladder ladder = two_sections();
    auto check = run_check("hdll", sds::write_spef(ladder, names), ladder.total_capacitance(), 120.0,
                           folder + "/bin/sta");
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("not found"), std::string::npos) << check.message;
}

TEST_F(ViewsSpef, HungStaIsStopped) {
    std::string program = write("sleeping_sta", "#!/bin/sh\nsleep 60\n");
    ASSERT_EQ(chmod(program.c_str(), 0755), 0);
    sds::Ladder ladder = two_sections();
    auto check = run_check("hdll", sds::write_spef(ladder, names), ladder.total_capacitance(), 0.5, program);
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("stopped"), std::string::npos) << check.message;
}
