// ------------------------------------------------------------------------------
// test_kit.cpp    corner and library names, gzip text files
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <stdlib.h>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

#include "../cases/expect_error.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "spice/deck_key.hpp"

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

// ==== gzip text files =========================================================
namespace {

std::string common_case(const std::string& name) { return std::string(SDS_TEST_DIR) + "/cases/common/" + name; }

}  // namespace

TEST(KitGzip, ReadsTheSameTextAsThePlainFile) {
    std::string plain = sds::read_text_file(std::string(SDS_TEST_DIR) + "/cases/views/inv_2_hdll_tt_025C_1v80.lib");
    ASSERT_FALSE(plain.empty());
    EXPECT_EQ(sds::read_text_file(common_case("inv_2_liberty.lib.gz")), plain);
}

// Size and digest of `gzip -dc` of the kit file, as the reader returned it
// when it still went through popen.
TEST(KitGzip, KitLibertyTextIsUnchanged) {
    auto hdll = sds::find_library("hdll");
    std::string text = sds::read_text_file(sds::kit_liberty_path(hdll, sds::parse_corner("tt_025C_1v80")));
    EXPECT_EQ(text.size(), 17168182u);
    EXPECT_EQ(sds::sha256_hex(text), "53fa55e2516e245cac78a17e47ff21344f91e836c3abe186aafcd397c16c4b0a");
}

TEST(KitGzip, RejectsGarbledFiles) {
    expect_error([] { sds::read_text_file(common_case("not_gzip.lib.gz")); }, "not_gzip.lib.gz");
    expect_error([] { sds::read_text_file(common_case("empty.lib.gz")); }, "empty.lib.gz");
    expect_error([] { sds::read_text_file(common_case("trailing_garbage.lib.gz")); }, "trailing_garbage.lib.gz");
    expect_error([] { sds::read_text_file(common_case("absent.lib.gz")); }, "cannot read");
}

// The first half of the kit file decompresses to several megabytes before
// gzip finds the stream cut short.
TEST(KitGzip, RejectsTruncatedFile) {
    std::string pattern = ::testing::TempDir() + "sds_kit_gzip_XXXXXX";
    ASSERT_NE(mkdtemp(pattern.data()), nullptr);
    const std::string folder = pattern;
    const std::string kit =
        sds::kit_liberty_path(sds::find_library("hdll"), sds::parse_corner("tt_025C_1v80"));
    const std::string truncated = folder + "/truncated.lib.gz";
    {
        std::ifstream input(kit, std::ios::binary);
        std::string bytes((std::istreambuf_iterator<char>(input)), std::istreambuf_iterator<char>());
        ASSERT_GT(bytes.size(), 1000000u);
        std::ofstream(truncated, std::ios::binary) << bytes.substr(0, bytes.size() / 2);
    }
    expect_error([&] { sds::read_text_file(truncated); }, "truncated.lib.gz");
    std::filesystem::remove_all(folder);
}
