// ------------------------------------------------------------------------------
// spef_check.cpp    OpenSTA read check of a route SPEF
// ------------------------------------------------------------------------------
#include "views/spef_check.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <vector>

#include "common/number.hpp"
#include "spice/process.hpp"
#include "views/complaint.hpp"

namespace sds {

namespace {

namespace fs = std::filesystem;

std::string read_log(const std::string& path) {
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

std::string absolute(const std::string& path) { return fs::absolute(path).lexically_normal().string(); }

}  // namespace

SpefCheck check_spef_with_sta(const SpefCheckInputs& inputs, const std::string& work_dir, double time_limit,
                              const std::string& program) {
    SpefCheck check;
    auto failed = [&check](const std::string& reason) {
        check.message = "STA SPEF check: " + reason;
        return check;
    };

    // inputs
    const std::string script = std::string(SDS_SOURCE_DIR) + "/sta/read_spef.tcl";
    const std::vector<std::pair<std::string, std::string>> files = {{"Liberty file", inputs.liberty},
                                                                    {"Verilog netlist", inputs.verilog},
                                                                    {"SPEF file", inputs.spef},
                                                                    {"script", script}};
    for (const auto& [kind, path] : files) {
        std::error_code code;
        if (path.empty() || !fs::is_regular_file(path, code)) return failed("cannot read " + kind + " '" + path + "'");
    }
    if (inputs.top.empty() || inputs.net.empty()) return failed("no top module or net name given");
    if (!std::isfinite(inputs.expected_capacitance) || inputs.expected_capacitance <= 0.0)
        return failed("no positive expected wire capacitance given");

    std::string sta = find_on_path(program);
    if (sta.empty()) return failed("program '" + program + "' not found (searched PATH)");

    std::error_code code;
    fs::create_directories(work_dir, code);
    if (!fs::is_directory(work_dir)) return failed("cannot create work folder " + work_dir);
    const std::string work = absolute(work_dir);
    const std::string log = work + "/sta_read_spef.log";

    // a log left by an earlier run must not pass for this run's, should the
    // tool never start
    fs::remove(log, code);
    if (fs::exists(log)) return failed("cannot remove the old log " + log);

    // run
    std::map<std::string, std::string> environment = {{"SDS_LIBERTY", absolute(inputs.liberty)},
                                                       {"SDS_VERILOG", absolute(inputs.verilog)},
                                                       {"SDS_TOP", inputs.top},
                                                       {"SDS_SPEF", absolute(inputs.spef)},
                                                       {"SDS_NET", inputs.net}};
    ProcessOutcome outcome = run_process({sta, "-no_init", "-no_splash", "-exit", script}, work, log,
                                         environment, time_limit);
    check.output = read_log(log);
    check.exit_code = outcome.exit_status;
    if (!outcome.started) return failed("cannot start " + sta + ": " + outcome.start_error);
    if (outcome.timed_out) return failed("sta ran past " + std::to_string(time_limit) + " s and was stopped");
    if (outcome.signal != 0) return failed("sta died on signal " + std::to_string(outcome.signal));

    std::vector<std::string> paths = {work, script};
    for (const auto& [name, value] : environment) paths.push_back(value);
    std::string complaint = first_complaint(check.output, paths);
    if (outcome.exit_status != 0)
        return failed("sta exited with code " + std::to_string(outcome.exit_status) +
                      (complaint.empty() ? "" : ": " + complaint));
    if (!complaint.empty()) return failed("sta complained: " + complaint);

    // result line
    static const std::regex ok_line(R"(^SPEF READ OK (\S+) (\S+)\s*$)");
    std::vector<std::string> lines = lines_of(check.output);
    while (!lines.empty() && lines.back().find_first_not_of(" \t") == std::string::npos) lines.pop_back();
    std::smatch match;
    if (lines.empty() || !std::regex_match(lines.back(), match, ok_line))
        return failed("no 'SPEF READ OK' line at the end of the output");
    if (match[1] != inputs.net) return failed("result line names net " + match[1].str() + ", not " + inputs.net);
    try {
        size_t used = 0;
        check.wire_capacitance = std::stod(match[2], &used);
        if (used != match[2].str().size()) throw std::invalid_argument(match[2]);
    } catch (const std::exception&) {
        return failed("garbled capacitance '" + match[2].str() + "' in the result line");
    }

    // capacitance as read
    double difference = std::abs(check.wire_capacitance - inputs.expected_capacitance);
    if (!(difference <= spef_capacitance_tolerance * inputs.expected_capacitance)) {
        return failed("sta read " + format_number(check.wire_capacitance, 9) + " F on net " + inputs.net + " but " +
                      format_number(inputs.expected_capacitance, 9) + " F was written");
    }
    check.ok = true;
    check.message = "sta read net " + inputs.net + " with " + format_number(check.wire_capacitance, 6) +
                    " F of wire capacitance";
    return check;
}

}  // namespace sds
