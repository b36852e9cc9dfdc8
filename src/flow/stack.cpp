// ------------------------------------------------------------------------------
// stack.cpp    stage nodes with every stack node forced
// ------------------------------------------------------------------------------
#include "flow/stack.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>
#include <tuple>

#include "common/error.hpp"
#include "common/files.hpp"
#include "spice/template.hpp"

namespace sds {

namespace {

// ==== deck pieces =============================================================
bool is_port(const CellContext& context, const std::string& net) {
    const auto& ports = context.netlist.ports;
    return std::find(ports.begin(), ports.end(), net) != ports.end();
}

// Side inputs and held nets at their rails, then the given nets. A given net
// that is also held at a rail throws.
std::map<std::string, std::string> instance_nets(const CellContext& context, const ArcSpec& arc,
                                                 const std::map<std::string, std::string>& given) {
    std::map<std::string, std::string> nets;
    for (const auto& [pin, level] : arc.side) nets[pin] = level ? "vdd" : "0";
    for (const auto& [net, level] : context.view.held) nets[net] = level ? "vdd" : "0";
    for (const auto& [port, net] : given) {
        if (nets.count(port)) throw Error(context.cell + ": " + port + " is held at a rail and cannot be a stage node");
        if (!is_port(context, port)) throw Error(context.cell + ": " + port + " is no port of " + context.netlist_path);
        nets[port] = net;
    }
    return nets;
}

// Deck name of node m of copy k: a, y, then s per stack node.
std::string node_tag(size_t m) { return m == 0 ? "a" : m == 1 ? "y" : "s" + std::to_string(m - 2); }

std::string node_net(size_t k, size_t m) {
    if (m < 2) return node_tag(m) + std::to_string(k);
    return "s" + std::to_string(k) + "_" + std::to_string(m - 2);
}

std::string node_source(size_t k, size_t m) { return "v" + node_net(k, m); }

// Sources of node m in copy k: its own, then one per channel group of the
// node, which sit at the same voltage.
struct NodeSources {
    std::vector<std::vector<int>> groups;  // per node, indices into the channel groups

    NodeSources(const std::vector<std::string>& nets, const std::vector<ChannelGroup>& channels) : groups(nets.size()) {
        for (size_t g = 0; g < channels.size(); ++g) {
            auto found = std::find(nets.begin() + std::min<size_t>(2, nets.size()), nets.end(), channels[g].stack);
            if (found == nets.end()) throw Error("channel group on " + channels[g].stack + ", which is no stack node");
            groups[found - nets.begin()].push_back(static_cast<int>(g));
        }
    }
    size_t count(size_t m) const { return 1 + groups[m].size(); }
    size_t per_copy() const {
        size_t total = 0;
        for (size_t m = 0; m < groups.size(); ++m) total += count(m);
        return total;
    }
    std::string net(size_t k, size_t m, size_t i) const {
        return i == 0 ? node_net(k, m) : node_net(k, m) + "_ch" + std::to_string(groups[m][i - 1]);
    }
    std::string source(size_t k, size_t m, size_t i) const { return "v" + net(k, m, i); }
};

std::string probe_measure(size_t m) { return "w" + std::to_string(m) + "_"; }

// ==== operating point tables ==================================================
std::string table_name(size_t m, bool high) { return "ac_" + node_tag(m) + (high ? "_high.txt" : "_low.txt"); }

// One row of (f, re, im) per measured current, the frequency in every
// group, and a printed DC current for every state node of every copy.
void check_node_result(const JobResult& result, size_t copies, const NodeSources& layout, double low, double high) {
    const size_t nodes = layout.groups.size();
    for (size_t m = 0; m < nodes; ++m) {
        for (bool at_high : {false, true}) {
            const std::string name = table_name(m, at_high);
            auto found = result.tables.find(name);
            if (found == result.tables.end()) throw Error("no table " + name);
            const auto& rows = found->second;
            const size_t columns = 3 * copies * layout.per_copy();
            if (rows.size() != 1 || rows[0].size() != columns)
                throw Error("table " + name + " has the wrong shape, expected one row of " +
                            std::to_string(columns) + " columns");
            const double frequency = at_high ? high : low;
            for (size_t c = 0; c < columns; ++c) {
                if (!std::isfinite(rows[0][c])) throw Error("table " + name + " holds a value that is not a number");
                if (c % 3 == 0 && std::abs(rows[0][c] - frequency) > 1e-6 * frequency)
                    throw Error("table " + name + " is not at " + format_number(frequency) + " Hz");
            }
        }
    }
    for (size_t k = 0; k < copies; ++k) {
        for (size_t m = 1; m < nodes; ++m) {
            for (size_t i = 0; i < layout.count(m); ++i) {
                const std::string name = "i(" + layout.source(k, m, i) + ")";
                auto found = result.values.find(name);
                if (found == result.values.end()) throw Error(name + " was not printed");
                if (!std::isfinite(found->second)) throw Error(name + " is not a number");
            }
        }
    }
}

}  // namespace

// ==== nodes of a stage ========================================================
std::vector<std::string> stage_nets(const CellContext& context, const ArcSpec& arc) {
    const auto& structure = context.structure;
    if (structure.stages.size() != 1 || !structure.inner_net.empty())
        throw Error(context.cell + ": stage nodes of a chain of two are not supported");
    const Stage& stage = structure.stages.front();
    if (std::find(stage.inputs.begin(), stage.inputs.end(), arc.pin) == stage.inputs.end())
        throw Error(context.cell + ": the stage does not read the pin " + arc.pin);
    std::vector<std::string> nets = {arc.pin, structure.outputs.front()};
    nets.insert(nets.end(), stage.stack_nodes.begin(), stage.stack_nodes.end());
    return nets;
}

// ==== channel groups ==========================================================
std::vector<ChannelGroup> channel_groups(const CellContext& context, const std::vector<std::string>& stack_nets) {
    std::vector<ChannelGroup> groups;
    for (const auto& stack : stack_nets) {
        std::set<std::string> others;
        for (const auto& device : context.netlist.transistors) {
            if (device.drain == stack && device.source == stack)
                throw Error(context.cell + ": device " + device.name + " has both ends on " + stack);
            if (device.drain == stack) others.insert(device.source);
            if (device.source == stack) others.insert(device.drain);
        }
        if (others.empty()) throw Error(context.cell + ": no channel ends on the stack node " + stack);
        for (const auto& other : others)
            groups.push_back({stack, other, stack + "_ch" + std::to_string(groups.size())});
    }
    return groups;
}

CellContext with_channel_ports(const CellContext& context, const std::vector<ChannelGroup>& groups) {
    if (groups.empty()) throw Error(context.cell + ": no channel group to bring out");
    std::string text = read_text_file(context.netlist_path);
    for (const auto& group : groups) {
        if (!is_port(context, group.stack))
            throw Error(context.cell + ": the stack node " + group.stack + " is no port of " + context.netlist_path);
        text = move_channel_end(text, context.cell, group.stack, group.other, group.port);
    }

    std::vector<std::string> ports;
    for (const auto& group : groups) ports.push_back(group.port);
    const std::string stem = std::filesystem::path(context.netlist_path).stem().string();
    return netlist_copy(context, text, stem + ".channels.spice", ports, "the channel ports");
}

// ==== probe ===================================================================
Job stage_probe_job(const CellContext& context, const ArcSpec& arc, const std::vector<std::string>& watched,
                    double ramp, double load) {
    if (watched.empty()) throw Error(context.cell + ": a probe that watches no net");
    if (!(ramp > 0) || !(load > 0) || !std::isfinite(ramp) || !std::isfinite(load))
        throw Error(context.cell + ": probe ramp and load must be positive numbers");
    const std::string& output = context.structure.outputs.front();
    if (std::find(watched.begin(), watched.end(), arc.pin) != watched.end())
        throw Error(context.cell + ": the probe drives " + arc.pin + " and cannot watch it");

    const double vdd = context.corner.vdd;
    const double start = 20e-12;
    auto values = deck_values(context);
    values["step"] = format_number(ramp / 100);
    values["stop"] = format_number(start + ramp + 1e-9);

    // the output keeps its load net, every other watched net gets its own
    TemplateBlocks blocks;
    for (size_t edge = 0; edge < 2; ++edge) {
        const std::string tag = std::to_string(edge);
        const double v0 = edge == 0 ? 0.0 : vdd;
        std::map<std::string, std::string> given = {{arc.pin, "a" + tag}, {output, "y" + tag}};
        TemplateScope copy;
        for (size_t m = 0; m < watched.size(); ++m) {
            std::string node = watched[m] == output ? "y" + tag : "w" + tag + "_" + std::to_string(m);
            if (watched[m] != output) given[watched[m]] = node;
            copy.blocks["watched"].push_back({{{"m", std::to_string(m)}, {"node", node}}, {}});
        }
        copy.values = {{"k", tag},
                       {"v0", format_number(v0)},
                       {"v1", format_number(vdd - v0)},
                       {"start", format_number(start)},
                       {"end", format_number(start + ramp)},
                       {"load", format_number(load)},
                       {"instance", instance_line(context, "c" + tag, instance_nets(context, arc, given))}};
        blocks["copies"].push_back(copy);
    }

    Job job;
    job.label = context.cell + "/" + context.corner.name + "/" + arc.pin + "/probe_nodes";
    job.deck = render_template(load_deck_template("probe_nodes"), values, blocks);
    const size_t count = watched.size();
    job.result_check = [count, vdd](const JobResult& result) {
        for (size_t m = 0; m < count; ++m) edge_extremes(result.values, probe_measure(m), vdd);
    };
    return job;
}

StageProbe read_stage_probe(const std::map<std::string, double>& values, const std::vector<std::string>& watched,
                            double vdd, const SamplingOptions& options) {
    StageProbe probe;
    for (size_t m = 0; m < watched.size(); ++m) {
        NetExtremes net;
        net.net = watched[m];
        try {
            std::tie(net.low, net.high) =
                m == 0 ? edge_extremes(values, probe_measure(m), vdd) : node_extremes(values, probe_measure(m));
        } catch (const Error& problem) {
            throw Error("probe of " + watched[m] + ": " + problem.what());
        }
        net.axis = m == 0 ? probed_axis(net.low, net.high, vdd, options.probe_margin, options.grid_nodes)
                          : stack_axis(net.low, net.high, vdd, options.probe_margin, options.grid_nodes);
        probe.nets.push_back(net);
    }
    return probe;
}

StageProbe probe_stage(const CellContext& context, const ArcSpec& arc, double fastest_ramp, double smallest_load,
                       const SamplingOptions& options, JobPool& pool, int& runs) {
    const auto nets = stage_nets(context, arc);
    const std::vector<std::string> stack(nets.begin() + 2, nets.end());
    const CellContext watched_context = stack.empty() ? context : with_ports(context, stack);
    const std::vector<std::string> watched(nets.begin() + 1, nets.end());

    Job job = stage_probe_job(watched_context, arc, watched, fastest_ramp, smallest_load);
    ++runs;
    auto result = run_one(pool, job);
    try {
        return read_stage_probe(result.values, watched, context.corner.vdd, options);
    } catch (const Error& problem) {
        throw Error(job.label + ": " + problem.what());
    }
}

// ==== operating points ========================================================
double matrix_spread(const Eigen::MatrixXd& low, const Eigen::MatrixXd& high) {
    if (low.rows() != high.rows() || low.cols() != high.cols() || high.size() == 0)
        throw Error("capacitance matrices of different shapes");
    if (!low.allFinite() || !high.allFinite()) throw Error("capacitance that is not a number");
    const double largest = high.cwiseAbs().maxCoeff();
    if (!(largest > 0)) throw Error("capacitance matrix of zeros");
    return (low - high).cwiseAbs().maxCoeff() / largest;
}

Job node_points_job(const CellContext& context, const ArcSpec& arc, const std::vector<std::string>& nets,
                    const std::vector<std::vector<double>>& volts, const std::string& label,
                    const SamplingOptions& options, const std::vector<ChannelGroup>& channels) {
    const size_t nodes = nets.size();
    if (nodes < 2) throw Error(context.cell + ": a stage needs its input and output nets");
    if (std::set<std::string>(nets.begin(), nets.end()).size() != nodes)
        throw Error(context.cell + ": a stage net is named twice");
    if (volts.empty()) throw Error(context.cell + ": operating points without a point");
    for (const auto& row : volts) {
        if (row.size() != nodes)
            throw Error(context.cell + ": a point of " + std::to_string(row.size()) + " voltages for " +
                        std::to_string(nodes) + " nodes");
        for (double value : row)
            if (!std::isfinite(value)) throw Error(context.cell + ": a point voltage that is not a number");
    }
    if (!(options.frequency_low > 0) || !(options.frequency_high > options.frequency_low))
        throw Error("operating points: bad frequencies");
    const NodeSources layout(nets, channels);

    auto values = deck_values(context);
    values["frequency_low"] = format_number(options.frequency_low);
    values["frequency_high"] = format_number(options.frequency_high);

    // Currents are printed eight to a line to keep the print lines short.
    const size_t per_print = 8;
    TemplateBlocks blocks;
    size_t printed = 0;
    for (size_t k = 0; k < volts.size(); ++k) {
        std::map<std::string, std::string> given;
        TemplateScope point;
        for (size_t m = 0; m < nodes; ++m) {
            given[nets[m]] = node_net(k, m);
            for (size_t i = 1; i < layout.count(m); ++i) given[channels[layout.groups[m][i - 1]].port] = layout.net(k, m, i);
            for (size_t i = 0; i < layout.count(m); ++i) {
                point.blocks["sources"].push_back({{{"source", layout.source(k, m, i)},
                                                    {"net", layout.net(k, m, i)},
                                                    {"volts", format_number(volts[k][m])}},
                                                   {}});
                if (m == 0) continue;
                if (printed++ % per_print == 0) blocks["print_groups"].emplace_back();
                blocks["print_groups"].back().blocks["members"].push_back({{{"source", layout.source(k, m, i)}}, {}});
            }
        }
        point.values = {{"instance", instance_line(context, "c" + std::to_string(k), instance_nets(context, arc, given))}};
        blocks["points"].push_back(point);
    }

    // one excitation per node over all copies
    std::vector<TemplateScope> measured;
    for (size_t k = 0; k < volts.size(); ++k)
        for (size_t m = 0; m < nodes; ++m)
            for (size_t i = 0; i < layout.count(m); ++i) measured.push_back({{{"source", layout.source(k, m, i)}}, {}});
    for (size_t m = 0; m < nodes; ++m) {
        TemplateScope excitation;
        excitation.values = {{"node", node_tag(m)}};
        for (size_t k = 0; k < volts.size(); ++k)
            for (size_t i = 0; i < layout.count(m); ++i)
                excitation.blocks["switched"].push_back({{{"source", layout.source(k, m, i)}}, {}});
        excitation.blocks["measured"] = measured;
        blocks["excitations"].push_back(excitation);
    }

    Job job;
    job.label = label;
    job.deck = render_template(load_deck_template("opac_nodes"), values, blocks);
    for (size_t m = 0; m < nodes; ++m)
        for (bool at_high : {false, true}) job.tables.push_back(table_name(m, at_high));
    const size_t copies = volts.size();
    const double low = options.frequency_low, high = options.frequency_high;
    job.result_check = [copies, layout, low, high](const JobResult& result) {
        check_node_result(result, copies, layout, low, high);
    };
    return job;
}

std::vector<NodePoint> read_node_points(const Job& job, const JobResult& result,
                                        const std::vector<std::vector<double>>& volts, size_t nodes,
                                        const SamplingOptions& options, const std::vector<std::string>& nets,
                                        const std::vector<ChannelGroup>& channels) {
    const size_t copies = volts.size();
    if (!nets.empty() && nets.size() != nodes) throw Error(job.label + ": " + std::to_string(nets.size()) +
                                                           " nets for " + std::to_string(nodes) + " nodes");
    if (nets.empty() && !channels.empty()) throw Error(job.label + ": channel groups without the stage nets");
    const NodeSources layout(nets.empty() ? std::vector<std::string>(nodes) : nets, channels);
    std::vector<NodePoint> points(copies);
    for (size_t k = 0; k < copies; ++k) points[k].volts = volts[k];

    // A lost run says nothing about these points, so the caller stops.
    if (result.lost) throw Error("ngspice run " + job.label + " was lost: " + result.error);
    if (!result.ok) {
        for (auto& point : points) point.error = result.error;
        return points;
    }
    try {
        check_node_result(result, copies, layout, options.frequency_low, options.frequency_high);
    } catch (const Error& problem) {
        throw Error(job.label + ": " + problem.what());
    }

    // ngspice's i(v) flows into the source's + terminal, which is the
    // current from the cell into the node, so C(j, k) = -Im(Ij) / omega.
    // The same sign is read by read_opac, and the two decks must agree.
    // A node's current is the sum over its sources.
    std::vector<size_t> first_column(nodes, 0);
    for (size_t m = 1; m < nodes; ++m) first_column[m] = first_column[m - 1] + layout.count(m - 1);
    auto imaginary = [&](const std::vector<double>& row, size_t k, size_t j) {
        double sum = 0.0;
        for (size_t i = 0; i < layout.count(j); ++i) sum += row[3 * (k * layout.per_copy() + first_column[j] + i) + 2];
        return sum;
    };
    for (size_t k = 0; k < copies; ++k) {
        NodePoint& point = points[k];
        point.channel_currents.assign(channels.size(), 0.0);
        for (size_t m = 1; m < nodes; ++m) {
            double total = 0.0;
            for (size_t i = 0; i < layout.count(m); ++i) {
                const double current = result.values.at("i(" + layout.source(k, m, i) + ")");
                total += current;
                if (i > 0) point.channel_currents[layout.groups[m][i - 1]] = current;
            }
            point.currents.push_back(total);
        }
        Eigen::MatrixXd low(nodes, nodes);
        point.capacitance.resize(nodes, nodes);
        for (size_t excited = 0; excited < nodes; ++excited) {
            const auto& low_row = result.tables.at(table_name(excited, false)).front();
            const auto& high_row = result.tables.at(table_name(excited, true)).front();
            for (size_t j = 0; j < nodes; ++j) {
                low(j, excited) = capacitance_from_current(imaginary(low_row, k, j), options.frequency_low);
                point.capacitance(j, excited) = capacitance_from_current(imaginary(high_row, k, j), options.frequency_high);
            }
        }
        try {
            point.frequency_spread = matrix_spread(low, point.capacitance);
        } catch (const Error& problem) {
            throw Error(job.label + ": point " + std::to_string(k) + ": " + problem.what());
        }
        if (point.frequency_spread > options.frequency_limit) {
            point.error = hidden_node_error(options, point.frequency_spread);
            continue;
        }
        point.ok = true;
    }
    return points;
}

std::vector<NodePoint> measure_node_points(const CellContext& context, const ArcSpec& arc,
                                           const std::vector<std::string>& nets,
                                           const std::vector<std::vector<double>>& volts, const std::string& label,
                                           const SamplingOptions& options, JobPool& pool, int& runs,
                                           const std::vector<ChannelGroup>& channels) {
    if (options.points_per_deck < 1) throw Error("operating points: at least one point per deck");
    const size_t per_deck = static_cast<size_t>(options.points_per_deck);
    std::vector<std::vector<std::vector<double>>> parts;
    for (size_t first = 0; first < volts.size(); first += per_deck)
        parts.emplace_back(volts.begin() + first, volts.begin() + std::min(volts.size(), first + per_deck));
    if (parts.empty()) throw Error(context.cell + ": operating points without a point");

    std::vector<Job> jobs;
    for (size_t p = 0; p < parts.size(); ++p)
        jobs.push_back(node_points_job(context, arc, nets, parts[p],
                                       parts.size() == 1 ? label : label + "." + std::to_string(p + 1), options,
                                       channels));
    auto results = pool.run(jobs);
    runs += static_cast<int>(jobs.size());

    std::vector<NodePoint> points;
    for (size_t p = 0; p < parts.size(); ++p) {
        auto part = read_node_points(jobs[p], results[p], parts[p], nets.size(), options, nets, channels);
        points.insert(points.end(), part.begin(), part.end());
    }
    return points;
}

// ==== dense sweep =============================================================
Job stacked_dense_job(const CellContext& context, const ArcSpec& arc, const std::vector<std::string>& nets,
                      const std::vector<double>& stack_volts, const Axis& input, const Axis& output, int nodes,
                      const std::string& label) {
    if (nets.size() < 3 || stack_volts.size() != nets.size() - 2)
        throw Error(context.cell + ": a stacked dense sweep needs one voltage per stack node");
    for (double value : stack_volts)
        if (!std::isfinite(value)) throw Error(context.cell + ": a stack voltage that is not a number");
    std::map<std::string, std::string> given = {{nets[0], "a0"}, {nets[1], "y0"}};
    TemplateBlocks blocks;
    for (size_t s = 0; s < stack_volts.size(); ++s) {
        given[nets[2 + s]] = node_net(0, 2 + s);
        blocks["stack"].push_back(
            {{{"source", node_source(0, 2 + s)}, {"net", node_net(0, 2 + s)}, {"volts", format_number(stack_volts[s])}},
             {}});
    }
    auto values = deck_values(context);
    values["instance"] = instance_line(context, "c0", instance_nets(context, arc, given));
    add_sweep_values(values, input, output, nodes);

    Job job;
    job.label = label;
    job.deck = render_template(load_deck_template("dense_nodes"), values, blocks);
    job.tables = {"dense.txt"};
    const size_t stack_count = stack_volts.size();
    job.result_check = [input, nodes, stack_count](const JobResult& result) {
        stacked_dense_currents(result.tables.at("dense.txt"), input, nodes, stack_count);
    };
    return job;
}

std::vector<std::vector<double>> stacked_dense_currents(const std::vector<std::vector<double>>& rows,
                                                        const Axis& input, int nodes, size_t stack_count) {
    const std::vector<double> in_nodes = dense_axis(input, nodes);
    const size_t expected = static_cast<size_t>(nodes) * nodes;
    if (rows.size() != expected)
        throw Error(std::to_string(rows.size()) + " rows, expected " + std::to_string(expected));

    // wrdata writes the swept input ahead of every vector
    std::vector<std::vector<double>> currents;
    for (size_t r = 0; r < expected; ++r) {
        const auto& row = rows[r];
        if (row.size() != 2 * (1 + stack_count)) throw Error("row " + std::to_string(r) + " is garbled");
        for (double value : row)
            if (!std::isfinite(value)) throw Error("row " + std::to_string(r) + " is garbled");
        const double vi = in_nodes[r % nodes];
        std::vector<double> entry;
        for (size_t c = 0; c < row.size(); c += 2) {
            if (std::abs(row[c] - vi) > 1e-6 * std::max(1.0, std::abs(vi)))
                throw Error("row " + std::to_string(r) + " is not at the expected input voltage");
            entry.push_back(row[c + 1]);
        }
        currents.push_back(entry);
    }
    return currents;
}

}  // namespace sds
