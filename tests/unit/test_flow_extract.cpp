// ------------------------------------------------------------------------------
// test_flow_extract.cpp    netlist extraction through signoff
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "../cases/flow/flow_case.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "flow/library.hpp"

namespace fs = std::filesystem;

namespace {

const std::string inverter_cell = "sky130_fd_sc_hdll__inv_2";

// PATH is set for one test and put back afterwards. ctest runs every test in
// its own process, so no other test sees the change.
class PathOverride {
public:
    explicit PathOverride(const std::string& value) {
        const char* old = std::getenv("PATH");
        had_ = old != nullptr;
        if (had_) old_ = old;
        setenv("PATH", value.c_str(), 1);
    }
    ~PathOverride() {
        if (had_) setenv("PATH", old_.c_str(), 1);
        else unsetenv("PATH");
    }

private:
    bool had_ = false;
    std::string old_;
};

std::vector<std::string> entries(const std::string& folder) {
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder)) names.push_back(entry.path().filename().string());
    return names;
}

}  // namespace

// ==== shell words in the build folder =========================================
TEST(FlowExtract, BuildFolderNameRunsNoCommand) {
    flow_case::Scratch scratch("flow_extract_name");
    const std::string dollar_marker = scratch.path() + "/dollar_marker";
    const std::string quote_marker = scratch.path() + "/quote_marker";
    const std::string build = scratch.path() + "/b $(touch " + dollar_marker + ") `touch " + quote_marker + "`";

    // extraction may fail or succeed here, the markers must not appear
    try {
        sds::extract_netlists(sds::find_library("hdll"), {"inv_2"}, build);
    } catch (const sds::Error& error) {
        std::cout << "extract into the odd folder failed: " << error.what() << "\n";
    }
    EXPECT_FALSE(fs::exists(dollar_marker)) << "$(...) in the build folder ran a command";
    EXPECT_FALSE(fs::exists(quote_marker)) << "backquotes in the build folder ran a command";
}

// ==== normal extraction =======================================================
TEST(FlowExtract, NetlistLandsInTheBuildFolder) {
    flow_case::Scratch scratch("flow_extract_good");
    const std::string build = scratch.path() + "/build";
    sds::extract_netlists(sds::find_library("hdll"), {"inv_2"}, build);

    // only the netlist and its layout, no private folder left behind
    const std::string netlist = build + "/extracted/" + inverter_cell + ".spice";
    ASSERT_TRUE(fs::is_regular_file(netlist));
    EXPECT_EQ(sds::read_text_file(netlist),
              sds::read_text_file(flow_case::fixtures() + "/extracted/" + inverter_cell + ".spice"));
    for (const auto& name : entries(build + "/extracted"))
        EXPECT_EQ(name.rfind(inverter_cell + ".", 0), 0u) << "left in extracted: " << name;

    // a netlist already there is kept, so signoff is not needed again
    PathOverride path(scratch.path());
    EXPECT_NO_THROW(sds::extract_netlists(sds::find_library("hdll"), {"inv_2"}, build));
}

// ==== failures ================================================================
TEST(FlowExtract, MissingSignoffFails) {
    flow_case::Scratch scratch("flow_extract_missing");
    PathOverride path(scratch.path());
    try {
        sds::extract_netlists(sds::find_library("hdll"), {"inv_2"}, scratch.path() + "/build");
        ADD_FAILURE() << "extraction without signoff on PATH did not fail";
    } catch (const sds::Error& error) {
        EXPECT_NE(std::string(error.what()).find("signoff not found"), std::string::npos) << error.what();
    }
}

TEST(FlowExtract, FailedExtractNamesItsLog) {
    // signoff/sds-nokit.toml does not exist, so signoff itself fails
    flow_case::Scratch scratch("flow_extract_failed");
    const sds::Library nokit{"nokit", "nokit"};
    try {
        sds::extract_netlists(nokit, {"inv_2"}, scratch.path() + "/build");
        ADD_FAILURE() << "extraction with a missing configuration did not fail";
    } catch (const sds::Error& error) {
        std::string message = error.what();
        size_t at = message.find(scratch.path() + "/build/extracted/.tmp-");
        ASSERT_NE(at, std::string::npos) << message;
        std::string log = message.substr(at, message.find(".log", at) + 4 - at);
        ASSERT_TRUE(fs::is_regular_file(log)) << message;
        EXPECT_NE(sds::read_text_file(log).find("sds-nokit.toml"), std::string::npos) << log;
    }
    EXPECT_FALSE(fs::exists(scratch.path() + "/build/extracted/nokit__inv_2.spice"));
}
