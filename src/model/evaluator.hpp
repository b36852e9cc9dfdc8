// ------------------------------------------------------------------------------
// evaluator.hpp    TR-BDF2 transient of a driver stage and its load
// ------------------------------------------------------------------------------
#pragma once

#include <limits>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "model/driver.hpp"
#include "model/network.hpp"
#include "model/waveform.hpp"

namespace sds {

// ==== options and results =====================================================
struct EvalOptions {
    double reltol = 1e-4;
    double abstol = 10e-6;      // V
    double first_step = 0.0;    // s, 0 for the input transition / 100
    long max_steps = 200000;    // attempted steps, rejected ones included
    int max_extensions = 4;
    double window = 0.0;        // s, 0 for the rule in evaluate()
    int newton_limit = 50;      // iterations per stage
};

// The run ends when result column `node` (network nodes, then the stage's
// inner state nodes) passes `level` from the far side in the given direction.
struct StopRule {
    int node = 0;
    double level = 0.0;
    bool rising = true;
};

struct EvalResult {
    bool ok = false;
    std::string error;
    std::vector<double> time;
    Eigen::MatrixXd volts;       // time points by network nodes, then inner state nodes
    Eigen::MatrixXd slopes;      // dV/dt estimate at each point, V/s
    Eigen::VectorXd delivered;   // charge the stage's DC current delivered per state node, C
    long steps = 0;              // attempted steps
    long rejections = 0;
    int newton_failures = 0;
    int extensions = 0;
    double window = 0.0;         // s
};

// ==== transient ===============================================================
// The unknowns are the network node voltages followed by the stage's other
// state nodes. In charge form q(x, t)' = f(x, t):
//
//   network node n    C v + e0 Q_out  ->  -G v + e0 I_out
//   extra node j      Q_j             ->  I_j
//
// with the input voltage a known function of time inside every Q and I.
// TR-BDF2 (gamma = 2 - sqrt 2) is used with a local error estimate filtered
// through the iteration matrix, and a step lands on every input breakpoint.
// Each step keeps its local error within a quarter of abstol + reltol |v|,
// so the error built up over a run stays near that tolerance.
//
// The run starts at time zero, or at the first breakpoint when that is
// earlier. With options.window = 0 the window runs to the end of the input
// edge plus 10 tau, where tau = R_drive C_total + the far-end Elmore delay of
// the load. R_drive is 1 / |dI_out/dV_out| with the output at the middle of
// its axis, the inner nodes at their initial values and the input at each
// rail, and the larger of the two conductances (the device that is on) is
// taken. A conductance below 1e-12 S fails the rule. C_total is the load
// capacitance plus dQ_out/dV_out at the same point. A run whose stop
// crossing has not happened by the window end is extended by one window
// length, at most max_extensions times.
//
// Running out of steps or window, a Newton failure or a rejected error at
// the minimum step (1e-18 s) and an input off the input axis return
// ok = false with the reason. Garbled arguments throw sds::Error.
EvalResult evaluate(const DriverStage& stage, const Network& load, const Waveform& input,
                    const Eigen::VectorXd& initial, const StopRule& stop,
                    const EvalOptions& options);

// DC operating point for a fixed input voltage by damped Newton. Throws
// sds::Error when it does not converge within 200 iterations.
Eigen::VectorXd dc_solve(const DriverStage& stage, const Network& load, double vin,
                         const Eigen::VectorXd& guess);

// Window pieces, as described above.
double drive_resistance(const DriverStage& stage, double vin_low, double vin_high,
                        const Eigen::VectorXd& extra);
double default_window(const DriverStage& stage, const Network& load, const Waveform& input,
                      const Eigen::VectorXd& initial);

// ==== dense output ============================================================
// First time after `after` at which a column passes `level` in the given
// direction, from the cubic Hermite interpolant through the stored values
// and slopes. Throws sds::Error when the level is not crossed.
double crossing_time(const EvalResult& result, int column, double level, bool rising,
                     double after = -std::numeric_limits<double>::infinity());

// Value of a column at a time inside the run, on the same interpolant.
double value_at(const EvalResult& result, int column, double time);

}  // namespace sds
