// ------------------------------------------------------------------------------
// test_surrogate_channels.cpp    stack-node current from channel conductances
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <random>

#include "../cases/expect_error.hpp"
#include "surrogate/channels.hpp"

namespace {

// Two groups on a stack node (axis 2): one to the output (axis 1), one to
// ground. Each channel is a square-law device with an exponential tail, so
// its conductance spans ten decades.
const std::vector<sds::Axis> axes = {{-0.36, 2.16, 41}, {-0.5, 2.3, 41}, {-0.4, 2.0, 41}};

double volts(const Eigen::RowVectorXd& unit, int axis) {
    return axes[axis].min + unit(axis) * (axes[axis].max - axes[axis].min);
}

double device(double gate, double high, double low) {
    const double drive = gate - low - 0.45;
    const double on = drive > 0 ? 2e-3 * drive * drive : 0.0;
    return (on + 1e-9 * std::exp(std::min(drive, 0.3) / 0.04)) * std::tanh((high - low) / 0.1);
}

// Current into the stack node from the output group and from the ground
// group, whose gate is low, so the node floats where the output group is in
// its tail.
Eigen::RowVector2d group_currents(const Eigen::RowVectorXd& unit) {
    const double input = volts(unit, 0), output = volts(unit, 1), stack = volts(unit, 2);
    const double top = output >= stack ? device(input, output, stack) : -device(input, stack, output);
    const double bottom = stack >= 0 ? -device(0.0, stack, 0.0) : device(0.0, 0.0, stack);
    return {top, bottom};
}

sds::ChannelCurrentFit fitted(int points, unsigned seed) {
    sds::ChannelCurrentFit fit(axes, 2, {{1, 0.0}, {-1, 0.0}});
    fit.set_scale(2e-3);
    std::mt19937 generator(seed);
    std::uniform_real_distribution<double> unit(0.0, 1.0);
    Eigen::MatrixXd X(points, 3), currents(points, 2);
    for (int r = 0; r < points; ++r) {
        for (int a = 0; a < 3; ++a) X(r, a) = unit(generator);
        currents.row(r) = group_currents(X.row(r));
    }
    fit.fit(X, currents);
    return fit;
}

}  // namespace

TEST(SurrogateChannels, DropFollowsTheFarEnd) {
    sds::ChannelCurrentFit fit(axes, 2, {{1, 0.0}, {-1, 1.8}});
    Eigen::MatrixXd X(1, 3);
    X << 0.5, 0.25, 0.75;
    EXPECT_NEAR(fit.drop(X, 0)(0), (-0.5 + 0.7) - (-0.4 + 1.8), 1e-12);
    EXPECT_NEAR(fit.drop(X, 1)(0), 1.8 - (-0.4 + 1.8), 1e-12);
}

TEST(SurrogateChannels, ShareSwitchesBetweenTheLimits) {
    sds::ChannelCurrentFit fit(axes, 2, {{1, 0.0}});
    expect_error([&] { fit.log_share(1e-6); }, "no scale current");
    fit.set_scale(1e-3);
    const double low = sds::ChannelCurrentFit::log_below * 1e-3, high = sds::ChannelCurrentFit::plain_above * 1e-3;
    EXPECT_EQ(fit.log_share(low), 1.0);
    EXPECT_LT(fit.log_share(low * 1.001), 1.0);
    EXPECT_GT(fit.log_share(high * 0.999), 0.0);
    EXPECT_EQ(fit.log_share(high), 0.0);
    EXPECT_EQ(fit.log_share(-low * 0.5), 1.0);
    EXPECT_NEAR(fit.log_share(std::sqrt(low * high)), 0.5, 1e-12);
}

// The group to ground is off and the output group in its tail where the
// stack node floats: the fit keeps the sign and the size of nanoamperes.
TEST(SurrogateChannels, FloatingNodeKeepsItsSign) {
    const auto fit = fitted(600, 5);
    std::mt19937 generator(11);
    std::uniform_real_distribution<double> unit(0.0, 1.0);
    int tested = 0, wrong_sign = 0, plain_wrong_sign = 0;
    double worst_small = 0.0, worst_large = 0.0, plain_small = 0.0;
    for (int r = 0; r < 2000; ++r) {
        Eigen::MatrixXd X(1, 3);
        for (int a = 0; a < 3; ++a) X(0, a) = unit(generator);
        const double truth = group_currents(X.row(0)).sum();
        Eigen::VectorXd mean;
        fit.predict(X, mean);
        if (std::abs(truth) < 1e-8) {
            ++tested;
            if (mean(0) * truth < 0 && std::abs(mean(0)) > 1e-11) ++wrong_sign;
            worst_small = std::max(worst_small, std::abs(mean(0) - truth));
            double plain = 0.0;
            for (int g = 0; g < fit.groups(); ++g) {
                Eigen::VectorXd part;
                fit.plain_fit_of(g).predict(X, part);
                plain += part(0);
            }
            if (plain * truth < 0 && std::abs(plain) > 1e-11) ++plain_wrong_sign;
            plain_small = std::max(plain_small, std::abs(plain - truth));
        } else {
            worst_large = std::max(worst_large, std::abs(mean(0) - truth) / 2e-3);
        }
    }
    std::cout << tested << " points below 10 nA: " << wrong_sign << " of the wrong sign, worst error " << worst_small
              << " A; the current fit alone " << plain_wrong_sign << " and " << plain_small
              << " A; elsewhere worst " << 100 * worst_large << "% of the scale\n";
    ASSERT_GT(tested, 20);
    EXPECT_EQ(wrong_sign, 0);
    EXPECT_LT(worst_small, 0.1 * plain_small);
}

TEST(SurrogateChannels, RejectsBadInput) {
    expect_error([] { sds::ChannelCurrentFit(axes, 3, {{1, 0.0}}); }, "no axis of the stage");
    expect_error([] { sds::ChannelCurrentFit(axes, 2, {}); }, "without a channel group");
    expect_error([] { sds::ChannelCurrentFit(axes, 2, {{2, 0.0}}); }, "to itself");
    expect_error([] { sds::ChannelCurrentFit(axes, 2, {{-1, std::nan("")}}); }, "no axis and no voltage");
    sds::ChannelCurrentFit fit(axes, 2, {{-1, 0.8}});
    Eigen::MatrixXd X = Eigen::MatrixXd::Constant(5, 3, 0.5), currents = Eigen::MatrixXd::Zero(5, 2);
    expect_error([&] { fit.fit(X, currents); }, "wrong shape");
    currents = Eigen::MatrixXd::Zero(5, 1);
    currents(2, 0) = std::nan("");
    expect_error([&] { fit.fit(X, currents); }, "not a number");
    currents(2, 0) = 0.0;
    expect_error([&] { fit.fit(X, currents); }, "fewer than 4");
    Eigen::VectorXd mean;
    expect_error([&] { fit.predict(X, mean); }, "before fit");
}

// Points with at least 1 mV across the group count towards its fit, and
// four of them are the least it takes.
TEST(SurrogateChannels, LeastDropJustInsideAndJustPast) {
    const double least = sds::ChannelCurrentFit::least_drop;
    const double node = -0.4 + 0.5 * 2.4;  // stack axis at 0.5
    auto fit_with = [&](double drop) {
        sds::ChannelCurrentFit fit(axes, 2, {{-1, node + drop}});
        Eigen::MatrixXd X = Eigen::MatrixXd::Constant(6, 3, 0.5), currents = Eigen::MatrixXd::Zero(6, 1);
        for (int r = 0; r < 6; ++r) {
            X(r, 0) = 0.1 + 0.15 * r;
            currents(r, 0) = 1e-9 * (1 + r);
        }
        // two points are far from the node, four sit at the drop under test
        X(4, 2) = 0.1;
        X(5, 2) = 0.9;
        fit.fit(X, currents);
        return fit;
    };
    EXPECT_NO_THROW(fit_with(least * (1 + 1e-6)));
    expect_error([&] { fit_with(least * (1 - 1e-6)); }, "2 points with a drop of at least 1 mV, fewer than 4");
}
