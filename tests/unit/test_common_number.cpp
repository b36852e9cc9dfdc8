// ------------------------------------------------------------------------------
// test_common_number.cpp    general and fixed number text
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <limits>

#include "common/error.hpp"
#include "common/number.hpp"

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

}  // namespace

// ==== general format ==========================================================
TEST(CommonNumber, GeneralKeepsEverySignificantDigit) {
    EXPECT_EQ(sds::format_number(1.234567891), "1.234567891");
    EXPECT_EQ(sds::format_number(1.2345678912), "1.234567891");
    EXPECT_EQ(sds::format_number(-1.2345678916e-13), "-1.234567892e-13");
    EXPECT_EQ(sds::format_number(0.1 + 0.2, 17), "0.30000000000000004");
    EXPECT_EQ(sds::format_number(0.1 + 0.2), "0.3");
    EXPECT_EQ(sds::format_number(1234567.0, 6), "1.23457e+06");
    EXPECT_EQ(sds::format_number(2.5e-15, 4), "2.5e-15");
    EXPECT_EQ(sds::format_number(-42.0, 9), "-42");
}

TEST(CommonNumber, GeneralZeroHasNoSign) {
    EXPECT_EQ(sds::format_number(0.0), "0");
    EXPECT_EQ(sds::format_number(-0.0), "0");
    EXPECT_EQ(sds::format_number(-0.0, 4), "0");
    EXPECT_EQ(sds::format_number(-1e-300), "-1e-300");
}

TEST(CommonNumber, GeneralNanAndInfinity) {
    EXPECT_EQ(sds::format_number(not_a_number), "nan");
    EXPECT_EQ(sds::format_number(-not_a_number), "nan");
    EXPECT_EQ(sds::format_number(infinity), "inf");
    EXPECT_EQ(sds::format_number(-infinity), "-inf");
}

TEST(CommonNumber, GeneralRejectsDigitsOutOfRange) {
    EXPECT_NO_THROW(sds::format_number(1.0, 1));
    EXPECT_NO_THROW(sds::format_number(1.0, 17));
    EXPECT_THROW(sds::format_number(1.0, 0), sds::Error);
    EXPECT_THROW(sds::format_number(1.0, 18), sds::Error);
}

// ==== fixed format ============================================================
TEST(CommonNumber, FixedRoundsToDecimals) {
    EXPECT_EQ(sds::format_fixed(43.3333, 2), "43.33");
    EXPECT_EQ(sds::format_fixed(-23.75, 1), "-23.8");
    EXPECT_EQ(sds::format_fixed(1000.0, 0), "1000");
    EXPECT_EQ(sds::format_fixed(0.123456789012, 12), "0.123456789012");
    EXPECT_EQ(sds::format_fixed(1e300, 2).size(), 304u);
}

TEST(CommonNumber, FixedDropsMinusOfRoundedZero) {
    EXPECT_EQ(sds::format_fixed(0.0, 2), "0.00");
    EXPECT_EQ(sds::format_fixed(-0.0, 2), "0.00");
    EXPECT_EQ(sds::format_fixed(-0.004, 2), "0.00");
    EXPECT_EQ(sds::format_fixed(-0.4, 0), "0");
    EXPECT_EQ(sds::format_fixed(-0.006, 2), "-0.01");
    EXPECT_EQ(sds::format_fixed(-0.5001, 0), "-1");
}

TEST(CommonNumber, FixedNanAndInfinity) {
    EXPECT_EQ(sds::format_fixed(not_a_number, 2), "nan");
    EXPECT_EQ(sds::format_fixed(-not_a_number, 2), "nan");
    EXPECT_EQ(sds::format_fixed(-infinity, 2), "-inf");
}

TEST(CommonNumber, FixedRejectsDecimalsOutOfRange) {
    EXPECT_NO_THROW(sds::format_fixed(1.0, 0));
    EXPECT_NO_THROW(sds::format_fixed(1.0, 20));
    EXPECT_THROW(sds::format_fixed(1.0, -1), sds::Error);
    EXPECT_THROW(sds::format_fixed(1.0, 21), sds::Error);
}
