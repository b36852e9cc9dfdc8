// ------------------------------------------------------------------------------
// spef_check.hpp    OpenSTA read check of a route SPEF
// ------------------------------------------------------------------------------
#pragma once

#include <string>

namespace sds {

struct SpefCheckInputs {
    std::string liberty;
    std::string verilog;
    std::string top;
    std::string spef;
    std::string net;
    double expected_capacitance = 0.0;  // F, wire capacitance the SPEF was written with
};

struct SpefCheck {
    bool ok = false;
    std::string message;              // reason for a failure, or a one-line summary
    std::string output;               // everything sta printed
    int exit_code = -1;
    double wire_capacitance = 0.0;    // F, as sta read it
};

// Relative difference allowed between the wire capacitance sta reports and
// the expected one. OpenSTA keeps capacitances in single precision.
constexpr double spef_capacitance_tolerance = 1e-5;

// Runs sta/read_spef.tcl in work_dir, which is created when absent, and keeps
// the output there as a log. A missing program or file, a time-out, a
// non-zero exit, any line holding "warning" or "error" (any case), a missing
// result line or a capacitance off by more than the tolerance fails.
SpefCheck check_spef_with_sta(const SpefCheckInputs& inputs, const std::string& work_dir,
                              double time_limit = 600.0, const std::string& program = "sta");

}  // namespace sds
