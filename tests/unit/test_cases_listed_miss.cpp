// ------------------------------------------------------------------------------
// test_cases_listed_miss.cpp    the pending-list lookup of listed misses
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

#include "../cases/listed_miss.hpp"

namespace {

const std::string pending =
    "sds:corner:ss_n40C_1v44                 not characterised yet\n"
    "sds:pin-capacitance:sky130_fd_sc_hdll__inv_2   input row 5.31% from the transistor run\n";

}  // namespace

TEST(ListedMiss, RowWithItsMeasuredErrorIsFound) {
    EXPECT_TRUE(listed_miss::listed(pending, "sds:pin-capacitance:sky130_fd_sc_hdll__inv_2", "5.31%"));
}

TEST(ListedMiss, OtherErrorOrOtherRowIsNotFound) {
    EXPECT_FALSE(listed_miss::listed(pending, "sds:pin-capacitance:sky130_fd_sc_hdll__inv_2", "5.32%"));
    EXPECT_FALSE(listed_miss::listed(pending, "sds:pin-capacitance:sky130_fd_sc_hd__inv_2", "5.31%"));
    EXPECT_FALSE(listed_miss::listed(pending, "pin-capacitance:sky130_fd_sc_hdll__inv_2", "5.31%"));
    EXPECT_FALSE(listed_miss::listed("", "sds:corner:ss_n40C_1v44", "not"));
}

TEST(ListedMiss, MissingListFails) {
    EXPECT_THROW(listed_miss::pending_text("/nonexistent/signoff/pending"), std::runtime_error);
    EXPECT_NO_THROW(listed_miss::pending_text());
}
