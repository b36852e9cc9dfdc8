// ------------------------------------------------------------------------------
// chain.cpp    stages of one arc, alone or as a chain of two
// ------------------------------------------------------------------------------
#include "flow/chain.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

#include "common/error.hpp"
#include "common/number.hpp"

namespace sds {

namespace {

// Node of an axis at a voltage, which must lie on it.
int node_at(const Axis& axis, double volts, const std::string& what) {
    const double position = (volts - axis.min) / axis.step();
    const long node = std::lround(position);
    if (node < 0 || node >= axis.count || std::abs(axis.at(static_cast<int>(node)) - volts) > 1e-9 * axis.step())
        throw Error(what + " of " + format_number(volts) + " V is not a node of the axis from " +
                    format_number(axis.min) + " to " + format_number(axis.max) + " V");
    return static_cast<int>(node);
}

void require_two_axes(const GridTable& table, const std::string& what) {
    if (table.dimension() != 2) throw Error("chain: " + what + " must have two axes");
}

// Table on (input, output, inner) from a value of each node.
template <typename Value>
GridTable three_axis(const Axis& input, const Axis& output, const Axis& inner, Value value) {
    const long count = static_cast<long>(input.count) * output.count * inner.count;
    Eigen::VectorXd values(count);
    long k = 0;
    for (int a = 0; a < input.count; ++a)
        for (int x = 0; x < output.count; ++x)
            for (int n = 0; n < inner.count; ++n) values(k++) = value(a, x, n);
    return GridTable({input, output, inner}, values, {"v_in", "v_out", "v_inner"});
}

std::string stage_name(const StageChain& chain, size_t s) {
    if (!is_chain(chain)) return "";
    return s == 0 ? "first stage" : "last stage";
}

}  // namespace

// ==== stages ==================================================================
bool is_chain(const StageChain& chain) { return chain.stages.size() == 2; }

CellContext stage_view(const CellContext& inner_port, const ArcSpec& arc, bool first) {
    const std::string& inner = inner_port.structure.inner_net;
    const auto& ports = inner_port.netlist.ports;
    if (inner.empty() || std::find(ports.begin(), ports.end(), inner) == ports.end())
        throw Error(inner_port.cell + ": a stage view needs the inner net as a port");
    CellContext view = inner_port;
    const std::string& output = inner_port.structure.outputs.front();
    view.view.name = first ? "first" : "last";
    view.view.input = first ? arc.pin : inner;
    view.view.output = first ? inner : output;
    view.view.held = {{first ? output : arc.pin, 0}};
    return view;
}

StageChain single_chain(const CellContext& context, SampledStage stage) {
    StageChain chain;
    chain.contexts = {context};
    chain.stages.push_back(std::move(stage));
    return chain;
}

StageChain sample_chain(const CellContext& context, const ArcSpec& arc, double fastest_ramp, double smallest_load,
                        const SamplingOptions& options, JobPool& pool) {
    if (context.structure.stages.size() == 1)
        return single_chain(context, sample_stage(context, arc, fastest_ramp, smallest_load, options, pool));
    if (context.structure.stages.size() != 2) throw Error(context.cell + ": more than two stages");

    StageChain chain;
    const CellContext inner_port = with_inner_port(context);
    chain.inner_port = inner_port;
    chain.arc = arc;
    int probe_runs = 0;
    chain.probe = probe_chain(context, arc, fastest_ramp, smallest_load, options, pool, probe_runs);
    const double vdd = context.corner.vdd;
    const Axis input_axis = rail_axis(options.input_low * vdd, options.input_high * vdd, vdd, options.grid_nodes);
    std::cerr << "[sds] " << context.cell << "/" << context.corner.name << "/" << arc.pin << ": inner net "
              << context.structure.inner_net << " from " << format_number(chain.probe.inner_low) << " to "
              << format_number(chain.probe.inner_high) << " V, output from "
              << format_number(chain.probe.output_low) << " to " << format_number(chain.probe.output_high)
              << " V in the probe\n";

    chain.output_held = 0.0;
    chain.input_held = 0.0;
    for (bool first : {true, false}) {
        CellContext view = stage_view(inner_port, arc, first);
        ArcSpec stage_arc = arc;
        stage_arc.pin = arc.pin + "." + view.view.name;
        SampledStage stage = first ? sample_stage_on(view, stage_arc, input_axis, chain.probe.inner_axis, options, pool)
                                   : sample_stage_on(view, stage_arc, chain.probe.inner_axis,
                                                     chain.probe.output_axis, options, pool);
        if (first) stage.runs += probe_runs;
        chain.contexts.push_back(view);
        chain.stages.push_back(std::move(stage));
    }

    // the last stage's input row, and the self term seen by both sweeps
    const SampledStage& last = chain.stages[1];
    chain.input_charge = last.input_charge;
    {
        const SampledStage& first = chain.stages[0];
        const Axis& inner = first.output_axis;
        const int held_input = node_at(first.input_axis, chain.input_held, "held input");
        const int held_output = node_at(last.output_axis, chain.output_held, "held output");
        double largest = 0.0, spread = 0.0;
        for (int n = 0; n < inner.count; ++n) {
            double from_first = first.c_oo.values()(static_cast<long>(held_input) * inner.count + n);
            double from_last = last.c_ii.values()(static_cast<long>(n) * last.output_axis.count + held_output);
            largest = std::max({largest, std::abs(from_first), std::abs(from_last)});
            spread = std::max(spread, std::abs(from_first - from_last));
        }
        chain.self_term_spread = largest > 0 ? spread / largest : 0.0;
    }
    check_inner_charge(chain, options, pool);
    return chain;
}

void check_inner_charge(StageChain& chain, const SamplingOptions& options, JobPool& pool) {
    if (!is_chain(chain)) throw Error("inner-net charge: the arc has no chain of two");
    const auto cases = inner_charge_cases(chain.inner_port.corner.vdd);
    Job job = inner_charge_job(chain.inner_port, chain.arc, cases, options.charge_ramp, options.charge_tail);
    ++chain.inner_runs;
    auto results = pool.run({job});
    auto measured = read_inner_charges(job, results.front(), cases, options.charge_ramp, options.charge_tail);
    const DriverStage driver = chain_driver(chain);
    chain.inner_checks.clear();
    double worst = 0.0;
    for (size_t k = 0; k < cases.size(); ++k) {
        chain.inner_checks.push_back(judge_inner_charge(cases[k], measured[k], model_inner_charge(driver, cases[k])));
        worst = std::max(worst, chain.inner_checks.back().error);
    }
    std::cerr << "[sds] " << job.label << ": worst " << format_number(100 * worst) << "% of the measured charge over "
              << cases.size() << " swings of the inner net, the input and the output\n";
}

// ==== composition =============================================================
GridTable chain_inner_charge(const GridTable& first_charge, const GridTable& input_charge, double output_held) {
    require_two_axes(first_charge, "the first stage's charge");
    require_two_axes(input_charge, "the last stage's input charge");
    const Axis& input = first_charge.axes()[0];
    const Axis& inner = first_charge.axes()[1];
    const Axis& output = input_charge.axes()[1];
    if (!same_axes({inner}, {input_charge.axes()[0]}))
        throw Error("chain: the first stage's output axis is not the last stage's input axis");
    const int held = node_at(output, output_held, "chain: held output");
    const Eigen::VectorXd& q1 = first_charge.values();
    const Eigen::VectorXd& q2 = input_charge.values();
    return three_axis(input, output, inner, [&](int a, int x, int n) {
        const long along = static_cast<long>(n) * output.count;
        return q1(static_cast<long>(a) * inner.count + n) + q2(along + x) - q2(along + held);
    });
}

DriverStage compose_chain(const DriverStage& first, const DriverStage& last, const GridTable& input_charge,
                          double output_held) {
    check_stage(first);
    check_stage(last);
    if (state_count(first) != 1 || state_count(last) != 1)
        throw Error("chain: each stage must have two axes");
    const Axis& input = first.current[0].axes()[0];
    const Axis& inner = first.current[0].axes()[1];
    const Axis& output = last.current[0].axes()[1];
    if (!same_axes({inner}, {last.current[0].axes()[0]}))
        throw Error("chain: the first stage's output axis is not the last stage's input axis");
    if (!same_axes(input_charge.axes(), last.current[0].axes()))
        throw Error("chain: the input charge is not on the last stage's axes");

    const Eigen::VectorXd& i1 = first.current[0].values();
    const Eigen::VectorXd& i2 = last.current[0].values();
    const Eigen::VectorXd& qx = last.charge[0].values();
    auto on_last = [&](const Eigen::VectorXd& v) {
        return [&v, &output](int, int x, int n) { return v(static_cast<long>(n) * output.count + x); };
    };
    DriverStage chain;
    const std::string& input_name = first.axis_names[0];
    chain.axis_names = {input_name.substr(0, input_name.find('.')), "v_out", "v_inner"};
    chain.current = {three_axis(input, output, inner, on_last(i2)),
                     three_axis(input, output, inner,
                                [&](int a, int, int n) { return i1(static_cast<long>(a) * inner.count + n); })};
    chain.charge = {three_axis(input, output, inner, on_last(qx)),
                    chain_inner_charge(first.charge[0], input_charge, output_held)};
    check_stage(chain);
    return chain;
}

DriverStage chain_driver(const StageChain& chain) {
    if (chain.stages.size() == 1) return driver_from(chain.stages[0]);
    if (!is_chain(chain)) throw Error("chain: no stage");
    return compose_chain(driver_from(chain.stages[0]), driver_from(chain.stages[1]), chain.input_charge,
                         chain.output_held);
}

std::vector<DriverStage> chain_posterior(const StageChain& chain, int count, unsigned seed,
                                         const std::vector<std::vector<double>>& states) {
    if (chain.stages.empty() || chain.stages.size() > 2) throw Error("chain: no stage");

    // each stage's own pair of nodes: (input, output) alone, (input, inner)
    // and (inner, output) in a chain
    std::vector<std::vector<long>> nodes(chain.stages.size());
    if (chain.stages.size() == 1 && chain.stages[0].dims() > 2) {
        if (!states.empty()) nodes[0] = visited_stacked_nodes(chain.stages[0], states, stacked_posterior_reach);
        return posterior_drivers(chain.stages[0], count, seed, nodes[0]);
    }
    if (!states.empty()) {
        for (size_t s = 0; s < chain.stages.size(); ++s) {
            std::vector<VoltPair> path;
            for (const auto& row : states) {
                if (row.size() != chain.stages.size() + 1)
                    throw Error("chain posterior: a state row of " + std::to_string(row.size()) + " voltages");
                if (!is_chain(chain)) path.emplace_back(row[0], row[1]);
                else path.emplace_back(s == 0 ? row[0] : row[2], s == 0 ? row[2] : row[1]);
            }
            nodes[s] = visited_nodes(chain.stages[s], path, posterior_reach);
        }
    }
    if (chain.stages.size() == 1) return posterior_drivers(chain.stages[0], count, seed, nodes[0]);
    auto first = posterior_drivers(chain.stages[0], count, seed, nodes[0]);
    auto last = posterior_drivers(chain.stages[1], count, seed + 16, nodes[1]);
    std::vector<DriverStage> drivers;
    for (int s = 0; s < count; ++s)
        drivers.push_back(compose_chain(first[s], last[s], chain.input_charge, chain.output_held));
    return drivers;
}

double output_switching_current(const StageChain& chain) {
    if (chain.stages.empty()) throw Error("chain: no stage");
    return chain.stages.back().switching_current;
}

std::vector<std::string> chain_misses(const StageChain& chain) {
    std::vector<std::string> misses;
    for (size_t s = 0; s < chain.stages.size(); ++s) {
        const std::string name = stage_name(chain, s);
        for (const auto& miss : stage_misses(chain.stages[s])) misses.push_back(name.empty() ? miss : name + ": " + miss);
    }
    if (is_chain(chain)) {
        if (chain.inner_checks.empty()) misses.push_back("inner-net charge: not measured");
        for (const auto& check : chain.inner_checks)
            if (!check.ok)
                misses.push_back("inner-net charge " + inner_case_name(check.path) + ": error " +
                                 format_number(100 * check.error) + "% of the measured charge, limit " +
                                 format_number(100 * inner_charge_limit) + "%");
    }
    return misses;
}

// ==== refinement ==============================================================
std::vector<RefineTarget> stage_targets(const std::vector<RefineTarget>& targets, bool first) {
    std::vector<RefineTarget> own = targets;
    for (auto& target : own) {
        if (target.states.empty()) throw Error("chain refinement: a check transient without its states");
        target.path.clear();
        for (const auto& row : target.states) {
            if (row.size() != 3)
                throw Error("chain refinement: a state row of " + std::to_string(row.size()) + " voltages, expected 3");
            target.path.emplace_back(first ? row[0] : row[2], first ? row[2] : row[1]);
        }
    }
    return own;
}

void refine_chain(StageChain& chain, const std::vector<RefineTarget>& targets, const SamplingOptions& options,
                  JobPool& pool) {
    if (!is_chain(chain)) {
        refine_stage(chain.stages.at(0), chain.contexts.at(0), targets, options, pool);
        return;
    }

    for (bool first : {true, false})
        refine_stage(chain.stages[first ? 0 : 1], chain.contexts[first ? 0 : 1], stage_targets(targets, first),
                     options, pool);
    chain.input_charge = chain.stages[1].input_charge;
    check_inner_charge(chain, options, pool);
}

int chain_runs(const StageChain& chain) {
    int runs = chain.inner_runs;
    for (const auto& stage : chain.stages) runs += stage.runs;
    return runs;
}

nlohmann::json chain_json(const StageChain& chain) {
    nlohmann::json stages = nlohmann::json::array();
    for (size_t s = 0; s < chain.stages.size(); ++s) {
        nlohmann::json entry = stage_json(chain.stages[s]);
        if (is_chain(chain)) {
            const auto& view = chain.contexts[s].view;
            entry["stage"] = {{"name", view.name}, {"input_net", view.input}, {"output_net", view.output},
                              {"held_at_ground", std::vector<std::string>{view.held.begin()->first}}};
        }
        stages.push_back(entry);
    }
    return stages;
}

}  // namespace sds
