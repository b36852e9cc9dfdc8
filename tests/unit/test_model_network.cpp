// ------------------------------------------------------------------------------
// test_model_network.cpp    RC load stamping and Elmore delays
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "common/error.hpp"
#include "model/network.hpp"

// ==== elements ================================================================
TEST(ModelNetwork, StampsConductanceAndCapacitance) {
    sds::Network net(3);
    net.add_resistor(0, 1, 100.0);
    net.add_resistor(1, 2, 200.0);
    net.add_capacitor(1, sds::ground_node, 2e-15);
    net.add_capacitor(2, 1, 1e-15);
    EXPECT_DOUBLE_EQ(net.conductance()(1, 1), 1.0 / 100.0 + 1.0 / 200.0);
    EXPECT_DOUBLE_EQ(net.conductance()(0, 1), -1.0 / 100.0);
    EXPECT_DOUBLE_EQ(net.capacitance()(1, 1), 3e-15);
    EXPECT_DOUBLE_EQ(net.capacitance()(1, 2), -1e-15);
    EXPECT_DOUBLE_EQ(net.total_capacitance(), 3e-15);
}

TEST(ModelNetwork, RejectsBadValuesAndNodes) {
    sds::Network net(2);
    EXPECT_THROW(net.add_resistor(0, 1, 0.0), sds::Error);
    EXPECT_THROW(net.add_resistor(0, 1, -1.0), sds::Error);
    EXPECT_NO_THROW(net.add_resistor(0, 1, 1e-6));
    EXPECT_THROW(net.add_capacitor(1, -1, 0.0), sds::Error);
    EXPECT_NO_THROW(net.add_capacitor(1, -1, 1e-21));
    EXPECT_THROW(net.add_capacitor(1, -1, std::nan("")), sds::Error);
    EXPECT_THROW(net.add_resistor(0, 2, 1.0), sds::Error);
    EXPECT_THROW(net.add_capacitor(2, -1, 1e-15), sds::Error);
    EXPECT_THROW(net.add_capacitor(-2, 0, 1e-15), sds::Error);
    EXPECT_THROW(net.add_resistor(1, 1, 1.0), sds::Error);
    EXPECT_NO_THROW(net.add_resistor(1, sds::ground_node, 1e3));
    EXPECT_THROW(sds::Network(0), sds::Error);
}

// ==== elmore ==================================================================
TEST(ModelNetwork, ElmoreDelayOfALadder) {
    sds::Network net(3);
    net.add_resistor(0, 1, 100.0);
    net.add_resistor(1, 2, 300.0);
    net.add_capacitor(0, -1, 5e-15);
    net.add_capacitor(1, -1, 2e-15);
    net.add_capacitor(2, -1, 4e-15);
    Eigen::VectorXd delay = net.elmore_delays();
    EXPECT_DOUBLE_EQ(delay[0], 0.0);
    EXPECT_NEAR(delay[1], 100.0 * 6e-15, 1e-27);
    EXPECT_NEAR(delay[2], 100.0 * 6e-15 + 300.0 * 4e-15, 1e-27);
    EXPECT_NEAR(net.far_end_elmore(), delay[2], 1e-27);
}

TEST(ModelNetwork, FarEndPicksTheSlowerBranchInEitherOrder) {
    for (bool heavy_first : {true, false}) {
        sds::Network net(3);
        net.add_resistor(0, 1, heavy_first ? 500.0 : 100.0);
        net.add_resistor(0, 2, heavy_first ? 100.0 : 500.0);
        net.add_capacitor(1, -1, 3e-15);
        net.add_capacitor(2, -1, 3e-15);
        EXPECT_NEAR(net.far_end_elmore(), 500.0 * 3e-15, 1e-27) << heavy_first;
    }
}

TEST(ModelNetwork, FloatingNodeIsReported) {
    sds::Network net(3);
    net.add_resistor(0, 1, 100.0);
    net.add_capacitor(1, 2, 1e-15);
    try {
        net.check_dc_paths();
        ADD_FAILURE() << "no throw";
    } catch (const sds::Error& error) {
        EXPECT_NE(std::string(error.what()).find("node 2"), std::string::npos) << error.what();
    }
    EXPECT_THROW(net.elmore_delays(), sds::Error);
    net.add_resistor(2, sds::ground_node, 1e3);
    EXPECT_NO_THROW(net.check_dc_paths());
}
