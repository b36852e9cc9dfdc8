// ------------------------------------------------------------------------------
// subcircuit.cpp    ngspice subcircuit of a ladder
// ------------------------------------------------------------------------------
#include "load/subcircuit.hpp"

#include <cctype>
#include <cmath>
#include <sstream>

#include "common/error.hpp"
#include "model/grid.hpp"

namespace sds {

namespace {

bool is_spice_name(const std::string& name) {
    if (name.empty() || !std::isalpha(static_cast<unsigned char>(name[0]))) return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    return true;
}

}  // namespace

std::string ladder_subcircuit(const Ladder& ladder, const std::string& name, double pin_capacitance) {
    if (!is_spice_name(name)) throw Error("bad ladder subcircuit name '" + name + "'");
    check_ladder(ladder);
    const size_t sections = ladder.resistors.size();
    if (!std::isfinite(pin_capacitance) || pin_capacitance < 0.0)
        throw Error("ladder " + name + " has a pin capacitance of " + format_number(pin_capacitance));

    auto node = [&](size_t k) {
        if (k == 0) return std::string("near");
        if (k == sections) return std::string("far");
        return name + "_" + std::to_string(k);
    };

    std::ostringstream out;
    out << ".subckt " << name << " near far\n";
    for (size_t k = 0; k < sections; ++k)
        out << "r" << k + 1 << " " << node(k) << " " << node(k + 1) << " " << format_number(ladder.resistors[k]) << "\n";
    for (size_t k = 0; k <= sections; ++k)
        if (ladder.capacitors[k] > 0.0) out << "c" << k << " " << node(k) << " 0 " << format_number(ladder.capacitors[k]) << "\n";
    if (pin_capacitance > 0.0) out << "cpin far 0 " << format_number(pin_capacitance) << "\n";
    out << ".ends " << name << "\n";
    return out.str();
}

}  // namespace sds
