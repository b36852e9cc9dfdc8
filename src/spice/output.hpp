// ------------------------------------------------------------------------------
// output.hpp    ngspice log scan and wrdata tables
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace sds {

using Table = std::vector<std::vector<double>>;

// ==== log scan ================================================================
struct OutputScan {
    std::map<std::string, double> values;  // `name = number` lines, later ones win
    std::vector<std::string> problems;     // one per offending line
    bool end_marker = false;               // a line reading SDS_END
};

// Failure lines, case-insensitive: "error" at the start of a line, "error:"
// anywhere, "aborted", "timestep too small", "gmin stepping failed",
// "source stepping failed", "singular matrix" and "not available" (a vector
// that a print or wrdata names but the run never made). A value that is not finite
// or a number that does not parse is a problem too. A value line whose right
// side is a word (`mode = batch`) is no value and is skipped.
OutputScan scan_output(const std::string& text);

// Parses a whole token as a number; the value may still be nan or inf.
bool parse_number(const std::string& token, double& value);

// ==== tables ==================================================================
// Rows of a wrdata file. Throws sds::Error when the text is empty, a row does
// not parse, a value is not finite, rows differ in width, or (span > 0) the
// first column never reaches span within 0.1 %.
Table parse_table(const std::string& text, const std::string& name, double span);

// The same rules for rows already in memory (a cached table).
void check_table(const Table& rows, const std::string& name, double span);

}  // namespace sds
