// ------------------------------------------------------------------------------
// context.cpp    one cell at one corner, and its deck lines
// ------------------------------------------------------------------------------
#include "flow/context.hpp"

#include <cstdio>
#include <filesystem>

#include "common/error.hpp"
#include "common/phase.hpp"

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

JobResult run_one(JobPool& pool, const Job& job) {
    ScopedPhase timer("ngspice");
    auto results = pool.run({job});
    if (!results.front().ok) throw Error("ngspice run " + job.label + " failed: " + results.front().error);
    return results.front();
}

}  // namespace sds
