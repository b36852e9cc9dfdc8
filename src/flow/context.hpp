// ------------------------------------------------------------------------------
// context.hpp    one cell at one corner, and its deck lines
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "common/kit.hpp"
#include "model/grid.hpp"
#include "netlist/cell.hpp"
#include "spice/pool.hpp"

namespace sds {

// One stage of a chain of two, sampled on its own: its input and output
// nets, and the nets held at a rail (1 for vdd, 0 for ground). An empty
// input means the whole cell.
struct StageView {
    std::string name;    // first or last
    std::string input;
    std::string output;
    std::map<std::string, int> held;
};

struct CellContext {
    Library library;
    Corner corner;
    std::string cell;          // full name
    std::string netlist_path;  // build/extracted/CELL.spice
    Netlist netlist;
    CellPhysical physical;
    CellStructure structure;
    StageView view;
};

// Reads build_dir/extracted/CELL.spice and the kit LEF; throws when missing.
CellContext load_cell(const Library& library, const Corner& corner, const std::string& cell,
                      const std::string& build_dir);

// The cell with its inner net as the last subcircuit port, read from a copy
// of the extracted netlist written beside it as CELL.inner.spice, so that a
// deck can force or watch the net between the two stages. The structure is
// kept as analysed. A cell of one stage throws.
CellContext with_inner_port(const CellContext& context);

// The cell read from `text`, written beside the context's netlist as `name`
// unless the file holds that text already. The copy must read back with
// the context's ports followed by `added` and the same devices, else it
// throws naming `what`.
CellContext netlist_copy(const CellContext& context, const std::string& text, const std::string& name,
                         const std::vector<std::string>& added, const std::string& what);

// The cell with the given inner nets as its last subcircuit ports, in
// order, read from a copy written beside the netlist as
// CELL.ports-NET-NET.spice. The structure is kept as analysed. An empty
// list, a net that is a port already or that no element uses, and a net
// whose name holds anything but letters, digits and underscores throw.
CellContext with_ports(const CellContext& context, const std::vector<std::string>& nets);

// Placeholders common to every deck: cell, corner, models, temp, netlist, vdd.
std::map<std::string, std::string> deck_values(const CellContext& context);

// One subcircuit instance; supplies go to vdd and 0 unless `nets` names them.
std::string instance_line(const CellContext& context, const std::string& name,
                          const std::map<std::string, std::string>& nets);

// Throws with the run's reason unless it ended well.
void require_ok(const Job& job, const JobResult& result);

// Runs one job and throws with its reason when it fails.
JobResult run_one(JobPool& pool, const Job& job);

}  // namespace sds
