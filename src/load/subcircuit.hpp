// ------------------------------------------------------------------------------
// subcircuit.hpp    ngspice subcircuit of a ladder
// ------------------------------------------------------------------------------
#pragma once

#include <string>

#include "load/ladder.hpp"

namespace sds {

// `.subckt NAME near far`, one resistor and one grounded capacitor per
// element, node names NAME_1 ... inside. A pin capacitance above zero is
// added at the far end as its own capacitor cpin.
std::string ladder_subcircuit(const Ladder& ladder, const std::string& name, double pin_capacitance = 0.0);

}  // namespace sds
