// ------------------------------------------------------------------------------
// charge_nodes.cpp    charge ramps with every stage node forced
// ------------------------------------------------------------------------------
#include "flow/charge_nodes.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

#include "common/error.hpp"
#include "common/number.hpp"
#include "spice/template.hpp"

namespace sds {

namespace {

// ==== deck pieces =============================================================
double sweep_step(const NodeSwing& swing) { return (swing.to - swing.from) / (swing_sweep_points - 1); }

// One measured node keeps the plain name qK.
std::string measure_name(size_t copy, size_t index, size_t count) {
    const std::string name = "q" + std::to_string(copy);
    return count == 1 ? name : name + "_" + std::to_string(index);
}

std::string table_name(const std::string& table, size_t copy) { return table + std::to_string(copy) + ".txt"; }

void check_swing(const std::vector<std::string>& names, const NodeSwing& swing) {
    if (swing.held.size() != names.size() || swing.moving >= names.size())
        throw Error("a swing of " + std::to_string(swing.held.size()) + " nodes for " + std::to_string(names.size()) +
                    " node names");
    for (double volts : swing.held)
        if (!std::isfinite(volts)) throw Error("a swing with a held voltage that is not a number");
    if (!std::isfinite(swing.from) || !std::isfinite(swing.to))
        throw Error("a swing with an end that is not a number");
    if (swing.from == swing.to) throw Error("swing " + swing_name(names, swing) + " does not move its node");
}

// ==== result ==================================================================
// Ramp charge of every measured node and sweep table of every copy, each
// row at its sweep voltage with the sweep ahead of every current.
void check_swing_result(const JobResult& result, const std::vector<std::string>& tables,
                        const std::vector<NodeSwing>& swings, size_t measured) {
    if (tables.size() != swings.size() || measured == 0)
        throw Error(std::to_string(swings.size()) + " swings and " + std::to_string(measured) +
                    " measured nodes read from a deck of " + std::to_string(tables.size()) + " sweep tables");
    for (size_t k = 0; k < swings.size(); ++k) {
        for (size_t i = 0; i < measured; ++i) {
            const std::string name = measure_name(k, i, measured);
            auto total = result.values.find(name);
            if (total == result.values.end()) throw Error("ramp charge " + name + " was not measured");
            if (!std::isfinite(total->second)) throw Error("ramp charge " + name + " is not a number");
        }

        const std::string& name = tables[k];
        auto rows = result.tables.find(name);
        if (rows == result.tables.end()) throw Error("no sweep table " + name);
        if (rows->second.size() != static_cast<size_t>(swing_sweep_points))
            throw Error("sweep table " + name + " has " + std::to_string(rows->second.size()) + " rows, expected " +
                        std::to_string(swing_sweep_points));
        const double step = sweep_step(swings[k]);
        for (size_t r = 0; r < rows->second.size(); ++r) {
            const auto& row = rows->second[r];
            const std::string where = "sweep table " + name + " row " + std::to_string(r);
            if (row.size() != 2 * measured) throw Error(where + " is garbled");
            for (double value : row)
                if (!std::isfinite(value)) throw Error(where + " is garbled");
            const double volts = swings[k].from + step * r;
            for (size_t c = 0; c < row.size(); c += 2)
                if (std::abs(row[c] - volts) > 1e-6 * std::max(1.0, std::abs(volts)))
                    throw Error(where + " is not at " + format_number(volts) + " V");
        }
    }
}

}  // namespace

// ==== swings ==================================================================
double dc_ramp_charge(const std::vector<std::vector<double>>& rows, size_t column, double span, double ramp,
                      double tail) {
    if (rows.empty() || !(std::abs(span) > 0)) throw Error("DC charge of a ramp without a sweep or a span");
    double integral = 0.0;
    for (size_t r = 1; r < rows.size(); ++r)
        integral += 0.5 * (rows[r][column] + rows[r - 1][column]) * (rows[r][0] - rows[r - 1][0]);
    return integral * ramp / span + rows.back()[column] * tail;
}

std::vector<double> swing_point(const NodeSwing& swing, bool at_end) {
    if (swing.moving >= swing.held.size()) throw Error("a swing whose moving node is not one of its nodes");
    std::vector<double> volts = swing.held;
    volts[swing.moving] = at_end ? swing.to : swing.from;
    return volts;
}

std::string swing_name(const std::vector<std::string>& names, const NodeSwing& swing) {
    if (swing.moving >= names.size() || swing.held.size() != names.size())
        throw Error("a swing whose nodes do not match its names");
    std::string name = names[swing.moving] + " " + format_number(swing.from) + " to " + format_number(swing.to) + " V";
    for (size_t m = 0; m < names.size(); ++m)
        if (m != swing.moving) name += ", " + names[m] + " at " + format_number(swing.held[m]) + " V";
    return name;
}

double swing_table_charge(const GridTable& charge, const NodeSwing& swing) {
    if (static_cast<int>(swing.held.size()) != charge.dimension())
        throw Error("a swing of " + std::to_string(swing.held.size()) + " nodes on a charge table of " +
                    std::to_string(charge.dimension()) + " axes");
    const std::vector<double> end = swing_point(swing, true), start = swing_point(swing, false);
    return charge.value(end.data()) - charge.value(start.data());
}

// ==== transistor run ==========================================================
Job swing_charge_job(const CellContext& context, const SwingDeck& deck, double ramp, double tail) {
    const std::string prefix = context.cell + ": " + deck.title;
    if (deck.copies.empty()) throw Error(prefix + " without a case");
    if (!std::isfinite(ramp) || !(ramp > 0) || !std::isfinite(tail) || !(tail >= 0))
        throw Error(prefix + " needs a positive ramp and a tail of zero or more");
    if (deck.measured.empty()) throw Error(prefix + " without a measured node");
    for (size_t node : deck.measured)
        if (node >= deck.names.size()) throw Error(prefix + ": a measured node without a name");
    for (const auto& copy : deck.copies) {
        try {
            check_swing(deck.names, copy.swing);
        } catch (const Error& problem) {
            throw Error(prefix + ": " + problem.what());
        }
        if (copy.nets.size() != deck.names.size()) throw Error(prefix + ": a copy without a net for every node");
    }

    auto values = ramp_deck_values(context, ramp, tail);
    values["title"] = deck.title;

    // the moving node's source ramps and is swept, the others hold
    TemplateBlocks blocks;
    std::vector<std::string> tables;
    std::vector<NodeSwing> swings;
    for (size_t k = 0; k < deck.copies.size(); ++k) {
        const auto& copy = deck.copies[k];
        const auto& swing = copy.swing;
        const double step = sweep_step(swing);
        TemplateScope entry;
        entry.values = {{"from", format_number(swing.from)},
                        {"to", format_number(swing.to)},
                        {"swept", "v" + copy.nets[swing.moving]},
                        {"sweep_to", format_number(swing.to + 0.5 * step)},
                        {"sweep_step", format_number(step)},
                        {"table", table_name(deck.table, k)},
                        {"instance", copy.instance}};
        for (size_t m = 0; m < copy.nets.size(); ++m) {
            TemplateScope node;
            node.values = {{"source", "v" + copy.nets[m]}, {"net", copy.nets[m]}};
            if (m == swing.moving) {
                node.blocks["held"];
                node.blocks["moving"].resize(1);
            } else {
                node.values["volts"] = format_number(swing.held[m]);
                node.blocks["held"].resize(1);
                node.blocks["moving"];
            }
            entry.blocks["nodes"].push_back(node);
        }
        for (size_t i = 0; i < deck.measured.size(); ++i)
            entry.blocks["measured"].push_back({{{"measure", measure_name(k, i, deck.measured.size())},
                                                 {"source", "v" + copy.nets[deck.measured[i]]}},
                                                {}});
        blocks["copies"].push_back(entry);
        tables.push_back(table_name(deck.table, k));
        swings.push_back(swing);
    }

    Job job;
    job.label = deck.label;
    job.deck = render_template(load_deck_template("charge_nodes"), values, blocks);
    job.tables = tables;
    const size_t measured = deck.measured.size();
    job.result_check = [tables, swings, measured](const JobResult& result) {
        check_swing_result(result, tables, swings, measured);
    };
    return job;
}

std::vector<std::vector<double>> read_swing_charges(const Job& job, const JobResult& result,
                                                    const std::vector<NodeSwing>& swings, size_t measured,
                                                    double ramp, double tail) {
    require_ok(job, result);
    try {
        check_swing_result(result, job.tables, swings, measured);
    } catch (const Error& problem) {
        throw Error(job.label + ": " + problem.what());
    }

    // DC charge over the ramp and the tail, taken off the source's charge
    std::vector<std::vector<double>> charges;
    for (size_t k = 0; k < swings.size(); ++k) {
        const auto& rows = result.tables.at(job.tables[k]);
        std::vector<double> row_charges;
        for (size_t i = 0; i < measured; ++i) {
            const double direct = dc_ramp_charge(rows, 2 * i + 1, swings[k].to - swings[k].from, ramp, tail);
            row_charges.push_back(direct - result.values.at(measure_name(k, i, measured)));
        }
        charges.push_back(row_charges);
    }
    return charges;
}

// ==== stage with stack nodes ==================================================
std::vector<NodeSwing> stacked_charge_cases(const SampledStage& stage) {
    const double vdd = stage.vdd;
    if (!std::isfinite(vdd) || !(vdd > 0)) throw Error(stage.cell + ": stack-node charge cases need a positive vdd");
    if (stage.dims() != 3 || stage.stack_probe.size() != 1)
        throw Error(stage.cell + ": stack-node charge cases are built for one stack node, the stage has " +
                    std::to_string(stage.stack_axes.size()));

    // The stack node's levels are shares of its own probed range, which can
    // be a small part of the supply (hdll arc A: -0.14 to 0.31 V).
    const auto [stack_low, stack_high] = stage.stack_probe[0];
    std::vector<NodeSwing> cases;
    auto both_ways = [&](size_t moving, std::vector<double> shares) {
        for (bool rising : {true, false}) {
            NodeSwing swing;
            for (size_t m = 0; m < shares.size(); ++m)
                swing.held.push_back(m == 2 ? stack_low + shares[m] * (stack_high - stack_low) : shares[m] * vdd);
            swing.moving = moving;
            const double low = moving == 2 ? stack_low : 0.0, high = moving == 2 ? stack_high : vdd;
            swing.from = rising ? low : high;
            swing.to = rising ? high : low;
            cases.push_back(swing);
        }
    };
    for (const auto& [input, output] : {std::pair{0.9, 0.9}, std::pair{0.1, 0.9}, std::pair{0.9, 0.1}})
        both_ways(2, {input, output, 0.0});
    for (double stack : {0.2, 0.5, 0.8}) both_ways(0, {0.0, 0.9, stack});
    for (double stack : {0.2, 0.5, 0.8}) both_ways(1, {0.9, 0.0, stack});
    both_ways(1, {0.1, 0.0, 0.5});

    // held levels off the steps of the capacitance
    for (const auto& swing : cases) {
        if (swing.moving != 2 && std::abs(swing.held[2]) < 1e-3 * vdd)
            throw Error(stage.cell + ": a stack-node charge case holds the stack node at 0 V");
        if (swing.moving == 0 && std::abs(swing.held[2] - swing.held[1]) < 1e-3 * vdd)
            throw Error(stage.cell + ": a stack-node charge case holds the stack node at the output's level");
    }

    // every level inside its node's probed range
    const std::vector<std::pair<double, double>> ranges = {
        {stage.input_axis.min, stage.input_axis.max}, {stage.probe_low, stage.probe_high}, stage.stack_probe[0]};
    const std::vector<std::string> names = {"input", "output", "stack node"};
    for (const auto& swing : cases)
        for (bool at_end : {false, true}) {
            const auto volts = swing_point(swing, at_end);
            for (size_t m = 0; m < volts.size(); ++m)
                if (volts[m] < ranges[m].first || volts[m] > ranges[m].second)
                    throw Error(stage.cell + ": stack-node charge case at " + format_number(volts[m]) + " V on the " +
                                names[m] + ", outside its probed range " + format_number(ranges[m].first) + " to " +
                                format_number(ranges[m].second) + " V");
        }
    return cases;
}

std::vector<ChargeRamp> judge_swing_charges(const std::vector<std::string>& names, const NodeSwing& swing,
                                            const std::vector<double>& measured, const std::vector<double>& model,
                                            double limit, double floor_share) {
    const std::string path = swing_name(names, swing);
    if (!std::isfinite(limit) || !(limit > 0)) throw Error("charge ramp limit is not a positive number");
    if (!std::isfinite(floor_share) || floor_share < 0 || floor_share > 1)
        throw Error("charge ramp floor is not a share from 0 to 1");
    if (measured.size() + 1 != names.size() || model.size() != measured.size())
        throw Error("charge ramp " + path + ": " + std::to_string(measured.size()) + " measured and " +
                    std::to_string(model.size()) + " model charges for " + std::to_string(names.size() - 1) +
                    " state nodes");

    double largest = 0.0;
    for (double charge : measured) {
        if (!std::isfinite(charge)) throw Error("charge ramp " + path + ": a measured charge that is not a number");
        largest = std::max(largest, std::abs(charge));
    }
    if (!(largest > 0)) throw Error("charge ramp " + path + " moved no charge");

    std::vector<ChargeRamp> ramps;
    for (size_t j = 0; j < measured.size(); ++j) {
        ChargeRamp ramp;
        ramp.path = path + ", charge of " + names[j + 1];
        ramp.measured = measured[j];
        ramp.model = model[j];
        ramp.floor = floor_share * largest;
        try {
            ramp.error = charge_error(ramp.model, ramp.measured, ramp.floor);
        } catch (const Error& problem) {
            throw Error("charge ramp " + ramp.path + ": " + problem.what());
        }
        ramp.ok = ramp.error <= limit;
        ramps.push_back(ramp);
    }
    return ramps;
}

Job stacked_charge_job(const CellContext& context, const SampledStage& stage, const SamplingOptions& options) {
    const auto& ports = context.netlist.ports;
    if (stage.nets.size() != static_cast<size_t>(stage.dims()))
        throw Error(context.cell + ": the stage names " + std::to_string(stage.nets.size()) + " nets for " +
                    std::to_string(stage.dims()) + " axes");
    for (size_t m = 2; m < stage.nets.size(); ++m)
        if (std::find(ports.begin(), ports.end(), stage.nets[m]) == ports.end())
            throw Error(context.cell + ": the stack-node charge deck needs the netlist with the port " + stage.nets[m]);

    SwingDeck deck;
    deck.title = "stack-node charge ramps";
    deck.label = context.cell + "/" + context.corner.name + "/" + stage.arc.pin + "/stack-charge";
    deck.table = "swing";
    deck.names = stage.nets;
    for (size_t m = 1; m < stage.nets.size(); ++m) deck.measured.push_back(m);

    // nets a, y and one per stack node, as in the operating point decks
    const auto cases = stacked_charge_cases(stage);
    for (size_t k = 0; k < cases.size(); ++k) {
        const std::string tag = std::to_string(k);
        SwingCopy copy;
        copy.swing = cases[k];
        copy.nets = {"a" + tag, "y" + tag};
        auto nets = copy_nets(context, stage.arc, tag);
        for (size_t m = 2; m < stage.nets.size(); ++m) {
            copy.nets.push_back("s" + tag + "_" + std::to_string(m - 2));
            nets[stage.nets[m]] = copy.nets.back();
        }
        copy.instance = instance_line(context, "c" + tag, nets);
        deck.copies.push_back(copy);
    }
    return swing_charge_job(context, deck, options.charge_ramp, options.charge_tail);
}

void read_stacked_charges(const Job& job, const JobResult& result, SampledStage& stage,
                          const SamplingOptions& options) {
    const auto cases = stacked_charge_cases(stage);
    const size_t states = stage.nets.size() - 1;
    const auto measured = read_swing_charges(job, result, cases, states, options.charge_ramp, options.charge_tail);
    const DriverStage driver = driver_from(stage);

    stage.charges.clear();
    stage.charges_ok = true;
    double worst = 0.0;
    for (size_t k = 0; k < cases.size(); ++k) {
        std::vector<double> model;
        for (size_t j = 0; j < states; ++j) model.push_back(swing_table_charge(driver.charge.at(j), cases[k]));
        for (const auto& ramp : judge_swing_charges(stage.nets, cases[k], measured[k], model, options.charge_limit,
                                                    options.charge_floor)) {
            stage.charges_ok = stage.charges_ok && ramp.ok;
            worst = std::max(worst, ramp.error);
            stage.charges.push_back(ramp);
        }
    }
    std::cerr << "[sds] " << job.label << ": worst " << format_number(100 * worst) << "% over " << cases.size()
              << " swings of every stage node (" << (stage.charges_ok ? "pass" : "FAIL") << ")\n";
}

}  // namespace sds
