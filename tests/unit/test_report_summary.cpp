// ------------------------------------------------------------------------------
// test_report_summary.cpp    short report and twin conversion
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "report/summary.hpp"

namespace {

namespace fs = std::filesystem;
using nlohmann::json;

// Delay 10 ps + slew/2 and output slew twice the input slew, in table units.
json made_up_model(double derate) {
    std::vector<double> slews = {10e-12, 100e-12}, loads = {1e-15, 100e-15};
    json delay = json::array(), slew = json::array();
    for (double s : slews) {
        delay.push_back({10e-12 + 0.5 * s, 10e-12 + 0.5 * s});
        slew.push_back({2 * s, 2 * s});
    }
    json side = {{"slew_index_s", slews}, {"load_index_F", loads}, {"delay_s", delay}, {"slew_s", slew}};
    json stage = {{"points_used", 500}, {"points_failed", 1}, {"rounds", json::array({1, 2, 3})},
                  {"dense_sweep", {{"worst_error_of_switching", 0.003}, {"within_two_calibrated_sd", 0.97}}},
                  {"charge_ramps", json::array({{{"error", 0.004}}, {{"error", 0.011}}})},
                  {"switching_current_A", 0.5e-3}, {"largest_capacitance_F", 4e-15}};
    json arc = {{"check_transients", json::array({{{"delay_error", -0.01}, {"slew_error", 0.002}}})},
                {"max_capacitance_F", 200e-15},
                {"pin_capacitance_F", {{"rise", 5e-15}, {"fall", 4e-15}}},
                {"rise", side}, {"fall", side},
                {"confidence", json::array({{{"delay_s", 20e-12}, {"delay_sd_s", 0.1e-12}}})}};
    return {{"ngspice_runs", 17}, {"slew_derate_from_library", derate},
            {"stages", json::array({stage})}, {"arcs", json::array({arc})}};
}

std::string make_build(const std::string& name) {
    std::string build = ::testing::TempDir() + "/sds_summary_" + name;
    fs::remove_all(build);
    for (const auto& [library, derate] : {std::make_pair("sky130_fd_sc_hdll", 0.75), std::make_pair("sky130_fd_sc_hd", 1.0)}) {
        std::string folder = build + "/models/" + library + "/tt_025C_1v80";
        fs::create_directories(folder);
        std::ofstream(folder + "/" + library + "__inv_2.json") << made_up_model(derate).dump();
    }
    return build;
}

}  // namespace

TEST(ReportSummary, TwinTimesArePhysical) {
    std::string build = make_build("twins");
    std::string text = sds::summary_report(build, {"hdll", "hd"}, {"tt_025C_1v80"}, {"inv_2"});

    // 50 ps physical is 66.67 ps of hdll table slew: 10 + 33.33 ps, against 10 + 25 ps in hd
    EXPECT_NE(text.find("     - 43.33\n     - 35.00\n     - 23.8"), std::string::npos) << text;

    // output 20-80% time: 2 x 66.67 x 0.75 and 2 x 50 x 1.0, both 100 ps
    EXPECT_NE(text.find("     - 100.00\n     - 100.00\n     - 0.0"), std::string::npos) << text;
    EXPECT_NE(text.find("not run"), std::string::npos);
}

TEST(ReportSummary, WorstChargeRampIsTheLarger) {
    std::string build = make_build("worst");
    std::string text = sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"});
    EXPECT_NE(text.find("     - 1.10\n"), std::string::npos) << text;

    // the same two ramps in the other order
    std::string path = build + "/models/sky130_fd_sc_hdll/tt_025C_1v80/sky130_fd_sc_hdll__inv_2.json";
    json model = made_up_model(0.75);
    model["stages"][0]["charge_ramps"] = json::array({{{"error", 0.011}}, {{"error", 0.004}}});
    std::ofstream(path) << model.dump();
    text = sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"});
    EXPECT_NE(text.find("     - 1.10\n"), std::string::npos) << text;
}

TEST(ReportSummary, MissingOrGarbledModelFails) {
    std::string build = make_build("missing");
    EXPECT_THROW(sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"nand2_4"}), sds::Error);
    EXPECT_THROW(sds::summary_report(build, {"nokit"}, {"tt_025C_1v80"}, {"inv_2"}), sds::Error);

    std::string path = build + "/models/sky130_fd_sc_hdll/tt_025C_1v80/sky130_fd_sc_hdll__inv_2.json";
    std::ofstream(path) << "{\"stages\": [";
    EXPECT_THROW(sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"}), sds::Error);

    json model = made_up_model(0.75);
    model.erase("slew_derate_from_library");
    std::ofstream(path) << model.dump();
    EXPECT_THROW(sds::summary_report(build, {"hdll", "hd"}, {"tt_025C_1v80"}, {"inv_2"}), sds::Error);
}
