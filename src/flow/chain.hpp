// ------------------------------------------------------------------------------
// chain.hpp    stages of one arc, alone or as a chain of two
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "flow/context.hpp"
#include "flow/inner_charge.hpp"
#include "flow/logic.hpp"
#include "flow/stage.hpp"
#include "model/driver.hpp"
#include "spice/pool.hpp"

namespace sds {

// ==== stages of an arc ========================================================
// One stage, or the first and the last stage of a chain of two. Each stage
// has the context its decks are written from: the whole cell for one stage,
// the stage's view of the cell with the inner net as a port for a chain.
struct StageChain {
    std::vector<CellContext> contexts;
    std::vector<SampledStage> stages;
    ChainProbe probe;              // a chain's probe of the whole cell
    double output_held = 0.0;      // V, the output while the first stage is sampled
    double input_held = 0.0;       // V, the arc's pin while the last stage is sampled
    GridTable input_charge;        // Q2(inner, X) of the last stage's input row
    double self_term_spread = 0.0; // largest |dQs/dV| difference of the two sweeps, of the larger
    CellContext inner_port;        // the whole cell with its inner net as a port
    ArcSpec arc;
    std::vector<InnerChargeCheck> inner_checks;
    int inner_runs = 0;
};

bool is_chain(const StageChain& chain);

// The stage's view of a cell read through with_inner_port: the first stage
// from the arc's pin to the inner net with the output held at ground, the
// last from the inner net to the output with the arc's pin held at ground.
CellContext stage_view(const CellContext& inner_port, const ArcSpec& arc, bool first);

// A chain of one stage, sampled by sample_stage.
StageChain single_chain(const CellContext& context, SampledStage stage);

// Probe of the whole cell for the inner and output axes, then each stage
// sampled on its own with the inner net forced. A cell of one stage is
// sampled as sample_stage does.
StageChain sample_chain(const CellContext& context, const ArcSpec& arc, double fastest_ramp, double smallest_load,
                        const SamplingOptions& options, JobPool& pool);

// ==== composition =============================================================
// Charge of the inner net on the axes (input, output, inner):
//
//   Q(A, X, n) = Q1(A, n) + Q2(n, X) - Q2(n, X held)
//
// Q1 comes from the first stage at the held output and Q2 from the last
// stage's input row at the held input. Both hold the self term of the inner
// net at the held values, Qs(n) = Q2(n, X held), which is taken once. It is
// exact because no device joins the input to the output. The held output
// must be a node of the output axis, and the inner axes of both must agree.
GridTable chain_inner_charge(const GridTable& first_charge, const GridTable& input_charge, double output_held);

// Three-axis stage of the evaluator (input, output, inner) from the two
// stages' two-axis stages: the output's current and charge from the last,
// the inner net's current from the first and its charge as above.
DriverStage compose_chain(const DriverStage& first, const DriverStage& last, const GridTable& input_charge,
                          double output_held);

DriverStage chain_driver(const StageChain& chain);
// Posterior draws of the arc's stages. With `states` given (rows of input,
// output and any inner node that the edges of the fitted model visit), each
// stage is drawn only at the grid nodes within reach of its own part of
// them (visited_nodes), else on its whole grid.
constexpr int posterior_reach = 3;
// On three axes a reach of 3 visits more nodes than one joint draw takes, so
// a stage with stack nodes draws on the nodes that its cubic tables read
// around each visited cell, two on either side.
constexpr int stacked_posterior_reach = 2;
std::vector<DriverStage> chain_posterior(const StageChain& chain, int count, unsigned seed,
                                         const std::vector<std::vector<double>>& states = {});

// Full swings of the inner net in a transistor run against the composed
// stage's inner-net charge (inner_charge_cases), into chain.inner_checks.
void check_inner_charge(StageChain& chain, const SamplingOptions& options, JobPool& pool);

// Switching current of the stage that drives the output.
double output_switching_current(const StageChain& chain);

// Reasons the arc's model is not written, each named by its stage.
std::vector<std::string> chain_misses(const StageChain& chain);

// Targets of one stage of a chain: each check transient's path is taken
// from its states (input, output, inner), as (input, inner) for the first
// stage and (inner, output) for the last. A target without states or a
// row of other than three voltages throws.
std::vector<RefineTarget> stage_targets(const std::vector<RefineTarget>& targets, bool first);

// Every stage is refined around the check transients, each along its own
// nodes of the paths that the evaluator's edges take.
void refine_chain(StageChain& chain, const std::vector<RefineTarget>& targets, const SamplingOptions& options,
                  JobPool& pool);

int chain_runs(const StageChain& chain);

nlohmann::json chain_json(const StageChain& chain);

}  // namespace sds
