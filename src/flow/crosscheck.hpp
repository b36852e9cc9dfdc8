// ------------------------------------------------------------------------------
// crosscheck.hpp    second calculations of arc figures
// ------------------------------------------------------------------------------
#pragma once

#include "flow/stage.hpp"
#include "model/driver.hpp"
#include "views/kit_header.hpp"

namespace sds {

// ==== pin charge ==============================================================
// Charge drawn by the arc's input pin over one input edge, C, from the input
// row of the capacitance matrix (stage.c_ii, stage.c_io) integrated along the
// evaluator's trajectory for a ramp of the given table slew into a grounded
// load. Positive when the pin takes charge, as on a rising input. The run
// ends when the output has covered 99.9 % of its swing, and the rest of the
// path is closed in two straight legs to the final DC state.
double pin_charge_from_model(const SampledStage& stage, const DriverStage& driver, const LibertyHeader& header,
                             bool input_rising, double table_slew, double load);

}  // namespace sds
