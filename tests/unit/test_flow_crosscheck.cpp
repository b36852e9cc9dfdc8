// ------------------------------------------------------------------------------
// test_flow_crosscheck.cpp    pin charge along a made-up stage
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <functional>
#include <limits>

#include "common/error.hpp"
#include "flow/crosscheck.hpp"

namespace {

constexpr double vdd = 1.8;
constexpr double ff = 1e-15;
const std::vector<sds::Axis> axes = {{-0.36, 2.16, 15}, {-0.6, 2.4, 17}};

sds::GridTable sample(const std::function<double(double, double)>& field) {
    Eigen::VectorXd values(axes[0].count * axes[1].count);
    for (int i = 0; i < axes[0].count; ++i)
        for (int j = 0; j < axes[1].count; ++j) values[i * axes[1].count + j] = field(axes[0].at(i), axes[1].at(j));
    return sds::GridTable(axes, values, {"v_A", "v_out"});
}

// Linear inverter (output settles at vdd - vi) with constant output
// capacitance, and an input row whose C_ii grows with the input voltage.
struct MadeUp {
    sds::SampledStage stage;
    sds::DriverStage driver;
    double c_ii0 = 2.0 * ff, c_ii_slope = 0.5 * ff, c_io = -0.6 * ff;
};

MadeUp made_up() {
    MadeUp m;
    m.stage.vdd = vdd;
    m.stage.arc.pin = "A";
    m.stage.arc.negative = true;
    m.stage.c_ii = sample([&](double vi, double) { return m.c_ii0 + m.c_ii_slope * vi; });
    m.stage.c_io = sample([&](double, double) { return m.c_io; });
    m.driver.axis_names = {"v_A", "v_out"};
    m.driver.current = {sample([](double vi, double vo) { return 1e-4 * (vdd - vi - vo); })};
    m.driver.charge = {sds::integrate_charge(sample([](double, double) { return 2.0 * ff; }),
                                             sample([](double, double) { return 0.0; }))};
    return m;
}

sds::LibertyHeader header() {
    sds::LibertyHeader h;
    h.slew_lower_threshold_pct_rise = h.slew_lower_threshold_pct_fall = 20.0;
    h.slew_upper_threshold_pct_rise = h.slew_upper_threshold_pct_fall = 80.0;
    h.input_threshold_pct_rise = h.input_threshold_pct_fall = 50.0;
    h.output_threshold_pct_rise = h.output_threshold_pct_fall = 50.0;
    h.slew_derate_from_library = 0.75;
    return h;
}

}  // namespace

// Q = integral of C_ii dVi + C_io dVo, with Vo going from vdd to 0 on a rise.
TEST(FlowCrosscheck, PinChargeOfMadeUpStage) {
    auto m = made_up();
    double rise = sds::pin_charge_from_model(m.stage, m.driver, header(), true, 100e-12, 10 * ff);
    double fall = sds::pin_charge_from_model(m.stage, m.driver, header(), false, 100e-12, 10 * ff);
    double input_part = m.c_ii0 * vdd + 0.5 * m.c_ii_slope * vdd * vdd;
    EXPECT_NEAR(rise, input_part - m.c_io * vdd, 1e-6 * input_part);
    EXPECT_NEAR(fall, -input_part + m.c_io * vdd, 1e-6 * input_part);
}

TEST(FlowCrosscheck, PinChargeRejectsGarbledInput) {
    auto m = made_up();
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(sds::pin_charge_from_model(m.stage, m.driver, header(), true, 100e-12, 0.0), sds::Error);
    EXPECT_THROW(sds::pin_charge_from_model(m.stage, m.driver, header(), true, nan, 10 * ff), sds::Error);
    EXPECT_THROW(sds::pin_charge_from_model(m.stage, m.driver, sds::LibertyHeader{}, true, 100e-12, 10 * ff),
                 sds::Error);

    auto no_row = m;
    no_row.stage.c_io = sds::GridTable();
    EXPECT_THROW(sds::pin_charge_from_model(no_row.stage, no_row.driver, header(), true, 100e-12, 10 * ff),
                 sds::Error);

    auto other_axes = m;
    other_axes.stage.c_ii = sds::GridTable({{-0.36, 2.16, 15}, {-0.5, 2.4, 17}}, m.stage.c_ii.values());
    EXPECT_THROW(sds::pin_charge_from_model(other_axes.stage, other_axes.driver, header(), true, 100e-12, 10 * ff),
                 sds::Error);

    // a positive-unate arc on an inverting stage settles against its sense
    auto wrong_sense = m;
    wrong_sense.stage.arc.negative = false;
    EXPECT_THROW(sds::pin_charge_from_model(wrong_sense.stage, wrong_sense.driver, header(), true, 100e-12, 10 * ff),
                 sds::Error);
}
