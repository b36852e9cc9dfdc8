// ------------------------------------------------------------------------------
// text.cpp    line splitting of tool output and decks
// ------------------------------------------------------------------------------
#include "common/text.hpp"

#include <sstream>

namespace sds {

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

}  // namespace sds
