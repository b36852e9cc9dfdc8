// ------------------------------------------------------------------------------
// spef.hpp    SPEF and Verilog views of one route ladder
// ------------------------------------------------------------------------------
#pragma once

#include <string>

#include "common/kit.hpp"
#include "load/ladder.hpp"

namespace sds {

// Names shared by the SPEF and the Verilog netlist. The driver's Y drives the
// net and the receiver's A loads it. Every name must be a plain identifier.
struct RouteNetNames {
    std::string design = "route_load";
    std::string net = "route";
    std::string driver = "driver";
    std::string receiver = "receiver";
    std::string input_port = "in";
    std::string output_port = "out";
};

// IEEE 1481 SPEF of the net. Ladder node 0 is the driver pin, the last node
// the receiver pin and inner node k is net:k. Capacitors of zero are left out.
std::string write_spef(const Ladder& ladder, const RouteNetNames& names);

// Structural netlist of two inv_2 of the library around the net.
std::string write_route_verilog(const Library& library, const RouteNetNames& names);

}  // namespace sds
