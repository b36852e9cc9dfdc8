// ------------------------------------------------------------------------------
// test_flow_current.cpp    output current sign and axis order
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

#include "../cases/flow/flow_case.hpp"
#include "flow/stage.hpp"

TEST(FlowCurrent, SignAndAxisOrderAgainstPlainDeck) {
    flow_case::Scratch scratch("flow_current");
    sds::JobPool pool(scratch.work(), flow_case::shared_cache());
    auto context = flow_case::inverter("hdll");
    sds::ArcSpec arc;
    arc.pin = "A";
    int runs = 0;
    auto points = sds::measure_points(context, arc, {{0.0, 0.9}, {1.8, 0.9}, {0.9, 0.0}}, 0, sds::SamplingOptions{},
                                      pool, runs);
    ASSERT_EQ(points.size(), 3u);
    for (const auto& point : points) ASSERT_TRUE(point.ok) << point.error;

    // pull-up drives into the output, pull-down draws from it
    EXPECT_GT(points[0].current, 0.0);
    EXPECT_LT(points[1].current, 0.0);

    for (const auto& point : points) {
        double reference = flow_case::reference_current(context, pool, point.vi, point.vo);
        std::cout << "I(vi " << point.vi << ", vo " << point.vo << "): measure_points " << point.current
                  << " A, plain deck " << reference << " A\n";
        EXPECT_NEAR(point.current, reference, 1e-6 * std::abs(reference));
    }

    // swapped voltages give another current
    EXPECT_GT(std::abs(points[2].current - points[0].current), 0.05 * std::abs(points[0].current));
}
