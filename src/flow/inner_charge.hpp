// ------------------------------------------------------------------------------
// inner_charge.hpp    inner-net charge check of a chain of two
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "flow/charge_nodes.hpp"
#include "flow/context.hpp"
#include "flow/logic.hpp"
#include "model/driver.hpp"
#include "spice/pool.hpp"

namespace sds {

// ==== cases ===================================================================
// One node moves from `from` to `to` while the other two are held. The
// charge is always that of the inner net's source.
enum class MovingNode { input, output, inner };

struct InnerChargeCase {
    double input = 0.0;   // V, pin A held
    double output = 0.0;  // V, output X held
    double from = 0.0;    // V, of the moving node
    double to = 0.0;      // V, of the moving node
    MovingNode moving = MovingNode::inner;
    double inner = 0.0;   // V, inner net held while another node moves
};

constexpr double inner_charge_limit = 0.02;  // of the measured charge
constexpr int inner_charge_sweep_points = swing_sweep_points;

// Full swings of the inner net both ways at (A, X) held at (vdd, vdd),
// (0, vdd) and (vdd, 0). The chain's stages are sampled with A at 0 for the
// last stage and X at 0 for the first, so these cases test the composition.
// Then swings of A both ways with X at vdd, and of X both ways with A at
// vdd, each with the inner net held at 0.2, 0.5 and 0.8 vdd, which test the
// inner net's charge against the input and the output on their own.
std::vector<InnerChargeCase> inner_charge_cases(double vdd);

std::string inner_case_name(const InnerChargeCase& path);

// ==== transistor run ==========================================================
// One deck with a copy of the cell per case. The inner net is forced by a
// ramp of `ramp` s and the charge is integrated to `tail` s past its end. A
// DC sweep of the same source at the same held levels gives the DC part.
// The context must carry the inner port (with_inner_port).
Job inner_charge_job(const CellContext& inner_port_context, const ArcSpec& arc,
                     const std::vector<InnerChargeCase>& cases, double ramp, double tail);

// Charge delivered into the inner net by its source, C, less the DC part,
// case by case. A failed run, a missing measurement, a missing, garbled or
// wrong-length sweep table throws with the job label.
std::vector<double> read_inner_charges(const Job& job, const JobResult& result,
                                       const std::vector<InnerChargeCase>& cases, double ramp, double tail);

// ==== model ===================================================================
// Q_inner at (A, X, to) less Q_inner at (A, X, from), from charge[1] of a
// chain with axes (A, X, inner). A stage of other than three axes and two
// state nodes, or a point off the grid, throws naming the case.
double model_inner_charge(const DriverStage& chain, const InnerChargeCase& path);

// ==== judgement ===============================================================
struct InnerChargeCheck {
    InnerChargeCase path;
    double measured = 0.0;  // C
    double model = 0.0;     // C
    double error = 0.0;     // of |measured|
    bool ok = false;
};

// |model - measured| / |measured| against the limit, which passes. A
// measured charge of zero or a figure that is not a number throws.
InnerChargeCheck judge_inner_charge(const InnerChargeCase& path, double measured, double model,
                                    double limit = inner_charge_limit);

nlohmann::json inner_charge_json(const std::vector<InnerChargeCheck>& checks);

}  // namespace sds
