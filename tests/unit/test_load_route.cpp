// ------------------------------------------------------------------------------
// test_load_route.cpp    route R and C from the technology LEF
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "load/route.hpp"

namespace {

std::string kit_lef() { return sds::read_text_file(sds::kit_tech_lef_path(sds::find_library("hd"))); }

// Replaces from by to inside the block of one layer of the kit LEF.
std::string edit_layer(const std::string& layer, const std::string& from, const std::string& to) {
    std::string text = kit_lef();
    size_t start = text.find("LAYER " + layer + "\n");
    size_t end = text.find("END " + layer + "\n", start);
    if (start == std::string::npos || end == std::string::npos) throw std::logic_error("no block " + layer);
    size_t at = text.find(from, start);
    if (at == std::string::npos || at > end) throw std::logic_error(layer + " lacks " + from);
    return text.replace(at, from.size(), to);
}

std::string without_layer(const std::string& layer) {
    std::string text = kit_lef();
    size_t start = text.find("LAYER " + layer + "\n");
    std::string closing = "END " + layer + "\n";
    size_t end = text.find(closing, start);
    if (start == std::string::npos || end == std::string::npos) throw std::logic_error("no block " + layer);
    return text.erase(start, end + closing.size() - start);
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("text lacks " + from);
    return text.replace(at, from.size(), to);
}

// Message of the sds::Error thrown by parsing text, or empty.
std::string parse_failure(const std::string& text) {
    try {
        sds::parse_routing_layers(text, "edited");
    } catch (const sds::Error& error) {
        return error.what();
    }
    return "";
}

bool mentions(const std::string& message, const std::string& word) { return message.find(word) != std::string::npos; }

}  // namespace

// ==== kit layers ==============================================================
TEST(LoadRoute, Met1PerLengthFromHandCalculation) {
    auto layers = sds::read_routing_layers(sds::find_library("hdll"));
    const sds::RoutingLayer& met1 = sds::find_routing_layer(layers, "met1");
    EXPECT_DOUBLE_EQ(met1.width, 0.14);
    EXPECT_DOUBLE_EQ(met1.sheet_resistance, 0.125);

    // 0.125 ohm/sq over 0.14 um, and 25.7784e-6 pF/um^2 * 0.14 um + 2 * 40.567e-6 pF/um
    const double ohm_per_um = 0.125 / 0.14;                             // 0.892857 ohm/um
    const double farad_per_um = (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12;  // 84.742976e-18 F/um
    EXPECT_NEAR(met1.resistance_per_length(), ohm_per_um, 1e-12 * ohm_per_um);
    EXPECT_NEAR(met1.capacitance_per_length(), farad_per_um, 1e-12 * farad_per_um);
    EXPECT_NEAR(met1.capacitance_per_length(), 84.742976e-18, 1e-9 * farad_per_um);
}

TEST(LoadRoute, Met1MillimetreRoute) {
    auto layers = sds::read_routing_layers(sds::find_library("hd"));
    sds::RouteLoad load = sds::route_load(layers, {"met1", 1000.0, 5.08e-15});
    EXPECT_NEAR(load.resistance, 892.857142857, 1e-6);
    EXPECT_NEAR(load.capacitance, 84.742976e-15, 1e-24);
    EXPECT_DOUBLE_EQ(load.pin_capacitance, 5.08e-15);
}

TEST(LoadRoute, ReadsEveryLayer) {
    auto layers = sds::read_routing_layers(sds::find_library("hd"));
    ASSERT_EQ(layers.size(), 5u);
    const char* names[] = {"met1", "met2", "met3", "met4", "met5"};
    for (size_t k = 0; k < layers.size(); ++k) {
        EXPECT_EQ(layers[k].name, names[k]);
        EXPECT_GT(layers[k].resistance_per_length(), 0.0);
        EXPECT_GT(layers[k].capacitance_per_length(), 0.0);
    }

    // met5 from the kit: 0.0285 ohm/sq, 1.6 um, 6.32063e-6 pF/um^2, 38.851e-6 pF/um
    EXPECT_NEAR(layers[4].resistance_per_length(), 0.0285 / 1.6, 1e-15);
    EXPECT_NEAR(layers[4].capacitance_per_length(), (6.32063e-6 * 1.6 + 2 * 38.851e-6) * 1e-12, 1e-27);

    // wider upper layers conduct better per um
    EXPECT_LT(layers[4].resistance_per_length(), layers[0].resistance_per_length());
}

// ==== broken LEF ==============================================================
TEST(LoadRoute, MissingLayerFails) {
    std::string message = parse_failure(without_layer("met4"));
    EXPECT_TRUE(mentions(message, "met4")) << message;
    EXPECT_TRUE(mentions(message, "missing")) << message;
}

TEST(LoadRoute, GarbledNumberFails) {
    std::string message = parse_failure(edit_layer("met2", "RPERSQ 0.125", "RPERSQ 0.1.25"));
    EXPECT_TRUE(mentions(message, "met2")) << message;
    EXPECT_TRUE(mentions(message, "RESISTANCE RPERSQ")) << message;

    message = parse_failure(edit_layer("met1", "EDGECAPACITANCE 40.567E-6", "EDGECAPACITANCE nan"));
    EXPECT_TRUE(mentions(message, "met1")) << message;
    EXPECT_TRUE(mentions(message, "EDGECAPACITANCE")) << message;
}

TEST(LoadRoute, MissingRpersqFails) {
    std::string message = parse_failure(edit_layer("met3", "RESISTANCE RPERSQ 0.047 ;", ""));
    EXPECT_TRUE(mentions(message, "met3")) << message;
    EXPECT_TRUE(mentions(message, "RESISTANCE RPERSQ is missing")) << message;
}

TEST(LoadRoute, NonPositiveValueFails) {
    // zero fails and the smallest sensible width passes
    std::string message = parse_failure(edit_layer("met5", "WIDTH 1.6 ;", "WIDTH 0 ;"));
    EXPECT_TRUE(mentions(message, "met5")) << message;
    EXPECT_TRUE(mentions(message, "WIDTH")) << message;
    EXPECT_EQ(parse_failure(edit_layer("met5", "WIDTH 1.6 ;", "WIDTH 0.001 ;")), "");

    message = parse_failure(edit_layer("met2", "CPERSQDIST 16.9423E-6", "CPERSQDIST -16.9423E-6"));
    EXPECT_TRUE(mentions(message, "met2")) << message;
    EXPECT_TRUE(mentions(message, "CAPACITANCE CPERSQDIST")) << message;
}

TEST(LoadRoute, CapacitanceUnitMustBePicofarads) {
    EXPECT_EQ(parse_failure(kit_lef()), "");
    std::string message =
        parse_failure(replaced(kit_lef(), "CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE PICOFARADS 10 ;"));
    EXPECT_TRUE(mentions(message, "UNITS CAPACITANCE")) << message;
    message = parse_failure(replaced(kit_lef(), "CAPACITANCE PICOFARADS 1 ;", ""));
    EXPECT_TRUE(mentions(message, "UNITS")) << message;
}

TEST(LoadRoute, UnclosedLayerFails) {
    std::string message = parse_failure(replaced(kit_lef(), "END met2\n", "\n"));
    EXPECT_TRUE(mentions(message, "met2")) << message;
}

TEST(LoadRoute, MissingFileFails) {
    std::string pattern = ::testing::TempDir() + "sds_load_route_XXXXXX";
    ASSERT_NE(mkdtemp(pattern.data()), nullptr);
    EXPECT_THROW(sds::read_routing_layers(pattern + "/absent.tlef"), sds::Error);
    std::filesystem::remove_all(pattern);
}

// ==== route ===================================================================
TEST(LoadRoute, RouteLimits) {
    auto layers = sds::read_routing_layers(sds::find_library("hd"));
    EXPECT_THROW(sds::route_load(layers, {"met1", 0.0, 1e-15}), sds::Error);
    EXPECT_THROW(sds::route_load(layers, {"met1", -1.0, 1e-15}), sds::Error);
    EXPECT_GT(sds::route_load(layers, {"met1", 1e-3, 1e-15}).resistance, 0.0);

    EXPECT_THROW(sds::route_load(layers, {"met1", 10.0, -1e-18}), sds::Error);
    EXPECT_EQ(sds::route_load(layers, {"met1", 10.0, 0.0}).pin_capacitance, 0.0);

    EXPECT_THROW(sds::route_load(layers, {"met6", 10.0, 1e-15}), sds::Error);
    EXPECT_THROW(sds::route_load(layers, {"li1", 10.0, 1e-15}), sds::Error);
}
