// ------------------------------------------------------------------------------
// readcheck.hpp    OpenSTA and Yosys read checks of a Liberty file
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace sds {

struct ToolCheck {
    bool ok = false;
    std::string message;                // reason for a failure, or a one-line summary
    std::string output;                 // everything the tool printed
    int exit_code = -1;
    int cell_count = 0;                 // cells read (STA) or cell instances mapped (Yosys)
    std::map<std::string, int> cells;   // mapped cell type -> instances
};

// A missing tool, a non-zero exit, any line holding "warning" or "error" (any
// case), or a missing result line fails the check. The tool runs in work_dir,
// which is created when absent, and its output is kept there as a log.
ToolCheck check_liberty_with_sta(const std::string& lib_path, const std::string& work_dir,
                                 const std::string& program = "sta");
ToolCheck check_liberty_with_yosys(const std::string& lib_path, const std::string& work_dir,
                                   const std::string& program = "yosys");

// Maps synth/small.v onto the library and passes only when every mapped cell
// belongs to the library. ABC maps libraries of three or more functions. A
// smaller library (an inverter alone) is matched with extract, because ABC
// refuses it.
ToolCheck map_design_with_yosys(const std::string& lib_path, const std::string& work_dir,
                                const std::string& program = "yosys");

}  // namespace sds
