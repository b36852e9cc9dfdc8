// ------------------------------------------------------------------------------
// test_model_measure.cpp    delay and slew thresholds
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "../cases/expect_error.hpp"
#include "common/error.hpp"
#include "model/measure.hpp"

namespace {

constexpr double vdd = 1.8;
constexpr double ps = 1e-12;

// A straight output ramp over [30 ps, 130 ps]. Equal slopes at every point
// make the Hermite interpolant exactly linear.
sds::EvalResult output_ramp(bool rising) {
    sds::EvalResult result;
    result.ok = true;
    result.time = {30 * ps, 80 * ps, 130 * ps};
    result.volts.resize(3, 1);
    result.slopes.resize(3, 1);
    double slope = (rising ? vdd : -vdd) / (100 * ps);
    for (int k = 0; k < 3; ++k) {
        double fraction = 0.5 * k;
        result.volts(k, 0) = rising ? vdd * fraction : vdd * (1.0 - fraction);
        result.slopes(k, 0) = slope;
    }
    return result;
}

}  // namespace

// ==== edges ===================================================================
TEST(ModelMeasure, FallingOutputDelayAndSlew) {
    // input 50 % at 50 ps, output 50 % at 80 ps, 80 % at 50 ps, 20 % at 110 ps
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 100 * ps);
    sds::EvalResult result = output_ramp(false);
    sds::Thresholds thresholds;

    sds::EdgeTiming timing = sds::measure_edge(result, input, 0, false, vdd, thresholds);
    EXPECT_NEAR(timing.input_time, 50 * ps, 1e-6 * ps);
    EXPECT_NEAR(timing.delay, 30 * ps, 1e-6 * ps);
    EXPECT_NEAR(timing.upper_time, 50 * ps, 1e-6 * ps);
    EXPECT_NEAR(timing.lower_time, 110 * ps, 1e-6 * ps);
    EXPECT_NEAR(timing.slew, 60 * ps, 1e-6 * ps);

    thresholds.derate = 0.75;
    timing = sds::measure_edge(result, input, 0, false, vdd, thresholds);
    EXPECT_NEAR(timing.slew, 80 * ps, 1e-6 * ps);
    EXPECT_NEAR(timing.delay, 30 * ps, 1e-6 * ps);
}

TEST(ModelMeasure, RisingOutputDelayAndSlew) {
    // input 40 % at 60 ps, output 60 % at 90 ps, 10 to 90 % takes 80 ps
    sds::Waveform input = sds::Waveform::ramp(vdd, 0.0, 0.0, 100 * ps);
    sds::EvalResult result = output_ramp(true);
    sds::Thresholds thresholds;
    thresholds.input_fall = 0.4;
    thresholds.output_rise = 0.6;
    thresholds.slew_lower_rise = 0.1;
    thresholds.slew_upper_rise = 0.9;

    sds::EdgeTiming timing = sds::measure_edge(result, input, 0, true, vdd, thresholds);
    EXPECT_NEAR(timing.input_time, 60 * ps, 1e-6 * ps);
    EXPECT_NEAR(timing.output_time, 90 * ps, 1e-6 * ps);
    EXPECT_NEAR(timing.delay, 30 * ps, 1e-6 * ps);
    EXPECT_NEAR(timing.slew, 80 * ps, 1e-6 * ps);

    thresholds.derate = 0.75;
    timing = sds::measure_edge(result, input, 0, true, vdd, thresholds);
    EXPECT_NEAR(timing.slew, 80 * ps / 0.75, 1e-6 * ps);
}

TEST(ModelMeasure, LevelNeverCrossedThrows) {
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 100 * ps);
    sds::EvalResult result = output_ramp(false);
    sds::Thresholds thresholds;
    EXPECT_THROW(sds::measure_edge(result, input, 0, true, vdd, thresholds), sds::Error);

    // output only reaches 1.0 V, short of the 80 % slew point
    result.volts *= 1.0 / vdd;
    result.slopes *= 1.0 / vdd;
    EXPECT_THROW(sds::measure_edge(result, input, 0, false, vdd, thresholds), sds::Error);
}

// ==== limits ==================================================================
TEST(ModelMeasure, ThresholdLimitsAreEnforced) {
    sds::Thresholds good;
    EXPECT_NO_THROW(sds::check_thresholds(good));

    auto rejects = [](auto change, const std::string& name) {
        sds::Thresholds thresholds;
        change(thresholds);
        expect_error([&] { sds::check_thresholds(thresholds); }, "thresholds: " + name);
    };
    auto accepts = [](auto change) {
        sds::Thresholds thresholds;
        change(thresholds);
        EXPECT_NO_THROW(sds::check_thresholds(thresholds));
    };
    rejects([](sds::Thresholds& t) { t.input_rise = 0.0; }, "input_rise");
    accepts([](sds::Thresholds& t) { t.input_rise = 1e-9; });
    rejects([](sds::Thresholds& t) { t.input_fall = -1e-9; }, "input_fall");
    rejects([](sds::Thresholds& t) { t.output_fall = 1.0; }, "output_fall");
    accepts([](sds::Thresholds& t) { t.output_fall = 1.0 - 1e-9; });
    rejects([](sds::Thresholds& t) { t.output_rise = 1.0 + 1e-9; }, "output_rise");
    rejects([](sds::Thresholds& t) { t.slew_upper_rise = 1.0; }, "slew_upper_rise");
    rejects([](sds::Thresholds& t) { t.slew_lower_fall = 0.0; }, "slew_lower_fall");

    // unordered slew thresholds
    rejects([](sds::Thresholds& t) { t.slew_lower_rise = t.slew_upper_rise; }, "slew_lower_rise");
    accepts([](sds::Thresholds& t) { t.slew_lower_rise = t.slew_upper_rise - 1e-9; });
    rejects([](sds::Thresholds& t) { t.slew_upper_fall = t.slew_lower_fall; }, "slew_lower_fall");
    rejects([](sds::Thresholds& t) { t.slew_lower_fall = 0.9; },
            "slew_lower_fall (90 %) must be below slew_upper_fall");

    rejects([](sds::Thresholds& t) { t.derate = 0.0; }, "derate");
    accepts([](sds::Thresholds& t) { t.derate = 1e-9; });
    rejects([](sds::Thresholds& t) { t.derate = 1.0 + 1e-9; }, "derate");
    accepts([](sds::Thresholds& t) { t.derate = 1.0; });

    // garbled
    rejects([](sds::Thresholds& t) { t.input_fall = std::nan(""); }, "input_fall is nan");
    rejects([](sds::Thresholds& t) { t.derate = std::nan(""); }, "derate is nan");
}

TEST(ModelMeasure, ThresholdMessagesUseTheGivenNames) {
    sds::ThresholdNames names;
    names.source = "nokit header";
    names.slew_upper_fall = "upper_fall_pct";
    sds::Thresholds thresholds;
    thresholds.slew_upper_fall = 1.0;
    expect_error([&] { sds::check_thresholds(thresholds, names); }, "nokit header: upper_fall_pct is 100 % of vdd");
}

TEST(ModelMeasure, GarbledRequestsThrow) {
    sds::EvalResult result = output_ramp(false);
    sds::Thresholds thresholds;
    sds::Waveform flat({0.0, 100 * ps}, {0.9, 0.9});
    EXPECT_THROW(sds::measure_edge(result, flat, 0, false, vdd, thresholds), sds::Error);
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 100 * ps);
    EXPECT_THROW(sds::measure_edge(result, input, 0, false, 0.0, thresholds), sds::Error);
    EXPECT_THROW(sds::measure_edge(result, input, 1, false, vdd, thresholds), sds::Error);
    result.ok = false;
    result.error = "step limit";
    EXPECT_THROW(sds::measure_edge(result, input, 0, false, vdd, thresholds), sds::Error);
}

TEST(ModelMeasure, ResistorIntoCapacitorEdge) {
    // 1 kOhm into 10 fF behind a 100 ps ramp: on the ramp the output lags
    // the input by d = tau (1 - exp(-t / tau)), so the delay solves
    // d = tau (1 - exp(-(50 ps + d) / tau)), about 9.975 ps
    std::vector<sds::Axis> axes = {{-0.2, 2.0, 12}, {-0.2, 2.0, 12}};
    Eigen::VectorXd current(144);
    for (int i = 0; i < 12; ++i)
        for (int j = 0; j < 12; ++j)
            current[i * 12 + j] = (axes[0].at(i) - axes[1].at(j)) / 1e3;
    sds::DriverStage stage;
    stage.axis_names = {"vin", "vout"};
    stage.current.emplace_back(axes, current);
    stage.charge.emplace_back(axes, Eigen::VectorXd::Zero(144));
    sds::Network net(1);
    net.add_capacitor(0, sds::ground_node, 10e-15);
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 100 * ps);

    sds::EvalResult result = sds::evaluate(stage, net, input, Eigen::VectorXd::Zero(1),
                                           {0, 0.85 * vdd, true}, {});
    ASSERT_TRUE(result.ok) << result.error;
    sds::EdgeTiming timing = sds::measure_edge(result, input, 0, true, vdd, {});
    double tau = 10 * ps;
    double delay = tau;
    for (int i = 0; i < 50; ++i)
        delay = tau * -std::expm1(-(50 * ps + delay) / tau);
    EXPECT_NEAR(timing.delay, delay, 0.01 * ps);
}
