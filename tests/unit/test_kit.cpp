// ------------------------------------------------------------------------------
// test_kit.cpp    corner and library names
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/kit.hpp"

TEST(Kit, ParsesCornerNames) {
    auto tt = sds::parse_corner("tt_025C_1v80");
    EXPECT_EQ(tt.process, "tt");
    EXPECT_DOUBLE_EQ(tt.vdd, 1.80);
    EXPECT_DOUBLE_EQ(tt.temp, 25.0);
    auto ss = sds::parse_corner("ss_n40C_1v44");
    EXPECT_DOUBLE_EQ(ss.temp, -40.0);
    EXPECT_DOUBLE_EQ(ss.vdd, 1.44);
}

TEST(Kit, RejectsGarbledCorner) {
    EXPECT_THROW(sds::parse_corner("tt_25C"), sds::Error);
    EXPECT_THROW(sds::parse_corner(""), sds::Error);
}

TEST(Kit, RejectsUnknownKit) {
    EXPECT_THROW(sds::find_library("nokit"), sds::Error);
    EXPECT_EQ(sds::find_library("hdll").name, "sky130_fd_sc_hdll");
    EXPECT_EQ(sds::find_library("sky130_fd_sc_hd").short_name, "hd");
}

TEST(Kit, RejectsUnknownCell) {
    auto hd = sds::find_library("hd");
    EXPECT_EQ(sds::full_cell_name(hd, "inv_2"), "sky130_fd_sc_hd__inv_2");
    EXPECT_THROW(sds::full_cell_name(hd, "nokit_inv_9"), sds::Error);
}
