// ------------------------------------------------------------------------------
// charge_nodes.hpp    charge ramps with every stage node forced
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "flow/context.hpp"
#include "flow/stage.hpp"
#include "model/grid.hpp"
#include "spice/pool.hpp"

namespace sds {

// ==== swings ==================================================================
// One node moves from `from` to `to` while every other node is held at its
// entry of `held`. Nodes are in axis order: the input, the output, then the
// inner net or the stack nodes.
struct NodeSwing {
    std::vector<double> held;  // V, the moving node's entry is not read
    size_t moving = 0;
    double from = 0.0;         // V
    double to = 0.0;           // V
};

constexpr int swing_sweep_points = 181;

// Charge that the DC current of a sweep (rows of the swept voltage, then
// currents) carries over a linear ramp of `ramp` s across `span` V and a
// tail of `tail` s at the last row's current, from column `column`. An
// empty sweep or a span of zero throws.
double dc_ramp_charge(const std::vector<std::vector<double>>& rows, size_t column, double span, double ramp,
                      double tail);

// Every node's voltage at the start of the swing, or at its end.
std::vector<double> swing_point(const NodeSwing& swing, bool at_end);

// "NAME 0 to 1.8 V, OTHER at 0.36 V, ..." with the held nodes in axis order.
std::string swing_name(const std::vector<std::string>& names, const NodeSwing& swing);

// Charge table at the end of the swing less its value at the start. A swing
// of other than the table's node count, or a point off the grid, throws.
double swing_table_charge(const GridTable& charge, const NodeSwing& swing);

// ==== transistor run ==========================================================
// One copy of the cell: its swing, the deck net of every node (forced by
// the source v + net) and its instance line.
struct SwingCopy {
    NodeSwing swing;
    std::vector<std::string> nets;
    std::string instance;
};

struct SwingDeck {
    std::string title;               // of the deck's first line
    std::string label;
    std::string table;               // sweep table of copy K is TABLEK.txt
    std::vector<std::string> names;  // of every node, for messages
    std::vector<size_t> measured;    // nodes whose source charge is taken
    std::vector<SwingCopy> copies;
};

// One deck with a copy of the cell per swing. The moving node is forced by
// a ramp of `ramp` s and the charge of every measured node's source is
// integrated to `tail` s past its end. A DC sweep of the moving node's
// source at the same held levels gives the DC part of each. A copy whose
// nets or held levels do not match the names, a level that is not a
// number, and a swing that does not move throw.
Job swing_charge_job(const CellContext& context, const SwingDeck& deck, double ramp, double tail);

// Charge delivered into each measured node by its source, C, less the DC
// part: a row per copy, an entry per measured node. A failed run, a missing
// measurement, a missing, garbled or wrong-length sweep table throws with
// the job label.
std::vector<std::vector<double>> read_swing_charges(const Job& job, const JobResult& result,
                                                    const std::vector<NodeSwing>& swings, size_t measured,
                                                    double ramp, double tail);

// ==== stage with stack nodes ==================================================
// Swings over (input, output, stack node), the stack node first. Its levels
// are shares of its own probed range, the others' shares of vdd:
//   - across its probed range both ways at (input, output) held at
//     (0.9, 0.9), (0.1, 0.9) and (0.9, 0.1) vdd
//   - the input both ways with the output at 0.9 vdd, and the output both
//     ways with the input at 0.9 vdd, each with the stack node at 0.2, 0.5
//     and 0.8 of its range
//   - the output both ways with the input at 0.1 vdd and the stack node at
//     0.5 of its range
// A held level on a rail, at stack node = 0 or at output = stack node lies
// on a step of the capacitance, so none is held there. A stage of other
// than one stack node, or a held level or swing end outside its node's
// probed range, throws.
std::vector<NodeSwing> stacked_charge_cases(const SampledStage& stage);

// Charge of every state node on one swing against the difference of its
// table (the output's charge, then each stack node's). Each error is taken
// over the larger of the node's own measured charge and `floor_share` of
// the largest measured charge of the swing, so a charge that the swing
// barely moves is held to an absolute share of the swing's largest. Counts
// that differ from the state nodes, a figure that is not a number and a
// swing that moved no charge throw.
std::vector<ChargeRamp> judge_swing_charges(const std::vector<std::string>& names, const NodeSwing& swing,
                                            const std::vector<double>& measured, const std::vector<double>& model,
                                            double limit, double floor_share);

// Deck of stacked_charge_cases measuring every state node. The context must
// carry the stack nets as ports (with_ports).
Job stacked_charge_job(const CellContext& context, const SampledStage& stage, const SamplingOptions& options);

// Every swing of the deck judged into stage.charges and stage.charges_ok.
void read_stacked_charges(const Job& job, const JobResult& result, SampledStage& stage,
                          const SamplingOptions& options);

}  // namespace sds
