// ------------------------------------------------------------------------------
// test_model_driver.cpp    stage checks and charge integration
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>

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
