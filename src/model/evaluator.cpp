// ------------------------------------------------------------------------------
// evaluator.cpp    TR-BDF2 transient of a driver stage and its load
// ------------------------------------------------------------------------------
#include "model/evaluator.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"

namespace sds {

namespace {

constexpr double gamma_stage = 2.0 - 1.4142135623730951;
constexpr double minimum_step = 1e-18;      // s
constexpr double newton_tolerance = 1e-3;   // of the step tolerance

// Each step aims at a quarter of abstol + reltol |v|, because local errors
// of one sign add up over a run. At the full tolerance an RC ramp ended up
// 1.5e-4 of vdd off.
constexpr double local_error_share = 0.25;
constexpr int dc_iteration_limit = 200;
constexpr double minimum_conductance = 1e-12;   // S, window rule

// BDF2 stage, q1 - bdf_stage q_g + bdf_start q_n = bdf_slope h f1
constexpr double bdf_stage = 1.0 / (gamma_stage * (2.0 - gamma_stage));
constexpr double bdf_start = (1.0 - gamma_stage) * (1.0 - gamma_stage) /
                             (gamma_stage * (2.0 - gamma_stage));
constexpr double bdf_slope = (1.0 - gamma_stage) / (2.0 - gamma_stage);

// local error constant of TR-BDF2
constexpr double error_constant = (-3.0 * gamma_stage * gamma_stage + 4.0 * gamma_stage - 2.0) /
                                  (12.0 * (2.0 - gamma_stage));

// quadrature weights of one whole step, f_n, f_g and f_1
constexpr double weight_start = 1.0 / (2.0 * (2.0 - gamma_stage));
constexpr double weight_stage = 1.0 / (2.0 * (2.0 - gamma_stage));
constexpr double weight_end = (1.0 - gamma_stage) / (2.0 - gamma_stage);

// ==== system ==================================================================
struct Evaluation {
    Eigen::VectorXd q;
    Eigen::VectorXd f;
    Eigen::VectorXd current;   // stage DC current per state node
    Eigen::MatrixXd dq;
    Eigen::MatrixXd df;
};

class System {
public:
    System(const DriverStage& stage, const Network& load)
        : stage_(stage), load_(load), axes_(stage_axes(stage)) {
        nodes_ = load.nodes();
        states_ = static_cast<int>(axes_.size()) - 1;
        size_ = nodes_ + states_ - 1;
    }

    int size() const { return size_; }
    int states() const { return states_; }

    // unknown index of stage axis a >= 1
    int column(int axis) const { return axis == 1 ? 0 : nodes_ + axis - 2; }

    // Puts stage nodes back inside their axes. Returns the first axis that
    // was passed by more than the lookup margin, or 0.
    int project(Eigen::VectorXd& x, double& wanted) const {
        int moved = 0;
        for (int a = 1; a <= states_; ++a) {
            double& value = x[column(a)];
            const Axis& axis = axes_[a];
            double margin = 1e-12 * (axis.max - axis.min);
            if (moved == 0 && (value < axis.min - margin || value > axis.max + margin)) {
                moved = a;
                wanted = value;
            }
            value = std::min(std::max(value, axis.min), axis.max);
        }
        return moved;
    }

    std::string off_grid_message(int axis, double value) const {
        return "the solution leaves the grid on axis " + std::to_string(axis) + " (" +
               stage_.axis_names[axis] + "): value " + format_number(value) +
               " is outside [" + format_number(axes_[axis].min) + ", " +
               format_number(axes_[axis].max) + "]";
    }

    void evaluate(const Eigen::VectorXd& x, double vin, Evaluation& out,
                  bool derivatives) const {
        const Eigen::VectorXd v = x.head(nodes_);
        out.q = Eigen::VectorXd::Zero(size_);
        out.f = Eigen::VectorXd::Zero(size_);
        out.current.resize(states_);
        out.q.head(nodes_) = load_.capacitance() * v;
        out.f.head(nodes_) = -load_.conductance() * v;
        if (derivatives) {
            out.dq = Eigen::MatrixXd::Zero(size_, size_);
            out.df = Eigen::MatrixXd::Zero(size_, size_);
            out.dq.topLeftCorner(nodes_, nodes_) = load_.capacitance();
            out.df.topLeftCorner(nodes_, nodes_) = -load_.conductance();
        }

        // stage point
        double point[max_table_axes];
        point[0] = vin;
        for (int a = 1; a <= states_; ++a)
            point[a] = x[column(a)];

        // stage tables
        double gradient[max_table_axes];
        for (int k = 0; k < states_; ++k) {
            int row = column(k + 1);
            double charge = stage_.charge[k].value(point, derivatives ? gradient : nullptr);
            out.q[row] += charge;
            if (derivatives)
                for (int a = 1; a <= states_; ++a)
                    out.dq(row, column(a)) += gradient[a];

            double current = stage_.current[k].value(point, derivatives ? gradient : nullptr);
            out.f[row] += current;
            out.current[k] = current;
            if (derivatives)
                for (int a = 1; a <= states_; ++a)
                    out.df(row, column(a)) += gradient[a];
        }
    }

private:
    const DriverStage& stage_;
    const Network& load_;
    const std::vector<Axis>& axes_;
    int nodes_ = 0;
    int states_ = 0;
    int size_ = 0;
};

double weighted_norm(const Eigen::VectorXd& change, const Eigen::VectorXd& a,
                     const Eigen::VectorXd& b, const EvalOptions& options) {
    double norm = 0.0;
    for (long i = 0; i < change.size(); ++i) {
        double scale = options.abstol + options.reltol * std::max(std::abs(a[i]), std::abs(b[i]));
        norm = std::max(norm, std::abs(change[i]) / scale);
    }
    return norm;
}

// ==== checks ==================================================================
void check_options(const EvalOptions& options) {
    if (!(options.reltol > 0.0) || !std::isfinite(options.reltol))
        throw Error("reltol must be positive, got " + format_number(options.reltol));
    if (!(options.abstol > 0.0) || !std::isfinite(options.abstol))
        throw Error("abstol must be positive, got " + format_number(options.abstol));
    if (!(options.first_step >= 0.0) || !std::isfinite(options.first_step))
        throw Error("first_step must be zero or positive, got " +
                    format_number(options.first_step));
    if (!(options.window >= 0.0) || !std::isfinite(options.window))
        throw Error("window must be zero or positive, got " + format_number(options.window));
    if (options.max_steps < 1)
        throw Error("max_steps must be at least 1, got " + std::to_string(options.max_steps));
    if (options.max_extensions < 0)
        throw Error("max_extensions must not be negative, got " +
                    std::to_string(options.max_extensions));
    if (options.newton_limit < 1)
        throw Error("newton_limit must be at least 1, got " +
                    std::to_string(options.newton_limit));
}

void check_state(const DriverStage& stage, const Network& load, const Eigen::VectorXd& state,
                 const char* what) {
    check_stage(stage);
    long size = load.nodes() + state_count(stage) - 1;
    if (state.size() != size)
        throw Error(std::string(what) + " has " + std::to_string(state.size()) +
                    " values, the stage and load have " + std::to_string(size) + " nodes");
    if (!state.allFinite())
        throw Error(std::string(what) + " holds a value that is not a finite number");
}

// ==== newton ==================================================================
struct StageSolve {
    bool converged = false;
    std::string message;
};

// Solves q(x) - scale f(x) = constant for x, starting from x.
StageSolve solve_stage(const System& system, double vin, double scale,
                       const Eigen::VectorXd& constant, const EvalOptions& options,
                       Eigen::VectorXd& x, Evaluation& evaluation) {
    StageSolve result;
    double wanted = 0.0;
    system.project(x, wanted);
    std::string off_grid;

    try {
        for (int iteration = 0; iteration < options.newton_limit; ++iteration) {
            system.evaluate(x, vin, evaluation, true);
            Eigen::VectorXd residual = evaluation.q - scale * evaluation.f - constant;
            Eigen::MatrixXd jacobian = evaluation.dq - scale * evaluation.df;
            Eigen::VectorXd change = jacobian.partialPivLu().solve(-residual);
            if (!change.allFinite()) {
                result.message = "the Newton matrix is singular";
                return result;
            }

            Eigen::VectorXd previous = x;
            x += change;
            int moved = system.project(x, wanted);
            if (moved != 0)
                off_grid = system.off_grid_message(moved, wanted);

            // An iterate beyond an axis end is pulled back and iterated
            // again, so a solution outside the grid never converges.
            if (moved == 0 && weighted_norm(change, previous, x, options) <= newton_tolerance) {
                system.evaluate(x, vin, evaluation, true);
                result.converged = true;
                return result;
            }
        }
    } catch (const Error& error) {
        result.message = error.what();
        return result;
    }

    result.message = "Newton did not converge in " + std::to_string(options.newton_limit) +
                     " iterations";
    if (!off_grid.empty())
        result.message += ", " + off_grid;
    return result;
}

// ==== transient ===============================================================
struct Step {
    bool converged = false;
    std::string message;
    double error = 0.0;
    Eigen::VectorXd stage_x;
    Eigen::VectorXd end_x;
    Evaluation stage;
    Evaluation end;
};

class Transient {
public:
    Transient(const System& system, const Waveform& input, const EvalOptions& options)
        : system_(system), input_(input), options_(options) {}

    Step attempt(double t, double h, const Eigen::VectorXd& x, const Eigen::VectorXd& slope,
                 const Evaluation& start) const {
        Step step;

        // trapezoidal stage to t + gamma h
        double stage_time = t + gamma_stage * h;
        step.stage_x = x + gamma_stage * h * slope;
        Eigen::VectorXd constant = start.q + 0.5 * gamma_stage * h * start.f;
        StageSolve first = solve_stage(system_, input_.at(stage_time), 0.5 * gamma_stage * h,
                                       constant, options_, step.stage_x, step.stage);
        if (!first.converged) {
            step.message = first.message;
            return step;
        }

        // BDF2 stage to t + h
        step.end_x = x + (step.stage_x - x) / gamma_stage;
        constant = bdf_stage * step.stage.q - bdf_start * start.q;
        StageSolve second = solve_stage(system_, input_.at(t + h), bdf_slope * h, constant,
                                        options_, step.end_x, step.end);
        if (!second.converged) {
            step.message = second.message;
            return step;
        }
        step.converged = true;

        // local error, filtered through the iteration matrix
        Eigen::VectorXd curvature = start.f / gamma_stage -
                                    step.stage.f / (gamma_stage * (1.0 - gamma_stage)) +
                                    step.end.f / (1.0 - gamma_stage);
        Eigen::VectorXd charge_error = 2.0 * error_constant * h * curvature;
        Eigen::MatrixXd iteration = step.end.dq - bdf_slope * h * step.end.df;
        Eigen::VectorXd error = iteration.partialPivLu().solve(charge_error);
        step.error = error.allFinite()
                         ? weighted_norm(error, x, step.end_x, options_) / local_error_share
                         : std::numeric_limits<double>::infinity();
        return step;
    }

private:
    const System& system_;
    const Waveform& input_;
    const EvalOptions& options_;
};

// Slopes of the quadratic through x_n, x_g and x_1 at both ends of a step.
Eigen::VectorXd start_slope(const Eigen::VectorXd& x, const Step& step, double h) {
    double g = gamma_stage;
    return (-x * (1.0 + g) / g + step.stage_x / (g * (1.0 - g)) - step.end_x * g / (1.0 - g)) /
           h;
}

Eigen::VectorXd end_slope(const Eigen::VectorXd& x, const Step& step, double h) {
    double g = gamma_stage;
    return (x * (1.0 - g) / g - step.stage_x / (g * (1.0 - g)) +
            step.end_x * (2.0 - g) / (1.0 - g)) /
           h;
}

std::string time_text(double t) { return format_number(t) + " s"; }

// ==== hermite =================================================================
struct Piece {
    double t0, t1, y0, y1, d0, d1;

    double value(double t) const {
        double h = t1 - t0;
        double s = (t - t0) / h;
        double s2 = s * s;
        double s3 = s2 * s;
        return (2.0 * s3 - 3.0 * s2 + 1.0) * y0 + (s3 - 2.0 * s2 + s) * h * d0 +
               (-2.0 * s3 + 3.0 * s2) * y1 + (s3 - s2) * h * d1;
    }
};

Piece make_piece(const EvalResult& result, int column, long k) {
    return {result.time[k],           result.time[k + 1],
            result.volts(k, column),   result.volts(k + 1, column),
            result.slopes(k, column),  result.slopes(k + 1, column)};
}

void check_result(const EvalResult& result, int column) {
    if (!result.ok)
        throw Error("the transient run failed: " + result.error);
    long points = static_cast<long>(result.time.size());
    if (points < 2 || result.volts.rows() != points || result.slopes.rows() != points ||
        result.slopes.cols() != result.volts.cols())
        throw Error("transient result has no usable waveform");
    if (column < 0 || column >= result.volts.cols())
        throw Error("result column " + std::to_string(column) + " is outside 0.." +
                    std::to_string(result.volts.cols() - 1));
}

}  // namespace

// ==== window ==================================================================
double drive_resistance(const DriverStage& stage, double vin_low, double vin_high,
                        const Eigen::VectorXd& extra) {
    check_stage(stage);
    const std::vector<Axis>& axes = stage_axes(stage);
    int states = state_count(stage);
    if (extra.size() != states - 1)
        throw Error("drive resistance needs " + std::to_string(states - 1) +
                    " inner node voltages, got " + std::to_string(extra.size()));

    double point[max_table_axes];
    point[1] = 0.5 * (axes[1].min + axes[1].max);
    for (int a = 2; a <= states; ++a)
        point[a] = extra[a - 2];

    double gradient[max_table_axes];
    double conductance = 0.0;
    for (double vin : {vin_low, vin_high}) {
        point[0] = vin;
        stage.current[0].value(point, gradient);
        conductance = std::max(conductance, std::abs(gradient[1]));
    }
    if (!(conductance > minimum_conductance))
        throw Error("the stage output conductance at mid-rail is " + format_number(conductance) +
                    " S for both input rails, below the 1e-12 S needed for the window rule");
    return 1.0 / conductance;
}

double default_window(const DriverStage& stage, const Network& load, const Waveform& input,
                      const Eigen::VectorXd& initial) {
    check_state(stage, load, initial, "initial state");
    int extra = state_count(stage) - 1;
    Eigen::VectorXd inner = initial.tail(extra);

    double resistance = drive_resistance(stage, input.lowest(), input.highest(), inner);

    // stage output capacitance at the same point as the conductance
    const std::vector<Axis>& axes = stage_axes(stage);
    double point[max_table_axes];
    double gradient[max_table_axes];
    point[1] = 0.5 * (axes[1].min + axes[1].max);
    for (int a = 2; a <= extra + 1; ++a)
        point[a] = inner[a - 2];
    double self = 0.0;
    double best = -1.0;
    for (double vin : {input.lowest(), input.highest()}) {
        point[0] = vin;
        stage.current[0].value(point, gradient);
        double conductance = std::abs(gradient[1]);
        if (conductance > best) {
            best = conductance;
            stage.charge[0].value(point, gradient);
            self = std::max(gradient[1], 0.0);
        }
    }

    double tau = resistance * (load.total_capacitance() + self) + load.far_end_elmore();
    double start = std::min(0.0, input.start());
    return (input.end() - start) + 10.0 * tau;
}

// ==== dc ======================================================================
Eigen::VectorXd dc_solve(const DriverStage& stage, const Network& load, double vin,
                         const Eigen::VectorXd& guess) {
    check_state(stage, load, guess, "dc guess");
    load.check_dc_paths();
    System system(stage, load);
    const std::vector<Axis>& axes = stage_axes(stage);
    double step_limit = 0.1 * (axes[1].max - axes[1].min);

    Eigen::VectorXd x = guess;
    double wanted = 0.0;
    system.project(x, wanted);
    Evaluation evaluation;
    try {
        system.evaluate(x, vin, evaluation, true);
        for (int iteration = 0; iteration < dc_iteration_limit; ++iteration) {
            Eigen::VectorXd change = evaluation.df.partialPivLu().solve(-evaluation.f);
            if (!change.allFinite())
                throw Error("dc solve at input " + format_number(vin) +
                            " V has a singular Jacobian");

            double largest = change.cwiseAbs().maxCoeff();
            if (largest < 1e-9) {
                Eigen::VectorXd last = x + change;
                if (system.project(last, wanted) == 0)
                    return last;
            }

            // limit, then backtrack on the residual
            if (largest > step_limit)
                change *= step_limit / largest;
            double residual = evaluation.f.cwiseAbs().maxCoeff();
            double fraction = 1.0;
            Eigen::VectorXd trial;
            Evaluation next;
            for (int halving = 0; halving < 8; ++halving) {
                trial = x + fraction * change;
                system.project(trial, wanted);
                system.evaluate(trial, vin, next, true);
                if (next.f.cwiseAbs().maxCoeff() < residual)
                    break;
                fraction *= 0.5;
            }

            x = trial;
            evaluation = next;
        }
    } catch (const Error& error) {
        throw Error("dc solve at input " + format_number(vin) + " V failed: " + error.what());
    }
    throw Error("dc solve at input " + format_number(vin) + " V did not converge in " +
                std::to_string(dc_iteration_limit) + " iterations");
}

// ==== evaluate ================================================================
EvalResult evaluate(const DriverStage& stage, const Network& load, const Waveform& input,
                    const Eigen::VectorXd& initial, const StopRule& stop,
                    const EvalOptions& options) {
    check_options(options);
    check_state(stage, load, initial, "initial state");
    System system(stage, load);
    int size = system.size();
    if (stop.node < 0 || stop.node >= size)
        throw Error("stop node " + std::to_string(stop.node) +
                    " is outside the result columns 0.." + std::to_string(size - 1));
    if (!std::isfinite(stop.level))
        throw Error("stop level is not a finite number");

    EvalResult result;
    result.delivered = Eigen::VectorXd::Zero(system.states());
    std::vector<Eigen::VectorXd> states;
    std::vector<Eigen::VectorXd> slopes;
    auto finish = [&](bool ok, const std::string& error) {
        result.ok = ok;
        result.error = error;
        long points = static_cast<long>(states.size());
        result.volts.resize(points, size);
        result.slopes.resize(points, size);
        for (long k = 0; k < points; ++k) {
            result.volts.row(k) = states[k].transpose();
            result.slopes.row(k) = slopes[k].transpose();
        }
        return result;
    };

    // input on the grid
    const Axis& input_axis = stage_axes(stage)[0];
    double margin = 1e-12 * (input_axis.max - input_axis.min);
    for (std::size_t i = 0; i < input.breakpoints().size(); ++i) {
        double vin = input.volts()[i];
        if (vin < input_axis.min - margin || vin > input_axis.max + margin)
            return finish(false, "the input waveform reaches " + format_number(vin) + " V at " +
                                     time_text(input.breakpoints()[i]) +
                                     ", off the grid on axis 0 (" + stage.axis_names[0] +
                                     ") [" + format_number(input_axis.min) + ", " +
                                     format_number(input_axis.max) + "]");
    }

    // window and first step
    double start = std::min(0.0, input.start());
    double window = options.window;
    try {
        if (window == 0.0)
            window = default_window(stage, load, input, initial);
    } catch (const Error& error) {
        return finish(false, std::string("window rule failed: ") + error.what());
    }
    if (!(window > 0.0) || !std::isfinite(window))
        return finish(false, "the window of " + time_text(window) + " is not positive");
    result.window = window;
    double edge = input.end() - input.start();
    double h = options.first_step > 0.0 ? options.first_step
                                        : (edge > 0.0 ? edge / 100.0 : window / 1000.0);

    // starting point
    Eigen::VectorXd x = initial;
    Evaluation now;
    try {
        system.evaluate(x, input.at(start), now, false);
    } catch (const Error& error) {
        return finish(false, std::string("initial state: ") + error.what());
    }
    double t = start;
    result.time.push_back(t);
    states.push_back(x);
    slopes.push_back(Eigen::VectorXd::Zero(size));

    Transient transient(system, input, options);
    double end = start + window;
    double sign = stop.rising ? 1.0 : -1.0;
    const std::vector<double>& breakpoints = input.breakpoints();

    while (true) {
        // window and step budget
        double tolerance = 1e-9 * h;
        if (t >= end - tolerance) {
            if (result.extensions >= options.max_extensions)
                return finish(false, "column " + std::to_string(stop.node) + " did not " +
                                         (stop.rising ? "rise" : "fall") + " through " +
                                         format_number(stop.level) + " V by " + time_text(t) +
                                         ", after the window of " + time_text(window) + " and " +
                                         std::to_string(result.extensions) + " extensions");
            end += window;
            ++result.extensions;
        }
        if (result.steps >= options.max_steps)
            return finish(false, "step limit of " + std::to_string(options.max_steps) +
                                     " reached at " + time_text(t));

        // land on the next breakpoint or the window end
        double target = end;
        auto next = std::upper_bound(breakpoints.begin(), breakpoints.end(), t + tolerance);
        if (next != breakpoints.end())
            target = std::min(target, *next);
        double remaining = target - t;
        bool lands = false;
        double step_size = h;
        if (h >= remaining * (1.0 - 1e-9)) {
            step_size = remaining;
            lands = true;
        } else if (h > 0.5 * remaining) {
            step_size = 0.5 * remaining;
        }

        ++result.steps;
        Step step = transient.attempt(t, step_size, x, slopes.back(), now);

        // rejection
        if (!step.converged) {
            ++result.newton_failures;
            ++result.rejections;
            if (step_size <= minimum_step)
                return finish(false, "Newton failed at the minimum step of 1e-18 s at " +
                                         time_text(t) + ": " + step.message);
            h = std::max(0.5 * step_size, minimum_step);
            continue;
        }
        if (step.error > 1.0) {
            ++result.rejections;
            if (step_size <= minimum_step)
                return finish(false, "local error still too large at the minimum step of "
                                     "1e-18 s at " + time_text(t));
            double factor = std::max(0.2, 0.9 * std::pow(step.error, -1.0 / 3.0));
            h = std::max(step_size * factor, minimum_step);
            continue;
        }

        // acceptance
        if (result.time.size() == 1)
            slopes.back() = start_slope(x, step, step_size);
        result.delivered += step_size * (weight_start * now.current +
                                         weight_stage * step.stage.current +
                                         weight_end * step.end.current);
        double before = x[stop.node];
        t = lands ? target : t + step_size;
        x = step.end_x;
        now = step.end;
        result.time.push_back(t);
        states.push_back(x);
        slopes.push_back(end_slope(states[states.size() - 2], step, step_size));

        if (sign * (before - stop.level) < 0.0 && sign * (x[stop.node] - stop.level) >= 0.0)
            return finish(true, "");

        double growth = step.error > 0.0 ? 0.9 * std::pow(step.error, -1.0 / 3.0) : 2.0;
        h = step_size * std::min(2.0, growth);
    }
}

// ==== dense output ============================================================
double crossing_time(const EvalResult& result, int column, double level, bool rising,
                     double after) {
    check_result(result, column);
    double sign = rising ? 1.0 : -1.0;
    long points = static_cast<long>(result.time.size());

    for (long k = 0; k + 1 < points; ++k) {
        if (result.time[k + 1] <= after)
            continue;
        Piece piece = make_piece(result, column, k);
        double h = piece.t1 - piece.t0;
        double begin = std::max(piece.t0, after);

        // split at the turning points of the cubic
        double a = 3.0 * (2.0 * piece.y0 + h * piece.d0 - 2.0 * piece.y1 + h * piece.d1);
        double b = -6.0 * piece.y0 - 4.0 * h * piece.d0 + 6.0 * piece.y1 - 2.0 * h * piece.d1;
        double c = h * piece.d0;
        std::vector<double> cuts = {begin};
        std::vector<double> roots;
        if (std::abs(a) > 1e-14 * (std::abs(b) + std::abs(c))) {
            double discriminant = b * b - 4.0 * a * c;
            if (discriminant > 0.0) {
                double root = std::sqrt(discriminant);
                roots = {(-b - root) / (2.0 * a), (-b + root) / (2.0 * a)};
            }
        } else if (b != 0.0) {
            roots = {-c / b};
        }
        std::sort(roots.begin(), roots.end());
        for (double s : roots) {
            double time = piece.t0 + s * h;
            if (time > begin && time < piece.t1)
                cuts.push_back(time);
        }
        cuts.push_back(piece.t1);

        // first monotone part that passes the level
        for (std::size_t i = 0; i + 1 < cuts.size(); ++i) {
            double low = cuts[i];
            double high = cuts[i + 1];
            if (!(sign * (piece.value(low) - level) < 0.0 &&
                  sign * (piece.value(high) - level) >= 0.0))
                continue;
            for (int bisection = 0; bisection < 200 && high - low > 1e-15 * std::abs(high);
                 ++bisection) {
                double middle = 0.5 * (low + high);
                if (sign * (piece.value(middle) - level) < 0.0)
                    low = middle;
                else
                    high = middle;
            }
            return 0.5 * (low + high);
        }
    }
    throw Error("column " + std::to_string(column) + " never " + (rising ? "rises" : "falls") +
                " through " + format_number(level) + " V in the run");
}

double value_at(const EvalResult& result, int column, double time) {
    check_result(result, column);
    if (!(time >= result.time.front() && time <= result.time.back()))
        throw Error("time " + time_text(time) + " is outside the run [" +
                    time_text(result.time.front()) + ", " + time_text(result.time.back()) + "]");
    long k = std::upper_bound(result.time.begin(), result.time.end(), time) - result.time.begin();
    k = std::min<long>(std::max<long>(k - 1, 0), static_cast<long>(result.time.size()) - 2);
    return make_piece(result, column, k).value(time);
}

}  // namespace sds
