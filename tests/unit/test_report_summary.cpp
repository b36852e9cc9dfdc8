// ------------------------------------------------------------------------------
// test_report_summary.cpp    short report and twin conversion
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/number.hpp"
#include "report/summary.hpp"
#include "views/kit_leakage.hpp"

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
                  {"dense_sweep", {{"worst_error_of_switching", 0.003}, {"within_two_calibrated_sd", 0.97},
                                   {"least_distance_V", 0.52e-3}}},
                  {"charge_ramps", json::array({{{"error", 0.004}}, {{"error", 0.011}}})},
                  {"switching_current_A", 0.5e-3}, {"largest_capacitance_F", 4e-15}};
    json check = {{"delay_error", -0.01}, {"delay_bound", 0.02}, {"slew_error", 0.002}, {"slew_bound", 0.02},
                  {"judged", true}};
    json arc = {{"check_transients", json::array({check})},
                {"max_capacitance_F", 200e-15},
                {"refinement_rounds", 1},
                {"pin_capacitance_F", {{"rise", 5e-15}, {"fall", 4e-15}}},
                {"rise", side}, {"fall", side},
                {"confidence", json::array({{{"delay_s", 20e-12}, {"delay_sd_s", 0.1e-12}}})}};
    json steps = json::array({{{"gmin_S", 1e-12}, {"watts", {7e-12, 12e-12}}},
                              {{"gmin_S", 1e-13}, {"watts", {1e-12, 6e-12}}},
                              {{"gmin_S", 1e-14}, {"watts", {1.001e-12, 6.003e-12}}}});
    json leakage = {{"conditions", {"!A", "A"}}, {"settle_limit", 0.01}, {"steps", steps},
                    {"written", {{"gmin_S", 1e-13}, {"watts", {1e-12, 6e-12}}}}, {"misses", json::array()}};
    return {{"ngspice_runs", 17}, {"slew_derate_from_library", derate},
            {"stages", json::array({stage})}, {"arcs", json::array({arc})}, {"leakage", leakage}};
}

// Check transient from its transistor and model figures, error and bound as
// the flow writes them.
json check_of(double spice_delay, double model_delay, double spice_slew, double model_slew) {
    const double limit = 0.02;
    return {{"delay_error", (model_delay - spice_delay) / spice_delay},
            {"delay_bound", limit},
            {"slew_error", (model_slew - spice_slew) / spice_slew},
            {"slew_bound", limit},
            {"judged", true}};
}

std::string model_path(const std::string& build) {
    return build + "/models/sky130_fd_sc_hdll/tt_025C_1v80/sky130_fd_sc_hdll__inv_2.json";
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

// A chain's row gives the larger of two inner-net charge errors, in both
// orders; a chain without its checks fails.
TEST(ReportSummary, ChainGivesItsWorstInnerChargeInBothOrders) {
    std::string build = make_build("chain");
    for (const auto& errors : {std::make_pair(0.0002, 0.0011), std::make_pair(0.0011, 0.0002)}) {
        json model = made_up_model(0.75);
        model["chain"] = {{"inner_net", "ab"},
                          {"self_term_spread_of_largest", 0.023},
                          {"inner_charge_checks", json::array({{{"error", errors.first}}, {{"error", errors.second}}})}};
        std::ofstream(model_path(build)) << model.dump();
        std::string text = sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"});
        EXPECT_NE(text.find("     - ab\n     - 2\n     - 0.110\n     - 2.3\n"), std::string::npos) << text;
    }
    json model = made_up_model(0.75);
    model["chain"] = {{"inner_net", "ab"}, {"self_term_spread_of_largest", 0.023},
                      {"inner_charge_checks", json::array()}};
    std::ofstream(model_path(build)) << model.dump();
    EXPECT_THROW(sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"}), sds::Error);
}

TEST(ReportSummary, DenseClearanceInMillivolts) {
    std::string build = make_build("clearance");
    std::string text = sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"});
    EXPECT_NE(text.find("     - 0.30\n     - 97.0\n     - 0.52\n     - 1.10\n"), std::string::npos) << text;

    // a model without the clearance fails
    json model = made_up_model(0.75);
    model["stages"][0]["dense_sweep"].erase("least_distance_V");
    std::ofstream(model_path(build)) << model.dump();
    EXPECT_THROW(sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"}), sds::Error);
}

// Check a has the larger delay error, 0.3 ps of 10 ps against 0.45 ps of 20 ps
// in check b, and the larger slew error. Both delays are past the bound.
TEST(ReportSummary, WorstCheckIsTheLargestShareOfItsBound) {
    std::string build = make_build("checks");
    json a = check_of(10e-12, 10.3e-12, 100e-12, 98.1e-12);
    json b = check_of(20e-12, 20.45e-12, 60e-12, 60.3e-12);
    for (const json& checks : {json::array({a, b}), json::array({b, a})}) {
        json model = made_up_model(0.75);
        model["arcs"][0]["check_transients"] = checks;
        std::ofstream(model_path(build)) << model.dump();
        std::string text = sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"});

        // count, delay worst and bound, slew worst and bound, refinement rounds
        EXPECT_NE(text.find("   * - sky130_fd_sc_hdll__inv_2\n     - 2\n     - 3.00\n     - 2.00\n     - -1.90\n"
                            "     - 2.00\n     - 1\n"),
                  std::string::npos)
            << text;
        EXPECT_NE(text.find("     - Delay worst (%)\n     - Delay bound (%)\n"), std::string::npos);
        EXPECT_NE(text.find("within 2% of the transistor figure"), std::string::npos) << text;
        EXPECT_EQ(text.find(" ps over the transistor figure"), std::string::npos) << text;
    }
}

TEST(ReportSummary, UnjudgedChecksAreCountedApart) {
    std::string build = make_build("unjudged");
    json model = made_up_model(0.75);
    json unjudged = check_of(100e-12, 150e-12, 100e-12, 150e-12);
    unjudged["judged"] = false;
    model["arcs"][0]["check_transients"].push_back(unjudged);
    std::ofstream(model_path(build)) << model.dump();
    std::string text = sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"});
    EXPECT_NE(text.find("   * - sky130_fd_sc_hdll__inv_2\n     - 1 of 2\n     - -1.00\n     - 2.00\n     - 0.20\n"),
              std::string::npos)
        << text;

    model["arcs"][0]["check_transients"] = json::array({unjudged});
    std::ofstream(model_path(build)) << model.dump();
    text = sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"});
    EXPECT_NE(text.find("     - 0 of 1\n     - none\n     - none\n     - none\n     - none\n"), std::string::npos)
        << text;
}

TEST(ReportSummary, GarbledCheckFails) {
    std::string build = make_build("garbled_check");
    const std::vector<std::pair<const char*, json>> garbled = {
        {"delay_bound", 0.0}, {"slew_bound", -0.02}, {"delay_error", nullptr}, {"slew_bound", "2 %"}};
    for (const auto& [field, value] : garbled) {
        SCOPED_TRACE(field);
        json model = made_up_model(0.75);
        model["arcs"][0]["check_transients"][0][field] = value;
        std::ofstream(model_path(build)) << model.dump();
        EXPECT_THROW(sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"}), sds::Error);
    }
    for (const char* field : {"judged", "slew_bound", "delay_error"}) {
        SCOPED_TRACE(field);
        json model = made_up_model(0.75);
        model["arcs"][0]["check_transients"][0].erase(field);
        std::ofstream(model_path(build)) << model.dump();
        EXPECT_THROW(sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"}), sds::Error);
    }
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

// ==== leakage =================================================================
namespace {

std::string leakage_row(const std::vector<std::string>& cells) {
    std::string text;
    for (size_t i = 0; i < cells.size(); ++i) text += (i == 0 ? "   * - " : "     - ") + cells[i] + "\n";
    return text;
}

std::string kit_picowatts(const std::string& when) {
    auto library = sds::find_library("hdll");
    auto values = sds::read_kit_leakage(
        sds::read_text_file(sds::kit_liberty_path(library, sds::parse_corner("tt_025C_1v80"))),
        sds::full_cell_name(library, "inv_2"));
    return sds::format_number(values.at(when) * 1e3, 4);
}

}  // namespace

TEST(ReportSummary, LeakageGivesTheWrittenStepBesideTheKit) {
    std::string build = make_build("leakage");
    std::string text = sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"});
    ASSERT_NE(text.find("5 Leakage"), std::string::npos);
    EXPECT_NE(text.find(leakage_row({"sky130_fd_sc_hdll__inv_2", "!A", "7", "1e-13", "1", "0.100",
                                     kit_picowatts("!A")})),
              std::string::npos)
        << text.substr(text.find("5 Leakage"));
    EXPECT_NE(text.find(leakage_row({"sky130_fd_sc_hdll__inv_2", "A", "12", "1e-13", "6", "0.050",
                                     kit_picowatts("A")})),
              std::string::npos)
        << text.substr(text.find("5 Leakage"));

    json model = made_up_model(0.75);
    model["leakage"]["written"] = nullptr;
    std::ofstream(model_path(build)) << model.dump();
    text = sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"});
    EXPECT_NE(text.find(leakage_row({"sky130_fd_sc_hdll__inv_2", "!A", "7", "not settled", "none", "none",
                                     kit_picowatts("!A")})),
              std::string::npos)
        << text.substr(text.find("5 Leakage"));
}

TEST(ReportSummary, GarbledLeakageFails) {
    std::string build = make_build("leakage_garbled");
    const std::vector<std::pair<const char*, std::function<void(json&)>>> garbled = {
        {"no leakage", [](json& leakage) { leakage = nullptr; }},
        {"value not its step's", [](json& leakage) { leakage["written"]["watts"][1] = 6.5e-12; }},
        {"written at the floor", [](json& leakage) { leakage["written"]["gmin_S"] = 1e-14; }},
        {"written at no step", [](json& leakage) { leakage["written"]["gmin_S"] = 3e-13; }},
        {"condition the kit lacks", [](json& leakage) { leakage["conditions"][1] = "B"; }},
        {"one step", [](json& leakage) { leakage["steps"].erase(1); leakage["steps"].erase(1); }},
        {"value missing", [](json& leakage) { leakage["steps"][2]["watts"].erase(1); }},
    };
    for (const auto& [name, change] : garbled) {
        SCOPED_TRACE(name);
        json model = made_up_model(0.75);
        change(model["leakage"]);
        if (model["leakage"].is_null()) model.erase("leakage");
        std::ofstream(model_path(build)) << model.dump();
        EXPECT_THROW(sds::summary_report(build, {"hdll"}, {"tt_025C_1v80"}, {"inv_2"}), sds::Error);
    }
}
