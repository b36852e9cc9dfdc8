// ------------------------------------------------------------------------------
// test_model_waveform.cpp    piecewise-linear input waveform
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>

#include "common/error.hpp"
#include "model/waveform.hpp"

namespace {

// three segments with different slopes, every point at a different voltage
sds::Waveform bent() { return sds::Waveform({1e-12, 3e-12, 4e-12, 8e-12}, {0.1, 0.5, 1.7, 0.9}); }

}  // namespace

// ==== lookup ==================================================================
TEST(ModelWaveform, InterpolatesEverySegmentAndHoldsTheEnds) {
    sds::Waveform wave = bent();
    EXPECT_DOUBLE_EQ(wave.at(0.0), 0.1);
    EXPECT_NEAR(wave.at(2e-12), 0.3, 1e-15);
    EXPECT_NEAR(wave.at(3.25e-12), 0.8, 1e-14);
    EXPECT_NEAR(wave.at(7e-12), 1.1, 1e-14);   // last segment
    EXPECT_DOUBLE_EQ(wave.at(9e-12), 0.9);
    EXPECT_NEAR(wave.slope(7e-12), -0.8 / 4e-12, 1.0);
    EXPECT_DOUBLE_EQ(wave.slope(9e-12), 0.0);
    EXPECT_DOUBLE_EQ(wave.lowest(), 0.1);
    EXPECT_DOUBLE_EQ(wave.highest(), 1.7);
}

TEST(ModelWaveform, RampHasTwoBreakpoints) {
    sds::Waveform ramp = sds::Waveform::ramp(1.8, 0.0, 5e-12, 100e-12);
    ASSERT_EQ(ramp.breakpoints().size(), 2u);
    EXPECT_DOUBLE_EQ(ramp.start(), 5e-12);
    EXPECT_DOUBLE_EQ(ramp.end(), 105e-12);
    EXPECT_NEAR(ramp.at(55e-12), 0.9, 1e-14);
}

// ==== crossing ================================================================
TEST(ModelWaveform, FindsCrossingsInBothDirections) {
    sds::Waveform wave = bent();
    EXPECT_NEAR(wave.crossing(0.3, true), 2e-12, 1e-24);
    EXPECT_NEAR(wave.crossing(1.1, true), 3.5e-12, 1e-24);
    EXPECT_NEAR(wave.crossing(1.1, false), 7e-12, 1e-24);
    EXPECT_NEAR(wave.crossing(1.1, true, 3.2e-12), 3.5e-12, 1e-24);
    EXPECT_THROW(wave.crossing(0.3, true, 2.5e-12), sds::Error);
    EXPECT_THROW(wave.crossing(1.1, true, 3.6e-12), sds::Error);
    EXPECT_THROW(wave.crossing(0.3, false), sds::Error);
    EXPECT_THROW(wave.crossing(1.8, true), sds::Error);
}

// ==== construction ============================================================
TEST(ModelWaveform, GarbledPointsThrow) {
    EXPECT_THROW(sds::Waveform({}, {}), sds::Error);
    EXPECT_THROW(sds::Waveform({0.0, 1e-12}, {0.0}), sds::Error);
    EXPECT_THROW(sds::Waveform({0.0, 0.0}, {0.0, 1.0}), sds::Error);
    EXPECT_THROW(sds::Waveform({1e-12, 0.0}, {0.0, 1.0}), sds::Error);
    EXPECT_THROW(sds::Waveform({0.0, 1e-12}, {0.0, std::nan("")}), sds::Error);
    EXPECT_NO_THROW(sds::Waveform({0.0}, {0.7}));
    EXPECT_THROW(sds::Waveform::ramp(0.0, 1.8, 0.0, 0.0), sds::Error);
    EXPECT_THROW(sds::Waveform::ramp(0.9, 0.9, 0.0, 1e-12), sds::Error);
}
