// ------------------------------------------------------------------------------
// readcheck.cpp    OpenSTA and Yosys read checks of a Liberty file
// ------------------------------------------------------------------------------
#include "views/readcheck.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <vector>

#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "spice/process.hpp"
#include "views/complaint.hpp"

namespace sds {

namespace {

namespace fs = std::filesystem;

// Guard against a hung tool only. A normal read takes well under a second.
const double hang_guard = 600.0;

// ==== process =================================================================
struct Run {
    bool started = false;
    bool timed_out = false;
    int exit_code = -1;
    std::string failure;
    std::string output;
};

Run run_tool(const std::vector<std::string>& arguments, const std::map<std::string, std::string>& environment,
             const std::string& work_dir, const std::string& log_path) {
    Run run;
    std::vector<std::string> command = arguments;
    command.front() = find_on_path(arguments.front());
    if (command.front().empty()) {
        run.failure = arguments.front() + " not found on PATH";
        return run;
    }
    const std::string& program = command.front();

    ProcessOutcome outcome = run_process(command, work_dir, log_path, environment, hang_guard);
    if (!outcome.started) {
        run.failure = "cannot start " + program + ": " + outcome.start_error;
        return run;
    }
    run.started = true;

    std::ifstream log(log_path);
    std::ostringstream text;
    text << log.rdbuf();
    run.output = text.str();
    if (outcome.timed_out) {
        run.timed_out = true;
        run.failure = program + " hung and was stopped";
    } else if (outcome.signal != 0) {
        run.failure = program + " died on signal " + std::to_string(outcome.signal);
    } else {
        run.exit_code = outcome.exit_status;
    }
    return run;
}

// ==== common steps ============================================================
struct Prepared {
    std::string lib;
    std::string work;
    std::string failure;
};

Prepared prepare(const std::string& lib_path, const std::string& work_dir) {
    Prepared prepared;
    std::error_code code;
    fs::create_directories(work_dir, code);
    if (!fs::is_directory(work_dir)) {
        prepared.failure = "cannot create work folder " + work_dir;
        return prepared;
    }
    prepared.work = fs::absolute(work_dir).lexically_normal().string();
    prepared.lib = fs::absolute(lib_path).lexically_normal().string();
    std::ifstream probe(prepared.lib);
    if (!probe) prepared.failure = "cannot read Liberty file " + lib_path;
    return prepared;
}

bool has_space(const std::string& text) {
    return std::any_of(text.begin(), text.end(), [](unsigned char c) { return std::isspace(c); });
}

// Returns an empty string when the run finished cleanly.
std::string run_failure(const Run& run, const std::string& tool, const std::vector<std::string>& paths) {
    if (!run.failure.empty()) return run.failure;
    if (run.exit_code != 0) return tool + " exited with code " + std::to_string(run.exit_code);
    std::string complaint = first_complaint(run.output, paths);
    if (!complaint.empty()) return tool + " complained: " + complaint;
    return "";
}

std::set<std::string> library_cells(const std::string& lib_path) {
    static const std::regex pattern(R"(\bcell\s*\(\s*\"?([A-Za-z0-9_$.]+)\"?\s*\))");
    std::string text = read_text_file(lib_path);
    std::set<std::string> names;
    for (std::sregex_iterator it(text.begin(), text.end(), pattern), end; it != end; ++it) names.insert((*it)[1]);
    return names;
}

std::string source_file(const std::string& relative) { return std::string(SDS_SOURCE_DIR) + "/" + relative; }

// Yosys keeps an ABC library cache under TMPDIR. A shared cache races with
// other runs and then warns, so every check gets its own.
std::string yosys_temporary(const std::string& work) {
    std::error_code code;
    fs::create_directories(work + "/yosys_temp", code);
    return work + "/yosys_temp";
}

// ABC refuses libraries with fewer than three cell classes. Classes are
// counted here as distinct output functions with blanks removed.
int function_classes(const std::string& lib_path) {
    static const std::regex pattern(R"(\bfunction\s*:\s*\"([^\"]*)\")");
    std::string text = read_text_file(lib_path);
    std::set<std::string> functions;
    for (std::sregex_iterator it(text.begin(), text.end(), pattern), end; it != end; ++it) {
        std::string function;
        for (char c : (*it)[1].str())
            if (!std::isspace(static_cast<unsigned char>(c))) function += c;
        functions.insert(function);
    }
    return static_cast<int>(functions.size());
}

}  // namespace

// ==== OpenSTA =================================================================
ToolCheck check_liberty_with_sta(const std::string& lib_path, const std::string& work_dir,
                                 const std::string& program) {
    ToolCheck check;
    Prepared prepared = prepare(lib_path, work_dir);
    const std::string script = source_file("sta/read_liberty.tcl");
    if (prepared.failure.empty() && !fs::is_regular_file(script)) prepared.failure = "missing script " + script;
    if (prepared.failure.empty() && prepared.lib.find(':') != std::string::npos)
        prepared.failure = "Liberty path holds ':', which separates SDS_LIBERTY_FILES entries";
    if (!prepared.failure.empty()) {
        check.message = "STA read check: " + prepared.failure;
        return check;
    }

    Run run = run_tool({program, "-no_init", "-no_splash", "-exit", script}, {{"SDS_LIBERTY_FILES", prepared.lib}},
                       prepared.work, prepared.work + "/sta_read_liberty.log");
    check.output = run.output;
    check.exit_code = run.exit_code;
    std::string failure = run_failure(run, "sta", {prepared.lib, prepared.work, script});
    if (!failure.empty()) {
        check.message = "STA read check: " + failure;
        return check;
    }

    // result line
    static const std::regex ok_line(R"(^LIBERTY READ OK (\d+)\s*$)");
    std::vector<std::string> lines = lines_of(run.output);
    while (!lines.empty() && lines.back().find_first_not_of(" \t") == std::string::npos) lines.pop_back();
    std::smatch match;
    if (lines.empty() || !std::regex_match(lines.back(), match, ok_line)) {
        check.message = "STA read check: no 'LIBERTY READ OK' line at the end of the output";
        return check;
    }
    check.cell_count = std::stoi(match[1]);
    if (check.cell_count == 0) {
        check.message = "STA read check: the library holds no cells";
        return check;
    }
    check.ok = true;
    check.message = "sta read " + std::to_string(check.cell_count) + " cells";
    return check;
}

// ==== Yosys ===================================================================
ToolCheck check_liberty_with_yosys(const std::string& lib_path, const std::string& work_dir,
                                   const std::string& program) {
    ToolCheck check;
    Prepared prepared = prepare(lib_path, work_dir);
    if (prepared.failure.empty() && (has_space(prepared.lib) || has_space(prepared.work)))
        prepared.failure = "paths with spaces cannot be passed to Yosys commands";
    if (!prepared.failure.empty()) {
        check.message = "Yosys read check: " + prepared.failure;
        return check;
    }

    const std::string listing = prepared.work + "/yosys_read_liberty.cells";
    std::error_code code;
    fs::remove(listing, code);
    Run run = run_tool({program, "-q", "-p",
                        "read_liberty -lib " + prepared.lib + "; tee -q -o " + listing + " select -list =*"},
                       {{"TMPDIR", yosys_temporary(prepared.work)}}, prepared.work,
                       prepared.work + "/yosys_read_liberty.log");
    check.output = run.output;
    check.exit_code = run.exit_code;
    std::string failure = run_failure(run, "yosys", {prepared.lib, prepared.work});
    if (!failure.empty()) {
        check.message = "Yosys read check: " + failure;
        return check;
    }

    // cells loaded, one line per module and one per port
    std::set<std::string> expected = library_cells(prepared.lib);
    std::ifstream modules(listing);
    if (!modules) {
        check.message = "Yosys read check: no cell listing was written";
        return check;
    }
    std::string line;
    while (std::getline(modules, line)) {
        while (!line.empty() && std::isspace(static_cast<unsigned char>(line.back()))) line.pop_back();
        if (line.find('/') == std::string::npos && expected.count(line)) ++check.cell_count;
    }
    if (check.cell_count == 0 || check.cell_count != static_cast<int>(expected.size())) {
        check.message = "Yosys read check: " + std::to_string(check.cell_count) + " of " +
                        std::to_string(expected.size()) + " library cells were loaded";
        return check;
    }
    check.ok = true;
    check.message = "yosys read " + std::to_string(check.cell_count) + " cells";
    return check;
}

ToolCheck map_design_with_yosys(const std::string& lib_path, const std::string& work_dir,
                                const std::string& program) {
    ToolCheck check;
    Prepared prepared = prepare(lib_path, work_dir);
    const std::string script = source_file("synth/map_small.tcl");
    const std::string design = source_file("synth/small.v");
    for (const auto& path : {script, design})
        if (prepared.failure.empty() && !fs::is_regular_file(path)) prepared.failure = "missing " + path;
    if (prepared.failure.empty() && (has_space(prepared.lib) || has_space(prepared.work)))
        prepared.failure = "paths with spaces cannot be passed to Yosys commands";
    if (!prepared.failure.empty()) {
        check.message = "Yosys mapping: " + prepared.failure;
        return check;
    }

    const std::string statistics = prepared.work + "/yosys_map_stat.json";
    std::error_code code;
    fs::remove(statistics, code);
    const std::string mapper = function_classes(prepared.lib) >= 3 ? "abc" : "extract";
    Run run = run_tool({program, "-q", "-l", prepared.work + "/yosys_map_full.log", "-c", script},
                       {{"SDS_LIBERTY", prepared.lib},
                        {"SDS_DESIGN", design},
                        {"SDS_STAT", statistics},
                        {"SDS_MAPPER", mapper},
                        {"TMPDIR", yosys_temporary(prepared.work)}},
                       prepared.work, prepared.work + "/yosys_map.log");
    check.output = run.output;
    check.exit_code = run.exit_code;
    std::string failure = run_failure(run, "yosys", {prepared.lib, prepared.work, script, design});
    if (!failure.empty()) {
        check.message = "Yosys mapping: " + failure;
        return check;
    }

    // mapped cells
    nlohmann::json stat;
    try {
        std::ifstream input(statistics);
        if (!input) throw Error("no statistics file");
        stat = nlohmann::json::parse(input);
    } catch (const std::exception& caught) {
        check.message = std::string("Yosys mapping: cannot read statistics: ") + caught.what();
        return check;
    }
    const nlohmann::json* top = nullptr;
    if (stat.contains("modules"))
        for (auto it = stat["modules"].begin(); it != stat["modules"].end(); ++it)
            if (it.key() == "\\small" || it.key() == "small") top = &it.value();
    if (!top || !top->contains("num_cells_by_type") || !(*top)["num_cells_by_type"].is_object()) {
        check.message = "Yosys mapping: statistics hold no cell counts for module small";
        return check;
    }

    std::set<std::string> known = library_cells(prepared.lib);
    for (auto it = (*top)["num_cells_by_type"].begin(); it != (*top)["num_cells_by_type"].end(); ++it) {
        std::string type = it.key();
        if (type.rfind("\\", 0) == 0) type.erase(0, 1);
        int count = it.value().is_number_integer() ? it.value().get<int>() : -1;
        if (count < 0) {
            check.message = "Yosys mapping: garbled count for cell type " + type;
            return check;
        }
        check.cells[type] += count;
        check.cell_count += count;
        if (!known.count(type)) {
            check.message = "Yosys mapping: mapped netlist uses " + type + ", which is not a library cell";
            return check;
        }
    }
    if (check.cell_count == 0) {
        check.message = "Yosys mapping: mapped netlist holds no cells";
        return check;
    }

    // equivalence proof of the mapped netlist
    std::ifstream full_log(prepared.work + "/yosys_map_full.log");
    std::stringstream full_text;
    full_text << full_log.rdbuf();
    if (full_text.str().find("Equivalence successfully proven!") == std::string::npos ||
        full_text.str().find("MAPPING PROVED EQUAL") == std::string::npos) {
        check.message = "Yosys mapping: the mapped netlist was not proved equal to the source";
        return check;
    }
    check.ok = true;
    check.message = "yosys (" + mapper + ") mapped small onto " + std::to_string(check.cell_count) +
                    " library cells, proved equal to the source";
    return check;
}

}  // namespace sds
