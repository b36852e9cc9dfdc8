// ------------------------------------------------------------------------------
// crosscheck.cpp    second calculations of arc figures
// ------------------------------------------------------------------------------
#include "flow/crosscheck.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "model/evaluator.hpp"
#include "model/network.hpp"
#include "model/waveform.hpp"

namespace sds {

namespace {

constexpr int pieces_per_step = 8;
constexpr int pieces_per_leg = 400;
constexpr double settled_share = 1e-3;

// Midpoint rule on one straight piece of the path.
double piece_charge(const SampledStage& stage, double vi0, double vo0, double vi1, double vo1) {
    double middle[2] = {0.5 * (vi0 + vi1), 0.5 * (vo0 + vo1)};
    return stage.c_ii.value(middle) * (vi1 - vi0) + stage.c_io.value(middle) * (vo1 - vo0);
}

double leg_charge(const SampledStage& stage, double vi0, double vo0, double vi1, double vo1) {
    double sum = 0.0;
    for (int p = 0; p < pieces_per_leg; ++p) {
        double a = double(p) / pieces_per_leg, b = double(p + 1) / pieces_per_leg;
        sum += piece_charge(stage, vi0 + a * (vi1 - vi0), vo0 + a * (vo1 - vo0), vi0 + b * (vi1 - vi0),
                            vo0 + b * (vo1 - vo0));
    }
    return sum;
}

}  // namespace

// ==== pin charge ==============================================================
double pin_charge_from_model(const SampledStage& stage, const DriverStage& driver, const LibertyHeader& header,
                             bool input_rising, double table_slew, double load) {
    const double vdd = stage.vdd;
    if (!(vdd > 0) || !std::isfinite(vdd)) throw Error("pin charge: stage supply is not a positive number");
    if (!(table_slew > 0) || !std::isfinite(table_slew))
        throw Error("pin charge: table slew " + format_number(table_slew) + " s is not a positive number");
    if (!(load > 0) || !std::isfinite(load))
        throw Error("pin charge: load " + format_number(load) + " F is not a positive number");
    check_stage(driver);
    if (state_count(driver) != 1) throw Error("pin charge: the driver stage has inner nodes");
    if (stage.c_ii.dimension() != 2 || stage.c_io.dimension() != 2)
        throw Error("pin charge: the stage has no input row of the capacitance matrix");
    if (!same_axes(stage.c_ii.axes(), stage_axes(driver)) || !same_axes(stage.c_io.axes(), stage_axes(driver)))
        throw Error("pin charge: the input row and the driver stage are on different axes");

    // evaluator run
    const bool output_rising = input_rising != stage.arc.negative;
    const double v0 = input_rising ? 0.0 : vdd, v1 = vdd - v0;
    Waveform input = Waveform::ramp(v0, v1, 0.0, full_ramp_time(table_slew, header, input_rising));
    Network network(1);
    network.add_capacitor(0, ground_node, load);
    Eigen::VectorXd guess(1);
    guess(0) = output_rising ? 0.0 : vdd;
    Eigen::VectorXd initial = dc_solve(driver, network, v0, guess);
    guess(0) = output_rising ? vdd : 0.0;
    const double settled = dc_solve(driver, network, v1, guess)(0);
    StopRule stop;
    stop.node = 0;
    stop.rising = output_rising;
    stop.level = settled - settled_share * (settled - initial(0));
    if ((settled - initial(0) > 0) != output_rising)
        throw Error("pin charge: the output settles at " + format_number(settled) + " V, against the arc's sense");
    EvalResult result = evaluate(driver, network, input, initial, stop, EvalOptions{});
    if (!result.ok) throw Error("pin charge: evaluator failed: " + result.error);

    // along the trajectory, each step cut into pieces
    double charge = 0.0;
    double vi = input.at(result.time.front()), vo = result.volts(0, 0);
    for (size_t k = 0; k + 1 < result.time.size(); ++k) {
        double t0 = result.time[k], t1 = result.time[k + 1];
        for (int p = 1; p <= pieces_per_step; ++p) {
            double t = p == pieces_per_step ? t1 : t0 + (t1 - t0) * p / pieces_per_step;
            double next_vi = input.at(t), next_vo = value_at(result, 0, t);
            charge += piece_charge(stage, vi, vo, next_vi, next_vo);
            vi = next_vi;
            vo = next_vo;
        }
    }

    // rest of the input edge, then the output tail
    charge += leg_charge(stage, vi, vo, v1, vo);
    charge += leg_charge(stage, v1, vo, v1, settled);
    return charge;
}

}  // namespace sds
