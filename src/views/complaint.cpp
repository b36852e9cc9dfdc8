// ------------------------------------------------------------------------------
// complaint.cpp    warning and error lines in a tool's output
// ------------------------------------------------------------------------------
#include "views/complaint.hpp"

#include <algorithm>
#include <cctype>

namespace sds {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

}  // namespace

std::string first_complaint(const std::string& output, const std::vector<std::string>& paths) {
    for (const std::string& line : lines_of(output)) {
        std::string scanned = lower(line);
        for (const std::string& path : paths) {
            std::string name = lower(path);
            if (name.empty()) continue;
            for (size_t at = scanned.find(name); at != std::string::npos; at = scanned.find(name, at))
                scanned.replace(at, name.size(), std::string(name.size(), ' '));
        }
        if (scanned.find("warning") != std::string::npos || scanned.find("error") != std::string::npos)
            return line;
    }
    return "";
}

}  // namespace sds
