// ------------------------------------------------------------------------------
// text.hpp    line splitting of tool output and decks
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace sds {

// Lines of text, without a trailing carriage return.
std::vector<std::string> lines_of(const std::string& text);

}  // namespace sds
