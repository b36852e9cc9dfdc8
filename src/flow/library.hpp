// ------------------------------------------------------------------------------
// library.hpp    characterise cells and write one Liberty
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "common/phase.hpp"
#include "flow/arc.hpp"

namespace sds {

struct RunOptions {
    std::string build_dir = "build";
    int workers = 2;
    SamplingOptions sampling;
    ArcSettings arcs;
};

struct CellOutcome {
    std::string cell;
    bool written = false;
    std::vector<std::string> misses;
};

struct LibraryOutcome {
    std::string liberty_path;
    std::vector<CellOutcome> cells;
    int ngspice_runs = 0;
    int cache_hits = 0;
    PhaseTimes phases;
};

// Extracts the missing netlists of all six cells with signoff, characterises
// the cells given, writes
// build/models/LIB/CORNER/CELL.json, the Liberty of the cells whose arcs all
// pass and build/lib/LIB/CORNER/misses.txt with every cell left out.
LibraryOutcome characterise_library(const Library& library, const Corner& corner,
                                    const std::vector<std::string>& cells, const RunOptions& options);

}  // namespace sds
