// ------------------------------------------------------------------------------
// test_views_nldm.cpp    NLDM interpolation, refinement and max capacitance
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <set>
#include <utility>

#include "../cases/expect_error.hpp"
#include "common/error.hpp"
#include "views/nldm.hpp"

namespace {

const double ps = 1e-12;
const double ns = 1e-9;
const double ff = 1e-15;

// ==== analytic arcs ===========================================================
// Delay and slew that are exactly bilinear in (slew, load).
sds::ArcPoint bilinear_arc(double slew, double load) {
    sds::ArcPoint point;
    point.ok = true;
    point.delay = 20 * ps + 0.3 * slew + 4e3 * load + 1e12 * slew * load;
    point.slew = 15 * ps + 0.1 * slew + 8e3 * load;
    return point;
}

// Delay bends sharply where the input slew passes knee.
sds::ArcEvaluator bent_arc(double knee, double height) {
    return [knee, height](double slew, double load) {
        sds::ArcPoint point = bilinear_arc(slew, load);
        point.delay += height * std::max(0.0, slew - knee) / knee;
        return point;
    };
}

// Counts calls and records any point asked for twice.
struct CountingArc {
    explicit CountingArc(sds::ArcEvaluator evaluator) : inner(std::move(evaluator)) {}

    sds::ArcEvaluator inner;
    std::set<std::pair<double, double>> seen;
    int calls = 0;
    int repeats = 0;

    sds::ArcEvaluator evaluator() {
        return [this](double slew, double load) {
            ++calls;
            if (!seen.insert({slew, load}).second) ++repeats;
            return inner(slew, load);
        };
    }
};

bool contains_between(const std::vector<double>& index, double low, double high) {
    return std::any_of(index.begin(), index.end(), [&](double x) { return x > low && x < high; });
}

// ==== table with unequal corners ==============================================
sds::NldmTable uneven_table() {
    sds::NldmTable table;
    table.slew_index = {10 * ps, 50 * ps, 200 * ps};
    table.load_index = {1 * ff, 5 * ff, 30 * ff};
    table.delay.resize(3, 3);
    table.delay << 11, 17, 41,
                   23, 29, 58,
                   37, 52, 97;
    table.delay *= ps;
    table.slew.resize(3, 3);
    table.slew << 5, 9, 30,
                  13, 19, 44,
                  31, 40, 73;
    table.slew *= ps;
    return table;
}

double bilinear(double v00, double v10, double v01, double v11, double row_fraction, double column_fraction) {
    return v00 * (1 - row_fraction) * (1 - column_fraction) + v10 * row_fraction * (1 - column_fraction) +
           v01 * (1 - row_fraction) * column_fraction + v11 * row_fraction * column_fraction;
}

}  // namespace

// ==== interpolation ===========================================================
TEST(ViewsNldm, InterpolatesOnGridPoints) {
    auto table = uneven_table();
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) {
            double slew = table.slew_index[i], load = table.load_index[j];
            EXPECT_DOUBLE_EQ(sds::interpolate(table, true, slew, load), table.delay(i, j));
            EXPECT_DOUBLE_EQ(sds::interpolate(table, false, slew, load), table.slew(i, j));
        }
}

TEST(ViewsNldm, InterpolatesOffGridFirstInterval) {
    auto table = uneven_table();
    double slew = 20 * ps, load = 2 * ff;
    double row = (20.0 - 10.0) / (50.0 - 10.0), column = (2.0 - 1.0) / (5.0 - 1.0);
    EXPECT_NEAR(sds::interpolate(table, true, slew, load), bilinear(11, 23, 17, 29, row, column) * ps, 1e-24);
    EXPECT_NEAR(sds::interpolate(table, false, slew, load), bilinear(5, 13, 9, 19, row, column) * ps, 1e-24);
}

TEST(ViewsNldm, InterpolatesOffGridLastInterval) {
    auto table = uneven_table();
    double slew = 170 * ps, load = 12 * ff;
    double row = (170.0 - 50.0) / (200.0 - 50.0), column = (12.0 - 5.0) / (30.0 - 5.0);
    EXPECT_NEAR(sds::interpolate(table, true, slew, load), bilinear(29, 52, 58, 97, row, column) * ps, 1e-24);
    EXPECT_NEAR(sds::interpolate(table, false, slew, load), bilinear(19, 40, 44, 73, row, column) * ps, 1e-24);

    // mixed intervals, last in one axis only
    row = (30.0 - 10.0) / (50.0 - 10.0);
    EXPECT_NEAR(sds::interpolate(table, true, 30 * ps, load), bilinear(17, 29, 41, 58, row, column) * ps, 1e-24);
}

TEST(ViewsNldm, InterpolationRefusesOutsideTable) {
    auto table = uneven_table();
    EXPECT_THROW(sds::interpolate(table, true, 9.99 * ps, 2 * ff), sds::Error);
    EXPECT_THROW(sds::interpolate(table, true, 200.01 * ps, 2 * ff), sds::Error);
    EXPECT_THROW(sds::interpolate(table, false, 20 * ps, 0.999 * ff), sds::Error);
    EXPECT_THROW(sds::interpolate(table, false, 20 * ps, 30.01 * ff), sds::Error);
    EXPECT_NO_THROW(sds::interpolate(table, true, 200 * ps, 30 * ff));
}

TEST(ViewsNldm, InterpolationRefusesGarbledTable) {
    auto table = uneven_table();
    table.delay.resize(3, 2);
    EXPECT_THROW(sds::interpolate(table, true, 20 * ps, 2 * ff), sds::Error);
    table = uneven_table();
    table.load_index = {1 * ff, 5 * ff, 5 * ff};
    EXPECT_THROW(sds::interpolate(table, false, 20 * ps, 2 * ff), sds::Error);
    table.load_index = {1 * ff};
    EXPECT_THROW(sds::interpolate(table, false, 20 * ps, 1 * ff), sds::Error);
}

// ==== refinement ==============================================================
TEST(ViewsNldm, BilinearArcNeedsNoRefinement) {
    CountingArc arc(bilinear_arc);
    sds::RefineReport report;
    auto table = sds::build_nldm(arc.evaluator(), 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, 16, 0.01, 0.5 * ps,
                                 &report);
    EXPECT_TRUE(report.ok) << report.error;
    EXPECT_EQ(table.slew_index.size(), 7u);
    EXPECT_EQ(table.load_index.size(), 7u);
    EXPECT_DOUBLE_EQ(table.slew_index.front(), 10 * ps);
    EXPECT_DOUBLE_EQ(table.slew_index.back(), 1500 * ps);
    EXPECT_NEAR(table.slew_index[1] / table.slew_index[0], table.slew_index[6] / table.slew_index[5], 1e-9);

    // 49 grid points, then 6*7 + 7*6 + 6*6 midpoints
    EXPECT_EQ(report.evaluations, 49 + 120);
    EXPECT_EQ(arc.calls, report.evaluations);
    EXPECT_EQ(arc.repeats, 0);
    EXPECT_EQ(report.remaining_misses, 0);
    EXPECT_LT(report.worst_ratio, 1e-6);
}

TEST(ViewsNldm, SharpBendGetsPoints) {
    const double knee = 137 * ps;
    CountingArc arc(bent_arc(knee, 40 * ps));
    sds::RefineReport report;
    auto table = sds::build_nldm(arc.evaluator(), 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, 16, 0.01, 0.5 * ps,
                                 &report);
    EXPECT_TRUE(report.ok) << report.error;
    EXPECT_EQ(arc.repeats, 0);
    EXPECT_GT(table.slew_index.size(), 7u);
    EXPECT_LE(table.slew_index.size(), 16u);
    EXPECT_EQ(table.load_index.size(), 7u);
    EXPECT_TRUE(std::is_sorted(table.slew_index.begin(), table.slew_index.end()));

    // points close in on the knee from both sides
    EXPECT_TRUE(contains_between(table.slew_index, knee / 1.15, knee));
    EXPECT_TRUE(contains_between(table.slew_index, knee, knee * 1.15));

    // the finished table holds the evaluator within tolerance off the grid
    for (double slew : {knee * 0.97, knee * 1.03, 700 * ps})
        for (double load : {3 * ff, 150 * ff}) {
            double exact = arc.inner(slew, load).delay;
            EXPECT_NEAR(sds::interpolate(table, true, slew, load), exact, std::max(0.02 * exact, 1 * ps));
        }
}

TEST(ViewsNldm, MaxPointsLimitIsExact) {
    const double knee = 137 * ps;
    sds::RefineReport free_report;
    auto table = sds::build_nldm(bent_arc(knee, 40 * ps), 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, 16, 0.01,
                                 0.5 * ps, &free_report);
    ASSERT_TRUE(free_report.ok) << free_report.error;
    int needed = static_cast<int>(table.slew_index.size());

    sds::RefineReport at_limit;
    sds::build_nldm(bent_arc(knee, 40 * ps), 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, needed, 0.01, 0.5 * ps,
                    &at_limit);
    EXPECT_TRUE(at_limit.ok) << at_limit.error;

    sds::RefineReport past_limit;
    auto short_table = sds::build_nldm(bent_arc(knee, 40 * ps), 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7,
                                       needed - 1, 0.01, 0.5 * ps, &past_limit);
    EXPECT_FALSE(past_limit.ok);
    EXPECT_EQ(static_cast<int>(short_table.slew_index.size()), needed - 1);
    EXPECT_GT(past_limit.remaining_misses, 0);
    EXPECT_GT(past_limit.worst_ratio, 1.0);
    EXPECT_EQ(past_limit.worst_quantity, "delay");
    EXPECT_NE(past_limit.error.find("miss tolerance"), std::string::npos) << past_limit.error;
}

TEST(ViewsNldm, TooFewPointsReportsWorstMiss) {
    sds::RefineReport report;
    auto table = sds::build_nldm(bent_arc(137 * ps, 40 * ps), 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 3, 4, 0.01,
                                 0.5 * ps, &report);
    EXPECT_FALSE(report.ok);
    EXPECT_LE(table.slew_index.size(), 4u);
    EXPECT_LE(table.load_index.size(), 4u);
    EXPECT_GT(report.worst_miss, 0.5 * ps);
    EXPECT_FALSE(report.error.empty());
}

TEST(ViewsNldm, UnfinishedRefinementWithoutReportThrows) {
    EXPECT_THROW(sds::build_nldm(bent_arc(137 * ps, 40 * ps), 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 3, 4),
                 sds::Error);
    EXPECT_NO_THROW(sds::build_nldm(bilinear_arc, 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff));
}

TEST(ViewsNldm, CentreMissGrowsBothIndices) {
    // a bump that vanishes on every grid line of the 2x2 start table
    auto arc = [](double slew, double load) {
        sds::ArcPoint point = bilinear_arc(slew, load);
        double slew_bump = (slew - 10 * ps) * (1000 * ps - slew) / (ps * ps);
        double load_bump = (load - 1 * ff) * (100 * ff - load) / (ff * ff);
        point.delay += 1e-6 * ps * slew_bump * load_bump;
        return point;
    };
    sds::RefineReport report;
    auto table = sds::build_nldm(arc, 10 * ps, 1000 * ps, 1 * ff, 100 * ff, 2, 3, 0.01, 0.5 * ps, &report);
    EXPECT_EQ(table.slew_index.size(), 3u);
    EXPECT_EQ(table.load_index.size(), 3u);
    EXPECT_NEAR(table.slew_index[1], 100 * ps, 1e-6 * ps);
    EXPECT_NEAR(table.load_index[1], 10 * ff, 1e-6 * ff);
}

TEST(ViewsNldm, LargerMissGetsTheLastPoint) {
    // one point of room, kinks in the first and the second slew interval
    const double low_knee = 20 * ps, high_knee = 300 * ps;
    for (bool low_larger : {true, false}) {
        SCOPED_TRACE(low_larger ? "low kink larger" : "high kink larger");
        double low_height = low_larger ? 30 * ps : 10 * ps;
        double high_height = low_larger ? 10 * ps : 30 * ps;
        auto arc = [=](double slew, double load) {
            sds::ArcPoint point = bilinear_arc(slew, load);
            point.delay += low_height * std::fabs(slew - low_knee) / low_knee +
                           high_height * std::fabs(slew - high_knee) / high_knee;
            return point;
        };
        sds::RefineReport report;
        auto table = sds::build_nldm(arc, 10 * ps, 1000 * ps, 1 * ff, 100 * ff, 3, 4, 0.0, 0.5 * ps, &report);
        ASSERT_EQ(table.slew_index.size(), 4u);
        double inserted = table.slew_index[low_larger ? 1 : 2];
        double expected = low_larger ? std::sqrt(10 * ps * 100 * ps) : std::sqrt(100 * ps * 1000 * ps);
        EXPECT_NEAR(inserted, expected, 1e-6 * expected);
    }
}

TEST(ViewsNldm, WorstMissPicksLargerQuantity) {
    // no room, delay bends along slew and slew along load
    for (bool delay_larger : {true, false}) {
        SCOPED_TRACE(delay_larger ? "delay larger" : "slew larger");
        double delay_height = delay_larger ? 40 * ps : 8 * ps;
        double slew_height = delay_larger ? 8 * ps : 40 * ps;
        auto arc = [=](double slew, double load) {
            sds::ArcPoint point = bilinear_arc(slew, load);
            point.delay += delay_height * std::fabs(slew - 300 * ps) / (300 * ps);
            point.slew += slew_height * std::fabs(load - 30 * ff) / (30 * ff);
            return point;
        };
        sds::RefineReport report;
        sds::build_nldm(arc, 10 * ps, 1000 * ps, 1 * ff, 100 * ff, 3, 3, 0.0, 0.5 * ps, &report);
        EXPECT_FALSE(report.ok);
        EXPECT_EQ(report.worst_quantity, delay_larger ? "delay" : "slew");
    }
}

TEST(ViewsNldm, EvaluatorFailurePropagates) {
    auto failing = [](double slew, double load) {
        if (slew > 500 * ps && load > 50 * ff) {
            sds::ArcPoint point;
            point.error = "nokit playback did not settle";
            return point;
        }
        return bilinear_arc(slew, load);
    };
    sds::RefineReport report;
    sds::build_nldm(failing, 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, 16, 0.01, 0.5 * ps, &report);
    EXPECT_FALSE(report.ok);
    EXPECT_NE(report.error.find("nokit playback did not settle"), std::string::npos) << report.error;
    EXPECT_THROW(sds::build_nldm(failing, 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff), sds::Error);
}

TEST(ViewsNldm, ThrowingOrNonFiniteEvaluatorIsAFailure) {
    auto throwing = [](double, double) -> sds::ArcPoint { throw sds::Error("nokit model file missing"); };
    sds::RefineReport report;
    sds::build_nldm(throwing, 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, 16, 0.01, 0.5 * ps, &report);
    EXPECT_FALSE(report.ok);
    EXPECT_NE(report.error.find("nokit model file missing"), std::string::npos) << report.error;

    auto not_finite = [](double slew, double load) {
        sds::ArcPoint point = bilinear_arc(slew, load);
        if (slew > 1000 * ps) point.slew = std::nan("");
        return point;
    };
    sds::build_nldm(not_finite, 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, 16, 0.01, 0.5 * ps, &report);
    EXPECT_FALSE(report.ok);
    EXPECT_NE(report.error.find("non-finite"), std::string::npos) << report.error;
}

TEST(ViewsNldm, RefinementArgumentLimits) {
    auto build = [](double slew_min, double slew_max, double load_min, double load_max, int initial, int maximum,
                    double rel_tol, double abs_tol) {
        sds::RefineReport report;
        sds::build_nldm(bilinear_arc, slew_min, slew_max, load_min, load_max, initial, maximum, rel_tol, abs_tol,
                        &report);
        return report.ok;
    };
    EXPECT_TRUE(build(10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 2, 2, 0.01, 0.5 * ps));
    EXPECT_THROW(build(10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 1, 16, 0.01, 0.5 * ps), sds::Error);
    EXPECT_THROW(build(10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, 6, 0.01, 0.5 * ps), sds::Error);
    EXPECT_THROW(build(0.0, 1500 * ps, 0.5 * ff, 300 * ff, 7, 16, 0.01, 0.5 * ps), sds::Error);
    EXPECT_THROW(build(10 * ps, 10 * ps, 0.5 * ff, 300 * ff, 7, 16, 0.01, 0.5 * ps), sds::Error);
    EXPECT_THROW(build(10 * ps, 1500 * ps, 300 * ff, 0.5 * ff, 7, 16, 0.01, 0.5 * ps), sds::Error);
    EXPECT_THROW(build(10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, 16, -0.01, 0.5 * ps), sds::Error);
    EXPECT_THROW(build(10 * ps, 1500 * ps, 0.5 * ff, 300 * ff, 7, 16, 0.0, 0.0), sds::Error);
    EXPECT_THROW(sds::build_nldm(sds::ArcEvaluator(), 10 * ps, 1500 * ps, 0.5 * ff, 300 * ff), sds::Error);
}

// ==== maximum capacitance =====================================================
TEST(ViewsNldm, MaxCapacitanceFindsTargetSlew) {
    // slew rises linearly with load: 1.5 ns at 185.625 fF
    auto arc = [](double slew, double load) {
        sds::ArcPoint point;
        point.ok = true;
        point.delay = 0.0;
        point.slew = 10 * ps + 0.05 * slew + 8e3 * load;
        return point;
    };
    double expected = (1.5 * ns - 10 * ps - 0.05 * 100 * ps) / 8e3;
    double found = sds::max_capacitance_for_slew(arc, 100 * ps, 1.5 * ns, 1 * ff, 1000 * ff);
    EXPECT_NEAR(found, expected, 2e-6 * expected);
}

TEST(ViewsNldm, MaxCapacitanceNeedsBracket) {
    auto arc = [](double, double load) {
        sds::ArcPoint point;
        point.ok = true;
        point.slew = 10 * ps + 8e3 * load;
        return point;
    };
    // 1.5 ns is reached at 186.25 fF, ranges end just short of it and just past it
    EXPECT_THROW(sds::max_capacitance_for_slew(arc, 100 * ps, 1.5 * ns, 1 * ff, 186 * ff), sds::Error);
    EXPECT_NO_THROW(sds::max_capacitance_for_slew(arc, 100 * ps, 1.5 * ns, 1 * ff, 187 * ff));
    EXPECT_THROW(sds::max_capacitance_for_slew(arc, 100 * ps, 1.5 * ns, 187 * ff, 1000 * ff), sds::Error);
    const double low = 2 * ff;
    EXPECT_DOUBLE_EQ(sds::max_capacitance_for_slew(arc, 100 * ps, 10 * ps + 8e3 * low, low, 10 * ff), low);
}

TEST(ViewsNldm, MaxCapacitanceRejectsFailureAndBadArguments) {
    auto failing = [](double, double) {
        sds::ArcPoint point;
        point.error = "nokit playback did not settle";
        return point;
    };
    try {
        sds::max_capacitance_for_slew(failing, 100 * ps, 1.5 * ns, 1 * ff, 1000 * ff);
        ADD_FAILURE() << "failure not reported";
    } catch (const sds::Error& error) {
        EXPECT_NE(std::string(error.what()).find("nokit playback did not settle"), std::string::npos);
    }
    EXPECT_THROW(sds::max_capacitance_for_slew(bilinear_arc, 100 * ps, 1.5 * ns, 0.0, 1000 * ff), sds::Error);
    EXPECT_THROW(sds::max_capacitance_for_slew(bilinear_arc, 100 * ps, 1.5 * ns, 10 * ff, 10 * ff), sds::Error);
    EXPECT_THROW(sds::max_capacitance_for_slew(bilinear_arc, 100 * ps, 0.0, 1 * ff, 1000 * ff), sds::Error);
    EXPECT_THROW(sds::max_capacitance_for_slew(bilinear_arc, 0.0, 1.5 * ns, 1 * ff, 1000 * ff), sds::Error);
}

// ==== load search of the weaker edge ==========================================
namespace {

sds::ArcEvaluator linear_edge(double per_farad) {
    return [per_farad](double, double load) {
        sds::ArcPoint point;
        point.ok = true;
        point.slew = 10 * ps + per_farad * load;
        return point;
    };
}

}  // namespace

TEST(ViewsNldm, WeakerEdgeSetsMaxCapacitanceInBothOrders) {
    // the weak edge reaches 1.5 ns at 186.25 fF, the strong one at 372.5 fF
    auto weak = linear_edge(8e3), strong = linear_edge(4e3);
    const double expected = (1.5 * ns - 10 * ps) / 8e3;
    double first = sds::weaker_edge_max_capacitance(weak, strong, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, 4);
    double second = sds::weaker_edge_max_capacitance(strong, weak, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, 4);
    EXPECT_NEAR(first, expected, 2e-6 * expected);
    EXPECT_DOUBLE_EQ(first, second);

    // Both edges reach the limit in the first range, so the result is the
    // bisection of each edge on that range.
    double direct = std::min(sds::max_capacitance_for_slew(weak, 100 * ps, 1.5 * ns, 1 * ff, 2000 * ff),
                             sds::max_capacitance_for_slew(strong, 100 * ps, 1.5 * ns, 1 * ff, 2000 * ff));
    EXPECT_EQ(sds::weaker_edge_max_capacitance(weak, strong, 100 * ps, 1.5 * ns, 1 * ff, 2000 * ff, 4), direct);
}

TEST(ViewsNldm, LoadDoublingsJustInsideAndJustPastTheLimit) {
    // from 100 fF one doubling reaches 186.25 fF
    auto weak = linear_edge(8e3), strong = linear_edge(4e3);
    EXPECT_NO_THROW(sds::weaker_edge_max_capacitance(weak, strong, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, 1));
    expect_error([&] { sds::weaker_edge_max_capacitance(weak, strong, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, 0); },
                 "output slew stays below");

    // A top exactly at the crossing is the answer. The limit is the slew the
    // edge itself gives there, because a contracted multiply-add rounds
    // 10 ps + 8e3 x 186.25 fF differently from two operations.
    const double crossing = 186.25 * ff;
    const double limit = weak(100 * ps, crossing).slew;
    double at = sds::weaker_edge_max_capacitance(weak, strong, 100 * ps, limit, 1 * ff, crossing, 0);
    EXPECT_DOUBLE_EQ(at, crossing);

    // the stronger edge need not reach the limit at all
    auto flat = [](double, double) {
        sds::ArcPoint point;
        point.ok = true;
        point.slew = 100 * ps;
        return point;
    };
    double alone = sds::weaker_edge_max_capacitance(flat, weak, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, 3);
    EXPECT_NEAR(alone, crossing, 2e-6 * crossing);
}

TEST(ViewsNldm, SlewThatNeverReachesTheLimitFails) {
    // slew saturates at 1 ns, short of the 1.5 ns limit
    auto saturating = [](double, double load) {
        sds::ArcPoint point;
        point.ok = true;
        point.slew = 1 * ns * load / (load + 100 * ff);
        return point;
    };
    expect_error(
        [&] { sds::weaker_edge_max_capacitance(saturating, saturating, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, 20); },
        "after 20 doublings");
}

TEST(ViewsNldm, WeakerEdgeSearchRejectsFailureAndBadArguments) {
    auto weak = linear_edge(8e3);
    auto failing = [](double, double) {
        sds::ArcPoint point;
        point.error = "nokit playback did not settle";
        return point;
    };
    auto garbled = [](double, double) {
        sds::ArcPoint point;
        point.ok = true;
        point.slew = std::numeric_limits<double>::quiet_NaN();
        return point;
    };
    expect_error([&] { sds::weaker_edge_max_capacitance(weak, failing, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, 4); },
                 "nokit playback did not settle");
    expect_error([&] { sds::weaker_edge_max_capacitance(garbled, weak, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, 4); },
                 "non-finite slew");
    expect_error([&] { sds::weaker_edge_max_capacitance(weak, weak, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, -1); },
                 "negative count");
    expect_error([&] { sds::weaker_edge_max_capacitance(weak, weak, 100 * ps, 1.5 * ns, 100 * ff, 100 * ff, 4); },
                 "load range");
    expect_error([&] { sds::weaker_edge_max_capacitance(weak, weak, 100 * ps, 0.0, 1 * ff, 100 * ff, 4); },
                 "target slew");
    expect_error([&] { sds::weaker_edge_max_capacitance(weak, nullptr, 100 * ps, 1.5 * ns, 1 * ff, 100 * ff, 4); },
                 "no evaluator");
}
