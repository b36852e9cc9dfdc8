// ------------------------------------------------------------------------------
// test_model_evaluator.cpp    transient runs against exact answers
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <string>

#include <Eigen/Eigenvalues>

#include "common/error.hpp"
#include "model/evaluator.hpp"

namespace {

constexpr double vdd = 1.8;
constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

using Field2 = std::function<double(double, double)>;

const std::vector<sds::Axis> plane = {{-0.2, 2.0, 12}, {-0.2, 2.0, 12}};

sds::GridTable sample(const std::vector<sds::Axis>& axes, const Field2& field) {
    Eigen::VectorXd values(axes[0].count * axes[1].count);
    for (int i = 0; i < axes[0].count; ++i)
        for (int j = 0; j < axes[1].count; ++j)
            values[i * axes[1].count + j] = field(axes[0].at(i), axes[1].at(j));
    return sds::GridTable(axes, values, {"vin", "vout"});
}

sds::DriverStage make_stage(const Field2& current, const Field2& charge,
                            const std::vector<sds::Axis>& axes = plane) {
    sds::DriverStage stage;
    stage.axis_names = {"vin", "vout"};
    stage.current.push_back(sample(axes, current));
    stage.charge.push_back(sample(axes, charge));
    return stage;
}

// (vin - vout) / R with no charge of its own
sds::DriverStage resistor_stage(double ohms) {
    return make_stage([ohms](double vin, double vout) { return (vin - vout) / ohms; },
                      [](double, double) { return 0.0; });
}

double ramp_step_term(double lambda, double tau) {
    // tau / lambda - (1 - exp(-lambda tau)) / lambda^2, without cancellation
    double x = lambda * tau;
    if (x < 1e-3)
        return tau * tau * (0.5 - x / 6.0 + x * x / 24.0);
    return (x + std::expm1(-x)) / (lambda * lambda);
}

// Exact node voltages of C v' = -G v + b u(t) from rest, u piecewise linear,
// by modal decomposition.
Eigen::VectorXd modal_response(const Eigen::MatrixXd& c, const Eigen::MatrixXd& g,
                               const Eigen::VectorXd& b, const sds::Waveform& input,
                               double time) {
    Eigen::GeneralizedSelfAdjointEigenSolver<Eigen::MatrixXd> solver(g, c);
    const Eigen::VectorXd& lambda = solver.eigenvalues();
    const Eigen::MatrixXd& modes = solver.eigenvectors();
    Eigen::VectorXd beta = modes.transpose() * b;
    Eigen::VectorXd z = Eigen::VectorXd::Zero(lambda.size());

    std::vector<double> edges = {std::min(0.0, input.start())};
    for (double t : input.breakpoints())
        if (t > edges.back() && t < time)
            edges.push_back(t);
    edges.push_back(time);
    for (std::size_t s = 0; s + 1 < edges.size(); ++s) {
        double tau = edges[s + 1] - edges[s];
        double start = input.at(edges[s]);
        double slope = (input.at(edges[s + 1]) - start) / tau;
        for (long k = 0; k < lambda.size(); ++k) {
            double decay = std::exp(-lambda[k] * tau);
            z[k] = z[k] * decay - beta[k] * start * std::expm1(-lambda[k] * tau) / lambda[k] +
                   beta[k] * slope * ramp_step_term(lambda[k], tau);
        }
    }
    return modes * z;
}

// ladder of `sections` R-C sections behind a driver output cap
sds::Network ladder(int sections, double output_cap, double ohms, double farads) {
    sds::Network net(sections + 1);
    net.add_capacitor(0, sds::ground_node, output_cap);
    for (int k = 1; k <= sections; ++k) {
        net.add_resistor(k - 1, k, ohms);
        net.add_capacitor(k, sds::ground_node, farads);
    }
    return net;
}

// the resistor stage folded into the load as a Thevenin source
void thevenin(const sds::Network& net, double drive, Eigen::MatrixXd& g, Eigen::VectorXd& b) {
    g = net.conductance();
    g(0, 0) += 1.0 / drive;
    b = Eigen::VectorXd::Zero(net.nodes());
    b[0] = 1.0 / drive;
}

double worst_error(const sds::EvalResult& result, const sds::Network& net, double drive,
                   const sds::Waveform& input, const std::vector<double>& times) {
    Eigen::MatrixXd g;
    Eigen::VectorXd b;
    thevenin(net, drive, g, b);
    double worst = 0.0;
    for (double t : times) {
        Eigen::VectorXd exact = modal_response(net.capacitance(), g, b, input, t);
        for (int n = 0; n < net.nodes(); ++n)
            worst = std::max(worst, std::abs(sds::value_at(result, n, t) - exact[n]));
    }
    return worst;
}

}  // namespace

// ==== linear ==================================================================
TEST(ModelEvaluator, ResistorIntoCapacitorMatchesTheAnalyticRamp) {
    sds::DriverStage stage = resistor_stage(1e3);
    sds::Network net(1);
    net.add_capacitor(0, sds::ground_node, 10 * ff);
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 100 * ps);
    Eigen::VectorXd start = sds::dc_solve(stage, net, 0.0, Eigen::VectorXd::Zero(1));

    sds::EvalResult result = sds::evaluate(stage, net, input, start, {0, 1.79, true}, {});
    ASSERT_TRUE(result.ok) << result.error;

    // v = (V/T)(t - tau (1 - e^-t/tau)) on the ramp, then an exponential tail
    const double tau = 10 * ps, edge = 100 * ps;
    auto exact = [&](double t) {
        double ramp_time = std::min(t, edge);
        double on_ramp = vdd / edge * (ramp_time + tau * std::expm1(-ramp_time / tau));
        if (t <= edge)
            return on_ramp;
        return vdd + (on_ramp - vdd) * std::exp(-(t - edge) / tau);
    };
    double worst = 0.0;
    for (double t : {3 * ps, 10 * ps, 30 * ps, 50 * ps, 77 * ps, 100 * ps, 110 * ps, 125 * ps})
        worst = std::max(worst, std::abs(sds::value_at(result, 0, t) - exact(t)));
    EXPECT_LT(worst, 1e-4 * vdd);

    // 50 % crossing by bisection on the exact answer
    double low = 0.0, high = 200 * ps;
    for (int i = 0; i < 200; ++i)
        (exact(0.5 * (low + high)) < 0.5 * vdd ? low : high) = 0.5 * (low + high);
    double crossing = sds::crossing_time(result, 0, 0.5 * vdd, true);
    EXPECT_LT(std::abs(crossing - 0.5 * (low + high)), 0.01 * ps);
    std::cout << "rc ramp: steps " << result.steps << ", worst error " << worst * 1e6
              << " uV, crossing error " << (crossing - 0.5 * (low + high)) / ps << " ps\n";
}

TEST(ModelEvaluator, FourSectionLadderMatchesTheModalAnswer) {
    const double drive = 1e3;
    sds::DriverStage stage = resistor_stage(drive);
    sds::Network net = ladder(4, 2 * ff, 200.0, 3 * ff);
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 100 * ps);
    Eigen::VectorXd start = Eigen::VectorXd::Zero(5);

    sds::EvalResult result = sds::evaluate(stage, net, input, start, {4, 1.75, true}, {});
    ASSERT_TRUE(result.ok) << result.error;
    double worst = worst_error(result, net, drive, input,
                               {5 * ps, 20 * ps, 50 * ps, 80 * ps, 100 * ps, 115 * ps,
                                result.time.back() - 1 * ps});
    EXPECT_LT(worst, 1e-4 * vdd);
    std::cout << "ladder: steps " << result.steps << ", worst error " << worst * 1e6 << " uV\n";
}

TEST(ModelEvaluator, StiffLadderTakesFewSteps) {
    const double drive = 1e3;
    sds::DriverStage stage = resistor_stage(drive);
    sds::Network net = ladder(4, 5 * ff, 5.0, 1 * ff);
    sds::Waveform input = sds::Waveform::ramp(vdd, 0.0, 0.0, 100 * ps);
    Eigen::VectorXd start = Eigen::VectorXd::Constant(5, vdd);

    // fastest mode at least 1000 times faster than the edge
    Eigen::MatrixXd g;
    Eigen::VectorXd b;
    thevenin(net, drive, g, b);
    Eigen::GeneralizedSelfAdjointEigenSolver<Eigen::MatrixXd> modes(g, net.capacitance());
    ASSERT_LT(1.0 / modes.eigenvalues().maxCoeff(), 100 * ps / 1000.0);

    sds::EvalResult result = sds::evaluate(stage, net, input, start, {4, 0.05, false}, {});
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_LT(result.steps, 1000);

    // the reference starts from rest, so compare the drop below vdd
    sds::Waveform drop = sds::Waveform::ramp(0.0, -vdd, 0.0, 100 * ps);
    double worst = 0.0;
    for (double t : {10 * ps, 50 * ps, 100 * ps, result.time.back() - 1 * ps}) {
        Eigen::VectorXd exact = modal_response(net.capacitance(), g, b, drop, t);
        for (int n = 0; n < 5; ++n)
            worst = std::max(worst, std::abs(sds::value_at(result, n, t) - (vdd + exact[n])));
    }
    EXPECT_LT(worst, 1e-4 * vdd);
    std::cout << "stiff ladder: fastest mode " << 1.0 / modes.eigenvalues().maxCoeff() / ps
              << " ps, steps " << result.steps << " (" << result.rejections
              << " rejected), worst error " << worst * 1e6 << " uV\n";
}

TEST(ModelEvaluator, InnerStateNodeMatchesTheSameCircuitAsALoad) {
    // R2 from the input to an inner node with Cs, R1 on to the output. Built
    // once with the inner node in the stage and once with it in the load.
    const double r1 = 700.0, r2 = 400.0, cs = 3 * ff, cl = 6 * ff;
    std::vector<sds::Axis> cube(3, sds::Axis{-0.2, 2.0, 6});
    auto table = [&](auto field) {
        Eigen::VectorXd values(216);
        for (int i = 0; i < 6; ++i)
            for (int j = 0; j < 6; ++j)
                for (int k = 0; k < 6; ++k)
                    values[(i * 6 + j) * 6 + k] =
                        field(cube[0].at(i), cube[1].at(j), cube[2].at(k));
        return sds::GridTable(cube, values);
    };
    sds::DriverStage inner;
    inner.axis_names = {"vin", "vout", "vmid"};
    inner.current.push_back(table([&](double, double vo, double vm) { return (vm - vo) / r1; }));
    inner.current.push_back(table(
        [&](double vi, double vo, double vm) { return (vi - vm) / r2 + (vo - vm) / r1; }));
    inner.charge.push_back(table([](double, double, double) { return 0.0; }));
    inner.charge.push_back(table([&](double, double, double vm) { return cs * vm; }));
    sds::Network load(1);
    load.add_capacitor(0, sds::ground_node, cl);

    sds::DriverStage outer = resistor_stage(r2);
    sds::Network chain(2);
    chain.add_capacitor(0, sds::ground_node, cs);
    chain.add_resistor(0, 1, r1);
    chain.add_capacitor(1, sds::ground_node, cl);

    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 10 * ps, 60 * ps);
    sds::EvalResult a = sds::evaluate(inner, load, input, Eigen::VectorXd::Zero(2),
                                      {0, 1.7, true}, {});
    sds::EvalResult b = sds::evaluate(outer, chain, input, Eigen::VectorXd::Zero(2),
                                      {1, 1.7, true}, {});
    ASSERT_TRUE(a.ok) << a.error;
    ASSERT_TRUE(b.ok) << b.error;
    for (double t : {20 * ps, 40 * ps, 60 * ps, std::min(a.time.back(), b.time.back())}) {
        EXPECT_NEAR(sds::value_at(a, 0, t), sds::value_at(b, 1, t), 1e-4 * vdd) << t;
        EXPECT_NEAR(sds::value_at(a, 1, t), sds::value_at(b, 0, t), 1e-4 * vdd) << t;
    }
    EXPECT_NEAR(sds::crossing_time(a, 0, 0.9, true), sds::crossing_time(b, 1, 0.9, true),
                0.01 * ps);
}

// ==== nonlinear ===============================================================
namespace {

struct Conservation {
    double delivered;
    double stored;
    double quadrature;
};

Conservation run_nonlinear(double miller) {
    const double imax = 1e-3, v0 = 0.4, c0 = 2 * ff, k = 0.5 * ff, cl = 5 * ff;
    std::vector<sds::Axis> fine = {{-0.2, 2.0, 23}, {-0.2, 2.0, 23}};
    auto current = [=](double vin, double vout) { return imax * std::tanh((vin - vout) / v0); };
    auto charge = [=](double vin, double vout) {
        return c0 * vout + k * vout * vout + miller * (vout - vin);
    };
    sds::DriverStage stage = make_stage(current, charge, fine);
    sds::Network net(1);
    net.add_capacitor(0, sds::ground_node, cl);
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 80 * ps);

    sds::EvalResult result =
        sds::evaluate(stage, net, input, Eigen::VectorXd::Zero(1), {0, 1.7, true}, {});
    EXPECT_TRUE(result.ok) << result.error;
    if (!result.ok)
        return {0.0, 1.0, 0.0};

    // stored charge at both ends, from the same table the run used
    auto stored = [&](long row) {
        double t = result.time[row];
        double point[2] = {input.at(t), result.volts(row, 0)};
        return cl * point[1] + stage.charge[0].value(point);
    };
    double change = stored(static_cast<long>(result.time.size()) - 1) - stored(0);

    // Simpson over the dense output, 128 panels per step
    double integral = 0.0;
    for (std::size_t s = 0; s + 1 < result.time.size(); ++s) {
        double a = result.time[s], h = (result.time[s + 1] - a) / 128.0;
        for (int i = 0; i <= 128; ++i) {
            double t = a + i * h;
            double point[2] = {input.at(t), sds::value_at(result, 0, t)};
            double w = (i == 0 || i == 128) ? 1.0 : (i % 2 ? 4.0 : 2.0);
            integral += w * h / 3.0 * stage.current[0].value(point);
        }
    }
    return {result.delivered[0], change, integral};
}

}  // namespace

TEST(ModelEvaluator, NonlinearChargeIsConserved) {
    for (double miller : {0.0, 1.5 * ff}) {
        Conservation run = run_nonlinear(miller);
        EXPECT_NEAR(run.delivered, run.stored, 1e-6 * std::abs(run.stored)) << miller;
        EXPECT_NEAR(run.quadrature, run.stored, 2e-4 * std::abs(run.stored)) << miller;
        std::cout << "nonlinear, miller " << miller / ff << " fF: delivered "
                  << run.delivered / ff << " fC, stored " << run.stored / ff
                  << " fC, relative mismatch " << (run.delivered - run.stored) / run.stored
                  << ", dense-output quadrature mismatch "
                  << (run.quadrature - run.stored) / run.stored << "\n";
    }
}

// ==== window ==================================================================
TEST(ModelEvaluator, DefaultWindowFollowsTheRule) {
    sds::DriverStage stage = resistor_stage(1e3);
    sds::Network net(1);
    net.add_capacitor(0, sds::ground_node, 10 * ff);
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 100 * ps);
    // edge 100 ps + 10 * (1 kOhm * 10 fF)
    EXPECT_NEAR(sds::default_window(stage, net, input, Eigen::VectorXd::Zero(1)), 200 * ps,
                1e-6 * ps);
    sds::EvalResult result =
        sds::evaluate(stage, net, input, Eigen::VectorXd::Zero(1), {0, 0.9, true}, {});
    EXPECT_NEAR(result.window, 200 * ps, 1e-6 * ps);

    // the ladder adds its far-end Elmore delay
    sds::Network chain = ladder(2, 1 * ff, 100.0, 2 * ff);
    double tau = 1e3 * 5 * ff + chain.far_end_elmore();
    EXPECT_NEAR(sds::default_window(stage, chain, input, Eigen::VectorXd::Zero(3)),
                100 * ps + 10.0 * tau, 1e-6 * ps);
}

TEST(ModelEvaluator, DriveResistanceTakesTheStrongerRailInEitherOrder) {
    // conductance a + b vin: 1 mS at one rail and 2.8 mS at the other
    for (bool strong_high : {true, false}) {
        double a = strong_high ? 1e-3 : 2.8e-3;
        double b = strong_high ? 1e-3 : -1e-3;
        sds::DriverStage stage = make_stage(
            [=](double vin, double vout) { return (vin - vout) * (a + b * vin); },
            [](double, double) { return 0.0; });
        double resistance = sds::drive_resistance(stage, 0.0, vdd, Eigen::VectorXd());
        EXPECT_NEAR(resistance, 1.0 / 2.8e-3, 1e-9) << strong_high;
    }
}

TEST(ModelEvaluator, ZeroDriveConductanceFailsTheWindowRule) {
    sds::DriverStage stage = make_stage([](double, double) { return 1e-3; },
                                        [](double, double) { return 0.0; });
    sds::Network net(1);
    net.add_capacitor(0, sds::ground_node, 10 * ff);
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 100 * ps);
    sds::EvalResult result =
        sds::evaluate(stage, net, input, Eigen::VectorXd::Zero(1), {0, 0.9, true}, {});
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("conductance"), std::string::npos) << result.error;

    // 1e-12 S is the least conductance the rule accepts
    for (double g : {2e-12, 0.5e-12}) {
        sds::DriverStage weak = make_stage(
            [g](double vin, double vout) { return 1e-3 + g * (vin - vout); },
            [](double, double) { return 0.0; });
        if (g > 1e-12)
            EXPECT_NEAR(sds::drive_resistance(weak, 0.0, vdd, Eigen::VectorXd()), 1.0 / g,
                        1e-5 / g);
        else
            EXPECT_THROW(sds::drive_resistance(weak, 0.0, vdd, Eigen::VectorXd()), sds::Error);
    }
}

// ==== failures ================================================================
namespace {

struct Bench {
    sds::DriverStage stage = resistor_stage(1e3);
    sds::Network net{1};
    sds::Waveform input = sds::Waveform::ramp(0.0, vdd, 0.0, 100 * ps);
    Bench() { net.add_capacitor(0, sds::ground_node, 10 * ff); }
};

}  // namespace

TEST(ModelEvaluator, UnreachedStopLevelFailsAfterFourExtensions) {
    Bench bench;
    sds::EvalResult result = sds::evaluate(bench.stage, bench.net, bench.input,
                                           Eigen::VectorXd::Zero(1), {0, 1.85, true}, {});
    EXPECT_FALSE(result.ok);
    EXPECT_EQ(result.extensions, 4);
    EXPECT_NE(result.error.find("4 extensions"), std::string::npos) << result.error;
    EXPECT_NEAR(result.time.back(), 5 * result.window, 1e-6 * ps);

    sds::EvalOptions once;
    once.max_extensions = 0;
    result = sds::evaluate(bench.stage, bench.net, bench.input, Eigen::VectorXd::Zero(1),
                           {0, 1.85, true}, once);
    EXPECT_FALSE(result.ok);
    EXPECT_NEAR(result.time.back(), result.window, 1e-6 * ps);
}

TEST(ModelEvaluator, StepLimitFailsTheRun) {
    Bench bench;
    sds::EvalOptions options;
    options.max_steps = 10;
    sds::EvalResult result = sds::evaluate(bench.stage, bench.net, bench.input,
                                           Eigen::VectorXd::Zero(1), {0, 0.9, true}, options);
    EXPECT_FALSE(result.ok);
    EXPECT_EQ(result.steps, 10);
    EXPECT_NE(result.error.find("step limit"), std::string::npos) << result.error;
    EXPECT_THROW(sds::crossing_time(result, 0, 0.1, true), sds::Error);
}

TEST(ModelEvaluator, InputOffTheGridFailsNamingTheAxis) {
    Bench bench;
    sds::Waveform high = sds::Waveform::ramp(0.0, 2.5, 0.0, 100 * ps);
    sds::EvalResult result = sds::evaluate(bench.stage, bench.net, high,
                                           Eigen::VectorXd::Zero(1), {0, 0.9, true}, {});
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("vin"), std::string::npos) << result.error;
}

TEST(ModelEvaluator, OutputPushedOffTheGridFailsNamingTheAxis) {
    // settles at vin + 0.5 V, past the 2.0 V end of the output axis
    sds::DriverStage stage =
        make_stage([](double vin, double vout) { return (vin + 0.5 - vout) / 1e3; },
                   [](double, double) { return 0.0; });
    Bench bench;
    sds::EvalResult result = sds::evaluate(stage, bench.net, bench.input,
                                           Eigen::VectorXd::Constant(1, 0.5), {0, 2.1, true}, {});
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("vout"), std::string::npos) << result.error;
    EXPECT_NE(result.error.find("minimum step"), std::string::npos) << result.error;
}

TEST(ModelEvaluator, GarbledArgumentsThrow) {
    Bench bench;
    Eigen::VectorXd start = Eigen::VectorXd::Zero(1);
    auto run = [&](const sds::EvalOptions& options) {
        return sds::evaluate(bench.stage, bench.net, bench.input, start, {0, 0.9, true}, options);
    };
    sds::EvalOptions options;
    options.reltol = 0.0;
    EXPECT_THROW(run(options), sds::Error);
    options = {};
    options.abstol = -1e-9;
    EXPECT_THROW(run(options), sds::Error);
    options = {};
    options.max_steps = 0;
    EXPECT_THROW(run(options), sds::Error);
    options.max_steps = 1;
    EXPECT_FALSE(run(options).ok);
    options = {};
    options.newton_limit = 0;
    EXPECT_THROW(run(options), sds::Error);
    options = {};
    options.max_extensions = -1;
    EXPECT_THROW(run(options), sds::Error);
    options = {};
    options.window = -1e-30;
    EXPECT_THROW(run(options), sds::Error);
    options = {};
    options.first_step = -1e-30;
    EXPECT_THROW(run(options), sds::Error);

    EXPECT_THROW(sds::evaluate(bench.stage, bench.net, bench.input, start, {1, 0.9, true}, {}),
                 sds::Error);
    EXPECT_THROW(sds::evaluate(bench.stage, bench.net, bench.input, Eigen::VectorXd::Zero(2),
                               {0, 0.9, true}, {}),
                 sds::Error);
    Eigen::VectorXd broken = Eigen::VectorXd::Constant(1, std::nan(""));
    EXPECT_THROW(sds::evaluate(bench.stage, bench.net, bench.input, broken, {0, 0.9, true}, {}),
                 sds::Error);
}

TEST(ModelEvaluator, ExplicitWindowAndFirstStepAreUsed) {
    Bench bench;
    sds::EvalOptions options;
    options.window = 150 * ps;
    options.first_step = 0.5 * ps;
    sds::EvalResult result = sds::evaluate(bench.stage, bench.net, bench.input,
                                           Eigen::VectorXd::Zero(1), {0, 1.85, true}, options);
    EXPECT_FALSE(result.ok);
    EXPECT_DOUBLE_EQ(result.window, 150 * ps);
    EXPECT_NEAR(result.time[1], 0.5 * ps, 1e-9 * ps);
}

TEST(ModelEvaluator, StepsLandOnEveryBreakpoint) {
    Bench bench;
    sds::Waveform bent({0.0, 13 * ps, 41 * ps, 97 * ps}, {0.0, 0.3, 1.2, vdd});
    sds::EvalResult result = sds::evaluate(bench.stage, bench.net, bent,
                                           Eigen::VectorXd::Zero(1), {0, 1.75, true}, {});
    ASSERT_TRUE(result.ok) << result.error;
    for (double t : bent.breakpoints())
        EXPECT_NE(std::find(result.time.begin(), result.time.end(), t), result.time.end()) << t;
}

// ==== dc ======================================================================
TEST(ModelEvaluator, DcSolveFindsTheDivider) {
    sds::DriverStage stage = resistor_stage(1e3);
    sds::Network net(2);
    net.add_resistor(0, 1, 500.0);
    net.add_resistor(1, sds::ground_node, 500.0);
    Eigen::VectorXd x = sds::dc_solve(stage, net, 1.6, Eigen::VectorXd::Zero(2));
    EXPECT_NEAR(x[0], 0.8, 1e-9);
    EXPECT_NEAR(x[1], 0.4, 1e-9);

    sds::DriverStage tanh_stage = make_stage(
        [](double vin, double vout) { return 1e-3 * std::tanh((vin - vout) / 0.4); },
        [](double, double) { return 0.0; });
    sds::Network cap(1);
    cap.add_capacitor(0, sds::ground_node, 1 * ff);
    x = sds::dc_solve(tanh_stage, cap, 1.8, Eigen::VectorXd::Zero(1));
    EXPECT_NEAR(x[0], 1.8, 1e-8);
}

TEST(ModelEvaluator, DcSolveFailuresThrow) {
    // the only root lies past the end of the output axis
    sds::DriverStage beyond = make_stage(
        [](double vin, double vout) { return (vin + 0.5 - vout) / 1e3; },
        [](double, double) { return 0.0; });
    sds::Network cap(1);
    cap.add_capacitor(0, sds::ground_node, 1 * ff);
    EXPECT_THROW(sds::dc_solve(beyond, cap, 1.8, Eigen::VectorXd::Zero(1)), sds::Error);

    sds::DriverStage flat = make_stage([](double, double) { return 1e-3; },
                                       [](double, double) { return 0.0; });
    EXPECT_THROW(sds::dc_solve(flat, cap, 1.8, Eigen::VectorXd::Zero(1)), sds::Error);

    sds::Network floating(2);
    floating.add_capacitor(0, 1, 1 * ff);
    EXPECT_THROW(sds::dc_solve(resistor_stage(1e3), floating, 0.0, Eigen::VectorXd::Zero(2)),
                 sds::Error);
    EXPECT_THROW(sds::dc_solve(resistor_stage(1e3), cap, 0.0, Eigen::VectorXd::Zero(3)),
                 sds::Error);
}

// ==== dense output ============================================================
namespace {

double smooth(double s) { return 3.0 * s * s - 2.0 * s * s * s; }

// Column 0 is 1.8 (t/3)^3 with exact slopes, column 1 its mirror and
// column 2 rises, falls and rises again with flat ends.
sds::EvalResult synthetic() {
    sds::EvalResult result;
    result.ok = true;
    result.time = {0.0, 1.0, 2.0, 3.0};
    result.volts.resize(4, 3);
    result.slopes.resize(4, 3);
    const double levels[4] = {0.0, 1.0, 0.2, 1.5};
    for (int k = 0; k < 4; ++k) {
        double t = k;
        result.volts(k, 0) = vdd * t * t * t / 27.0;
        result.slopes(k, 0) = vdd * t * t / 9.0;
        result.volts(k, 1) = vdd - result.volts(k, 0);
        result.slopes(k, 1) = -result.slopes(k, 0);
        result.volts(k, 2) = levels[k];
        result.slopes(k, 2) = 0.0;
    }
    return result;
}

}  // namespace

TEST(ModelEvaluator, CrossingTimeInTheLastInterval) {
    sds::EvalResult result = synthetic();
    double expected = 3.0 * std::cbrt(0.5);   // inside [2, 3]
    EXPECT_NEAR(sds::crossing_time(result, 0, 0.9, true), expected, 1e-12);
    EXPECT_NEAR(sds::crossing_time(result, 1, 0.9, false), expected, 1e-12);
    EXPECT_NEAR(sds::value_at(result, 0, 2.5), vdd * 2.5 * 2.5 * 2.5 / 27.0, 1e-12);
    EXPECT_THROW(sds::crossing_time(result, 0, 0.9, false), sds::Error);
    EXPECT_THROW(sds::crossing_time(result, 0, 1.9, true), sds::Error);
}

TEST(ModelEvaluator, CrossingTimeTakesTheFirstAfterTheGivenTime) {
    sds::EvalResult result = synthetic();
    EXPECT_NEAR(sds::crossing_time(result, 2, 0.5, true), 0.5, 1e-12);
    double falling = sds::crossing_time(result, 2, 0.5, false);
    EXPECT_GT(falling, 1.0);
    EXPECT_LT(falling, 2.0);
    EXPECT_NEAR(1.0 - 0.8 * smooth(falling - 1.0), 0.5, 1e-12);
    double second = sds::crossing_time(result, 2, 0.5, true, 1.0);
    EXPECT_GT(second, 2.0);
    EXPECT_NEAR(0.2 + 1.3 * smooth(second - 2.0), 0.5, 1e-12);
    // starting above the level, the next rise is the one that counts
    EXPECT_NEAR(sds::crossing_time(result, 2, 0.5, true, 0.7), second, 1e-12);
}

TEST(ModelEvaluator, CrossingTimeRejectsBadRequests) {
    sds::EvalResult result = synthetic();
    EXPECT_THROW(sds::crossing_time(result, 3, 0.5, true), sds::Error);
    EXPECT_THROW(sds::crossing_time(result, -1, 0.5, true), sds::Error);
    EXPECT_THROW(sds::value_at(result, 0, 3.5), sds::Error);
    sds::EvalResult failed = result;
    failed.ok = false;
    failed.error = "step limit";
    EXPECT_THROW(sds::crossing_time(failed, 0, 0.9, true), sds::Error);
    sds::EvalResult empty;
    empty.ok = true;
    EXPECT_THROW(sds::crossing_time(empty, 0, 0.9, true), sds::Error);
}
