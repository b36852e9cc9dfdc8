// ------------------------------------------------------------------------------
// stage.hpp    sampled driver stage of one arc
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "flow/logic.hpp"
#include "model/driver.hpp"
#include "spice/template.hpp"
#include "surrogate/calibrate.hpp"
#include "surrogate/channels.hpp"
#include "surrogate/gp.hpp"
#include "surrogate/split.hpp"
#include "surrogate/surfaces.hpp"

namespace sds {

// ==== sampling settings =======================================================
struct SamplingOptions {
    int initial_per_axis = 5;         // Chebyshev design
    int batch = 48;
    int points_per_deck = 24;         // operating points in one ngspice deck
    int max_rounds = 16;
    int grid_nodes = 41;
    double current_target = 0.005;    // of the switching current
    double capacitance_target = 0.02; // of the entry's own largest value between the rails
    double frequency_low = 1e6;       // Hz
    double frequency_high = 1e9;      // Hz
    double frequency_limit = 0.01;    // of the point's largest entry
    double input_low = -0.2;          // of vdd
    double input_high = 1.2;          // of vdd
    double probe_margin = 0.1;        // of vdd beyond the probe's extremes
    int dense_nodes = 61;             // per axis, odd
    int dense_nodes_stacked = 21;     // per axis of a stage with stack nodes, odd
    int candidate_subset = 4096;      // grid nodes scored per round on more than two axes
    unsigned candidate_seed = 17;     // of the subsets, plus the round
    int dense_refinements = 2;        // further rounds where the dense sweep misses
    double dense_clearance = 1e-9;    // V, least distance of a sweep node from a fitted point or grid node
    double charge_limit = 0.02;       // of the ramp's measured charge
    double charge_floor = 0.1;        // of a case's largest measured charge, with stack nodes
    double charge_ramp = 20e-12;      // s
    double charge_tail = 30e-12;      // s of integration after the ramp
};

// ==== measured points =========================================================
struct OperatingPoint {
    double vi = 0.0, vo = 0.0;
    bool ok = false;
    std::string error;
    int round = 0;
    double current = 0.0;                            // A, cell into output
    double c_oo = 0.0, c_oi = 0.0, c_io = 0.0, c_ii = 0.0;  // F at the high frequency
    double frequency_spread = 0.0;                   // low against high, of the largest entry
    std::vector<double> stack;                       // V, stack nodes in axis order
    std::vector<double> stack_currents;              // A, cell into each stack node
    std::vector<double> channel_currents;            // A, each channel group into its stack node
    Eigen::MatrixXd matrix;                          // F, every node against every node, of a stacked stage
};

// Check transient past its bound that a refinement round samples around.
struct RefineTarget {
    double slew = 0.0, load = 0.0;   // table slew s, F
    bool input_rising = true;
    double share = 0.0;              // worst error over its bound
    std::vector<std::pair<double, double>> path;  // (input, output) V the evaluator's edge visits
    std::vector<std::vector<double>> states;      // V of every node the edge visits: input, output, then
                                                  // the inner net or the stack nodes
};

struct RoundRecord {
    int round = 0;
    bool refinement = false;
    bool dense_refinement = false;     // around dense sweep points past the limit
    std::vector<RefineTarget> around;  // of a refinement round, paths left out
    int points = 0;
    int failed = 0;
    double worst_current = 0.0;      // of the switching current, before the batch joined the fit
    double worst_capacitance = 0.0;  // of the entry's own largest value between the rails
    double worst_capacitance_vi = 0.0, worst_capacitance_vo = 0.0;
    double worst_current_vi = 0.0, worst_current_vo = 0.0;
    BatchScore current_score, c_oo_score, c_oi_score;
    std::vector<BatchScore> scores;  // every fitted quantity of a stacked stage, in fit order
};

struct ChargeRamp {
    std::string path;      // which node moves, which is held, and whose charge
    double measured = 0.0; // C
    double model = 0.0;    // C
    double error = 0.0;    // of the larger of |measured| and the floor
    bool ok = false;
    double floor = 0.0;    // C, least divisor of the error
};

struct DensePoint {
    double vi = 0.0, vo = 0.0;
    double measured = 0.0;         // A, cell into output
};

using VoltPair = std::pair<double, double>;  // (input, output) in V

struct DenseCheck {
    int points = 0;
    double worst_error = 0.0;      // of the switching current, grid table against the sweep
    double limit = 0.0;            // of the switching current
    bool ok = false;
    double worst_at_vi = 0.0, worst_at_vo = 0.0;
    double within_two_sd = 0.0;    // share, calibrated sd
    double rms_ratio = 0.0;        // error over calibrated sd
    double least_distance = 0.0;   // V, sweep node to the nearest fitted point or grid node
    double clearance = 0.0;        // V, the least distance must be larger
    bool clear = false;
    int nodes = 0;                 // per axis
    std::vector<std::pair<VoltPair, double>> beyond;  // points past the limit, error of switching
};


// The fets whose channel joins a stack node to one other net, brought out
// on a port of their own so that the deck reads their current alone.
struct ChannelGroup {
    std::string stack;  // stack net
    std::string other;  // net at the far end of the channels
    std::string port;   // net of the moved channel ends, STACK_chG
};

// ==== stage ===================================================================
struct SampledStage {
    std::string cell;
    std::string corner;
    ArcSpec arc;
    double vdd = 0.0;
    Axis input_axis, output_axis;
    double probe_low = 0.0, probe_high = 0.0;
    std::vector<OperatingPoint> points;
    std::vector<RoundRecord> rounds;
    int runs = 0;                  // ngspice decks
    bool converged = false;
    std::string failure;
    double switching_current = 0.0;
    double c_oo_scale = 0.0, c_oi_scale = 0.0;  // F, each entry's largest between the rails
    double largest_capacitance = 0.0;           // F, the larger of the two
    double current_calibration = 1.0, c_oo_calibration = 1.0, c_oi_calibration = 1.0;
    GaussianProcess current_gp;
    SplitFit c_oo_gp, c_oi_gp, c_ii_gp, c_io_gp;  // split at the output rails
    GridTable current, c_oo, c_oi;           // means on the grid
    GridTable c_ii, c_io;                    // input row, for the pin's charge
    GridTable charge, input_charge;          // C, of the output and of the input, from the fits
    GridTable current_sd, c_oo_sd, c_oi_sd;  // calibrated
    DenseCheck dense;
    std::vector<ChargeRamp> charges;
    bool charges_ok = false;

    // stack nodes, as further axes after the output
    std::vector<std::string> nets;                      // every stage net in axis order
    std::vector<Axis> stack_axes;
    std::vector<std::pair<double, double>> stack_probe; // V, lowest and highest of each stack node
    std::vector<SurfaceSplitFit> state_gp;              // C(j, k), state node j from 1, every node k
    std::vector<SurfaceSplitFit> input_gp;              // C(0, k)
    std::vector<ChannelGroup> channels;                 // of every stack node, in order
    std::vector<ChannelCurrentFit> stack_current_fit;   // per stack node, from its groups
    std::vector<double> state_scale;                    // F, each state entry's largest between the rails
    std::vector<double> calibration;                    // every fitted quantity, in fit order
    std::vector<GridTable> stack_current, stack_charge;

    // Normalised coordinates of a voltage pair.
    Eigen::RowVector2d normalise(double vi, double vo) const;
    // Normalised coordinates of a point on every axis.
    Eigen::RowVectorXd normalise(const std::vector<double>& volts) const;
    int dims() const { return 2 + static_cast<int>(stack_axes.size()); }
    std::vector<Axis> axes() const;
};

// Fitted quantities of a stage with stack nodes: the current into every state
// node, then C(j, k) for every state node j and every node k, row by row.
int stacked_quantities(int dims);

// Indices of `count` of `total` candidates drawn without repeat from a fixed
// seed, in ascending order; all of them when count reaches total. A negative
// total or a count below one throws.
std::vector<int> candidate_subset(int total, int count, unsigned seed);

// ==== pieces ==================================================================
// Nets of one copy of the cell in a deck: side inputs at their rails, the
// arc's pin on aTAG and the output on yTAG (or the nets of the context's
// stage view), and the inner net on nTAG where it is a port.
std::map<std::string, std::string> copy_nets(const CellContext& context, const ArcSpec& arc, const std::string& tag);

// Placeholders input_start, input_stop, input_step and the same of the
// output for a DC sweep of `nodes` dense nodes on each of two axes.
void add_sweep_values(std::map<std::string, std::string>& values, const Axis& input, const Axis& output, int nodes);

// Placeholders of a charge ramp deck: deck_values with start, end,
// integrate_to, step and stop for a ramp of `ramp` s from 10 ps and `tail`
// s of integration after it.
std::map<std::string, std::string> ramp_deck_values(const CellContext& context, double ramp, double tail);

// Charge on the stage's grid from two capacitance fits: `across` (dQ/dvi)
// along the input axis at the lowest output node, then `along` (dQ/dvo) along
// the output axis. Every grid interval is integrated by four-point
// Gauss-Legendre on the fits' means, so an interval takes the piece of a
// split fit that lies inside it and a step at a rail node stays at the node.
GridTable charge_from_fits(const SampledStage& stage, const SplitFit& along, const SplitFit& across,
                           const std::string& name);

// Uniform axis of `count` nodes that holds 0 and vdd as nodes and covers
// [need_low, need_high]; the step is vdd over a whole number. Throws when no
// such axis exists.
Axis rail_axis(double need_low, double need_high, double vdd, int count);

// Lowest and highest value of one net over the two probe edges, the rails
// 0 and vdd included. The measurements are PREFIXhigh0, PREFIXlow0,
// PREFIXhigh1 and PREFIXlow1; a missing one, or one that is not a number,
// throws.
std::pair<double, double> edge_extremes(const std::map<std::string, double>& values, const std::string& prefix,
                                        double vdd);

// Axis of a probed net: rail_axis over its extremes with `margin` of vdd to
// spare on each side.
Axis probed_axis(double low, double high, double vdd, double margin, int count);

// Lowest and highest value of one net over the two probe edges, without the
// rails. Missing or garbled measurements throw as in edge_extremes.
std::pair<double, double> node_extremes(const std::map<std::string, double>& values, const std::string& prefix);

// Axis of a stack node from its own extremes with `margin` of vdd to spare
// on each side. A rail inside that range sits on a node, both rails where
// both lie inside (rail_axis); a range that holds neither is divided evenly.
Axis stack_axis(double low, double high, double vdd, double margin, int count);

// Probe of a chain of two at the fastest ramp and the smallest load, on
// both edges, watching the output and the inner net through the inner port.
struct ChainProbe {
    double output_low = 0.0, output_high = 0.0;  // V
    double inner_low = 0.0, inner_high = 0.0;    // V
    Axis output_axis, inner_axis;
};
ChainProbe probe_chain(const CellContext& context, const ArcSpec& arc, double fastest_ramp, double smallest_load,
                       const SamplingOptions& options, JobPool& pool, int& runs);

// Capacitance C_jk from the imaginary part of the current into the +
// terminal of node j's source with node k excited: -Im(I_jk) / omega. The
// sign is fixed here for every deck that reads a matrix.
double capacitance_from_current(double imaginary, double frequency);

// Reason a point fails when its two frequencies disagree past the limit.
std::string hidden_node_error(const SamplingOptions& options, double spread);

// Largest difference of the four entries at the two frequencies, over the
// largest high-frequency entry. Entries: C_oi, C_ii, C_oo, C_io.
double frequency_spread(const double low[4], const double high[4]);

// Values of one transient copy (k, v0, v1, start, end, load and instance):
// the arc's pin ramps from v0 to its other rail over `ramp` starting at
// `start`, side inputs at their levels, load on the output. Nets are aTAG and
// yTAG.
TemplateScope ramp_copy(const CellContext& context, const ArcSpec& arc, const std::string& tag, double v0,
                        double start, double ramp, double load);

// A batch with tested points whose worst current and capacitance errors are
// both below their targets ends the sampling.
bool batch_meets_targets(const RoundRecord& record, const SamplingOptions& options);

// Largest magnitude of a capacitance entry over the grid nodes whose input
// lies on or between the rails and whose output and stack nodes lie strictly
// between them. Rows of volts are (input, output, stack nodes) in V.
double largest_between_rails(const Eigen::MatrixXd& volts, const Eigen::VectorXd& values, double vdd);

// Nodes of the dense sweep along one axis, one span / nodes apart, the first
// half a grid step above the axis bottom. With an odd count no node meets a
// grid node (node i sits at (nodes + 2 (count - 1) i) / (2 nodes (count - 1))
// of the span, a grid node at an even number over the same denominator). An
// even count, fewer than two nodes, or so many that the last node reaches
// the axis top, throws.
std::vector<double> dense_axis(const Axis& axis, int nodes);

// Least distance in V between any node and any point, the larger of the two
// axis differences. An empty set or a value that is not a number throws.
double least_distance(const std::vector<VoltPair>& nodes, const std::vector<VoltPair>& points);

// Least distance of the sweep nodes from the fitted points and grid nodes,
// and whether it is larger than the clearance.
void judge_clearance(DenseCheck& check, const std::vector<VoltPair>& nodes, const std::vector<VoltPair>& points,
                     double clearance);

// Points of the dense DC sweep in its row order, input innermost, at the
// nodes of dense_axis. A table of the wrong length, a garbled row or a row
// off its input voltage throws.
std::vector<DensePoint> dense_points(const std::vector<std::vector<double>>& rows, const Axis& input,
                                     const Axis& output, int nodes);

// Worst |table - measured| over the points, as a share of the switching
// current, and whether it is within the limit.
DenseCheck dense_worst(const std::vector<DensePoint>& points, const GridTable& table, double switching_current,
                       double limit);

// One node of the dense sweep of a stacked stage: every node's voltage in
// axis order and the measured current into every state node.
struct StackedDensePoint {
    std::vector<double> volts;
    std::vector<double> measured;
};

// Worst over the points of the largest |table - measured| of any state
// node, as a share of the switching current, and whether it is within the
// limit. A point whose counts differ from the tables' and an error that is
// not a number throw.
DenseCheck stacked_dense_worst(const std::vector<StackedDensePoint>& points, const std::vector<GridTable>& tables,
                               double switching_current, double limit);

// Operating points of a round around the dense sweep points past the limit:
// the grid nodes at the corners of each point's grid cell, worst point
// first, one grid step from the stage's points and from each other, at most
// options.batch. A check with no point past its limit gives none. Rows are
// (input, output) in V, of a stage of two axes.
std::vector<std::vector<double>> dense_refinement_points(const SampledStage& stage, const SamplingOptions& options);

// Reasons the stage's model is not written: sampling short of its targets,
// a sweep node too near a fitted point or grid node, the dense sweep or a
// charge ramp past its limit, or no charge ramp at all.
std::vector<std::string> stage_misses(const SampledStage& stage);

// |model - measured| of a ramp's charge over the larger of |measured| and
// `floor` (C). A figure that is not a number, a negative floor, and a ramp
// whose measured charge and floor are both zero throw.
double charge_error(double model, double measured, double floor = 0.0);

// One deck of operating points with their AC capacitances; a point whose
// two frequencies disagree beyond the limit, or whose run failed, is kept
// with ok = false and the reason.
std::vector<OperatingPoint> measure_points(const CellContext& context, const ArcSpec& arc,
                                           const std::vector<std::pair<double, double>>& volts, int round,
                                           const SamplingOptions& options, JobPool& pool, int& runs);

// Operating points of a refinement round, rows of every node's voltage in
// axis order: the grid nodes nearest each target's path (two axes) or
// states (a stage with stack nodes), off the output rails and any split
// plane, taken target by target from the largest share and along each
// path in order. Every point keeps one grid step on its farthest axis from
// the stage's points and from the others, and at most options.batch are
// taken. A target without its path or states, a voltage that is not a
// number, a state row of the wrong length and a state off the grid throw.
std::vector<std::vector<double>> refinement_points(const SampledStage& stage, std::vector<RefineTarget> targets,
                                                   const SamplingOptions& options);

// One refinement round at the points above: measured, tested against the
// fit, joined to it and refitted as a sampling round, then the grids, the
// input row, the dense sweep and the charge ramps are made again. A stage
// with stack nodes is measured through the context with its stack nets as
// ports. The round is recorded with its targets. Throws when no point is
// free, before any run.
void refine_stage(SampledStage& stage, const CellContext& context, const std::vector<RefineTarget>& targets,
                  const SamplingOptions& options, JobPool& pool);

// Probe, sampling rounds, grids, dense sweep and charge ramps of one arc's stage.
// A stage that misses its targets comes back with converged = false and the reason.
SampledStage sample_stage(const CellContext& context, const ArcSpec& arc, double fastest_ramp,
                          double smallest_load, const SamplingOptions& options, JobPool& pool);

// The same on given axes, without a probe of its own: one stage of a chain
// of two, whose context names the stage's nets (CellContext::view).
SampledStage sample_stage_on(const CellContext& context, const ArcSpec& arc, const Axis& input_axis,
                             const Axis& output_axis, const SamplingOptions& options, JobPool& pool);

// The evaluator's stage: current and charge tables of the output.
DriverStage driver_from(const SampledStage& stage);

// Flat indices (input node times the output count plus the output node) of
// the grid nodes within `reach` nodes of the cell of every point of a path,
// in order and once each. Between two points of the path the line is
// followed in steps of at most half a grid step. A point off the grid or not
// a number throws.
std::vector<long> visited_nodes(const SampledStage& stage, const std::vector<VoltPair>& path, int reach);

// The same on every axis of a stage with stack nodes, from rows of every
// node's voltage in axis order; the flat index has the last axis fastest.
std::vector<long> visited_stacked_nodes(const SampledStage& stage, const std::vector<std::vector<double>>& states,
                                        int reach);

// The same from posterior draws of the current and capacitance fits, each
// draw the fitted stage plus the drawn deviation from the fits' mean. With
// `nodes` given, the deviation is drawn jointly at those grid nodes only and
// is zero elsewhere, so no factor of the whole grid's covariance is needed.
std::vector<DriverStage> posterior_drivers(const SampledStage& stage, int count, unsigned seed,
                                           const std::vector<long>& nodes = {});

nlohmann::json stage_json(const SampledStage& stage);

}  // namespace sds
