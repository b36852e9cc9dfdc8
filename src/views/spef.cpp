// ------------------------------------------------------------------------------
// spef.cpp    SPEF and Verilog views of one route ladder
// ------------------------------------------------------------------------------
#include "views/spef.hpp"

#include <cmath>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/number.hpp"

namespace sds {

namespace {

const char* const driver_pin = "Y";
const char* const receiver_pin = "A";

void check_names(const RouteNetNames& names) {
    static const std::regex identifier(R"(^[A-Za-z_][A-Za-z0-9_]*$)");
    const std::vector<std::pair<const char*, const std::string*>> fields = {
        {"design", &names.design},          {"net", &names.net},
        {"driver", &names.driver},          {"receiver", &names.receiver},
        {"input port", &names.input_port}, {"output port", &names.output_port}};
    for (const auto& [field, value] : fields)
        if (!std::regex_match(*value, identifier))
            throw Error("route views: " + std::string(field) + " name '" + *value + "' is not a plain identifier");

    std::set<std::string> used;
    for (const auto& [field, value] : fields)
        if (!used.insert(*value).second) throw Error("route views: name '" + *value + "' is used twice");
}

}  // namespace

// ==== SPEF ====================================================================
std::string write_spef(const Ladder& ladder, const RouteNetNames& names) {
    check_names(names);
    check_ladder(ladder);
    const double femtofarads = 1e15;

    // node names
    const size_t last = ladder.resistors.size();
    std::vector<std::string> nodes;
    nodes.push_back(names.driver + ":" + driver_pin);
    for (size_t k = 1; k < last; ++k) nodes.push_back(names.net + ":" + std::to_string(k));
    nodes.push_back(names.receiver + ":" + receiver_pin);

    // header
    // The epoch date keeps the file byte for byte reproducible.
    std::ostringstream out;
    out << "*SPEF \"IEEE 1481-1998\"\n"
        << "*DESIGN \"" << names.design << "\"\n"
        << "*DATE \"Thu Jan 01 00:00:00 1970\"\n"
        << "*VENDOR \"sds\"\n"
        << "*PROGRAM \"sds\"\n"
        << "*VERSION \"1.0\"\n"
        << "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n"
        << "*DIVIDER /\n"
        << "*DELIMITER :\n"
        << "*BUS_DELIMITER [ ]\n"
        << "*T_UNIT 1 NS\n"
        << "*C_UNIT 1 FF\n"
        << "*R_UNIT 1 OHM\n"
        << "*L_UNIT 1 HENRY\n\n";

    // net
    out << "*D_NET " << names.net << " " << format_number(ladder.total_capacitance() * femtofarads, 9) << "\n"
        << "*CONN\n"
        << "*I " << nodes.front() << " O\n"
        << "*I " << nodes.back() << " I\n";

    out << "*CAP\n";
    int index = 0;
    for (size_t k = 0; k < ladder.capacitors.size(); ++k)
        if (ladder.capacitors[k] > 0.0)
            out << ++index << " " << nodes[k] << " " << format_number(ladder.capacitors[k] * femtofarads, 9)
                << "\n";

    out << "*RES\n";
    for (size_t k = 0; k < ladder.resistors.size(); ++k)
        out << k + 1 << " " << nodes[k] << " " << nodes[k + 1] << " " << format_number(ladder.resistors[k], 9)
            << "\n";
    out << "*END\n";
    return out.str();
}

// ==== Verilog =================================================================
std::string write_route_verilog(const Library& library, const RouteNetNames& names) {
    check_names(names);
    const std::string cell = full_cell_name(library, "inv_2");

    std::ostringstream out;
    out << "module " << names.design << " (" << names.input_port << ", " << names.output_port << ");\n"
        << "  input " << names.input_port << ";\n"
        << "  output " << names.output_port << ";\n"
        << "  wire " << names.net << ";\n\n"
        << "  " << cell << " " << names.driver << " (.A(" << names.input_port << "), .Y(" << names.net
        << "));\n"
        << "  " << cell << " " << names.receiver << " (.A(" << names.net << "), .Y(" << names.output_port
        << "));\n"
        << "endmodule\n";
    return out.str();
}

}  // namespace sds
