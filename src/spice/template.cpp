// ------------------------------------------------------------------------------
// template.cpp    deck templates with {{name}} placeholders
// ------------------------------------------------------------------------------
#include "spice/template.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <utility>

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

// ==== parsing =================================================================
struct Node {
    enum class Kind { text, value, block };
    Kind kind = Kind::text;
    std::string text;             // literal text, or the name
    std::vector<Node> children;   // of a block
};

bool blank(const std::string& text, size_t begin, size_t end) {
    size_t found = text.find_first_not_of(" \t", begin);
    return found == std::string::npos || found >= end;
}

std::vector<Node> parse(const std::string& text) {
    struct Open {
        std::string name;
        std::vector<Node> nodes;
    };
    std::vector<Open> stack(1);
    auto add_text = [&](size_t begin, size_t end) {
        if (end > begin) stack.back().nodes.push_back({Node::Kind::text, text.substr(begin, end - begin), {}});
    };

    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) break;
        size_t close = text.find("}}", open + 2);
        size_t line_end = text.find('\n', open);
        if (close == std::string::npos || close > line_end) {
            std::string fragment = text.substr(open, std::min<size_t>(line_end, open + 40) - open);
            throw Error("deck template placeholder is not closed: '" + fragment + "'");
        }
        std::string inner = trim(text.substr(open + 2, close - open - 2));
        char mark = inner.empty() ? 0 : inner[0];

        // placeholder
        if (mark != '#' && mark != '/') {
            if (!is_name(inner))
                throw Error("deck template placeholder '{{" + inner + "}}' is not a plain name");
            add_text(position, open);
            stack.back().nodes.push_back({Node::Kind::value, inner, {}});
            position = close + 2;
            continue;
        }

        // block tag, with its whole line when it stands alone
        std::string name = trim(inner.substr(1));
        if (!is_name(name)) throw Error("deck template block tag '{{" + inner + "}}' is not a plain name");
        size_t previous = open == 0 ? std::string::npos : text.rfind('\n', open - 1);
        size_t line_start = previous == std::string::npos ? 0 : previous + 1;
        size_t line_stop = line_end == std::string::npos ? text.size() : line_end;
        bool alone = line_start >= position && blank(text, line_start, open) && blank(text, close + 2, line_stop);
        add_text(position, alone ? line_start : open);
        position = !alone ? close + 2 : line_end == std::string::npos ? text.size() : line_end + 1;

        if (mark == '#') {
            stack.push_back({name, {}});
            continue;
        }
        if (stack.size() == 1) throw Error("deck template end tag {{/" + name + "}} has no block");
        if (stack.back().name != name)
            throw Error("deck template block {{#" + stack.back().name + "}} is ended by {{/" + name + "}}");
        Node block{Node::Kind::block, name, std::move(stack.back().nodes)};
        stack.pop_back();
        stack.back().nodes.push_back(std::move(block));
    }
    add_text(position, text.size());
    if (stack.size() > 1) throw Error("deck template block {{#" + stack.back().name + "}} is not closed");
    return std::move(stack.front().nodes);
}

// ==== rendering ===============================================================
class Renderer {
public:
    Renderer(const std::map<std::string, std::string>& values, const TemplateBlocks& blocks) {
        scopes_.push_back({&values, &blocks});
    }

    void render(const std::vector<Node>& nodes) {
        for (const Node& node : nodes) {
            if (node.kind == Node::Kind::text) {
                out_ += node.text;
            } else if (node.kind == Node::Kind::value) {
                const std::string* value = find_value(node.text);
                if (!value)
                    throw Error("deck template placeholder {{" + node.text + "}}" + where() + " has no value");
                if (value->empty())
                    throw Error("deck template placeholder {{" + node.text + "}}" + where() + " has an empty value");
                out_ += *value;
            } else {
                const std::vector<TemplateScope>* entries = find_list(node.text);
                if (!entries) throw Error("deck template block {{#" + node.text + "}}" + where() + " has no list");
                for (const TemplateScope& entry : *entries) {
                    check_entry(node.text, entry);
                    scopes_.push_back({&entry.values, &entry.blocks});
                    inside_.push_back(node.text);
                    render(node.children);
                    inside_.pop_back();
                    scopes_.pop_back();
                }
            }
        }
    }

    std::string& text() { return out_; }

private:
    struct Scope {
        const std::map<std::string, std::string>* values;
        const TemplateBlocks* blocks;
    };

    const std::string* find_value(const std::string& name) const {
        for (auto scope = scopes_.rbegin(); scope != scopes_.rend(); ++scope) {
            auto found = scope->values->find(name);
            if (found != scope->values->end()) return &found->second;
        }
        return nullptr;
    }

    const std::vector<TemplateScope>* find_list(const std::string& name) const {
        for (auto scope = scopes_.rbegin(); scope != scopes_.rend(); ++scope) {
            auto found = scope->blocks->find(name);
            if (found != scope->blocks->end()) return &found->second;
        }
        return nullptr;
    }

    void check_entry(const std::string& block, const TemplateScope& entry) const {
        for (const auto& [name, value] : entry.values)
            if (find_value(name))
                throw Error("deck template block {{#" + block + "}}: an entry gives {{" + name +
                            "}}, which is also given outside it");
        for (const auto& [name, list] : entry.blocks)
            if (find_list(name))
                throw Error("deck template block {{#" + block + "}}: an entry gives the list {{#" + name +
                            "}}, which is also given outside it");
    }

    std::string where() const { return inside_.empty() ? "" : " in block {{#" + inside_.back() + "}}"; }

    std::vector<Scope> scopes_;
    std::vector<std::string> inside_;
    std::string out_;
};

}  // namespace

std::string render_template(const std::string& text, const std::map<std::string, std::string>& values,
                            const TemplateBlocks& blocks) {
    Renderer renderer(values, blocks);
    renderer.render(parse(text));
    return std::move(renderer.text());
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
