// ------------------------------------------------------------------------------
// template.cpp    deck templates with {{name}} placeholders
// ------------------------------------------------------------------------------
#include "spice/template.hpp"

#include <cctype>
#include <filesystem>

#include "common/error.hpp"
#include "common/kit.hpp"

namespace sds {

namespace {

bool is_name(const std::string& name) {
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0]))) return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    return true;
}

bool is_file_name(const std::string& name) {
    if (name.empty()) return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-') return false;
    return true;
}

std::string trim(const std::string& text) {
    const char* blanks = " \t";
    size_t first = text.find_first_not_of(blanks);
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(blanks) - first + 1);
}

}  // namespace

// ==== rendering ===============================================================
std::string render_template(const std::string& text,
                            const std::map<std::string, std::string>& values) {
    std::string out;
    out.reserve(text.size());
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) break;
        out.append(text, position, open - position);

        size_t close = text.find("}}", open + 2);
        size_t line_end = text.find('\n', open);
        if (close == std::string::npos || close > line_end) {
            std::string fragment = text.substr(open, std::min<size_t>(line_end, open + 40) - open);
            throw Error("deck template placeholder is not closed: '" + fragment + "'");
        }

        std::string name = trim(text.substr(open + 2, close - open - 2));
        if (!is_name(name))
            throw Error("deck template placeholder '{{" + name + "}}' is not a plain name");
        auto found = values.find(name);
        if (found == values.end())
            throw Error("deck template placeholder {{" + name + "}} has no value");
        if (found->second.empty())
            throw Error("deck template placeholder {{" + name + "}} has an empty value");

        out += found->second;
        position = close + 2;
    }
    out.append(text, position, std::string::npos);
    return out;
}

// ==== template files ==========================================================
std::string load_deck_template(const std::string& name) {
    if (!is_file_name(name)) throw Error("bad deck template name '" + name + "'");
    std::filesystem::path path = std::filesystem::path(SDS_SOURCE_DIR) / "decks" / (name + ".sp");
    if (!std::filesystem::is_regular_file(path))
        throw Error("deck template " + name + " not found at " + path.string());
    return read_text_file(path.string());
}

}  // namespace sds
