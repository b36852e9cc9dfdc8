// ------------------------------------------------------------------------------
// context.cpp    one cell at one corner, and its deck lines
// ------------------------------------------------------------------------------
#include "flow/context.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <filesystem>

#include "common/error.hpp"
#include "common/files.hpp"

namespace sds {

CellContext load_cell(const Library& library, const Corner& corner, const std::string& cell,
                      const std::string& build_dir) {
    CellContext context;
    context.library = library;
    context.corner = corner;
    context.cell = full_cell_name(library, cell);
    context.netlist_path =
        std::filesystem::absolute(build_dir + "/extracted/" + context.cell + ".spice").string();
    if (!std::filesystem::exists(context.netlist_path))
        throw Error("no extracted netlist " + context.netlist_path + " (run signoff extract first)");
    context.netlist = read_netlist(read_text_file(context.netlist_path), context.cell);
    context.physical = read_lef_macro(read_text_file(kit_cell_lef_path(library)), context.cell);
    context.structure = analyse_structure(context.netlist, context.physical);
    return context;
}

CellContext netlist_copy(const CellContext& context, const std::string& text, const std::string& name,
                         const std::vector<std::string>& added, const std::string& what) {
    // Every process writes the same text, and an unchanged copy is left alone
    // to keep its time stamp for the deck digests.
    namespace fs = std::filesystem;
    CellContext copy = context;
    copy.netlist_path = (fs::path(context.netlist_path).parent_path() / name).string();
    if (!fs::is_regular_file(copy.netlist_path) || read_text_file(copy.netlist_path) != text)
        write_file_atomic(copy.netlist_path, text);

    copy.netlist = read_netlist(read_text_file(copy.netlist_path), context.cell);
    auto ports = context.netlist.ports;
    ports.insert(ports.end(), added.begin(), added.end());
    if (copy.netlist.ports != ports || copy.netlist.transistors.size() != context.netlist.transistors.size())
        throw Error(copy.netlist_path + " does not read back as " + context.cell + " with " + what);
    return copy;
}

CellContext with_inner_port(const CellContext& context) {
    const std::string& inner = context.structure.inner_net;
    if (inner.empty()) throw Error(context.cell + ": no inner net, the cell is not a chain of two stages");
    const std::string text = add_subckt_port(read_text_file(context.netlist_path), context.cell, inner);
    return netlist_copy(context, text, context.cell + ".inner.spice", {inner}, "the port " + inner);
}

CellContext with_ports(const CellContext& context, const std::vector<std::string>& nets) {
    if (nets.empty()) throw Error(context.cell + ": no net to add as a port");
    std::string text = read_text_file(context.netlist_path);
    std::string suffix;
    for (const auto& net : nets) {
        bool plain = !net.empty() && std::all_of(net.begin(), net.end(), [](unsigned char c) {
            return std::isalnum(c) || c == '_';
        });
        if (!plain) throw Error(context.cell + ": the net '" + net + "' cannot name the netlist copy");
        text = add_subckt_port(text, context.cell, net);
        suffix += "-" + net;
    }

    return netlist_copy(context, text, context.cell + ".ports" + suffix + ".spice", nets, "the added ports");
}

std::map<std::string, std::string> deck_values(const CellContext& context) {
    return {{"cell", context.cell},
            {"corner", context.corner.name},
            {"models", model_header(context.corner)},
            {"temp", format_number(context.corner.temp)},
            {"netlist", context.netlist_path},
            {"vdd", format_number(context.corner.vdd)}};
}

std::string instance_line(const CellContext& context, const std::string& name,
                          const std::map<std::string, std::string>& nets) {
    const auto& structure = context.structure;
    std::string line = "x" + name;
    for (const auto& port : context.netlist.ports) {
        auto given = nets.find(port);
        std::string net;
        if (given != nets.end()) net = given->second;
        else if (port == structure.power || port == structure.nwell) net = "vdd";
        else if (port == structure.ground || port == structure.pwell) net = "0";
        else throw Error("instance " + name + ": no net for port " + port);
        line += " " + net;
    }
    return line + " " + context.cell;
}

void require_ok(const Job& job, const JobResult& result) {
    if (!result.ok) throw Error("ngspice run " + job.label + " failed: " + result.error);
}

JobResult run_one(JobPool& pool, const Job& job) {
    auto results = pool.run({job});
    require_ok(job, results.front());
    return results.front();
}

}  // namespace sds
