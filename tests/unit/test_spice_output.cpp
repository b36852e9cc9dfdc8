// ------------------------------------------------------------------------------
// test_spice_output.cpp    ngspice log scan and wrdata tables
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>

#include "common/error.hpp"
#include "spice/output.hpp"

namespace {

// lines as ngspice-45 prints them for a sky130 run
const char* const healthy_log =
    "\n"
    "Note: Compatibility modes selected: hs a\n"
    "Circuit: inv_2 operating point\n"
    "option SCALE: Scale is set to 1e-06 for instance and model parameters\n"
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    "Using SPARSE 1.3 as Direct Linear Solver\n"
    "Note: Starting dynamic gmin stepping\n"
    "Note: Dynamic gmin stepping completed\n"
    "No. of Data Rows : 1020\n"
    "y                                          1.8\n"
    "tf                  =  1.976054e-11 targ=  1.297605e-10 trig=  1.100000e-10\n"
    "iy = 2.0525763642e-04\n"
    "mode = batch\n"
    "no errors found\n"
    "SDS_END\n"
    "Note: Simulation executed from .control section \n";

std::string table_error(const std::string& text, double span) {
    try {
        sds::parse_table(text, "out.txt", span);
    } catch (const sds::Error& problem) {
        return problem.what();
    }
    return "";
}

}  // namespace

// ==== log scan ================================================================
TEST(SpiceOutput, HealthyLogPasses) {
    sds::OutputScan scan = sds::scan_output(healthy_log);
    EXPECT_TRUE(scan.problems.empty()) << scan.problems.front();
    EXPECT_TRUE(scan.end_marker);
    ASSERT_EQ(scan.values.count("tf"), 1u);
    EXPECT_DOUBLE_EQ(scan.values["tf"], 1.976054e-11);
    EXPECT_DOUBLE_EQ(scan.values["iy"], 2.0525763642e-04);
    EXPECT_EQ(scan.values.count("mode"), 0u);
    EXPECT_EQ(scan.values.count("Doing analysis at TEMP"), 0u);
}

TEST(SpiceOutput, EveryFailureLineIsCaught) {
    for (const char* line : {"Error on line 4 or its substitute:",
                             "Warning: vector v(x) is not available",
                             "  error: unknown subckt",
                             "measure: Error: out of interval",
                             "doAnalyses: TRAN:  Timestep too small; time = 1.5e-09",
                             "tran simulation(s) aborted",
                             "Warning: singular matrix:  check node out",
                             "GMIN stepping failed",
                             "source stepping failed"}) {
        std::string text = line;
        sds::OutputScan scan = sds::scan_output(text + "\nSDS_END\n");
        ASSERT_EQ(scan.problems.size(), 1u) << line;
        EXPECT_NE(scan.problems[0].find(text.substr(text.find_first_not_of(' '))), std::string::npos);
    }
}

TEST(SpiceOutput, EndMarkerMustStandAlone) {
    EXPECT_TRUE(sds::scan_output("  SDS_END  \n").end_marker);
    EXPECT_FALSE(sds::scan_output("echo SDS_END\n").end_marker);
    EXPECT_FALSE(sds::scan_output("SDS_ENDX\n").end_marker);
    EXPECT_FALSE(sds::scan_output("").end_marker);
}

TEST(SpiceOutput, LaterValueWins) {
    sds::OutputScan scan = sds::scan_output("x = 1\nx = 2.5e-3\n");
    EXPECT_DOUBLE_EQ(scan.values["x"], 2.5e-3);
    scan = sds::scan_output("x = 2.5e-3\nx = 1\n");
    EXPECT_DOUBLE_EQ(scan.values["x"], 1.0);
}

TEST(SpiceOutput, NonFiniteValueFails) {
    for (const char* line : {"x = nan", "x = -nan", "x = inf", "w = -inf", "x = 1e999", "x = NaN at= 1e-9"}) {
        sds::OutputScan scan = sds::scan_output(std::string(line) + "\n");
        ASSERT_EQ(scan.problems.size(), 1u) << line;
        EXPECT_NE(scan.problems[0].find("not finite"), std::string::npos) << scan.problems[0];
        EXPECT_TRUE(scan.values.empty());
    }
}

TEST(SpiceOutput, GarbledValueFails) {
    for (const char* line : {"x = 1.0e-3,", "z = 0.0e+00,1.0e+00", "x = 12abc", "x = nan,"}) {
        sds::OutputScan scan = sds::scan_output(std::string(line) + "\n");
        ASSERT_EQ(scan.problems.size(), 1u) << line;
        EXPECT_TRUE(scan.values.empty()) << line;
    }
    EXPECT_TRUE(sds::scan_output("x = information\n").problems.empty());
}

TEST(SpiceOutput, NumbersParseWhole) {
    double value = 0.0;
    EXPECT_TRUE(sds::parse_number("-1.5e-3", value));
    EXPECT_DOUBLE_EQ(value, -1.5e-3);
    EXPECT_FALSE(sds::parse_number("1.5e-3x", value));
    EXPECT_FALSE(sds::parse_number("", value));
}

// ==== tables ==================================================================
TEST(SpiceOutput, TableRowsParse) {
    sds::Table rows = sds::parse_table(" 0.0e+00  1.0e+00 \n 1.0e-09  2.0e+00 \n\n 2.0e-09 -3.0e+00 \n",
                                       "out.txt", 2e-9);
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_DOUBLE_EQ(rows[2][0], 2e-9);
    EXPECT_DOUBLE_EQ(rows[2][1], -3.0);
}

TEST(SpiceOutput, GarbledTableFails) {
    EXPECT_NE(table_error("", 0).find("empty"), std::string::npos);
    EXPECT_NE(table_error("  \n\n", 0).find("empty"), std::string::npos);
    EXPECT_NE(table_error("0 1\n1e-9 volts\n", 0).find("line 2 does not parse"), std::string::npos);
    EXPECT_NE(table_error("0 1\n1e-9 nan\n", 0).find("not finite"), std::string::npos);
    EXPECT_NE(table_error("0 1\n1e-9 -inf\n", 0).find("not finite"), std::string::npos);
    EXPECT_NE(table_error("0 1\n1e-9 2 3\n", 0).find("columns"), std::string::npos);
}

TEST(SpiceOutput, SpanLimitIsTenthOfAPercent) {
    EXPECT_EQ(table_error("0 0\n9.9911e-9 1\n", 10e-9), "");
    EXPECT_EQ(table_error("0 0\n10e-9 1\n", 10e-9), "");
    EXPECT_NE(table_error("0 0\n9.9889e-9 1\n", 10e-9).find("short of the span"), std::string::npos);
}

TEST(SpiceOutput, SpanTakesTheLargestTime) {
    EXPECT_EQ(table_error("0 0\n10e-9 1\n5e-9 2\n", 10e-9), "");
    EXPECT_EQ(table_error("0 0\n5e-9 2\n10e-9 1\n", 10e-9), "");
    EXPECT_NE(table_error("10e-9 0\n0 1\n", 20e-9).find("reaches 1e-08"), std::string::npos);
    EXPECT_NE(table_error("0 1\n10e-9 0\n", 20e-9).find("reaches 1e-08"), std::string::npos);
}

TEST(SpiceOutput, CachedTableRulesMatch) {
    EXPECT_NO_THROW(sds::check_table({{0, 1}, {1e-9, 2}}, "t", 1e-9));
    EXPECT_THROW(sds::check_table({}, "t", 0), sds::Error);
    EXPECT_THROW(sds::check_table({{0, 1}, {1e-9}}, "t", 0), sds::Error);
    EXPECT_THROW(sds::check_table({{0, NAN}}, "t", 0), sds::Error);
    EXPECT_THROW(sds::check_table({{0, 1}, {0.9e-9, 2}}, "t", 1e-9), sds::Error);
}
