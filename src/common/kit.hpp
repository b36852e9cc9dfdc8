// ------------------------------------------------------------------------------
// kit.hpp    libraries, corners and kit file locations
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace sds {

// ==== corner ==================================================================
struct Corner {
    std::string name;     // tt_025C_1v80
    std::string process;  // tt, ss, ff
    double vdd = 0.0;     // V
    double temp = 0.0;    // C
};

// Parses a kit corner name such as tt_025C_1v80 or ss_n40C_1v44.
Corner parse_corner(const std::string& name);

// ==== library =================================================================
struct Library {
    std::string name;     // sky130_fd_sc_hdll
    std::string short_name;  // hdll
};

// Accepts sky130_fd_sc_hdll, sky130_fd_sc_hd, hdll or hd; anything else throws.
Library find_library(const std::string& name);
const std::vector<std::string>& supported_libraries();
const std::vector<std::string>& supported_cells();  // base names: inv_2, buf_8, ...

std::string full_cell_name(const Library& library, const std::string& cell);

// ==== kit files ===============================================================
std::string pdk_root();
std::string combined_models_dir();
// The device-model lines of a deck, file by file from libs.tech/combined.
std::string model_header(const Corner& corner);
std::string kit_liberty_path(const Library& library, const Corner& corner);
std::string kit_cell_lef_path(const Library& library);
std::string kit_tech_lef_path(const Library& library);

// Reads a text file. A .gz file is unpacked by gzip, and a gzip failure or an
// empty text throws sds::Error like an unreadable file.
std::string read_text_file(const std::string& path);

}  // namespace sds
