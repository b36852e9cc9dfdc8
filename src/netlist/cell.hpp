// ------------------------------------------------------------------------------
// cell.hpp    extracted netlist, kit pins and stages
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace sds {

// ==== netlist =================================================================
struct Transistor {
    std::string name;
    std::string drain, gate, source, body;
    std::string model;
    bool p_type = false;
    double width = 0.0;   // w= as written, um for the sky130 fets
    double length = 0.0;  // l= as written
    std::string parameters;  // every name=value word after the model, in order
};

struct Netlist {
    std::string cell;
    std::vector<std::string> ports;  // subcircuit order
    std::vector<Transistor> transistors;
    int capacitors = 0;
};

// Reads the one .subckt of an extracted cell netlist; throws on anything else.
// Every m or x fet line must give w= and l= once each as a plain positive
// number, because ngspice silently simulates a default device without them.
Netlist read_netlist(const std::string& text, const std::string& cell);

// Netlist text whose .subckt line, continuation lines included, gains `port`
// as its last port. A net that no device or capacitor of the subcircuit
// uses, or one that is a port already, throws.
std::string add_subckt_port(const std::string& text, const std::string& cell, const std::string& port);

// Netlist text in which every fet whose channel joins `net` to `other`
// takes the new net `port` in place of `net` on that end, and `port` joins
// the subcircuit's ports. Capacitors stay on `net`. A port name in use, no
// such channel, and a device line continued over lines throw.
std::string move_channel_end(const std::string& text, const std::string& cell, const std::string& net,
                             const std::string& other, const std::string& port);

// ==== kit pins ================================================================
struct PinInfo {
    std::string name;
    std::string direction;  // input, output, inout
    std::string use;        // signal, power, ground
};

struct CellPhysical {
    double width_um = 0.0;
    double height_um = 0.0;
    std::vector<PinInfo> pins;
    double area_um2() const { return width_um * height_um; }
};

// Reads SIZE and PIN groups of one MACRO from a cell LEF.
CellPhysical read_lef_macro(const std::string& lef_text, const std::string& cell);

// ==== stages ==================================================================
// A channel-connected component: transistors joined through source and drain
// nets other than the supplies.
struct Stage {
    std::vector<int> transistors;
    std::vector<std::string> inputs;       // gate nets
    std::vector<std::string> outputs;      // nets of this component that drive gates or a cell output
    std::vector<std::string> stack_nodes;  // inner source/drain nets that are no output
};

struct CellStructure {
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::string power;   // VPWR
    std::string ground;  // VGND
    std::string nwell;   // VPB
    std::string pwell;   // VNB
    std::vector<Stage> stages;  // first stage first, the one driving the output last
    std::string inner_net;      // between the stages of a chain of two, as extracted; empty for one stage
};

// Channel-connected components of the netlist in driving order. A cell must
// be one stage, or a chain of two: the first drives exactly one inner net,
// the last reads only that net and drives only the output. Any other
// structure throws.
CellStructure analyse_structure(const Netlist& netlist, const CellPhysical& physical);

}  // namespace sds
