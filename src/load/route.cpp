// ------------------------------------------------------------------------------
// route.cpp    route R and C from the technology LEF
// ------------------------------------------------------------------------------
#include "load/route.hpp"

#include <cctype>
#include <cmath>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/number.hpp"

namespace sds {

namespace {

const std::vector<std::string> routing_layer_names = {"met1", "met2", "met3", "met4", "met5"};

// ==== tokens ==================================================================
struct Token {
    std::string text;
    int line = 0;
};

// Comments run from '#' to the end of the line. A quoted string is one token,
// and ';' is always a token of its own.
std::vector<Token> tokenize(const std::string& text) {
    std::vector<Token> tokens;
    int line = 1;
    size_t at = 0;
    while (at < text.size()) {
        char c = text[at];
        if (c == '\n') ++line;
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
            continue;
        }
        if (c == '#') {
            while (at < text.size() && text[at] != '\n') ++at;
            continue;
        }
        if (c == ';') {
            tokens.push_back({";", line});
            ++at;
            continue;
        }
        size_t start = at;
        if (c == '"') {
            at = text.find('"', at + 1);
            at = at == std::string::npos ? text.size() : at + 1;
        } else {
            while (at < text.size() && !std::isspace(static_cast<unsigned char>(text[at])) && text[at] != ';' &&
                   text[at] != '#')
                ++at;
        }
        tokens.push_back({text.substr(start, at - start), line});
    }
    return tokens;
}

// ==== statements ==============================================================
using Statement = std::vector<Token>;

struct Block {
    std::string name;
    int line = 0;
    std::vector<Statement> statements;
};

struct TechnologyLef {
    std::vector<Statement> units;
    std::map<std::string, Block> layers;
};

class Walker {
public:
    Walker(std::vector<Token> tokens, std::string source) : tokens_(std::move(tokens)), source_(std::move(source)) {}

    TechnologyLef walk() {
        TechnologyLef lef;
        while (position_ < tokens_.size()) {
            const Token& keyword = tokens_[position_];
            // Macros follow the technology part and are not read.
            if (keyword.text == "MACRO" || (keyword.text == "END" && peek(1) == "LIBRARY")) return lef;
            if (keyword.text == "UNITS" || keyword.text == "PROPERTYDEFINITIONS") {
                ++position_;
                std::vector<Statement> statements = block_body(keyword.text, keyword.text, keyword.line, true);
                if (keyword.text == "UNITS") lef.units = std::move(statements);
            } else if (keyword.text == "LAYER") {
                Block layer = named_block();
                if (lef.layers.count(layer.name))
                    fail("layer " + layer.name + " is defined twice (line " + std::to_string(layer.line) + ")");
                lef.layers[layer.name] = std::move(layer);
            } else if (named_blocks().count(keyword.text)) {
                named_block();
            } else if (keyword.text == "END") {
                fail("stray END on line " + std::to_string(keyword.line));
            } else {
                statement(keyword.line);
            }
        }
        return lef;
    }

private:
    static const std::set<std::string>& named_blocks() {
        static const std::set<std::string> keywords = {"SITE", "VIA", "VIARULE", "NONDEFAULTRULE"};
        return keywords;
    }

    std::string peek(size_t ahead) const {
        return position_ + ahead < tokens_.size() ? tokens_[position_ + ahead].text : "";
    }

    [[noreturn]] void fail(const std::string& message) const {
        throw Error("technology LEF " + source_ + ": " + message);
    }

    // Tokens up to the next ';', which is consumed.
    Statement statement(int start_line) {
        Statement words;
        while (position_ < tokens_.size() && tokens_[position_].text != ";") words.push_back(tokens_[position_++]);
        if (position_ == tokens_.size())
            fail("statement from line " + std::to_string(start_line) + " has no closing ';'");
        ++position_;
        return words;
    }

    // Statements up to END name. Nested layer blocks of a rule end on their
    // own names, so only END followed by this name closes the block. Layer and
    // units blocks nest nothing, so any other END in them is a missing one.
    std::vector<Statement> block_body(const std::string& keyword, const std::string& name, int start_line,
                                      bool flat) {
        std::vector<Statement> statements;
        std::string label = keyword == name ? name : keyword + " " + name;
        std::string missing = label + " from line " + std::to_string(start_line) + " has no END " + name;
        while (position_ < tokens_.size()) {
            const Token& first = tokens_[position_];
            if (first.text == "END" && peek(1) == name) {
                position_ += 2;
                return statements;
            }
            if (first.text == "END" && (flat || peek(1) == "LIBRARY"))
                fail(missing + " (END " + peek(1) + " on line " + std::to_string(first.line) + ")");
            statements.push_back(statement(first.line));
        }
        fail(missing);
    }

    Block named_block() {
        Block block;
        std::string keyword = tokens_[position_].text;
        block.line = tokens_[position_].line;
        block.name = peek(1);
        if (block.name.empty() || block.name == ";")
            fail(keyword + " on line " + std::to_string(block.line) + " has no name");
        position_ += 2;

        // VIA and VIARULE headers may carry words after the name.
        if (keyword == "VIA" || keyword == "VIARULE")
            while (position_ < tokens_.size() && (peek(0) == "DEFAULT" || peek(0) == "GENERATE")) ++position_;
        block.statements = block_body(keyword, block.name, block.line, keyword == "LAYER");
        return block;
    }

    std::vector<Token> tokens_;
    std::string source_;
    size_t position_ = 0;
};

// ==== values ==================================================================
bool parse_number(const std::string& text, double& value) {
    static const std::regex number(R"(^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$)");
    if (!std::regex_match(text, number)) return false;
    value = std::stod(text);
    return std::isfinite(value);
}

std::string words_of(const Statement& statement) {
    std::string text;
    for (const Token& token : statement) text += (text.empty() ? "" : " ") + token.text;
    return text;
}

// LEF capacitances are read as pF, so the units section must say exactly that.
void check_units(const std::vector<Statement>& units, const std::string& source) {
    std::string prefix = "technology LEF " + source + ": ";
    const Statement* capacitance = nullptr;
    for (const Statement& statement : units)
        if (!statement.empty() && statement[0].text == "CAPACITANCE") {
            if (capacitance) throw Error(prefix + "UNITS CAPACITANCE appears twice");
            capacitance = &statement;
        }
    if (!capacitance) throw Error(prefix + "UNITS section gives no CAPACITANCE unit");
    double factor = 0.0;
    if (capacitance->size() != 3 || (*capacitance)[1].text != "PICOFARADS" ||
        !parse_number((*capacitance)[2].text, factor) || factor != 1.0)
        throw Error(prefix + "UNITS CAPACITANCE is '" + words_of(*capacitance) +
                    "', expected 'CAPACITANCE PICOFARADS 1'");
}

// One attribute of a layer: a statement that starts with keyword (and
// qualifier, when given) and ends with a single positive number.
double attribute(const Block& layer, const std::string& keyword, const std::string& qualifier,
                 const std::string& source) {
    std::string label = qualifier.empty() ? keyword : keyword + " " + qualifier;
    std::string prefix = "technology LEF " + source + ": layer " + layer.name + ": " + label;
    const Statement* found = nullptr;
    for (const Statement& statement : layer.statements) {
        if (statement.empty() || statement[0].text != keyword) continue;
        if (found) throw Error(prefix + " appears twice");
        found = &statement;
    }
    if (!found) throw Error(prefix + " is missing");

    size_t words = qualifier.empty() ? 2 : 3;
    double value = 0.0;
    if (found->size() != words || (!qualifier.empty() && (*found)[1].text != qualifier) ||
        !parse_number(found->back().text, value))
        throw Error(prefix + " is garbled on line " + std::to_string((*found)[0].line) + ": '" + words_of(*found) +
                    "'");
    if (value <= 0.0) throw Error(prefix + " must be positive, not " + found->back().text);
    return value;
}

}  // namespace

// ==== routing layer ===========================================================
double RoutingLayer::resistance_per_length() const { return sheet_resistance / width; }

double RoutingLayer::capacitance_per_length() const {
    return (area_capacitance * width + 2.0 * edge_capacitance) * 1e-12;
}

std::vector<RoutingLayer> parse_routing_layers(const std::string& text, const std::string& source) {
    TechnologyLef lef = Walker(tokenize(text), source).walk();
    check_units(lef.units, source);

    std::vector<RoutingLayer> layers;
    for (const std::string& name : routing_layer_names) {
        auto found = lef.layers.find(name);
        if (found == lef.layers.end())
            throw Error("technology LEF " + source + ": layer " + name + " is missing");
        const Block& block = found->second;

        std::string type;
        for (const Statement& statement : block.statements)
            if (statement.size() == 2 && statement[0].text == "TYPE") type = statement[1].text;
        if (type != "ROUTING")
            throw Error("technology LEF " + source + ": layer " + name + ": TYPE is '" + type + "', not ROUTING");

        RoutingLayer layer;
        layer.name = name;
        layer.width = attribute(block, "WIDTH", "", source);
        layer.sheet_resistance = attribute(block, "RESISTANCE", "RPERSQ", source);
        layer.area_capacitance = attribute(block, "CAPACITANCE", "CPERSQDIST", source);
        layer.edge_capacitance = attribute(block, "EDGECAPACITANCE", "", source);
        layers.push_back(layer);
    }
    return layers;
}

std::vector<RoutingLayer> read_routing_layers(const std::string& path) {
    return parse_routing_layers(read_text_file(path), path);
}

std::vector<RoutingLayer> read_routing_layers(const Library& library) {
    return read_routing_layers(kit_tech_lef_path(library));
}

const RoutingLayer& find_routing_layer(const std::vector<RoutingLayer>& layers, const std::string& name) {
    for (const RoutingLayer& layer : layers)
        if (layer.name == name) return layer;
    throw Error("unknown routing layer '" + name + "': expected one of met1 to met5");
}

// ==== route ===================================================================
RouteLoad route_load(const std::vector<RoutingLayer>& layers, const Route& route) {
    const RoutingLayer& layer = find_routing_layer(layers, route.layer);
    if (!std::isfinite(route.length) || route.length <= 0.0)
        throw Error("route on " + route.layer + ": length must be positive, not " + format_number(route.length, 6) +
                    " um");
    if (!std::isfinite(route.pin_capacitance) || route.pin_capacitance < 0.0)
        throw Error("route on " + route.layer + ": receiver pin capacitance must not be negative");

    RouteLoad load;
    load.resistance = layer.resistance_per_length() * route.length;
    load.capacitance = layer.capacitance_per_length() * route.length;
    load.pin_capacitance = route.pin_capacitance;
    return load;
}

}  // namespace sds
