// ------------------------------------------------------------------------------
// summary.hpp    short report of the models and their twins
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace sds {

// Reads build_dir/models/LIB/CORNER/CELL.json for every library, corner and
// cell given, and build_dir/signoff/sds-SHORT/report.json where present,
// and returns the report text (reStructuredText). A missing model file throws.
std::string summary_report(const std::string& build_dir, const std::vector<std::string>& libraries,
                           const std::vector<std::string>& corners, const std::vector<std::string>& cells);

}  // namespace sds
