// ------------------------------------------------------------------------------
// library.cpp    characterise cells and write one Liberty
// ------------------------------------------------------------------------------
#include "flow/library.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "common/error.hpp"
#include "views/liberty.hpp"

namespace sds {

namespace fs = std::filesystem;

namespace {

void write_file(const std::string& path, const std::string& text) {
    fs::create_directories(fs::path(path).parent_path());
    std::string temporary = path + ".partial";
    {
        std::ofstream out(temporary, std::ios::binary);
        out << text;
        if (!out) throw Error("cannot write " + temporary);
    }
    fs::rename(temporary, path);
}

// signoff writes the netlist that its own checks simulate
void extract_netlists(const Library& library, const std::vector<std::string>& cells, const std::string& build_dir) {
    std::string missing;
    for (const auto& cell : cells) {
        std::string name = full_cell_name(library, cell);
        if (!fs::exists(build_dir + "/extracted/" + name + ".spice")) missing += " " + name;
    }
    if (missing.empty()) return;
    std::string command = "signoff extract signoff/sds-" + library.short_name + ".toml" + missing + " --to " +
                          build_dir + "/extracted";
    std::cerr << "[sds] " << command << "\n";
    if (std::system(command.c_str()) != 0) throw Error("signoff extract failed: " + command);
}

}  // namespace

LibraryOutcome characterise_library(const Library& library, const Corner& corner,
                                    const std::vector<std::string>& cells, const RunOptions& options) {
    LibraryOutcome outcome;
    PhaseBinding phases(outcome.phases);
    for (const auto& cell : cells) full_cell_name(library, cell);
    extract_netlists(library, supported_cells(), options.build_dir);
    LibertyHeader header = read_kit_header(read_text_file(kit_liberty_path(library, corner)));
    if (std::abs(header.nom_voltage - corner.vdd) > 1e-9 || std::abs(header.nom_temperature - corner.temp) > 1e-9)
        throw Error("kit Liberty header of " + corner.name + " does not match the corner");
    JobPool pool(options.build_dir + "/runs/" + library.short_name + "_" + corner.name,
                 options.build_dir + "/cache", options.workers);

    std::vector<LibertyCell> written;
    for (const auto& base : cells) {
        CellOutcome cell_outcome;
        CellContext context = load_cell(library, corner, base, options.build_dir);
        cell_outcome.cell = context.cell;
        std::cerr << "[sds] " << context.cell << " at " << corner.name << "\n";

        LogicResult logic = run_logic(context, pool);
        auto specs = find_arcs(logic);
        nlohmann::json model = {{"cell", context.cell}, {"library", library.name}, {"corner", corner.name},
                                {"vdd_V", corner.vdd}, {"temp_C", corner.temp},
                                {"netlist", fs::path(context.netlist_path).filename().string()},
                                {"function", liberty_function(logic)},
                                {"slew_derate_from_library", header.slew_derate_from_library},
                                {"slew_thresholds_pct", {header.slew_lower_threshold_pct_rise,
                                                         header.slew_upper_threshold_pct_rise}},
                                {"stages", nlohmann::json::array()},
                                {"arcs", nlohmann::json::array()}};
        if (context.structure.stages.size() != 1 || !context.structure.stages.front().stack_nodes.empty() ||
            specs.size() != 1)
            throw Error(context.cell + ": only single-stage cells without stack nodes and with one arc are "
                        "characterised in this release");

        LibertyCell liberty;
        liberty.name = context.cell;
        liberty.area = context.physical.area_um2();
        double leakage_sum = 0.0;
        for (size_t v = 0; v < logic.leakage_w.size(); ++v) {
            liberty.leakage.push_back({leakage_condition(logic, static_cast<int>(v)), logic.leakage_w[v] * 1e9});
            leakage_sum += logic.leakage_w[v] * 1e9;
        }
        liberty.cell_leakage_power = leakage_sum / logic.leakage_w.size();

        int runs = 1;
        LibertyPin output;
        output.name = context.structure.outputs.front();
        output.direction = "output";
        output.function = liberty_function(logic);
        output.max_transition = options.arcs.max_slew;
        output.max_capacitance = 1.0;
        std::map<std::string, LibertyPin> inputs;
        for (const auto& spec : specs) {
            double fastest = full_ramp_time(options.arcs.slew_min, header, true);
            SampledStage stage =
                sample_stage(context, spec, fastest, options.arcs.load_min, options.sampling, pool);
            runs += stage.runs;
            model["stages"].push_back(stage_json(stage));
            ArcResult arc = characterise_arc(context, stage, header, options.arcs, pool, runs);
            model["arcs"].push_back(arc_json(arc));
            for (const auto& miss : arc.misses) cell_outcome.misses.push_back(spec.pin + ": " + miss);

            TimingArc timing;
            timing.related_pin = spec.pin;
            timing.timing_sense = spec.negative ? "negative_unate" : "positive_unate";
            timing.when = spec.when;
            timing.has_rise = timing.has_fall = true;
            timing.rise = arc.rise;
            timing.fall = arc.fall;
            output.arcs.push_back(timing);
            output.max_capacitance = std::min(output.max_capacitance, arc.max_capacitance);

            LibertyPin& pin = inputs[spec.pin];
            pin.name = spec.pin;
            pin.direction = "input";
            pin.rise_capacitance = arc.pin_rise_capacitance;
            pin.fall_capacitance = arc.pin_fall_capacitance;
            pin.capacitance = 0.5 * (arc.pin_rise_capacitance + arc.pin_fall_capacitance);
            pin.max_transition = options.arcs.slew_max;
        }
        model["ngspice_runs"] = runs;
        write_file(options.build_dir + "/models/" + library.name + "/" + corner.name + "/" + context.cell + ".json",
                   model.dump(1));

        for (const auto& name : context.structure.inputs) liberty.pins.push_back(inputs.at(name));
        liberty.pins.push_back(output);
        cell_outcome.written = cell_outcome.misses.empty();
        if (cell_outcome.written) written.push_back(liberty);
        outcome.cells.push_back(cell_outcome);
    }

    // Liberty of the cells that passed, and the list of those left out
    std::string name = "sds_" + library.name + "__" + corner.name;
    outcome.liberty_path = options.build_dir + "/lib/" + library.name + "/" + corner.name + "/" + name + ".lib";
    std::string misses;
    for (const auto& cell : outcome.cells)
        for (const auto& miss : cell.misses) misses += cell.cell + "/" + corner.name + ": " + miss + "\n";
    write_file(fs::path(outcome.liberty_path).parent_path().string() + "/misses.txt", misses);
    if (written.empty()) {
        fs::remove(outcome.liberty_path);
        std::cerr << "[sds] no cell of " << library.name << " at " << corner.name << " passed; no Liberty written\n";
    } else {
        write_file(outcome.liberty_path,
                   write_liberty(name, header, corner, written,
                                 "/* Generated by sds characterise from ngspice runs of the extracted netlists; do "
                                 "not edit. */"));
        std::cerr << "[sds] wrote " << outcome.liberty_path << "\n";
    }
    outcome.ngspice_runs = pool.runs();
    outcome.cache_hits = pool.cache_hits();
    return outcome;
}

}  // namespace sds
