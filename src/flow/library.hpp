// ------------------------------------------------------------------------------
// library.hpp    characterise cells and write one Liberty
// ------------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "common/phase.hpp"
#include "flow/arc.hpp"
#include "flow/logic.hpp"
#include "views/liberty.hpp"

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
    int decks = 0;         // ngspice decks, cache hits included
    int points = 0;        // operating points fitted, over every stage
    double seconds = 0.0;  // wall time of the cell
};

struct LibraryOutcome {
    std::string liberty_path;
    std::vector<CellOutcome> cells;
    int decks = 0;  // ngspice decks submitted, cache hits included
    PhaseTimes phases;
};

// One cell's Liberty group, written only when the cell has no miss.
struct CellWork {
    LibertyCell liberty;
    CellOutcome outcome;
    int decks = 0;
};

using CellRunner = std::function<CellWork(const std::string& cell)>;

// Leakage groups and cell_leakage_power of the settled values in nW, or
// the leakage misses with their values when nothing settled.
void add_leakage(CellWork& work, const LogicResult& logic);

// Writes build/models/LIB/CORNER/CELL.json and returns the cell's group.
CellWork characterise_cell(const Library& library, const Corner& corner, const LibertyHeader& header,
                           const std::string& cell, const RunOptions& options, JobPool& pool);

// Runs every cell; a cell whose runner throws is left out and listed with
// the error, and the others are still written. Writes the Liberty of the
// cells without a miss and build/lib/LIB/CORNER/misses.txt.
LibraryOutcome assemble_library(const Library& library, const Corner& corner, const LibertyHeader& header,
                                const std::vector<std::string>& cells, const CellRunner& runner,
                                const std::string& build_dir);

// build_dir/lib/LIB/CORNER/sds_LIB__CORNER.lib
std::string liberty_path(const Library& library, const Corner& corner, const std::string& build_dir);

// Removes the Liberty and misses.txt of a library and corner, so a run that
// cannot finish them leaves neither. Throws sds::Error naming the file that
// cannot be removed; a missing file, or a path through a plain file where a
// folder should be, is no error.
void remove_library_files(const Library& library, const Corner& corner, const std::string& build_dir);

// Every folder that a characterise run of these libraries and corners writes:
// the build folder with its extracted, cache, runs and synth folders, then
// lib/LIB/CORNER and models/LIB/CORNER of each.
std::vector<std::string> output_folders(const std::vector<std::pair<Library, Corner>>& runs,
                                        const std::string& build_dir);

// Extracts the missing netlists of all six cells with signoff, then
// characterises the cells given on the pool shared by the whole run.
LibraryOutcome characterise_library(const Library& library, const Corner& corner,
                                    const std::vector<std::string>& cells, const RunOptions& options,
                                    JobPool& pool);

// Extracts with `signoff extract` every netlist of cells not yet in
// build_dir/extracted. Throws sds::Error naming the signoff log on a failure,
// and the private folder holding that log is kept.
void extract_netlists(const Library& library, const std::vector<std::string>& cells, const std::string& build_dir);

}  // namespace sds
