// ------------------------------------------------------------------------------
// complaint.hpp    warning and error lines in a tool's output
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "common/text.hpp"

namespace sds {

// First line naming a warning or an error, in any case, or empty. The given
// file and folder names are blanked first, so that a path holding either word
// cannot fail a check.
std::string first_complaint(const std::string& output, const std::vector<std::string>& paths);

}  // namespace sds
