// ------------------------------------------------------------------------------
// liberty.hpp    Liberty data model and writer
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "common/kit.hpp"
#include "views/kit_header.hpp"
#include "views/nldm.hpp"

namespace sds {

// ==== data model ==============================================================
// Quantities are in SI units unless noted. The writer converts them.
struct TimingArc {
    std::string related_pin;
    std::string timing_sense;  // negative_unate, positive_unate, non_unate
    std::string timing_type = "combinational";
    std::string when;          // empty for none
    bool has_rise = false;
    bool has_fall = false;
    NldmTable rise;            // output rising: cell_rise, rise_transition
    NldmTable fall;            // output falling: cell_fall, fall_transition
};

struct LibertyPin {
    std::string name;
    std::string direction;     // input, output
    double capacitance = 0.0;  // F
    double rise_capacitance = 0.0;
    double fall_capacitance = 0.0;
    std::string function;
    double max_capacitance = 0.0;  // F
    double max_transition = 0.0;   // s, table units
    std::vector<TimingArc> arcs;
    std::string related_power_pin = "VPWR";
    std::string related_ground_pin = "VGND";
};

struct LeakageState {
    std::string when;
    double value_nw = 0.0;
};

struct LibertyCell {
    std::string name;
    double area = 0.0;  // um2
    std::vector<LeakageState> leakage;
    double cell_leakage_power = 0.0;  // nW
    std::vector<LibertyPin> pins;
};

// ==== writer ==================================================================
// Units 1ns, 1V, 1nW, 1mA, 1kohm and 1pf. Thresholds and slew derate are
// copied from the kit header, which must carry those same units and belong to
// the given corner. generator_line becomes the first line and must be a
// one-line comment.
std::string write_liberty(const std::string& library_name, const LibertyHeader& header, const Corner& corner,
                          const std::vector<LibertyCell>& cells, const std::string& generator_line);

}  // namespace sds
