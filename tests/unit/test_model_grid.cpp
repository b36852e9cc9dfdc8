// ------------------------------------------------------------------------------
// test_model_grid.cpp    cubic Hermite grid tables
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <random>
#include <string>

#include "common/error.hpp"
#include "model/grid.hpp"

namespace {

using Field = std::function<double(const std::vector<double>&)>;

// Samples a field on the grid, last axis fastest.
sds::GridTable sample(const std::vector<sds::Axis>& axes, const Field& field,
                      std::vector<std::string> names = {}) {
    long size = 1;
    for (const auto& axis : axes)
        size *= axis.count;
    Eigen::VectorXd values(size);
    std::vector<double> point(axes.size());
    for (long flat = 0; flat < size; ++flat) {
        long rest = flat;
        for (int a = static_cast<int>(axes.size()) - 1; a >= 0; --a) {
            point[a] = axes[a].at(static_cast<int>(rest % axes[a].count));
            rest /= axes[a].count;
        }
        values[flat] = field(point);
    }
    return sds::GridTable(axes, values, std::move(names));
}

double quadratic(const std::vector<double>& p) {
    double x = p[0], y = p[1];
    return 1.0 + 2.0 * x - y + 3.0 * x * x + 0.3 * x * y - 2.0 * y * y + 0.5 * x * x * y * y;
}

double cubic(const std::vector<double>& p) {
    double x = p[0], y = p[1];
    return quadratic(p) + x * x * x - 0.5 * y * y * y + 0.7 * x * x * y;
}

const std::vector<sds::Axis> plane = {{0.0, 1.0, 6}, {-1.0, 2.0, 7}};

// off the grid in both axes, first, middle and last intervals
const std::vector<std::vector<double>> probes = {
    {0.05, -0.9}, {0.37, -0.61}, {0.52, 0.77}, {0.93, 1.87}, {0.99, 1.6}, {0.11, 1.93}};

// Largest error over a 101 x 101 sweep of the plane.
double sweep_error(const sds::GridTable& table, const Field& field) {
    double worst = 0.0;
    for (int i = 0; i <= 100; ++i) {
        for (int j = 0; j <= 100; ++j) {
            std::vector<double> p = {plane[0].min + 0.01 * i * (plane[0].max - plane[0].min),
                                     plane[1].min + 0.01 * j * (plane[1].max - plane[1].min)};
            worst = std::max(worst, std::abs(table.value(p.data()) - field(p)));
        }
    }
    return worst;
}

}  // namespace

// ==== axis ====================================================================
TEST(ModelGrid, AxisPointsAreUniform) {
    sds::Axis axis{-0.2, 2.0, 12};
    EXPECT_DOUBLE_EQ(axis.at(0), -0.2);
    EXPECT_DOUBLE_EQ(axis.at(11), 2.0);
    EXPECT_NEAR(axis.at(5), -0.2 + 5.0 * 0.2, 1e-15);
    EXPECT_NEAR(axis.step(), 0.2, 1e-15);
}

// ==== interpolation ===========================================================
TEST(ModelGrid, CornersOfTheTestTablesDiffer) {
    for (const Field& field : {Field(quadratic), Field(cubic)}) {
        std::vector<double> corners = {field({0.0, -1.0}), field({0.0, 2.0}), field({1.0, -1.0}),
                                       field({1.0, 2.0})};
        for (std::size_t i = 0; i < corners.size(); ++i)
            for (std::size_t j = i + 1; j < corners.size(); ++j)
                EXPECT_NE(corners[i], corners[j]);
    }
}

TEST(ModelGrid, ReproducesQuadraticsExactly) {
    sds::GridTable table = sample(plane, quadratic);
    for (const auto& p : probes) {
        double gradient[2];
        double value = table.value(p.data(), gradient);
        EXPECT_NEAR(value, quadratic(p), 1e-12) << p[0] << ", " << p[1];
        double x = p[0], y = p[1];
        EXPECT_NEAR(gradient[0], 2.0 + 6.0 * x + 0.3 * y + x * y * y, 1e-11);
        EXPECT_NEAR(gradient[1], -1.0 + 0.3 * x - 4.0 * y + x * x * y, 1e-11);
    }
}

TEST(ModelGrid, CubicErrorStaysBelowStatedFigure) {
    // Catmull-Rom slopes are exact only up to quadratics. On this grid
    // (h = 0.2 and 0.5) a 101 x 101 sweep of the cubic stays within 0.03
    // (0.027 when measured), and the grid nodes themselves are exact.
    sds::GridTable table = sample(plane, cubic);
    EXPECT_LT(sweep_error(table, cubic), 0.03);
    for (const auto& p : probes)
        EXPECT_NEAR(table.value(p.data()), cubic(p), 0.03);
    std::vector<double> node = {plane[0].at(4), plane[1].at(6)};
    EXPECT_NEAR(table.value(node.data()), cubic(node), 1e-12);
}

TEST(ModelGrid, ErrorShrinksWithTheCubeOfTheSpacing) {
    // halving h must cut the error by more than 4 (measured 6.3)
    std::vector<sds::Axis> fine = {{0.0, 1.0, 11}, {-1.0, 2.0, 13}};
    double coarse_error = sweep_error(sample(plane, cubic), cubic);
    double fine_error = sweep_error(sample(fine, cubic), cubic);
    EXPECT_LT(fine_error, coarse_error / 4.0);
}

TEST(ModelGrid, GradientMatchesFiniteDifferences) {
    sds::GridTable table = sample(plane, [](const std::vector<double>& p) {
        return std::sin(3.0 * p[0]) * std::exp(0.4 * p[1]) + p[0] * p[1];
    });
    for (const auto& p : probes) {
        double gradient[2];
        table.value(p.data(), gradient);
        for (int a = 0; a < 2; ++a) {
            std::vector<double> up = p, down = p;
            up[a] += 1e-6;
            down[a] -= 1e-6;
            double difference = (table.value(up.data()) - table.value(down.data())) / 2e-6;
            EXPECT_NEAR(gradient[a], difference, 1e-6);
        }
    }
}

TEST(ModelGrid, ValueAndGradientAreContinuousAcrossCells) {
    std::mt19937 generator(20240611);
    std::uniform_real_distribution<double> uniform(-1.0, 1.0);
    std::vector<sds::Axis> axes = {{0.0, 1.0, 6}, {0.0, 2.0, 5}};
    Eigen::VectorXd values(30);
    for (long i = 0; i < values.size(); ++i)
        values[i] = uniform(generator);
    for (long i : {0L, 4L, 25L, 29L})
        for (long j : {0L, 4L, 25L, 29L})
            if (i < j) {
                ASSERT_NE(values[i], values[j]);
            }
    sds::GridTable table(axes, values);

    const double epsilon = 1e-11;
    for (int a = 0; a < 2; ++a) {
        for (int node = 1; node + 1 < axes[a].count; ++node) {
            std::vector<double> left = {0.43, 1.37}, right = {0.43, 1.37};
            left[a] = axes[a].at(node) - epsilon;
            right[a] = axes[a].at(node) + epsilon;
            double gradient_left[2], gradient_right[2];
            double value_left = table.value(left.data(), gradient_left);
            double value_right = table.value(right.data(), gradient_right);
            EXPECT_NEAR(value_left, value_right, 1e-9);
            EXPECT_NEAR(gradient_left[0], gradient_right[0], 1e-9);
            EXPECT_NEAR(gradient_left[1], gradient_right[1], 1e-9);
        }
    }
}

TEST(ModelGrid, OneAxisTableWorksInTheLastInterval) {
    sds::GridTable table = sample({{0.0, 3.0, 4}}, [](const std::vector<double>& p) {
        return 2.0 - p[0] + 0.25 * p[0] * p[0];
    });
    double x = 2.7;
    double gradient;
    EXPECT_NEAR(table.value(&x, &gradient), 2.0 - 2.7 + 0.25 * 2.7 * 2.7, 1e-12);
    EXPECT_NEAR(gradient, -1.0 + 0.5 * 2.7, 1e-12);
}

TEST(ModelGrid, ThreeAndFourAxisTablesWork) {
    std::vector<sds::Axis> three = {{0.0, 1.8, 5}, {-0.2, 2.0, 6}, {0.0, 1.0, 4}};
    auto field3 = [](const std::vector<double>& p) {
        return 0.3 + p[0] - 2.0 * p[1] + 0.5 * p[2] + p[0] * p[2] - p[1] * p[1] + p[0] * p[1];
    };
    sds::GridTable table3 = sample(three, field3);
    std::vector<double> p3 = {1.71, 1.93, 0.87};
    double gradient3[3];
    EXPECT_NEAR(table3.value(p3.data(), gradient3), field3(p3), 1e-12);
    EXPECT_NEAR(gradient3[0], 1.0 + p3[2] + p3[1], 1e-11);
    EXPECT_NEAR(gradient3[1], -2.0 - 2.0 * p3[1] + p3[0], 1e-11);
    EXPECT_NEAR(gradient3[2], 0.5 + p3[0], 1e-11);

    std::vector<sds::Axis> four = {{0.0, 1.0, 4}, {0.0, 2.0, 5}, {-1.0, 1.0, 4}, {0.0, 3.0, 4}};
    auto field4 = [](const std::vector<double>& p) {
        return p[0] * p[3] - p[1] * p[2] + 2.0 * p[2] * p[2] + p[3];
    };
    sds::GridTable table4 = sample(four, field4);
    std::vector<double> p4 = {0.93, 1.81, 0.77, 2.71};
    EXPECT_NEAR(table4.value(p4.data()), field4(p4), 1e-12);
}

// ==== range ===================================================================
TEST(ModelGrid, LookupOffEachAxisThrowsNamingIt) {
    sds::GridTable table = sample(plane, quadratic, {"vin", "vout"});
    const std::vector<std::vector<double>> outside = {
        {-0.01, 0.5}, {1.01, 0.5}, {0.5, -1.01}, {0.5, 2.01}};
    const std::vector<std::string> label = {"vin", "vin", "vout", "vout"};
    for (std::size_t i = 0; i < outside.size(); ++i) {
        try {
            table.value(outside[i].data());
            ADD_FAILURE() << "no throw at case " << i;
        } catch (const sds::Error& error) {
            std::string message = error.what();
            EXPECT_NE(message.find(label[i]), std::string::npos) << message;
            EXPECT_NE(message.find("outside"), std::string::npos) << message;
        }
    }
}

TEST(ModelGrid, RangeMarginIsOneTrillionthOfTheSpan) {
    sds::GridTable table = sample(plane, quadratic);
    double span = 3.0;
    std::vector<double> inside = {0.5, 2.0 + 0.5e-12 * span};
    std::vector<double> beyond = {0.5, 2.0 + 2e-12 * span};
    EXPECT_NO_THROW(table.value(inside.data()));
    EXPECT_THROW(table.value(beyond.data()), sds::Error);
    std::vector<double> below = {0.0 - 2e-12, 0.5};
    EXPECT_THROW(table.value(below.data()), sds::Error);
    std::vector<double> nan = {std::nan(""), 0.5};
    EXPECT_THROW(table.value(nan.data()), sds::Error);
}

// ==== construction ============================================================
TEST(ModelGrid, GarbledConstructionThrows) {
    Eigen::VectorXd sixteen = Eigen::VectorXd::Ones(16);
    EXPECT_NO_THROW(sds::GridTable({{0.0, 1.0, 4}, {0.0, 1.0, 4}}, sixteen));
    EXPECT_THROW(sds::GridTable({{0.0, 1.0, 3}}, Eigen::VectorXd::Ones(3)), sds::Error);
    EXPECT_THROW(sds::GridTable({{0.0, 1.0, 4}, {0.0, 1.0, 4}}, Eigen::VectorXd::Ones(15)),
                 sds::Error);
    EXPECT_THROW(sds::GridTable({{1.0, 1.0, 4}}, Eigen::VectorXd::Ones(4)), sds::Error);
    EXPECT_THROW(sds::GridTable({{1.0, 0.5, 4}}, Eigen::VectorXd::Ones(4)), sds::Error);
    EXPECT_THROW(sds::GridTable({}, Eigen::VectorXd::Ones(1)), sds::Error);
    std::vector<sds::Axis> five(5, sds::Axis{0.0, 1.0, 4});
    EXPECT_THROW(sds::GridTable(five, Eigen::VectorXd::Ones(1024)), sds::Error);
    EXPECT_THROW(sds::GridTable({{0.0, 1.0, 4}}, Eigen::VectorXd::Ones(4), {"a", "b"}),
                 sds::Error);

    Eigen::VectorXd broken = sixteen;
    broken[7] = std::nan("");
    EXPECT_THROW(sds::GridTable({{0.0, 1.0, 4}, {0.0, 1.0, 4}}, broken), sds::Error);

    sds::GridTable empty;
    double x = 0.0;
    EXPECT_THROW(empty.value(&x), sds::Error);
}

TEST(ModelGrid, NodeIndexFollowsRowMajorOrder) {
    sds::GridTable table = sample(plane, quadratic);
    long flat = table.index({3, 5});
    EXPECT_EQ(flat, 3 * 7 + 5);
    EXPECT_NEAR(table.values()[flat], quadratic({plane[0].at(3), plane[1].at(5)}), 1e-15);
    EXPECT_THROW(table.index({6, 0}), sds::Error);
    EXPECT_THROW(table.index({0}), sds::Error);
}
