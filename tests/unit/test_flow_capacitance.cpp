// ------------------------------------------------------------------------------
// test_flow_capacitance.cpp    AC capacitance matrix of inv_2
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>

#include "../cases/flow/flow_case.hpp"
#include "common/error.hpp"
#include "flow/stage.hpp"

namespace {

constexpr double ff = 1e-15;

sds::ArcSpec pin_a() {
    sds::ArcSpec arc;
    arc.pin = "A";
    arc.negative = true;
    return arc;
}

sds::OperatingPoint measure_one(const sds::CellContext& context, sds::JobPool& pool, double vi, double vo) {
    int runs = 0;
    sds::SamplingOptions options;
    auto points = sds::measure_points(context, pin_a(), {{vi, vo}}, 0, options, pool, runs);
    if (points.size() != 1) throw sds::Error("measure_points gave " + std::to_string(points.size()) + " points");
    return points.front();
}

// Spread with two unequal differences, the larger one of `share` of the largest entry.
double spread_with(const std::array<double, 4>& high, int larger_at, int smaller_at, double share) {
    double largest = 0.0;
    for (double value : high) largest = std::max(largest, std::abs(value));
    std::array<double, 4> low = high;
    low[larger_at] += share * largest;
    low[smaller_at] -= 0.4 * share * largest;
    return sds::frequency_spread(low.data(), high.data());
}

}  // namespace

// ==== matrix at the origin ====================================================
TEST(FlowCapacitance, MatrixAtOrigin) {
    flow_case::Scratch scratch("flow_cap");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto point = measure_one(flow_case::inverter("hdll"), pool, 0.0, 0.0);
    ASSERT_TRUE(point.ok) << point.error;
    std::cout << "hdll inv_2 at (0, 0): Coo " << point.c_oo / ff << " fF, Coi " << point.c_oi / ff << " fF, Cio "
              << point.c_io / ff << " fF, Cii " << point.c_ii / ff << " fF, spread " << point.frequency_spread
              << "\n";
    EXPECT_NEAR(point.c_oo, 2.05 * ff, 0.02 * 2.05 * ff);
    EXPECT_NEAR(point.c_oi, -1.39 * ff, 0.02 * 1.39 * ff);
    EXPECT_NEAR(point.c_io, -0.59 * ff, 0.02 * 0.59 * ff);
}

TEST(FlowCapacitance, AddedOutputCapacitor) {
    flow_case::Scratch scratch("flow_cap_added");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto base = measure_one(flow_case::inverter("hdll"), pool, 0.0, 0.0);
    flow_case::write_netlist_copy(scratch.path(), "hdll", {"Cadded Y VGND 1e-15"});
    auto context = sds::load_cell(sds::find_library("hdll"), flow_case::typical(), "inv_2", scratch.path());
    auto added = measure_one(context, pool, 0.0, 0.0);
    ASSERT_TRUE(base.ok) << base.error;
    ASSERT_TRUE(added.ok) << added.error;
    std::ostringstream figures;
    figures << std::setprecision(9) << "1 fF added: Coo rises by " << (added.c_oo - base.c_oo) / ff
            << " fF, Coi moves by " << (added.c_oi - base.c_oi) / ff << " fF\n";
    std::cout << figures.str();
    EXPECT_NEAR(added.c_oo - base.c_oo, 1.00 * ff, 0.01 * ff);
    EXPECT_NEAR(added.c_oi, base.c_oi, 1e-4 * std::abs(base.c_oi));
}

// read_netlist refuses resistors, so the series resistor is a 0.42 by 4 um
// pfet held on by A = 0. At this point it measures about 150 kOhm in ngspice,
// which puts the corner with 10 fF near 100 MHz.
TEST(FlowCapacitance, HiddenNodeFailsThePoint) {
    flow_case::Scratch scratch("flow_cap_hidden");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto plain = measure_one(flow_case::inverter("hdll"), pool, 0.0, 1.8);
    ASSERT_TRUE(plain.ok) << plain.error;

    flow_case::write_netlist_copy(scratch.path(), "hdll",
                                  {"X9 hidden A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4",
                                   "Chidden hidden VGND 1e-14"});
    auto context = sds::load_cell(sds::find_library("hdll"), flow_case::typical(), "inv_2", scratch.path());
    auto point = measure_one(context, pool, 0.0, 1.8);
    std::cout << "hidden node: ok " << point.ok << ", spread " << point.frequency_spread << ", " << point.error
              << "\n";
    EXPECT_FALSE(point.ok);
    EXPECT_GT(point.frequency_spread, 0.01);
    EXPECT_NE(point.error.find("1000000 and 1000000000 Hz"), std::string::npos) << point.error;
}

// ==== spread ==================================================================
TEST(FlowCapacitance, SpreadAroundItsLimit) {
    const double limit = sds::SamplingOptions{}.frequency_limit;
    ASSERT_DOUBLE_EQ(limit, 0.01);
    const std::array<double, 4> largest_first = {2.05 * ff, -1.39 * ff, 1.50 * ff, -0.59 * ff};
    const std::array<double, 4> largest_last = {-0.59 * ff, 1.50 * ff, -1.39 * ff, 2.05 * ff};
    for (const auto& high : {largest_first, largest_last}) {
        for (auto [larger_at, smaller_at] : {std::pair{1, 2}, std::pair{2, 1}}) {
            for (double share : {0.0099, 0.0101}) {
                double spread = spread_with(high, larger_at, smaller_at, share);
                EXPECT_NEAR(spread, share, 1e-9);
                EXPECT_EQ(spread > limit, share > limit) << "share " << share;
            }
        }
    }
}

TEST(FlowCapacitance, SpreadRejectsGarbledMatrix) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    double good[4] = {2.05 * ff, -1.39 * ff, 1.50 * ff, -0.59 * ff};
    double with_nan[4] = {2.05 * ff, nan, 1.50 * ff, -0.59 * ff};
    double zeros[4] = {0.0, 0.0, 0.0, 0.0};
    EXPECT_THROW(sds::frequency_spread(with_nan, good), sds::Error);
    EXPECT_THROW(sds::frequency_spread(good, with_nan), sds::Error);
    EXPECT_THROW(sds::frequency_spread(zeros, zeros), sds::Error);
    EXPECT_THROW(sds::frequency_spread(good, zeros), sds::Error);
}
