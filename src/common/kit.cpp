// ------------------------------------------------------------------------------
// kit.cpp    libraries, corners and kit file locations
// ------------------------------------------------------------------------------
#include "common/kit.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "common/error.hpp"
#include "spice/process.hpp"

namespace sds {

namespace {

// Guard against a hung gzip only. The largest kit file takes well under a second.
const double gzip_time_limit = 600.0;

}  // namespace

// ==== corner ==================================================================
Corner parse_corner(const std::string& name) {
    static const std::regex pattern(R"(^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$)");
    std::smatch match;
    if (!std::regex_match(name, match, pattern))
        throw Error("unknown corner '" + name + "': expected a kit corner such as tt_025C_1v80");
    Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temp = std::stod(match[3]) * (match[2].length() ? -1.0 : 1.0);
    corner.vdd = std::stod(match[4].str() + "." + match[5].str());
    return corner;
}

// ==== library =================================================================
const std::vector<std::string>& supported_libraries() {
    static const std::vector<std::string> names = {"sky130_fd_sc_hdll", "sky130_fd_sc_hd"};
    return names;
}

const std::vector<std::string>& supported_cells() {
    static const std::vector<std::string> names = {"buf_8",   "inv_2",   "nand2_4",
                                                   "clkbuf_4", "o21ai_2", "a21oi_1"};
    return names;
}

Library find_library(const std::string& name) {
    for (const auto& full : supported_libraries()) {
        std::string short_name = full.substr(full.rfind('_') + 1);
        if (name == full || name == short_name) return Library{full, short_name};
    }
    throw Error("unknown library '" + name + "': supported are sky130_fd_sc_hdll and sky130_fd_sc_hd");
}

std::string full_cell_name(const Library& library, const std::string& cell) {
    std::string base = cell;
    std::string prefix = library.name + "__";
    if (base.rfind(prefix, 0) == 0) base = base.substr(prefix.size());
    for (const auto& known : supported_cells())
        if (known == base) return prefix + base;
    throw Error("unknown cell '" + cell + "' in " + library.name);
}

// ==== kit files ===============================================================
std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

std::string combined_models_dir() { return pdk_root() + "/sky130A/libs.tech/combined"; }

std::string model_header(const Corner& corner) {
    const std::string dir = combined_models_dir();
    const std::string p = corner.process;
    std::ostringstream out;
    out << ".param MC_MM_SWITCH=0\n"
        << ".param MC_PR_SWITCH=0\n"
        << ".param corner_factor=1\n"
        << ".param process_mc_factor=1\n"
        << ".param mismatch_factor=1\n";
    for (const char* name : {"parameters_fet_", "parameters_res_nom", "parameters_cap_nom"}) {
        std::string file = name;
        if (file == "parameters_fet_") file += p;
        out << ".include " << dir << "/continuous/" << file << ".spice\n";
    }
    for (const char* name : {"models_global", "models_fet", "models_bjt", "models_diodes",
                             "models_resistors", "models_capacitors"})
        out << ".include " << dir << "/continuous/" << name << ".spice\n";
    out << ".include " << dir << "/corners/" << p << ".spice\n"
        << ".include " << dir << "/corners/" << p << "/specialized_cells.spice\n"
        << ".include " << dir << "/rescap/res_typical__cap_typical.spice\n"
        << ".include " << dir << "/rescap/res_typical__cap_typical__lin.spice\n";
    return out.str();
}

std::string kit_liberty_path(const Library& library, const Corner& corner) {
    if (library.short_name == "hdll")
        return pdk_root() + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__" + corner.name + ".lib.gz";
    return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner.name + ".lib";
}

std::string kit_cell_lef_path(const Library& library) {
    if (library.short_name == "hdll")
        return pdk_root() + "/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef";
    return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
}

// hdll ships no technology LEF of its own; both libraries sit on the same stack.
std::string kit_tech_lef_path(const Library&) {
    return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef";
}

std::string read_text_file(const std::string& path) {
    std::ifstream probe(path, std::ios::binary);
    if (!probe) throw Error("cannot read " + path);
    if (path.size() > 3 && path.compare(path.size() - 3, 3, ".gz") == 0) {
        std::string gzip = find_on_path("gzip");
        if (gzip.empty()) throw Error("cannot read " + path + ": gzip not found on PATH");

        // gzip runs in a private folder, so its argument must be absolute
        CapturedRun run = run_for_output({gzip, "-dc", std::filesystem::absolute(path).string()}, gzip_time_limit);
        std::string reason = process_failure(run.outcome, "gzip");
        if (reason.empty() && run.output.empty()) reason = "empty text";
        if (!reason.empty()) {
            // stderr shares the log, so the complaint is the last gzip line
            size_t said = run.output.rfind("gzip: ");
            if (said != std::string::npos)
                reason += " (" + run.output.substr(said, run.output.find('\n', said) - said) + ")";
            throw Error("broken gzip file " + path + ": " + reason);
        }
        return run.output;
    }
    std::ostringstream text;
    text << probe.rdbuf();
    return text.str();
}

}  // namespace sds
