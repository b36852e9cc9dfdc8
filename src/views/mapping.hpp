// ------------------------------------------------------------------------------
// mapping.hpp    Yosys mapping of small.v and its equivalence proof
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace sds {

struct MappingCheck {
    bool ok = false;
    std::string message;                // reason for a failure, or a one-line summary
    std::string output;                 // everything the tool printed
    int exit_code = -1;
    int cell_count = 0;                 // cell instances mapped
    std::map<std::string, int> cells;   // mapped cell type -> instances
    int proven = 0;                     // $equiv cells proven by the proof
};

// A missing tool or file, a non-zero exit, any line holding "warning" or
// "error" (any case), or a missing result fails. Yosys runs in work_dir,
// which is created when absent, and its output is kept there as logs.

// Maps synth/small.v onto the library and passes only when every mapped cell
// belongs to the library and prove_mapping passes on the mapped netlist. ABC
// maps libraries of three or more functions. A smaller library (an inverter
// alone) is matched with extract, because ABC refuses it.
MappingCheck map_design_with_yosys(const std::string& lib_path, const std::string& work_dir,
                                   const std::string& program = "yosys");

// Proves the mapped netlist equal to the design with synth/prove_mapped.tcl.
// Both files hold the top module small, and the gate side takes each cell's
// logic from its Liberty function. A proof that compares no signal fails.
MappingCheck prove_mapping(const std::string& lib_path, const std::string& design_path,
                           const std::string& mapped_path, const std::string& work_dir,
                           const std::string& program = "yosys");

}  // namespace sds
