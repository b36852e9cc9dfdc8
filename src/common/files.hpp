// ------------------------------------------------------------------------------
// files.hpp    whole-file writes that never leave a short file
// ------------------------------------------------------------------------------
#pragma once

#include <string>

namespace sds {

// Writes text to a temporary file beside path and renames it into place, so
// the path holds either its old content or all of text. The parent folder is
// created. On failure the temporary file is removed and sds::Error names the
// path and the system's reason.
void write_file_atomic(const std::string& path, const std::string& text);

// Throws sds::Error unless the absolute path of folder holds only letters,
// digits and / . _ - + , = @ % ~. ngspice include lines end at a blank, and
// the Yosys and Tcl scripts treat # ; $ [ and quotes as syntax.
void check_path_characters(const std::string& folder);

// Creates folder and writes and removes a probe file in it; throws sds::Error
// when either fails.
void check_writable(const std::string& folder);

}  // namespace sds
