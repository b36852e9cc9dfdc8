// ------------------------------------------------------------------------------
// test_model_driver.cpp    stage checks and charge integration
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <limits>
#include <string>

#include "../cases/expect_error.hpp"
#include "common/error.hpp"
#include "model/driver.hpp"

namespace {

const std::vector<sds::Axis> plane = {{-0.2, 2.0, 8}, {-0.3, 2.1, 9}};

template <typename Field>
sds::GridTable sample(const std::vector<sds::Axis>& axes, Field field) {
    Eigen::VectorXd values(axes[0].count * axes[1].count);
    for (int i = 0; i < axes[0].count; ++i)
        for (int j = 0; j < axes[1].count; ++j)
            values[i * axes[1].count + j] = field(axes[0].at(i), axes[1].at(j));
    return sds::GridTable(axes, values);
}

// Charge with C_oo and C_oi quadratic along their integration legs, so the
// interpolants integrate exactly.
double charge(double vi, double vo) {
    return 1e-15 * (2.0 * vo + 0.4 * vo * vo * vo - 0.3 * vi * vi * vo - 0.5 * vi +
                    0.2 * vi * vi * vi);
}
double c_self(double vi, double vo) { return 1e-15 * (2.0 + 1.2 * vo * vo - 0.3 * vi * vi); }
double c_input(double vi, double vo) {
    return 1e-15 * (-0.6 * vi * vo - 0.5 + 0.6 * vi * vi);
}

sds::DriverStage two_axis_stage() {
    sds::DriverStage stage;
    stage.axis_names = {"vin", "vout"};
    stage.current.push_back(sample(plane, [](double vi, double vo) { return vi - vo; }));
    stage.charge.push_back(sample(plane, [](double, double vo) { return vo; }));
    return stage;
}

}  // namespace

// ==== stage ===================================================================
TEST(ModelDriver, AcceptsAWellFormedStage) {
    sds::DriverStage stage = two_axis_stage();
    EXPECT_NO_THROW(sds::check_stage(stage));
    EXPECT_EQ(sds::state_count(stage), 1);
}

TEST(ModelDriver, GarbledStagesThrow) {
    sds::DriverStage empty;
    EXPECT_THROW(sds::check_stage(empty), sds::Error);

    sds::DriverStage names = two_axis_stage();
    names.axis_names.pop_back();
    EXPECT_THROW(sds::check_stage(names), sds::Error);

    sds::DriverStage missing = two_axis_stage();
    missing.charge.clear();
    EXPECT_THROW(sds::check_stage(missing), sds::Error);

    sds::DriverStage shifted = two_axis_stage();
    std::vector<sds::Axis> other = plane;
    other[1].max = 2.2;
    shifted.charge[0] = sample(other, [](double, double vo) { return vo; });
    EXPECT_THROW(sds::check_stage(shifted), sds::Error);

    sds::DriverStage flat;
    flat.axis_names = {"vin"};
    flat.current.push_back(sds::GridTable({{0.0, 1.0, 4}}, Eigen::VectorXd::Zero(4)));
    flat.charge.push_back(sds::GridTable({{0.0, 1.0, 4}}, Eigen::VectorXd::Zero(4)));
    EXPECT_THROW(sds::check_stage(flat), sds::Error);
}

// ==== charge ==================================================================
TEST(ModelDriver, IntegratedChargeMatchesItsSource) {
    sds::GridTable self = sample(plane, c_self);
    sds::GridTable input = sample(plane, c_input);
    sds::GridTable integrated = sds::integrate_charge(self, input);
    ASSERT_EQ(integrated.dimension(), 2);

    double origin = charge(plane[0].min, plane[1].min);
    for (int i = 0; i < plane[0].count; ++i) {
        for (int j = 0; j < plane[1].count; ++j) {
            double expected = charge(plane[0].at(i), plane[1].at(j)) - origin;
            EXPECT_NEAR(integrated.values()[integrated.index({i, j})], expected, 1e-27)
                << i << ", " << j;
        }
    }

    // Off the grid the slope of the charge interpolant follows the
    // capacitances within 0.05 fF, because the charge is cubic (measured
    // 0.04 fF at these points, last interval included).
    for (auto p : {std::vector<double>{1.93, 2.05}, std::vector<double>{0.31, -0.17}}) {
        double gradient[2];
        integrated.value(p.data(), gradient);
        EXPECT_NEAR(gradient[1], c_self(p[0], p[1]), 0.05e-15);
        EXPECT_NEAR(gradient[0], c_input(p[0], p[1]), 0.05e-15);
    }
}

TEST(ModelDriver, ChargeIntegrationRejectsMismatchedTables) {
    sds::GridTable self = sample(plane, c_self);
    std::vector<sds::Axis> other = plane;
    other[0].count = 9;
    EXPECT_THROW(sds::integrate_charge(self, sample(other, c_input)), sds::Error);
    sds::GridTable line({{0.0, 1.0, 4}}, Eigen::VectorXd::Zero(4));
    EXPECT_THROW(sds::integrate_charge(line, line), sds::Error);
    EXPECT_THROW(sds::integrate_charge(self, line), sds::Error);
}

// ==== charge from fitted capacitances =========================================
namespace {

// Q = 1 + v . b + v' M v on three axes of unequal span and count, so every
// corner of the table differs; the gradient is exact in volts.
const std::vector<sds::Axis> fitted_axes = {{-0.36, 2.16, 8}, {-0.3, 2.1, 9}, {-0.4, 2.2, 14}};
const double linear[3] = {0.7, -0.2, 0.45};
const double quadratic[3][3] = {{0.3, 0.05, -0.1}, {0.05, -0.2, 0.15}, {-0.1, 0.15, 0.25}};

double potential(const double* v) {
    double q = 1.0;
    for (int j = 0; j < 3; ++j) {
        q += linear[j] * v[j];
        for (int k = 0; k < 3; ++k) q += v[j] * quadratic[j][k] * v[k];
    }
    return q;
}

sds::FittedMean slope_of(int axis) {
    return [axis](const Eigen::MatrixXd& points, Eigen::VectorXd& mean) {
        mean.resize(points.rows());
        for (Eigen::Index r = 0; r < points.rows(); ++r) {
            double v[3];
            for (int k = 0; k < 3; ++k)
                v[k] = fitted_axes[k].min + points(r, k) * (fitted_axes[k].max - fitted_axes[k].min);
            double slope = linear[axis];
            for (int k = 0; k < 3; ++k) slope += 2 * quadratic[axis][k] * v[k];
            mean(r) = slope;
        }
    };
}

}  // namespace

TEST(ModelDriver, FittedChargeOfThreeAxesIsThePotential) {
    auto table = sds::integrate_fitted_gradient(fitted_axes, {slope_of(0), slope_of(1), slope_of(2)});
    const double first[3] = {fitted_axes[0].min, fitted_axes[1].min, fitted_axes[2].min};
    // nodes, and points off the grid on every axis with the last interval
    for (const auto& v : std::vector<std::array<double, 3>>{
             {2.16, 2.1, 2.2}, {0.0, 0.3, -0.2}, {1.23, 1.71, 0.87}, {2.05, 2.0, 2.1}, {-0.3, -0.25, -0.35}}) {
        double expected = potential(v.data()) - potential(first);
        EXPECT_NEAR(table.value(v.data()), expected, 1e-12) << v[0] << " " << v[1] << " " << v[2];
    }
    EXPECT_DOUBLE_EQ(table.value(first), 0.0);
}

TEST(ModelDriver, FittedChargeKeepsAStepAtANode) {
    // dQ/dv_out is 2 below 0.9 V and 3 above, a node of the output axis
    const std::vector<sds::Axis> axes = {{0.0, 1.8, 7}, {-0.3, 2.1, 9}};
    auto across = [](const Eigen::MatrixXd& points, Eigen::VectorXd& mean) {
        mean = Eigen::VectorXd::Constant(points.rows(), 0.5);
    };
    auto along = [&](const Eigen::MatrixXd& points, Eigen::VectorXd& mean) {
        mean.resize(points.rows());
        for (Eigen::Index r = 0; r < points.rows(); ++r) mean(r) = -0.3 + points(r, 1) * 2.4 < 0.9 ? 2.0 : 3.0;
    };
    auto table = sds::integrate_fitted_gradient(axes, {across, along});
    for (int j = 0; j < 9; ++j) {
        double vo = axes[1].at(j), vi = 1.2;
        double expected = 0.5 * vi + (vo < 0.9 ? 2.0 * (vo + 0.3) : 2.0 * 1.2 + 3.0 * (vo - 0.9));
        double point[2] = {vi, vo};
        EXPECT_NEAR(table.value(point), expected, 1e-12) << vo;
    }
}

TEST(ModelDriver, FittedChargeRejectsGarbledInput) {
    expect_error([&] { sds::integrate_fitted_gradient(fitted_axes, {slope_of(0), slope_of(1)}); },
                 "2 capacitances for 3 axes");
    auto broken = [](const Eigen::MatrixXd& points, Eigen::VectorXd& mean) {
        mean = Eigen::VectorXd::Constant(points.rows(), std::numeric_limits<double>::quiet_NaN());
    };
    expect_error([&] { sds::integrate_fitted_gradient(fitted_axes, {slope_of(0), broken, slope_of(2)}); },
                 "against axis 1 is not a number");
    expect_error([&] { sds::integrate_fitted_gradient({{0.0, 1.0, 1}}, {slope_of(0)}); }, "fewer than two nodes");
}
