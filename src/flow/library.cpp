// ------------------------------------------------------------------------------
// library.cpp    characterise cells and write one Liberty
// ------------------------------------------------------------------------------
#include "flow/library.hpp"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "spice/process.hpp"
#include "spice/signals.hpp"
#include "views/liberty.hpp"

namespace sds {

namespace fs = std::filesystem;

namespace {

// Guard against a hung signoff only. All six cells extract within a minute.
const double extract_time_limit = 1800.0;

// keeps a private folder on the list that a signal removes
struct SignalRemoval {
    std::string folder;
    ~SignalRemoval() {
        auto hold = lock_children();
        drop_run_folder(folder);
    }
};

}  // namespace

// ==== leakage =================================================================
void add_leakage(CellWork& work, const LogicResult& logic) {
    const auto conditions = leakage_conditions(logic);
    LibertyCell& cell = work.liberty;
    cell.leakage.clear();
    if (!logic.leakage_misses.empty()) {
        for (const auto& miss : logic.leakage_misses) work.outcome.misses.push_back(miss);
        return;
    }
    if (logic.leakage_w.size() != conditions.size())
        throw Error(work.outcome.cell + ": " + std::to_string(logic.leakage_w.size()) + " leakage values for " +
                    std::to_string(conditions.size()) + " input vectors");
    double sum = 0.0;
    for (size_t v = 0; v < conditions.size(); ++v) {
        cell.leakage.push_back({conditions[v], logic.leakage_w[v] * 1e9});
        sum += logic.leakage_w[v] * 1e9;
    }
    cell.cell_leakage_power = sum / conditions.size();
}

namespace {

nlohmann::json leakage_json(const LogicResult& logic) {
    nlohmann::json steps = nlohmann::json::array();
    for (const auto& step : logic.leakage_steps) steps.push_back({{"gmin_S", step.gmin}, {"watts", step.watts}});
    nlohmann::json written = nullptr;
    if (!logic.leakage_w.empty()) written = {{"gmin_S", logic.leakage_gmin}, {"watts", logic.leakage_w}};
    return {{"conditions", leakage_conditions(logic)}, {"settle_limit", leakage_settle_limit},
            {"steps", steps}, {"written", written}, {"misses", logic.leakage_misses}};
}

}  // namespace

// ==== extraction ==============================================================
void extract_netlists(const Library& library, const std::vector<std::string>& cells, const std::string& build_dir) {
    const fs::path extracted = fs::absolute(fs::path(build_dir) / "extracted");
    std::vector<std::string> missing;
    std::string listed;
    for (const auto& cell : cells) {
        std::string name = full_cell_name(library, cell);
        if (fs::exists(extracted / (name + ".spice"))) continue;
        missing.push_back(name);
        listed += " " + name;
    }
    if (missing.empty()) return;

    const std::string signoff = find_on_path("signoff");
    if (signoff.empty()) throw Error("signoff not found on PATH, needed to extract" + listed);

    // Another sds run may extract into the same build folder, so each run
    // extracts into a private folder and renames the netlists into place.
    std::error_code code;
    fs::create_directories(extracted, code);
    if (!fs::is_directory(extracted)) throw Error("cannot create " + extracted.string());
    std::string temporary;
    {
        auto hold = lock_children();
        temporary = make_private_folder(extracted.string(), ".tmp-");
        add_run_folder(temporary);
    }
    SignalRemoval removal{temporary};
    const std::string log = temporary + "/signoff_extract.log";

    // signoff reads the configuration and its include from the source folder.
    // --out goes to the private folder too, because signoff empties it first.
    std::vector<std::string> command = {signoff, "extract", "signoff/sds-" + library.short_name + ".toml"};
    command.insert(command.end(), missing.begin(), missing.end());
    for (const std::string& word : {std::string("--to"), temporary, std::string("--out"), temporary + "/signoff"})
        command.push_back(word);
    std::cerr << "[sds] signoff extract" << listed << " into " << extracted.string() << "\n";
    ProcessOutcome outcome = run_process(command, SDS_SOURCE_DIR, log, {}, extract_time_limit);

    std::string failure = process_failure(outcome, "signoff");
    if (!failure.empty()) throw Error("signoff extract of" + listed + " failed: " + failure + " (log " + log + ")");

    // into place, the netlist last because it marks the cell done
    for (const auto& name : missing) {
        const fs::path netlist = fs::path(temporary) / (name + ".spice");
        const fs::path layout = fs::path(temporary) / (name + ".gds");
        if (!fs::is_regular_file(netlist))
            throw Error("signoff extract wrote no " + netlist.filename().string() + " (log " + log + ")");
        if (fs::is_regular_file(layout)) fs::rename(layout, extracted / layout.filename(), code);
        if (!code) fs::rename(netlist, extracted / netlist.filename(), code);
        if (code) throw Error("cannot move " + name + " into " + extracted.string() + ": " + code.message());
    }
    fs::remove_all(temporary, code);
}

// ==== one cell ================================================================
CellWork characterise_cell(const Library& library, const Corner& corner, const LibertyHeader& header,
                           const std::string& base, const RunOptions& options, JobPool& pool) {
    CellWork work;
    CellContext context = load_cell(library, corner, base, options.build_dir);
    work.outcome.cell = context.cell;
    std::cerr << "[sds] " << context.cell << " at " << corner.name << "\n";

    LogicResult logic = run_logic(context, pool);
    auto specs = find_arcs(logic);
    nlohmann::json model = {{"cell", context.cell}, {"library", library.name}, {"corner", corner.name},
                            {"vdd_V", corner.vdd}, {"temp_C", corner.temp},
                            {"netlist", fs::path(context.netlist_path).filename().string()},
                            {"instruction_set", SDS_INSTRUCTION_SET},
                            {"function", liberty_function(logic)},
                            {"slew_derate_from_library", header.slew_derate_from_library},
                            {"slew_thresholds_pct", {header.slew_lower_threshold_pct_rise,
                                                     header.slew_upper_threshold_pct_rise}},
                            {"stages", nlohmann::json::array()},
                            {"arcs", nlohmann::json::array()}};
    // A stage of one stack node is sampled on three axes, one stage per arc,
    // so each arc refines only its own stage.
    size_t stack_nodes = 0;
    for (const auto& stage : context.structure.stages) stack_nodes = std::max(stack_nodes, stage.stack_nodes.size());
    const bool stacked = stack_nodes > 0;
    if (context.structure.stages.size() > 2 || stack_nodes > 1 || (stacked && context.structure.stages.size() != 1) ||
        (!stacked && specs.size() != 1))
        throw Error(context.cell + ": only cells of one stage or a chain of two with one arc, and cells of one stage "
                    "with one stack node, are characterised in this release");

    LibertyCell& liberty = work.liberty;
    liberty.name = context.cell;
    liberty.area = context.physical.area_um2();
    model["leakage"] = leakage_json(logic);
    add_leakage(work, logic);

    int runs = 1;
    LibertyPin output;
    output.name = context.structure.outputs.front();
    output.direction = "output";
    output.function = liberty_function(logic);
    output.max_transition = max_transition_seconds(header);
    output.max_capacitance = 1.0;
    std::map<std::string, LibertyPin> inputs;
    for (const auto& spec : specs) {
        double fastest = full_ramp_time(options.arcs.slew_min, header, true);
        StageChain chain = sample_chain(context, spec, fastest, options.arcs.load_min, options.sampling, pool);

        // every arc has stages of its own, so it may refine them
        ArcResult arc =
            characterise_refined_arc(context, spec, chain, header, options.arcs, options.sampling, pool, runs);
        runs += chain_runs(chain);
        for (const auto& stage : chain.stages)
            for (const auto& point : stage.points) work.outcome.points += point.ok ? 1 : 0;
        for (const auto& stage : chain_json(chain)) model["stages"].push_back(stage);
        if (is_chain(chain))
            model["chain"] = {{"inner_net", context.structure.inner_net},
                              {"output_held_V", chain.output_held},
                              {"input_held_V", chain.input_held},
                              {"inner_charge", "Q1(A, inner) + Q2(inner, X) - Q2(inner, X held)"},
                              {"self_term_spread_of_largest", chain.self_term_spread},
                              {"inner_charge_checks", inner_charge_json(chain.inner_checks)},
                              {"inner_charge_limit", inner_charge_limit}};
        model["arcs"].push_back(arc_json(arc));
        for (const auto& miss : arc.misses) work.outcome.misses.push_back(spec.pin + ": " + miss);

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
    work.decks = runs;
    write_file_atomic(options.build_dir + "/models/" + library.name + "/" + corner.name + "/" + context.cell + ".json",
               model.dump(1));

    for (const auto& name : context.structure.inputs) liberty.pins.push_back(inputs.at(name));
    liberty.pins.push_back(output);
    work.outcome.written = work.outcome.misses.empty();
    return work;
}

// ==== library =================================================================
std::string liberty_path(const Library& library, const Corner& corner, const std::string& build_dir) {
    return build_dir + "/lib/" + library.name + "/" + corner.name + "/sds_" + library.name + "__" + corner.name +
           ".lib";
}

void remove_library_files(const Library& library, const Corner& corner, const std::string& build_dir) {
    const fs::path liberty = liberty_path(library, corner, build_dir);
    for (const fs::path& path : {liberty, liberty.parent_path() / "misses.txt"}) {
        std::error_code code;
        fs::remove(path, code);
        if (code && code != std::errc::not_a_directory)
            throw Error("cannot remove the earlier " + path.string() + ": " + code.message());
    }
}

std::vector<std::string> output_folders(const std::vector<std::pair<Library, Corner>>& runs,
                                        const std::string& build_dir) {
    std::vector<std::string> folders = {build_dir};
    for (const char* name : {"extracted", "cache", "runs", "synth"}) folders.push_back(build_dir + "/" + name);
    for (const auto& [library, corner] : runs) {
        folders.push_back(fs::path(liberty_path(library, corner, build_dir)).parent_path().string());
        folders.push_back(build_dir + "/models/" + library.name + "/" + corner.name);
    }
    return folders;
}

LibraryOutcome assemble_library(const Library& library, const Corner& corner, const LibertyHeader& header,
                                const std::vector<std::string>& cells, const CellRunner& runner,
                                const std::string& build_dir) {
    LibraryOutcome outcome;
    std::vector<LibertyCell> written;
    for (const auto& base : cells) {
        CellWork work;
        const auto begin = std::chrono::steady_clock::now();
        try {
            work = runner(base);
        } catch (const std::exception& problem) {
            work = CellWork{};
            work.outcome.cell = full_cell_name(library, base);
            work.outcome.misses.push_back(std::string("not characterised: ") + problem.what());
            std::cerr << "[sds] " << work.outcome.cell << " at " << corner.name << " left out: " << problem.what()
                      << "\n";
        }
        work.outcome.written = work.outcome.misses.empty();
        work.outcome.decks = work.decks;
        work.outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
        if (work.outcome.written) written.push_back(work.liberty);
        outcome.decks += work.decks;
        outcome.cells.push_back(work.outcome);
    }

    // Liberty of the cells that passed, and the list of those left out
    std::string name = "sds_" + library.name + "__" + corner.name;
    outcome.liberty_path = liberty_path(library, corner, build_dir);
    std::string misses;
    for (const auto& cell : outcome.cells)
        for (const auto& miss : cell.misses) misses += cell.cell + "/" + corner.name + ": " + miss + "\n";
    write_file_atomic(fs::path(outcome.liberty_path).parent_path().string() + "/misses.txt", misses);
    if (written.empty()) {
        fs::remove(outcome.liberty_path);
        std::cerr << "[sds] no cell of " << library.name << " at " << corner.name << " passed; no Liberty written\n";
    } else {
        write_file_atomic(outcome.liberty_path,
                   write_liberty(name, header, corner, written,
                                 "/* Generated by sds characterise from ngspice runs of the extracted netlists; do "
                                 "not edit. */"));
        std::cerr << "[sds] wrote " << outcome.liberty_path << "\n";
    }
    return outcome;
}

LibraryOutcome characterise_library(const Library& library, const Corner& corner,
                                    const std::vector<std::string>& cells, const RunOptions& options,
                                    JobPool& pool) {
    PhaseTimes phases;
    PhaseBinding binding(phases);
    for (const auto& cell : cells) full_cell_name(library, cell);
    extract_netlists(library, supported_cells(), options.build_dir);
    LibertyHeader header = read_kit_header(read_text_file(kit_liberty_path(library, corner)));
    if (std::abs(header.nom_voltage - corner.vdd) > 1e-9 || std::abs(header.nom_temperature - corner.temp) > 1e-9)
        throw Error("kit Liberty header of " + corner.name + " does not match the corner");
    auto runner = [&](const std::string& base) {
        return characterise_cell(library, corner, header, base, options, pool);
    };
    LibraryOutcome outcome = assemble_library(library, corner, header, cells, runner, options.build_dir);
    outcome.phases = phases;
    return outcome;
}

}  // namespace sds
