// ------------------------------------------------------------------------------
// logic.hpp    truth table, leakage and arcs from operating points
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "flow/context.hpp"

namespace sds {

struct LogicResult {
    std::vector<std::string> inputs;  // bit i of a vector index is inputs[i]
    std::vector<int> output;          // per vector: 0 or 1
    std::vector<double> leakage_w;    // per vector, from the supplies
};

struct ArcSpec {
    std::string pin;                    // toggling input
    std::map<std::string, int> side;    // other inputs held
    bool negative = true;               // output falls when the pin rises
    std::string when;                   // Liberty condition of the side state, empty for none
};

// 1 above 0.9 vdd, 0 below 0.1 vdd, -1 between.
int logic_level(double volts, double vdd);

LogicResult run_logic(const CellContext& context, JobPool& pool);

// Sum of products over the minterms, in Liberty syntax (inv_2 gives (!A)).
std::string liberty_function(const LogicResult& logic);

// Every input and side state in which a toggle of the input toggles the output.
std::vector<ArcSpec> find_arcs(const LogicResult& logic);

std::string leakage_condition(const LogicResult& logic, int vector);

}  // namespace sds
