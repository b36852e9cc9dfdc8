// ------------------------------------------------------------------------------
// inner_charge.cpp    inner-net charge check of a chain of two
// ------------------------------------------------------------------------------
#include "flow/inner_charge.hpp"

#include <algorithm>
#include <cmath>
#include <map>

#include "common/error.hpp"
#include "common/number.hpp"
#include "flow/stage.hpp"
#include "spice/template.hpp"

namespace sds {

namespace {

// ==== deck pieces =============================================================
double sweep_step(const InnerChargeCase& path) { return (path.to - path.from) / (inner_charge_sweep_points - 1); }

void check_case(const InnerChargeCase& path) {
    for (double volts : {path.input, path.output, path.from, path.to, path.inner})
        if (!std::isfinite(volts)) throw Error("inner-net charge case with a voltage that is not a number");
    if (path.from == path.to) throw Error("inner-net charge case " + inner_case_name(path) + " does not move its node");
}

// ==== result ==================================================================
// Ramp charge qK and sweep table innerK.txt of every case, each row at its
// sweep voltage.
void check_inner_result(const JobResult& result, const std::vector<InnerChargeCase>& cases) {
    for (size_t k = 0; k < cases.size(); ++k) {
        const std::string tag = std::to_string(k);
        auto total = result.values.find("q" + tag);
        if (total == result.values.end()) throw Error("ramp charge q" + tag + " was not measured");
        if (!std::isfinite(total->second)) throw Error("ramp charge q" + tag + " is not a number");

        auto rows = result.tables.find("inner" + tag + ".txt");
        if (rows == result.tables.end()) throw Error("no inner-net sweep " + tag);
        if (rows->second.size() != static_cast<size_t>(inner_charge_sweep_points))
            throw Error("inner-net sweep " + tag + " has " + std::to_string(rows->second.size()) + " rows, expected " +
                        std::to_string(inner_charge_sweep_points));
        const double step = sweep_step(cases[k]);
        for (size_t r = 0; r < rows->second.size(); ++r) {
            const auto& row = rows->second[r];
            const std::string where = "inner-net sweep " + tag + " row " + std::to_string(r);
            if (row.size() < 2 || !std::isfinite(row[0]) || !std::isfinite(row[1])) throw Error(where + " is garbled");
            const double volts = cases[k].from + step * r;
            if (std::abs(row[0] - volts) > 1e-6 * std::max(1.0, std::abs(volts)))
                throw Error(where + " is not at " + format_number(volts) + " V");
        }
    }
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

std::string inner_case_name(const InnerChargeCase& path) {
    const std::string swing = format_number(path.from) + " to " + format_number(path.to) + " V";
    switch (path.moving) {
    case MovingNode::input:
        return "A " + swing + ", X at " + format_number(path.output) + " V, inner at " + format_number(path.inner) +
               " V";
    case MovingNode::output:
        return "X " + swing + ", A at " + format_number(path.input) + " V, inner at " + format_number(path.inner) +
               " V";
    case MovingNode::inner:
        break;
    }
    return "inner " + swing + ", A at " + format_number(path.input) + " V, X at " + format_number(path.output) + " V";
}

// ==== transistor run ==========================================================
Job inner_charge_job(const CellContext& inner_port_context, const ArcSpec& arc,
                     const std::vector<InnerChargeCase>& cases, double ramp, double tail) {
    const CellContext& context = inner_port_context;
    const auto& ports = context.netlist.ports;
    const std::string& inner = context.structure.inner_net;
    if (inner.empty() || std::find(ports.begin(), ports.end(), inner) == ports.end())
        throw Error(context.cell + ": the inner-net charge deck needs the netlist with the inner port");
    if (cases.empty()) throw Error(context.cell + ": inner-net charge deck without a case");
    if (!std::isfinite(ramp) || !(ramp > 0) || !std::isfinite(tail) || !(tail >= 0))
        throw Error(context.cell + ": inner-net charge deck needs a positive ramp and a tail of zero or more");
    for (const auto& path : cases) check_case(path);

    auto values = ramp_deck_values(context, ramp, tail);

    TemplateBlocks blocks;
    std::vector<std::string> tables;
    for (size_t k = 0; k < cases.size(); ++k) {
        const auto& path = cases[k];
        const std::string tag = std::to_string(k);
        const double step = sweep_step(path);
        TemplateScope entry;
        entry.values = {{"k", tag},
                        {"input", format_number(path.input)},
                        {"output", format_number(path.output)},
                        {"inner", format_number(path.inner)},
                        {"from", format_number(path.from)},
                        {"to", format_number(path.to)},
                        {"sweep_to", format_number(path.to + 0.5 * step)},
                        {"sweep_step", format_number(step)},
                        {"instance", instance_line(context, "c" + tag, copy_nets(context, arc, tag))}};
        entry.blocks["input_moves"].resize(path.moving == MovingNode::input ? 1 : 0);
        entry.blocks["output_moves"].resize(path.moving == MovingNode::output ? 1 : 0);
        entry.blocks["inner_moves"].resize(path.moving == MovingNode::inner ? 1 : 0);
        blocks["cases"].push_back(entry);
        tables.push_back("inner" + tag + ".txt");
    }

    Job job;
    job.label = context.cell + "/" + context.corner.name + "/" + arc.pin + "/inner-charge";
    job.deck = render_template(load_deck_template("inner_charge"), values, blocks);
    job.tables = tables;
    job.result_check = [cases](const JobResult& result) { check_inner_result(result, cases); };
    return job;
}

std::vector<double> read_inner_charges(const Job& job, const JobResult& result,
                                       const std::vector<InnerChargeCase>& cases, double ramp, double tail) {
    require_ok(job, result);
    try {
        check_inner_result(result, cases);
    } catch (const Error& problem) {
        throw Error(job.label + ": " + problem.what());
    }

    // DC charge over the ramp and the tail, taken off the source's charge
    std::vector<double> charges;
    for (size_t k = 0; k < cases.size(); ++k) {
        const auto& path = cases[k];
        const std::string tag = std::to_string(k);
        const double total = result.values.at("q" + tag);
        const auto& rows = result.tables.at("inner" + tag + ".txt");
        double integral = 0.0;
        for (size_t r = 1; r < rows.size(); ++r)
            integral += 0.5 * (rows[r][1] + rows[r - 1][1]) * (rows[r][0] - rows[r - 1][0]);
        const double direct = integral * ramp / (path.to - path.from) + rows.back()[1] * tail;
        charges.push_back(direct - total);
    }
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
        const GridTable& inner = chain.charge[1];
        double at_to[3] = {path.input, path.output, path.inner}, at_from[3] = {path.input, path.output, path.inner};
        const int axis = path.moving == MovingNode::input ? 0 : path.moving == MovingNode::output ? 1 : 2;
        at_to[axis] = path.to;
        at_from[axis] = path.from;
        return inner.value(at_to) - inner.value(at_from);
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
