// ------------------------------------------------------------------------------
// inner_charge.cpp    inner-net charge check of a chain of two
// ------------------------------------------------------------------------------
#include "flow/inner_charge.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "common/number.hpp"
#include "flow/stage.hpp"

namespace sds {

namespace {

// ==== chain nodes =============================================================
const std::vector<std::string> chain_names = {"A", "X", "inner"};

NodeSwing chain_swing(const InnerChargeCase& path) {
    NodeSwing swing;
    swing.held = {path.input, path.output, path.inner};
    swing.moving = path.moving == MovingNode::input ? 0 : path.moving == MovingNode::output ? 1 : 2;
    swing.from = path.from;
    swing.to = path.to;
    return swing;
}

std::vector<NodeSwing> chain_swings(const std::vector<InnerChargeCase>& cases) {
    std::vector<NodeSwing> swings;
    for (const auto& path : cases) swings.push_back(chain_swing(path));
    return swings;
}

}  // namespace

// ==== cases ===================================================================
std::vector<InnerChargeCase> inner_charge_cases(double vdd) {
    if (!std::isfinite(vdd) || !(vdd > 0)) throw Error("inner-net charge cases need a positive vdd");
    std::vector<InnerChargeCase> cases;
    for (const auto& [input, output] : {std::pair{vdd, vdd}, std::pair{0.0, vdd}, std::pair{vdd, 0.0}}) {
        cases.push_back({input, output, 0.0, vdd});
        cases.push_back({input, output, vdd, 0.0});
    }
    for (MovingNode moving : {MovingNode::input, MovingNode::output})
        for (double share : {0.2, 0.5, 0.8})
            for (bool rising : {true, false}) {
                InnerChargeCase path;
                path.moving = moving;
                path.input = path.output = vdd;
                path.inner = share * vdd;
                path.from = rising ? 0.0 : vdd;
                path.to = rising ? vdd : 0.0;
                cases.push_back(path);
            }
    return cases;
}

std::string inner_case_name(const InnerChargeCase& path) { return swing_name(chain_names, chain_swing(path)); }

// ==== transistor run ==========================================================
Job inner_charge_job(const CellContext& inner_port_context, const ArcSpec& arc,
                     const std::vector<InnerChargeCase>& cases, double ramp, double tail) {
    const CellContext& context = inner_port_context;
    const auto& ports = context.netlist.ports;
    const std::string& inner = context.structure.inner_net;
    if (inner.empty() || std::find(ports.begin(), ports.end(), inner) == ports.end())
        throw Error(context.cell + ": the inner-net charge deck needs the netlist with the inner port");

    SwingDeck deck;
    deck.title = "inner-net charge ramps";
    deck.label = context.cell + "/" + context.corner.name + "/" + arc.pin + "/inner-charge";
    deck.table = "inner";
    deck.names = chain_names;
    deck.measured = {2};
    for (size_t k = 0; k < cases.size(); ++k) {
        const std::string tag = std::to_string(k);
        deck.copies.push_back({chain_swing(cases[k]), {"a" + tag, "y" + tag, "n" + tag},
                               instance_line(context, "c" + tag, copy_nets(context, arc, tag))});
    }
    return swing_charge_job(context, deck, ramp, tail);
}

std::vector<double> read_inner_charges(const Job& job, const JobResult& result,
                                       const std::vector<InnerChargeCase>& cases, double ramp, double tail) {
    std::vector<double> charges;
    for (const auto& row : read_swing_charges(job, result, chain_swings(cases), 1, ramp, tail))
        charges.push_back(row.front());
    return charges;
}

// ==== model ===================================================================
double model_inner_charge(const DriverStage& chain, const InnerChargeCase& path) {
    try {
        check_stage(chain);
        const int axes = static_cast<int>(stage_axes(chain).size());
        if (axes != 3 || state_count(chain) != 2)
            throw Error("the chain needs three axes (A, X, inner) and two state nodes, the stage has " +
                        std::to_string(axes) + " axes");
        return swing_table_charge(chain.charge[1], chain_swing(path));
    } catch (const Error& problem) {
        throw Error("inner-net charge model, " + inner_case_name(path) + ": " + problem.what());
    }
}

// ==== judgement ===============================================================
InnerChargeCheck judge_inner_charge(const InnerChargeCase& path, double measured, double model, double limit) {
    if (!std::isfinite(limit) || !(limit > 0)) throw Error("inner-net charge limit is not a positive number");
    InnerChargeCheck check;
    check.path = path;
    check.measured = measured;
    check.model = model;
    try {
        check.error = charge_error(model, measured);
    } catch (const Error& problem) {
        throw Error("inner-net charge, " + inner_case_name(path) + ": " + problem.what());
    }
    check.ok = check.error <= limit;
    return check;
}

nlohmann::json inner_charge_json(const std::vector<InnerChargeCheck>& checks) {
    nlohmann::json list = nlohmann::json::array();
    for (const auto& check : checks)
        list.push_back({{"path", inner_case_name(check.path)},
                        {"input_V", check.path.input},
                        {"output_V", check.path.output},
                        {"moving", check.path.moving == MovingNode::input    ? "A"
                                   : check.path.moving == MovingNode::output ? "X"
                                                                             : "inner"},
                        {"from_V", check.path.from},
                        {"to_V", check.path.to},
                        {"inner_held_V", check.path.inner},
                        {"measured_C", check.measured},
                        {"model_C", check.model},
                        {"error", check.error},
                        {"ok", check.ok}});
    return list;
}

}  // namespace sds
