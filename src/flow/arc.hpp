// ------------------------------------------------------------------------------
// arc.hpp    tables, check transients and confidence of one arc
// ------------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "flow/chain.hpp"
#include "flow/stage.hpp"
#include "views/kit_header.hpp"
#include "views/nldm.hpp"

namespace sds {

struct ArcSettings {
    double slew_min = 10e-12;      // s, table units
    double slew_max = 1.5e-9;
    double load_min = 0.5e-15;     // F
    double load_search_start = 2e-12;  // F, top of the first max_capacitance range
    int load_doublings = 10;       // of that top at most
    int table_points = 7;          // initial points of each index
    int table_max_points = 24;     // index refinement stops here
    double table_rel_tol = 0.01;   // bilinear miss allowed between points
    double table_abs_tol = 0.5e-12;
    int checks = 8;                // check transients per arc, each on both edges
    unsigned seed = 1;
    double residual_limit = 0.02;  // of the transistor figure
    int refinement_rounds = 2;     // further sampling rounds around missed checks
    double settle_band = 0.01;     // of vdd, output at the end of a check transient
    int settle_extensions = 4;     // check runs again with the window doubled
    int posterior_samples = 8;
    int confidence_points = 4;     // per index
};

// (model - reference) / |reference|. A figure that is not a number and a zero
// reference throw.
double relative_error(double model, double reference);

// Largest size of relative error that passes against a reference figure,
// which is the limit itself at every size of figure. A zero or non-finite
// reference and a limit that is not a positive number throw.
double error_bound(double reference, double limit);

// True when the output is within band x vdd of the rail it moves to.
bool output_settled(double volts, bool output_rising, double vdd, double band);

// One edge of an arc through the evaluator: delay and table slew.
ArcPoint evaluate_edge(const DriverStage& driver, const LibertyHeader& header, double vdd, bool input_rising,
                       bool output_rising, double table_slew, double load);

// Every state of the same edge at every evaluator step up to its stop
// crossing: the input, then the output, then any inner node. Throws when the
// edge fails to evaluate.
std::vector<std::vector<double>> edge_states(const DriverStage& driver, const LibertyHeader& header, double vdd,
                                             bool input_rising, bool output_rising, double table_slew, double load);

// (input, output) volts that the same edge visits, at every evaluator step
// up to its stop crossing. Throws when the edge fails to evaluate.
std::vector<std::pair<double, double>> edge_path(const DriverStage& driver, const LibertyHeader& header, double vdd,
                                                 bool input_rising, bool output_rising, double table_slew,
                                                 double load);

struct CheckCase {
    double slew = 0.0, load = 0.0;   // table slew s, F
    bool input_rising = true;
    double spice_delay = 0.0, spice_slew = 0.0;
    double model_delay = 0.0, model_slew = 0.0;
    double delay_error = 0.0, slew_error = 0.0;  // (model - transistor) / |transistor|
    double delay_bound = 0.0, slew_bound = 0.0;  // largest |error| that passes
    bool judged = false;
    bool ok = false;
};

struct ConfidencePoint {
    double slew = 0.0, load = 0.0;
    bool input_rising = true;
    double delay = 0.0, delay_sd = 0.0;
    double slew_out = 0.0, slew_sd = 0.0;
};

struct ArcResult {
    ArcSpec spec;
    bool ok = false;
    std::vector<std::string> misses;   // reasons the arc is left out
    double max_capacitance = 0.0;      // F
    NldmTable rise, fall;              // output edges
    RefineReport rise_report, fall_report;
    std::vector<CheckCase> checks;
    int check_extensions = 0;          // check decks run again with a longer window
    std::vector<ConfidencePoint> confidence;
    double pin_rise_capacitance = 0.0, pin_fall_capacitance = 0.0;  // F, of the arc's input
    int refinement_rounds = 0;
    std::vector<double> worst_shares;  // worst check error over its bound, one per build
};

// ==== verdict =================================================================
// Errors, bounds and verdict of one check transient from its four figures.
// A figure that is not a number or a zero transistor figure throws.
void judge_check(CheckCase& check, const ArcSettings& settings);

// Adds the misses of the judged check transients, the stage's sampling and
// its charge ramps to those the arc holds, and sets arc.ok when none is held.
// Check transients left unjudged, or none at all, are a miss of their own.
void judge_arc(ArcResult& arc, const SampledStage& stage);

// The same with the misses of the arc's stages given.
void judge_arc(ArcResult& arc, const std::vector<std::string>& stage_misses);

// Largest share of its bound of any judged check transient, 0 when none is judged.
double worst_check_share(const ArcResult& arc);

// ==== arc =====================================================================
// Tables, check transients and confidence of the arc on a fixed stage, and
// its verdict.
ArcResult characterise_arc(const CellContext& context, const SampledStage& stage, const LibertyHeader& header,
                           const ArcSettings& settings, JobPool& pool, int& runs);

// ==== refinement ==============================================================
// Judged check transients past their bound, each with the path its edge
// takes through the stage in the evaluator.
std::vector<RefineTarget> missed_checks(const ArcResult& arc, const DriverStage& driver, const LibertyHeader& header,
                                        double vdd);

// Runs `passes`, and while it fails and fewer than `limit` rounds have run,
// runs `refine` with the round's number from 1 and then `passes` again.
// Returns the rounds run. A negative limit throws.
int refine_until_passed(int limit, const std::function<bool()>& passes, const std::function<void(int)>& refine);

// characterise_arc, and while a check transient misses its bound, up to
// settings.refinement_rounds rounds of the stage around the missed checks,
// each followed by the whole arc again at the same check points. The stage
// must belong to this arc alone. A refinement that cannot run leaves the
// arc out with the reason.
ArcResult characterise_refined_arc(const CellContext& context, SampledStage& stage, const LibertyHeader& header,
                                   const ArcSettings& settings, const SamplingOptions& sampling, JobPool& pool,
                                   int& runs);

// The same for the stages of an arc, alone or a chain of two, with the
// evaluator solving the whole chain. Every stage is refined along its own
// part of the missed edges.
ArcResult characterise_refined_arc(const CellContext& context, const ArcSpec& spec, StageChain& chain,
                                   const LibertyHeader& header, const ArcSettings& settings,
                                   const SamplingOptions& sampling, JobPool& pool, int& runs);

nlohmann::json arc_json(const ArcResult& arc);

}  // namespace sds
