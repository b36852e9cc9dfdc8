// ------------------------------------------------------------------------------
// cell.cpp    extracted netlist, kit pins and stages
// ------------------------------------------------------------------------------
#include "netlist/cell.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <numeric>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"

namespace sds {

namespace {

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Plain decimal number without a SPICE scale suffix, which would change the
// meaning of a size given in um.
bool read_plain_number(const std::string& text, double& value) {
    static const std::regex plain(R"(^\+?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$)");
    if (!std::regex_match(text, plain)) return false;
    value = std::stod(text);
    return std::isfinite(value);
}

// w= and l= of a fet line, whose parameters follow the model name
void read_size(const std::vector<std::string>& words, const std::string& cell, Transistor& device) {
    const std::string device_label = cell + ": device " + device.name + " (" + device.model + ")";
    for (size_t i = 6; i < words.size(); ++i)
        if (words[i].front() == '=' || words[i].back() == '=')
            throw Error(device_label + " has a parameter split around '=' near '" + words[i] + "'");

    bool has_width = false, has_length = false;
    for (size_t i = 6; i < words.size(); ++i) {
        size_t equals = words[i].find('=');
        if (equals == std::string::npos)
            throw Error(device_label + " has the stray word '" + words[i] + "' among its parameters");
        std::string name = lower(words[i].substr(0, equals));
        if (name != "w" && name != "l") continue;

        bool& seen = name == "w" ? has_width : has_length;
        if (seen) throw Error(device_label + " gives " + name + "= twice");
        seen = true;
        double& value = name == "w" ? device.width : device.length;
        if (!read_plain_number(words[i].substr(equals + 1), value) || !(value > 0.0))
            throw Error(device_label + " has " + words[i] + ", which is not a plain positive number");
    }
    if (!has_width) throw Error(device_label + " has no w= parameter, so ngspice would simulate a default width");
    if (!has_length) throw Error(device_label + " has no l= parameter, so ngspice would simulate a default length");
}

}  // namespace

// ==== netlist =================================================================
Netlist read_netlist(const std::string& text, const std::string& cell) {
    Netlist netlist;
    netlist.cell = cell;

    // join continuation lines
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string raw;
    while (std::getline(in, raw)) {
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        size_t first = raw.find_first_not_of(" \t");
        if (first == std::string::npos || raw[first] == '*') continue;
        if (raw[first] == '+' && !lines.empty()) {
            lines.back() += " " + raw.substr(first + 1);
            continue;
        }
        lines.push_back(raw.substr(first));
    }

    bool inside = false, found = false;
    for (const auto& line : lines) {
        auto words = split_words(line);
        std::string key = lower(words[0]);
        if (key == ".subckt") {
            if (words.size() < 2) throw Error(cell + ": .subckt line without a name");
            if (words[1] != cell) throw Error("netlist holds subcircuit " + words[1] + ", expected " + cell);
            if (found) throw Error(cell + ": more than one .subckt");
            inside = found = true;
            netlist.ports.assign(words.begin() + 2, words.end());
            continue;
        }
        if (key == ".ends") {
            inside = false;
            continue;
        }
        if (!inside) continue;
        char kind = std::tolower(static_cast<unsigned char>(key[0]));
        if (kind == 'x' || kind == 'm') {
            if (words.size() < 6) throw Error(cell + ": short device line '" + line + "'");
            Transistor device;
            device.name = words[0];
            device.drain = words[1];
            device.gate = words[2];
            device.source = words[3];
            device.body = words[4];
            device.model = words[5];
            if (device.model.find("fet") == std::string::npos)
                throw Error(cell + ": device " + device.name + " of unknown model " + device.model);
            device.p_type = device.model.find("pfet") != std::string::npos;
            read_size(words, cell, device);
            for (size_t i = 6; i < words.size(); ++i) device.parameters += (i > 6 ? " " : "") + words[i];
            netlist.transistors.push_back(device);
        } else if (kind == 'c') {
            if (words.size() < 4) throw Error(cell + ": short capacitor line '" + line + "'");
            ++netlist.capacitors;
        } else {
            throw Error(cell + ": unexpected element '" + words[0] + "' in an extracted netlist");
        }
    }
    if (!found) throw Error("no .subckt " + cell + " in the netlist");
    if (inside) throw Error(cell + ": .subckt without .ends");
    if (netlist.transistors.empty()) throw Error(cell + ": no transistors");
    return netlist;
}

std::string add_subckt_port(const std::string& text, const std::string& cell, const std::string& port) {
    Netlist netlist = read_netlist(text, cell);
    if (std::find(netlist.ports.begin(), netlist.ports.end(), port) != netlist.ports.end())
        throw Error(cell + ": " + port + " is a subcircuit port already");

    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string raw;
    while (std::getline(in, raw)) lines.push_back(raw);
    auto first_word = [&](size_t n) {
        auto words = split_words(lines[n]);
        return words.empty() ? std::string() : lower(words[0]);
    };

    // header with its continuation lines
    size_t header = 0;
    while (first_word(header) != ".subckt") ++header;
    size_t last = header;
    while (last + 1 < lines.size() && first_word(last + 1).rfind('+', 0) == 0) ++last;

    // the net must appear on an element line of the subcircuit
    bool used = false;
    for (size_t n = last + 1; n < lines.size() && first_word(n) != ".ends"; ++n) {
        auto words = split_words(lines[n]);
        if (words.empty() || words[0].front() == '*') continue;
        if (std::find(words.begin() + 1, words.end(), port) != words.end()) used = true;
    }
    if (!used) throw Error(cell + ": no element of the subcircuit uses the net " + port);

    std::string& line = lines[last];
    if (!line.empty() && line.back() == '\r') line.insert(line.size() - 1, " " + port);
    else line += " " + port;
    std::string out;
    for (const auto& entry : lines) out += entry + "\n";
    return out;
}

std::string move_channel_end(const std::string& text, const std::string& cell, const std::string& net,
                             const std::string& other, const std::string& port) {
    const Netlist netlist = read_netlist(text, cell);
    auto uses = [&](const std::string& name) {
        if (std::find(netlist.ports.begin(), netlist.ports.end(), name) != netlist.ports.end()) return true;
        for (const auto& device : netlist.transistors)
            if (device.drain == name || device.gate == name || device.source == name || device.body == name)
                return true;
        return false;
    };
    if (uses(port)) throw Error(cell + ": the net " + port + " is in use already");
    if (net == other) throw Error(cell + ": a channel from " + net + " to itself");

    // Device lines are rewritten word by word, so a continued device line
    // (its terminals split over lines) is refused.
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string raw;
    while (std::getline(in, raw)) lines.push_back(raw);
    int moved = 0;
    bool inside = false;
    for (size_t n = 0; n < lines.size(); ++n) {
        auto words = split_words(lines[n]);
        if (words.empty()) continue;
        const std::string key = lower(words[0]);
        if (key == ".subckt") inside = true;
        if (key == ".ends") inside = false;
        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(key[0])));
        if (!inside || (kind != 'x' && kind != 'm')) continue;
        if (words.size() < 6) {
            if (std::find(words.begin() + 1, words.end(), net) != words.end())
                throw Error(cell + ": device " + words[0] + " continues over lines");
            continue;
        }
        size_t end = 0;
        if (words[1] == net && words[3] == other) end = 1;
        else if (words[3] == net && words[1] == other) end = 3;
        if (end == 0) continue;
        words[end] = port;
        std::string line;
        for (const auto& word : words) line += (line.empty() ? "" : " ") + word;
        if (!lines[n].empty() && lines[n].back() == '\r') line += "\r";
        lines[n] = line;
        ++moved;
    }
    if (moved == 0) throw Error(cell + ": no channel joins " + net + " to " + other);

    std::string out;
    for (const auto& entry : lines) out += entry + "\n";
    return add_subckt_port(out, cell, port);
}

// ==== kit pins ================================================================
CellPhysical read_lef_macro(const std::string& lef_text, const std::string& cell) {
    CellPhysical physical;
    std::istringstream in(lef_text);
    std::string raw;
    bool inside = false, found = false, sized = false;
    PinInfo* pin = nullptr;
    while (std::getline(in, raw)) {
        auto words = split_words(raw);
        if (words.empty()) continue;
        if (!inside) {
            if (words[0] == "MACRO" && words.size() > 1 && words[1] == cell) inside = found = true;
            continue;
        }
        if (words[0] == "END" && words.size() > 1 && words[1] == cell) break;
        if (words[0] == "SIZE" && words.size() >= 4) {
            physical.width_um = std::stod(words[1]);
            physical.height_um = std::stod(words[3]);
            sized = true;
        } else if (words[0] == "PIN" && words.size() > 1) {
            physical.pins.push_back(PinInfo{words[1], "", ""});
            pin = &physical.pins.back();
        } else if (pin && words[0] == "DIRECTION" && words.size() > 1) {
            pin->direction = lower(words[1]);
        } else if (pin && words[0] == "USE" && words.size() > 1) {
            pin->use = lower(words[1]);
        } else if (pin && words[0] == "END" && words.size() > 1 && words[1] == pin->name) {
            pin = nullptr;
        }
    }
    if (!found) throw Error("no MACRO " + cell + " in the cell LEF");
    if (!sized || physical.width_um <= 0 || physical.height_um <= 0) throw Error(cell + ": no SIZE in the cell LEF");
    for (const auto& entry : physical.pins)
        if (entry.direction.empty() || entry.use.empty())
            throw Error(cell + ": pin " + entry.name + " lacks DIRECTION or USE in the cell LEF");
    return physical;
}

// ==== stages ==================================================================
CellStructure analyse_structure(const Netlist& netlist, const CellPhysical& physical) {
    CellStructure structure;
    for (const auto& port : netlist.ports) {
        auto match = std::find_if(physical.pins.begin(), physical.pins.end(),
                                  [&](const PinInfo& pin) { return pin.name == port; });
        if (match == physical.pins.end()) throw Error(netlist.cell + ": port " + port + " is not a LEF pin");
        if (match->use == "power") {
            (port == "VPB" ? structure.nwell : structure.power) = port;
        } else if (match->use == "ground") {
            (port == "VNB" ? structure.pwell : structure.ground) = port;
        } else if (match->direction == "input") {
            structure.inputs.push_back(port);
        } else if (match->direction == "output") {
            structure.outputs.push_back(port);
        } else {
            throw Error(netlist.cell + ": signal pin " + port + " of direction " + match->direction +
                        " is not supported");
        }
    }
    if (structure.power.empty() || structure.ground.empty())
        throw Error(netlist.cell + ": no power or ground pin");
    if (structure.inputs.empty() || structure.outputs.size() != 1)
        throw Error(netlist.cell + ": expected inputs and exactly one output");

    // union of transistors over shared channel nets
    const std::set<std::string> rails = {structure.power, structure.ground};
    const int count = static_cast<int>(netlist.transistors.size());
    std::vector<int> parent(count);
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    std::map<std::string, int> owner;
    for (int i = 0; i < count; ++i) {
        for (const auto& net : {netlist.transistors[i].drain, netlist.transistors[i].source}) {
            if (rails.count(net)) continue;
            auto it = owner.find(net);
            if (it == owner.end()) owner[net] = i;
            else parent[root(i)] = root(it->second);
        }
    }

    std::set<std::string> gate_nets;
    for (const auto& device : netlist.transistors) gate_nets.insert(device.gate);
    std::map<int, Stage> components;
    for (int i = 0; i < count; ++i) components[root(i)].transistors.push_back(i);
    for (auto& [id, stage] : components) {
        std::set<std::string> inputs, channel;
        for (int i : stage.transistors) {
            const auto& device = netlist.transistors[i];
            inputs.insert(device.gate);
            for (const auto& net : {device.drain, device.source})
                if (!rails.count(net)) channel.insert(net);
        }
        stage.inputs.assign(inputs.begin(), inputs.end());
        for (const auto& net : channel) {
            bool is_output = gate_nets.count(net) ||
                             std::find(structure.outputs.begin(), structure.outputs.end(), net) != structure.outputs.end();
            (is_output ? stage.outputs : stage.stack_nodes).push_back(net);
        }
        if (stage.outputs.empty()) throw Error(netlist.cell + ": a channel-connected component drives nothing");
    }

    // order: a stage after every stage that drives its inputs
    std::vector<Stage> pending;
    for (auto& entry : components) pending.push_back(entry.second);
    std::set<std::string> driven(structure.inputs.begin(), structure.inputs.end());
    while (!pending.empty()) {
        auto ready = std::find_if(pending.begin(), pending.end(), [&](const Stage& stage) {
            return std::all_of(stage.inputs.begin(), stage.inputs.end(),
                               [&](const std::string& net) { return driven.count(net) > 0; });
        });
        if (ready == pending.end()) throw Error(netlist.cell + ": stages form a loop or read an undriven net");
        for (const auto& net : ready->outputs) driven.insert(net);
        structure.stages.push_back(*ready);
        pending.erase(ready);
    }
    if (std::find(structure.stages.back().outputs.begin(), structure.stages.back().outputs.end(),
                  structure.outputs.front()) == structure.stages.back().outputs.end())
        throw Error(netlist.cell + ": the last stage does not drive the output pin");
    if (structure.stages.size() == 1) return structure;

    // chain of two
    if (structure.stages.size() != 2)
        throw Error(netlist.cell + ": " + std::to_string(structure.stages.size()) +
                    " stages, only one stage or a chain of two is supported");
    const Stage& first = structure.stages.front();
    const Stage& last = structure.stages.back();
    if (first.outputs.size() != 1)
        throw Error(netlist.cell + ": the first stage drives " + std::to_string(first.outputs.size()) +
                    " nets, a chain of two needs exactly one inner net");
    const std::string& inner = first.outputs.front();
    if (last.inputs != std::vector<std::string>{inner})
        throw Error(netlist.cell + ": the last stage must read only the inner net " + inner);
    if (last.outputs != std::vector<std::string>{structure.outputs.front()})
        throw Error(netlist.cell + ": the last stage must drive only the output pin " + structure.outputs.front());
    structure.inner_net = inner;
    return structure;
}

}  // namespace sds
