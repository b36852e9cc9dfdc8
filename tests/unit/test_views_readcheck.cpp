// ------------------------------------------------------------------------------
// test_views_readcheck.cpp    OpenSTA and Yosys read checks
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

#include "../cases/views/made_up_cell.hpp"
#include "common/kit.hpp"
#include "views/readcheck.hpp"

namespace {

namespace fs = std::filesystem;

// Work folders sit in the test run's temporary folder.
std::string work_folder(const std::string& name) {
    fs::path folder = fs::path(::testing::TempDir()) / "sds_views_readcheck" / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder.string();
}

std::string write_file(const std::string& folder, const std::string& name, const std::string& text) {
    std::string path = folder + "/" + name;
    std::ofstream output(path);
    output << text;
    if (!output) throw std::logic_error("cannot write " + path);
    return path;
}

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("text lacks " + from);
    return text.substr(0, at) + to + text.substr(at + from.size());
}

// Written library with the final closing brace removed.
std::string unclosed_liberty() {
    std::string text = views_case::made_up_liberty();
    return text.substr(0, text.rfind('}'));
}

// A row one value short of its index, which OpenSTA reads with a warning.
std::string short_row_liberty() {
    return replaced(views_case::made_up_liberty(), "values (\"0.021, 0.043, 0.251\"", "values (\"0.021, 0.043\"");
}

}  // namespace

// ==== OpenSTA =================================================================
TEST(ViewsReadCheck, StaReadsWrittenLibrary) {
    std::string folder = work_folder("sta_good");
    std::string lib = write_file(folder, "inv.lib", views_case::made_up_liberty());
    auto check = sds::check_liberty_with_sta(lib, folder + "/run");
    EXPECT_TRUE(check.ok) << check.message << "\n" << check.output;
    EXPECT_EQ(check.exit_code, 0);
    EXPECT_EQ(check.cell_count, 1);
}

TEST(ViewsReadCheck, StaFailsUnclosedLibrary) {
    std::string folder = work_folder("sta_unclosed");
    std::string lib = write_file(folder, "inv.lib", unclosed_liberty());
    auto check = sds::check_liberty_with_sta(lib, folder + "/run");
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("sta"), std::string::npos) << check.message;
}

TEST(ViewsReadCheck, StaFailsOnWarning) {
    std::string folder = work_folder("sta_warning");
    std::string lib = write_file(folder, "inv.lib", short_row_liberty());
    auto check = sds::check_liberty_with_sta(lib, folder + "/run");
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("Warning"), std::string::npos) << check.message;
    // sta itself finished and printed its result line
    EXPECT_EQ(check.exit_code, 0);
    EXPECT_NE(check.output.find("LIBERTY READ OK 1"), std::string::npos) << check.output;
}

TEST(ViewsReadCheck, StaMissingToolFails) {
    std::string folder = work_folder("sta_missing");
    std::string lib = write_file(folder, "inv.lib", views_case::made_up_liberty());
    auto check = sds::check_liberty_with_sta(lib, folder + "/run", "nokit-sta");
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("not found"), std::string::npos) << check.message;
}

TEST(ViewsReadCheck, StaSilentToolFails) {
    // true exits 0 and prints nothing, so the result line is missing
    std::string folder = work_folder("sta_silent");
    std::string lib = write_file(folder, "inv.lib", views_case::made_up_liberty());
    auto check = sds::check_liberty_with_sta(lib, folder + "/run", "true");
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("LIBERTY READ OK"), std::string::npos) << check.message;
}

TEST(ViewsReadCheck, StaMissingFileFails) {
    std::string folder = work_folder("sta_no_file");
    auto check = sds::check_liberty_with_sta(folder + "/absent.lib", folder + "/run");
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("cannot read"), std::string::npos) << check.message;
}

// ==== Yosys ===================================================================
TEST(ViewsReadCheck, YosysReadsWrittenLibrary) {
    std::string folder = work_folder("yosys_good");
    std::string lib = write_file(folder, "inv.lib", views_case::made_up_liberty());
    auto check = sds::check_liberty_with_yosys(lib, folder + "/run");
    EXPECT_TRUE(check.ok) << check.message << "\n" << check.output;
    EXPECT_EQ(check.cell_count, 1);
}

TEST(ViewsReadCheck, YosysFailsUnclosedLibrary) {
    std::string folder = work_folder("yosys_unclosed");
    std::string lib = write_file(folder, "inv.lib", unclosed_liberty());
    auto check = sds::check_liberty_with_yosys(lib, folder + "/run");
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.exit_code, 0);
}

TEST(ViewsReadCheck, YosysMissingOrSilentToolFails) {
    std::string folder = work_folder("yosys_missing");
    std::string lib = write_file(folder, "inv.lib", views_case::made_up_liberty());
    auto missing = sds::check_liberty_with_yosys(lib, folder + "/run", "nokit-yosys");
    EXPECT_FALSE(missing.ok);
    EXPECT_NE(missing.message.find("not found"), std::string::npos) << missing.message;
    auto silent = sds::check_liberty_with_yosys(lib, folder + "/run", "true");
    EXPECT_FALSE(silent.ok);
    auto mapped = sds::map_design_with_yosys(lib, folder + "/run", "nokit-yosys");
    EXPECT_FALSE(mapped.ok);
    auto mapped_silent = sds::map_design_with_yosys(lib, folder + "/run", "true");
    EXPECT_FALSE(mapped_silent.ok);
}

TEST(ViewsReadCheck, YosysMapsSmallDesignOntoInverter) {
    std::string folder = work_folder("yosys_map");
    std::string lib = write_file(folder, "inv.lib", views_case::made_up_liberty());
    auto check = sds::map_design_with_yosys(lib, folder + "/run");
    EXPECT_TRUE(check.ok) << check.message << "\n" << check.output;
    EXPECT_EQ(check.cell_count, 4);
    ASSERT_EQ(check.cells.size(), 1u);
    EXPECT_EQ(check.cells.begin()->first, "sky130_fd_sc_hdll__inv_2");
}

TEST(ViewsReadCheck, YosysMapsSmallDesignOntoKitLibrary) {
    // the hd kit file holds enough cell classes for ABC
    auto kit = sds::find_library("hd");
    std::string lib = sds::kit_liberty_path(kit, sds::parse_corner("tt_025C_1v80"));
    auto check = sds::map_design_with_yosys(lib, work_folder("yosys_map_kit"));
    EXPECT_TRUE(check.ok) << check.message << "\n" << check.output;
    EXPECT_NE(check.message.find("abc"), std::string::npos) << check.message;
    EXPECT_EQ(check.cell_count, 4);
    for (const auto& [type, count] : check.cells) EXPECT_EQ(type.rfind("sky130_fd_sc_hd__", 0), 0u) << type;
}

TEST(ViewsReadCheck, YosysMapFailsWithoutInverter) {
    // the cell turned into a buffer, so the inverters stay generic gates
    std::string folder = work_folder("yosys_map_buffer");
    std::string text = replaced(views_case::made_up_liberty(), "function : \"!A\";", "function : \"A\";");
    std::string lib = write_file(folder, "buffer.lib", text);
    auto check = sds::map_design_with_yosys(lib, folder + "/run");
    EXPECT_FALSE(check.ok);
    EXPECT_NE(check.message.find("not a library cell"), std::string::npos) << check.message;
}

TEST(ViewsReadCheck, YosysMapFailsUnclosedLibrary) {
    std::string folder = work_folder("yosys_map_unclosed");
    std::string lib = write_file(folder, "inv.lib", unclosed_liberty());
    auto check = sds::map_design_with_yosys(lib, folder + "/run");
    EXPECT_FALSE(check.ok);
}

TEST(ViewsReadCheck, PathWordsDoNotFailTheScan) {
    // file and folder named after the words the scan looks for
    std::string folder = work_folder("error_warning");
    std::string lib = write_file(folder, "warning_error.lib", views_case::made_up_liberty());
    auto sta = sds::check_liberty_with_sta(lib, folder + "/run");
    EXPECT_TRUE(sta.ok) << sta.message;
    auto yosys = sds::check_liberty_with_yosys(lib, folder + "/run");
    EXPECT_TRUE(yosys.ok) << yosys.message;
}
