// ------------------------------------------------------------------------------
// listed_miss.hpp    figures that miss must stand on signoff/pending
// ------------------------------------------------------------------------------
#pragma once

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace listed_miss {

inline std::string pending_text(const std::string& path = std::string(SDS_SOURCE_DIR) + "/signoff/pending") {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot read the pending list " + path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

// True when one line of the pending list names the row and holds the
// measured error exactly as the test prints it.
inline bool listed(const std::string& pending, const std::string& row, const std::string& measured) {
    std::istringstream lines(pending);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(row, 0) == 0 && line.find(measured) != std::string::npos) return true;
    return false;
}

}  // namespace listed_miss
