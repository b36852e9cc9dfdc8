// ------------------------------------------------------------------------------
// stage.cpp    probe, sampling rounds and checks of one stage
// ------------------------------------------------------------------------------
#include "flow/stage.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <numeric>
#include <random>

#include "common/error.hpp"
#include "common/parallel.hpp"
#include "common/phase.hpp"
#include "flow/charge_nodes.hpp"
#include "flow/decks.hpp"
#include "flow/stack.hpp"
#include "spice/template.hpp"
#include "surrogate/design.hpp"

namespace sds {

// ==== deck pieces =============================================================
// Side inputs sit at their rails; the arc's pin and the output are forced.
std::map<std::string, std::string> copy_nets(const CellContext& context, const ArcSpec& arc,
                                             const std::string& tag) {
    std::map<std::string, std::string> nets;
    for (const auto& [pin, level] : arc.side) nets[pin] = level ? "vdd" : "0";
    if (!context.view.input.empty()) {
        for (const auto& [net, level] : context.view.held) nets[net] = level ? "vdd" : "0";
        nets[context.view.input] = "a" + tag;
        nets[context.view.output] = "y" + tag;
        return nets;
    }
    nets[arc.pin] = "a" + tag;
    nets[context.structure.outputs.front()] = "y" + tag;
    const auto& ports = context.netlist.ports;
    const std::string& inner = context.structure.inner_net;
    if (!inner.empty() && std::find(ports.begin(), ports.end(), inner) != ports.end()) nets[inner] = "n" + tag;
    return nets;
}

void add_sweep_values(std::map<std::string, std::string>& values, const Axis& input, const Axis& output, int nodes) {
    const std::vector<double> in_nodes = dense_axis(input, nodes), out_nodes = dense_axis(output, nodes);
    const double in_step = (input.max - input.min) / nodes, out_step = (output.max - output.min) / nodes;
    values["input_start"] = format_number(in_nodes.front());
    values["input_stop"] = format_number(in_nodes.back() + 0.5 * in_step);
    values["input_step"] = format_number(in_step);
    values["output_start"] = format_number(out_nodes.front());
    values["output_stop"] = format_number(out_nodes.back() + 0.5 * out_step);
    values["output_step"] = format_number(out_step);
}

std::map<std::string, std::string> ramp_deck_values(const CellContext& context, double ramp, double tail) {
    const double start = 10e-12;
    auto values = deck_values(context);
    values["start"] = format_number(start);
    values["end"] = format_number(start + ramp);
    values["integrate_to"] = format_number(start + ramp + tail);
    values["step"] = format_number(ramp / 400);
    values["stop"] = format_number(start + ramp + tail + 1e-12);
    return values;
}

namespace {

constexpr double two_pi = 6.283185307179586;

// ==== probe ===================================================================
// Output extremes, and those of the inner net when the cell has the port.
struct ProbeExtremes {
    std::pair<double, double> output;
    bool watched = false;
    std::pair<double, double> inner;
};

bool watches_inner(const CellContext& context) {
    const auto& ports = context.netlist.ports;
    const std::string& inner = context.structure.inner_net;
    return !inner.empty() && std::find(ports.begin(), ports.end(), inner) != ports.end();
}

ProbeExtremes probe_extremes(const JobResult& result, double vdd, bool watched) {
    ProbeExtremes extremes;
    extremes.output = edge_extremes(result.values, "", vdd);
    extremes.watched = watched;
    if (watched) extremes.inner = edge_extremes(result.values, "inner_", vdd);
    return extremes;
}

Job probe_job(const CellContext& context, const ArcSpec& arc, double ramp, double load) {
    const double vdd = context.corner.vdd;
    const double start = 20e-12;
    const bool watched = watches_inner(context);
    auto values = deck_values(context);
    values["step"] = format_number(ramp / 100);
    values["stop"] = format_number(start + ramp + 1e-9);
    TemplateBlocks blocks;
    for (int edge = 0; edge < 2; ++edge) {
        TemplateScope copy = ramp_copy(context, arc, std::to_string(edge), edge == 0 ? 0.0 : vdd, start, ramp, load);
        copy.blocks["inner"].resize(watched ? 1 : 0);
        blocks["copies"].push_back(copy);
    }
    Job job;
    job.label = context.cell + "/" + context.corner.name + "/" + arc.pin + "/probe";
    job.deck = render_template(load_deck_template("probe"), values, blocks);
    job.result_check = [vdd, watched](const JobResult& result) { probe_extremes(result, vdd, watched); };
    return job;
}

ProbeExtremes run_probe(const CellContext& context, const ArcSpec& arc, double ramp, double load, JobPool& pool,
                        int& runs) {
    Job job = probe_job(context, arc, ramp, load);
    ++runs;
    auto result = run_one(pool, job);
    try {
        return probe_extremes(result, context.corner.vdd, watches_inner(context));
    } catch (const Error& problem) {
        throw Error(job.label + ": " + problem.what());
    }
}

// ==== fits ====================================================================
std::vector<double> point_volts(const OperatingPoint& point) {
    std::vector<double> volts = {point.vi, point.vo};
    volts.insert(volts.end(), point.stack.begin(), point.stack.end());
    return volts;
}

Eigen::MatrixXd training_inputs(const SampledStage& stage) {
    std::vector<Eigen::RowVectorXd> rows;
    for (const auto& point : stage.points)
        if (point.ok) rows.push_back(stage.normalise(point_volts(point)));
    Eigen::MatrixXd inputs(rows.size(), stage.dims());
    for (size_t i = 0; i < rows.size(); ++i) inputs.row(i) = rows[i];
    return inputs;
}

Eigen::VectorXd training_values(const SampledStage& stage, double OperatingPoint::*field) {
    std::vector<double> values;
    for (const auto& point : stage.points)
        if (point.ok) values.push_back(point.*field);
    return Eigen::Map<Eigen::VectorXd>(values.data(), values.size());
}

// Quantity q of a stacked stage at one point: a state current, else C(j, k).
double stacked_value(const OperatingPoint& point, int q, int dims) {
    const int states = dims - 1;
    if (q == 0) return point.current;
    if (q < states) return point.stack_currents.at(q - 1);
    const int entry = q - states;
    return point.matrix(1 + entry / dims, entry % dims);
}

Eigen::VectorXd stacked_values(const SampledStage& stage, int q) {
    std::vector<double> values;
    for (const auto& point : stage.points)
        if (point.ok) values.push_back(stacked_value(point, q, stage.dims()));
    return Eigen::Map<Eigen::VectorXd>(values.data(), values.size());
}

// Fits of a stacked stage run three at a time, so a shared machine keeps its
// other cores.
void run_in_groups(const std::vector<ParallelJob>& jobs) {
    const size_t group = 3;
    for (size_t first = 0; first < jobs.size(); first += group)
        run_together(std::vector<ParallelJob>(jobs.begin() + first,
                                              jobs.begin() + std::min(jobs.size(), first + group)));
}

// Indices of the channel groups that end on a stack net, in group order.
std::vector<size_t> groups_of(const SampledStage& stage, const std::string& net) {
    std::vector<size_t> own;
    for (size_t g = 0; g < stage.channels.size(); ++g)
        if (stage.channels[g].stack == net) own.push_back(g);
    return own;
}

void fit_stacked(SampledStage& stage) {
    ScopedPhase timer("fits");
    const Eigen::MatrixXd inputs = training_inputs(stage);
    const int states = stage.dims() - 1;
    std::vector<Eigen::VectorXd> values;
    for (int q = 0; q < stacked_quantities(stage.dims()); ++q) values.push_back(stacked_values(stage, q));
    std::vector<ParallelJob> jobs = {[&] { stage.current_gp.fit(inputs, values[0]); }};
    std::vector<Eigen::MatrixXd> channel_currents(states - 1);
    for (int s = 1; s < states; ++s) {
        const std::vector<size_t> own = groups_of(stage, stage.nets.at(1 + s));
        Eigen::MatrixXd& currents = channel_currents[s - 1];
        currents.resize(inputs.rows(), static_cast<long>(own.size()));
        long row = 0;
        for (const auto& point : stage.points) {
            if (!point.ok) continue;
            for (size_t i = 0; i < own.size(); ++i) currents(row, i) = point.channel_currents.at(own[i]);
            ++row;
        }
    }
    for (int s = 1; s < states; ++s)
        jobs.push_back([&, s] { stage.stack_current_fit[s - 1].fit(inputs, channel_currents[s - 1]); });
    for (size_t e = 0; e < stage.state_gp.size(); ++e)
        for (auto& job : stage.state_gp[e].fit_jobs(inputs, values[states + e])) jobs.push_back(std::move(job));
    run_in_groups(jobs);
}

// Mean and sd of quantity q of a stacked stage.
void predict_stacked(const SampledStage& stage, int q, const Eigen::MatrixXd& at, Eigen::VectorXd& mean,
                     Eigen::VectorXd* sd) {
    const int states = stage.dims() - 1;
    if (q == 0) stage.current_gp.predict(at, mean, sd);
    else if (q < states) stage.stack_current_fit[q - 1].predict(at, mean, sd);
    else stage.state_gp[q - states].predict(at, mean, sd);
}

// Each fit runs on a thread of its own, seven with three pieces per split.
// The fits share no state, which keeps every result independent of the
// thread count and of the order in which the threads finish.
void fit_all(SampledStage& stage) {
    if (stage.dims() > 2) return fit_stacked(stage);
    ScopedPhase timer("fits");
    Eigen::MatrixXd inputs = training_inputs(stage);
    Eigen::VectorXd current = training_values(stage, &OperatingPoint::current);
    std::vector<ParallelJob> jobs = {[&] { stage.current_gp.fit(inputs, current); }};
    for (auto* split : {&stage.c_oo_gp, &stage.c_oi_gp}) {
        auto field = split == &stage.c_oo_gp ? &OperatingPoint::c_oo : &OperatingPoint::c_oi;
        for (auto& job : split->fit_jobs(inputs, training_values(stage, field))) jobs.push_back(std::move(job));
    }
    run_together(jobs);
}

void fit_input_row(SampledStage& stage) {
    ScopedPhase timer("fits");
    Eigen::MatrixXd inputs = training_inputs(stage);
    std::vector<ParallelJob> jobs = stage.c_ii_gp.fit_jobs(inputs, training_values(stage, &OperatingPoint::c_ii));
    for (auto& job : stage.c_io_gp.fit_jobs(inputs, training_values(stage, &OperatingPoint::c_io)))
        jobs.push_back(std::move(job));
    run_together(jobs);
}

Eigen::MatrixXd grid_inputs(int nodes, int dims = 2) { return uniform_grid(dims, nodes); }

Eigen::MatrixXd grid_volts(const SampledStage& stage, const Eigen::MatrixXd& unit) {
    const auto axes = stage.axes();
    Eigen::MatrixXd volts(unit.rows(), unit.cols());
    for (int r = 0; r < unit.rows(); ++r)
        for (int a = 0; a < unit.cols(); ++a) volts(r, a) = axes[a].min + unit(r, a) * (axes[a].max - axes[a].min);
    return volts;
}

// Switching current over the nodes with the input at a rail and the state
// nodes between the rails, and every state entry against its own largest.
void update_stacked_scales(SampledStage& stage, const SamplingOptions& options) {
    ScopedPhase timer("grids");
    const Eigen::MatrixXd grid = grid_inputs(options.grid_nodes, stage.dims());
    const Eigen::MatrixXd volts = grid_volts(stage, grid);
    std::vector<long> at_rail;
    for (long r = 0; r < volts.rows(); ++r) {
        const double vi = volts(r, 0);
        bool rail = std::abs(vi) <= 1e-9 * stage.vdd || std::abs(vi - stage.vdd) <= 1e-9 * stage.vdd;
        for (int a = 1; a < volts.cols(); ++a)
            rail = rail && volts(r, a) >= -1e-9 * stage.vdd && volts(r, a) <= stage.vdd * (1 + 1e-9);
        if (rail) at_rail.push_back(r);
    }
    if (at_rail.empty()) throw Error(stage.cell + ": no grid node has the input at a rail");
    Eigen::MatrixXd rails(at_rail.size(), grid.cols());
    for (size_t i = 0; i < at_rail.size(); ++i) rails.row(i) = grid.row(at_rail[i]);
    Eigen::VectorXd mean;
    stage.current_gp.predict(rails, mean);
    stage.switching_current = mean.cwiseAbs().maxCoeff();
    for (auto& fit : stage.stack_current_fit) fit.set_scale(stage.switching_current);

    stage.state_scale.assign(stage.state_gp.size(), 0.0);
    std::vector<ParallelJob> jobs;
    for (size_t e = 0; e < stage.state_gp.size(); ++e)
        jobs.push_back([&, e] {
            Eigen::VectorXd values;
            stage.state_gp[e].predict(grid, values);
            stage.state_scale[e] = largest_between_rails(volts, values, stage.vdd);
        });
    run_in_groups(jobs);
    stage.c_oo_scale = stage.state_scale[1];
    stage.c_oi_scale = stage.state_scale[0];
    stage.largest_capacitance = *std::max_element(stage.state_scale.begin(), stage.state_scale.end());
    if (!(stage.switching_current > 0) || !(stage.largest_capacitance > 0))
        throw Error(stage.cell + ": the fit gives no switching current or capacitance");
    for (double scale : stage.state_scale)
        if (!(scale > 0)) throw Error(stage.cell + ": a capacitance entry is zero between the rails");
}

void update_scales(SampledStage& stage, const SamplingOptions& options) {
    if (stage.dims() > 2) return update_stacked_scales(stage, options);
    ScopedPhase timer("grids");

    // switching current: input at a rail, output between the rails
    const int count = options.grid_nodes;
    Eigen::MatrixXd rails(2 * count, 2);
    for (int i = 0; i < count; ++i) {
        double vo = stage.vdd * i / (count - 1);
        rails.row(i) = stage.normalise(0.0, vo);
        rails.row(count + i) = stage.normalise(stage.vdd, vo);
    }
    Eigen::VectorXd mean;
    stage.current_gp.predict(rails, mean);
    stage.switching_current = mean.cwiseAbs().maxCoeff();

    // each capacitance entry against its own largest value between the rails
    Eigen::VectorXd c_oo, c_oi;
    Eigen::MatrixXd grid = grid_inputs(count);
    stage.c_oo_gp.predict(grid, c_oo);
    stage.c_oi_gp.predict(grid, c_oi);
    Eigen::MatrixXd volts = grid_volts(stage, grid);
    stage.c_oo_scale = largest_between_rails(volts, c_oo, stage.vdd);
    stage.c_oi_scale = largest_between_rails(volts, c_oi, stage.vdd);
    stage.largest_capacitance = std::max(stage.c_oo_scale, stage.c_oi_scale);
    if (!(stage.switching_current > 0) || !(stage.c_oo_scale > 0) || !(stage.c_oi_scale > 0))
        throw Error(stage.cell + ": the fit gives no switching current or capacitance");
}

std::vector<std::string> axis_names(const SampledStage& stage) {
    std::vector<std::string> names = {"v_" + stage.arc.pin, "v_out"};
    for (size_t s = 2; s < stage.nets.size(); ++s) names.push_back("v_" + stage.nets[s]);
    return names;
}

GridTable grid_table(const SampledStage& stage, const Eigen::VectorXd& values, const std::string& name) {
    return GridTable(stage.axes(), values, axis_names(stage));
}

// ==== dense sweep =============================================================
Job dense_job(const CellContext& context, const SampledStage& stage, const SamplingOptions& options) {
    const int n = options.dense_nodes;
    const Axis& in = stage.input_axis;
    const Axis& out = stage.output_axis;
    auto values = deck_values(context);
    values["instance"] = instance_line(context, "c0", copy_nets(context, stage.arc, "0"));
    add_sweep_values(values, in, out, n);
    Job job;
    job.label = context.cell + "/" + context.corner.name + "/" + stage.arc.pin + "/dense";
    job.deck = render_template(load_deck_template("dense"), values);
    job.tables = {"dense.txt"};
    job.result_check = [in, out, n](const JobResult& result) {
        dense_points(result.tables.at("dense.txt"), in, out, n);
    };
    return job;
}

// Sweep nodes against every fitted point and grid node, before the sweep
// is judged.
void check_clearance(SampledStage& stage, const SamplingOptions& options) {
    std::vector<VoltPair> nodes, points;
    for (double vo : dense_axis(stage.output_axis, options.dense_nodes))
        for (double vi : dense_axis(stage.input_axis, options.dense_nodes)) nodes.emplace_back(vi, vo);
    for (const auto& point : stage.points)
        if (point.ok) points.emplace_back(point.vi, point.vo);
    const Eigen::MatrixXd grid = grid_volts(stage, grid_inputs(options.grid_nodes));
    for (int r = 0; r < grid.rows(); ++r) points.emplace_back(grid(r, 0), grid(r, 1));
    judge_clearance(stage.dense, nodes, points, options.dense_clearance);
}

// Share of the sweep's output-current errors within two calibrated sd, and
// their RMS over the sd. `inputs` holds the points in unit coordinates.
void judge_spread(const SampledStage& stage, const Eigen::MatrixXd& inputs,
                  const std::vector<std::vector<double>>& volts, const std::vector<double>& measured,
                  DenseCheck& check) {
    Eigen::VectorXd mean, sd;
    stage.current_gp.predict(inputs, mean, &sd);
    sd *= stage.current_calibration;
    double sum_ratio = 0.0;
    int within = 0;
    for (size_t r = 0; r < volts.size(); ++r) {
        const double ratio = std::abs(stage.current.value(volts[r].data()) - measured[r]) / std::max(sd(r), 1e-30);
        sum_ratio += ratio * ratio;
        if (ratio <= 2.0) ++within;
    }
    check.within_two_sd = static_cast<double>(within) / volts.size();
    check.rms_ratio = std::sqrt(sum_ratio / volts.size());
}

DenseCheck read_dense(const Job& job, const JobResult& result, const SampledStage& stage,
                      const SamplingOptions& options) {
    require_ok(job, result);
    ScopedPhase timer("grids");
    std::vector<DensePoint> points;
    try {
        points = dense_points(result.tables.at("dense.txt"), stage.input_axis, stage.output_axis, options.dense_nodes);
    } catch (const Error& problem) {
        throw Error(job.label + ": " + problem.what());
    }
    DenseCheck check = dense_worst(points, stage.current, stage.switching_current, options.current_target);
    check.nodes = options.dense_nodes;
    check.least_distance = stage.dense.least_distance;
    check.clearance = stage.dense.clearance;
    check.clear = stage.dense.clear;

    // spread against the calibrated sd
    Eigen::MatrixXd inputs(points.size(), 2);
    std::vector<std::vector<double>> volts;
    std::vector<double> measured;
    for (size_t r = 0; r < points.size(); ++r) {
        inputs.row(r) = stage.normalise(points[r].vi, points[r].vo);
        volts.push_back({points[r].vi, points[r].vo});
        measured.push_back(points[r].measured);
    }
    judge_spread(stage, inputs, volts, measured, check);
    return check;
}

// ==== charge ramps ============================================================
// The DC part of the ramp current comes from a DC sweep of the same path in
// the same deck, not from the fit. The integration runs on past the ramp
// because a little charge (a lag near 0.4 ps on inv_2) still flows after it.
// A held output stays off the rails, where the capacitance steps.
struct RampPath {
    std::string name;
    bool output_moves;
    double held, from, to;
};

const int sweep_points = 181;

std::vector<RampPath> ramp_paths(const SampledStage& stage) {
    const double vdd = stage.vdd;
    return {{"output 0 to vdd, input at 0", true, 0.0, 0.0, vdd},
                                     {"output vdd to 0, input at vdd", true, vdd, vdd, 0.0},
                                     {"input 0 to vdd, output at 0.1 vdd", false, 0.1 * vdd, 0.0, vdd},
                                     {"input vdd to 0, output at 0.9 vdd", false, 0.9 * vdd, vdd, 0.0},
                                     {"output vdd to axis top, input at 0", true, 0.0, vdd, stage.output_axis.max},
                                     {"output 0 to axis bottom, input at vdd", true, vdd, 0.0, stage.output_axis.min}};
}

// Ramp charge qK and sweep table pathK.txt of every path.
void check_charge_result(const JobResult& result, size_t paths) {
    for (size_t k = 0; k < paths; ++k) {
        std::string tag = std::to_string(k);
        if (!result.values.count("q" + tag)) throw Error("ramp charge q" + tag + " was not measured");
        auto rows = result.tables.find("path" + tag + ".txt");
        if (rows == result.tables.end()) throw Error("no path sweep " + tag);
        if (rows->second.size() != static_cast<size_t>(sweep_points))
            throw Error("path sweep " + tag + " has " + std::to_string(rows->second.size()) + " rows");
    }
}

Job charge_job(const CellContext& context, const SampledStage& stage, const SamplingOptions& options) {
    const auto paths = ramp_paths(stage);
    auto values = ramp_deck_values(context, options.charge_ramp, options.charge_tail);

    // the moving node picks the source lines and the swept source
    TemplateBlocks blocks;
    std::vector<std::string> tables;
    for (size_t k = 0; k < paths.size(); ++k) {
        const auto& path = paths[k];
        std::string tag = std::to_string(k);
        double step = (path.to - path.from) / (sweep_points - 1);
        TemplateScope entry;
        entry.values = {{"k", tag},
                        {"held", format_number(path.held)},
                        {"from", format_number(path.from)},
                        {"to", format_number(path.to)},
                        {"sweep_to", format_number(path.to + 0.5 * step)},
                        {"sweep_step", format_number(step)},
                        {"instance", instance_line(context, "c" + tag, copy_nets(context, stage.arc, tag))}};
        entry.blocks["output_moves"] = path.output_moves ? std::vector<TemplateScope>(1) : std::vector<TemplateScope>();
        entry.blocks["input_moves"] = path.output_moves ? std::vector<TemplateScope>() : std::vector<TemplateScope>(1);
        blocks["paths"].push_back(entry);
        tables.push_back("path" + tag + ".txt");
    }
    Job job;
    job.label = context.cell + "/" + context.corner.name + "/" + stage.arc.pin + "/charge";
    job.deck = render_template(load_deck_template("charge"), values, blocks);
    job.tables = tables;
    const size_t count = paths.size();
    job.result_check = [count](const JobResult& result) { check_charge_result(result, count); };
    return job;
}

void read_charge_ramps(const Job& job, const JobResult& result, SampledStage& stage,
                       const SamplingOptions& options) {
    const auto paths = ramp_paths(stage);
    const double ramp = options.charge_ramp, tail = options.charge_tail;
    require_ok(job, result);
    try {
        check_charge_result(result, paths.size());
    } catch (const Error& problem) {
        throw Error(job.label + ": " + problem.what());
    }
    stage.charges.clear();
    stage.charges_ok = true;
    for (size_t k = 0; k < paths.size(); ++k) {
        const auto& path = paths[k];
        std::string tag = std::to_string(k);
        auto total = result.values.find("q" + tag);
        const auto& rows = result.tables.at("path" + tag + ".txt");

        const double direct = dc_ramp_charge(rows, 1, path.to - path.from, ramp, tail);

        ChargeRamp check;
        check.path = path.name;
        check.measured = direct - total->second;

        // model: the difference of the charge table that the evaluator uses
        double to[2] = {path.output_moves ? path.held : path.to, path.output_moves ? path.to : path.held};
        double from[2] = {path.output_moves ? path.held : path.from, path.output_moves ? path.from : path.held};
        check.model = stage.charge.value(to) - stage.charge.value(from);
        check.error = charge_error(check.model, check.measured);
        check.ok = check.error <= options.charge_limit;
        stage.charges_ok = stage.charges_ok && check.ok;
        stage.charges.push_back(check);
    }
}

}  // namespace

// ==== charge from the fits ====================================================
GridTable charge_from_fits(const SampledStage& stage, const SplitFit& along, const SplitFit& across,
                           const std::string& name) {
    const int inputs = stage.input_axis.count, outputs = stage.output_axis.count;
    if (inputs < 2 || outputs < 2) throw Error(stage.cell + ": charge on a grid of fewer than two nodes per axis");
    const double gauss_offset[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563,
                                    0.8611363115940526};
    const double gauss_weight[4] = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461,
                                    0.3478548451374538};
    const double input_step = 1.0 / (inputs - 1), output_step = 1.0 / (outputs - 1);

    // four points inside every interval: along the input axis at the lowest
    // output node, then along the output axis at every input node
    Eigen::MatrixXd bottom(4 * (inputs - 1), 2), columns(static_cast<long>(4) * inputs * (outputs - 1), 2);
    for (int k = 0; k + 1 < inputs; ++k)
        for (int g = 0; g < 4; ++g) bottom.row(4 * k + g) << (k + 0.5 + 0.5 * gauss_offset[g]) * input_step, 0.0;
    long row = 0;
    for (int i = 0; i < inputs; ++i)
        for (int k = 0; k + 1 < outputs; ++k)
            for (int g = 0; g < 4; ++g)
                columns.row(row++) << i * input_step, (k + 0.5 + 0.5 * gauss_offset[g]) * output_step;
    Eigen::VectorXd across_mean, along_mean;
    across.predict(bottom, across_mean);
    along.predict(columns, along_mean);

    const double input_volts = stage.input_axis.step(), output_volts = stage.output_axis.step();
    Eigen::VectorXd values(static_cast<long>(inputs) * outputs);
    double start = 0.0;
    row = 0;
    for (int i = 0; i < inputs; ++i) {
        if (i > 0)
            for (int g = 0; g < 4; ++g) start += 0.5 * input_volts * gauss_weight[g] * across_mean(4 * (i - 1) + g);
        double charge = start;
        values(static_cast<long>(i) * outputs) = charge;
        for (int k = 0; k + 1 < outputs; ++k) {
            for (int g = 0; g < 4; ++g) charge += 0.5 * output_volts * gauss_weight[g] * along_mean(row++);
            values(static_cast<long>(i) * outputs + k + 1) = charge;
        }
    }
    return grid_table(stage, values, name);
}

// ==== checks ==================================================================
Axis rail_axis(double need_low, double need_high, double vdd, int count) {
    if (!std::isfinite(need_low) || !std::isfinite(need_high) || !(vdd > 0) || count < 4)
        throw Error("rail axis: bad range or count");
    if (!(need_low <= 0.0) || !(need_high >= vdd)) throw Error("rail axis: the range must hold both rails");
    const int steps = count - 1;
    for (int inner = steps; inner >= 1; --inner) {
        double step = vdd / inner;
        int below = static_cast<int>(std::ceil(-need_low / step - 1e-9));
        int above = static_cast<int>(std::ceil((need_high - vdd) / step - 1e-9));
        if (below + inner + above > steps) continue;
        int spare = steps - below - inner - above;
        below += spare / 2;
        above += spare - spare / 2;
        return Axis{-below * step, vdd + above * step, count};
    }
    throw Error("rail axis: no step fits the range");
}

std::pair<double, double> node_extremes(const std::map<std::string, double>& values, const std::string& prefix) {
    double low = std::numeric_limits<double>::infinity(), high = -low;
    for (int edge = 0; edge < 2; ++edge) {
        for (const std::string name : {"high", "low"}) {
            const std::string measured = prefix + name + std::to_string(edge);
            auto found = values.find(measured);
            if (found == values.end()) throw Error("no " + measured + " measured");
            if (!std::isfinite(found->second)) throw Error(measured + " is not a number");
            if (name == "low") low = std::min(low, found->second);
            else high = std::max(high, found->second);
        }
    }
    if (low > high) throw Error(prefix + ": lowest value above the highest");
    return {low, high};
}

std::pair<double, double> edge_extremes(const std::map<std::string, double>& values, const std::string& prefix,
                                        double vdd) {
    const auto [low, high] = node_extremes(values, prefix);
    return {std::min(low, 0.0), std::max(high, vdd)};
}

Axis probed_axis(double low, double high, double vdd, double margin, int count) {
    if (!std::isfinite(margin) || !(margin >= 0)) throw Error("probe margin is not a number of vdd");
    return rail_axis(low - margin * vdd, high + margin * vdd, vdd, count);
}

Axis stack_axis(double low, double high, double vdd, double margin, int count) {
    if (!std::isfinite(margin) || !(margin >= 0)) throw Error("probe margin is not a number of vdd");
    if (!std::isfinite(low) || !std::isfinite(high) || !(low <= high) || !(vdd > 0) || count < 4)
        throw Error("stack axis: bad range or count");
    const double need_low = low - margin * vdd, need_high = high + margin * vdd;
    if (need_low <= 0.0 && need_high >= vdd) return rail_axis(need_low, need_high, vdd, count);

    // one step to spare, so the rail inside the range can sit on a node
    const double step = (need_high - need_low) / (count - 2);
    double rail = need_low <= 0.0 && need_high >= 0.0 ? 0.0 : need_low <= vdd && need_high >= vdd ? vdd : need_low;
    const int below = static_cast<int>(std::ceil((rail - need_low) / step - 1e-9));
    return Axis{rail - below * step, rail + (count - 1 - below) * step, count};
}

ChainProbe probe_chain(const CellContext& context, const ArcSpec& arc, double fastest_ramp, double smallest_load,
                       const SamplingOptions& options, JobPool& pool, int& runs) {
    const CellContext watched = with_inner_port(context);
    const double vdd = context.corner.vdd;
    ProbeExtremes extremes = run_probe(watched, arc, fastest_ramp, smallest_load, pool, runs);
    ChainProbe probe;
    probe.output_low = extremes.output.first;
    probe.output_high = extremes.output.second;
    probe.inner_low = extremes.inner.first;
    probe.inner_high = extremes.inner.second;
    probe.output_axis = probed_axis(probe.output_low, probe.output_high, vdd, options.probe_margin, options.grid_nodes);
    probe.inner_axis = probed_axis(probe.inner_low, probe.inner_high, vdd, options.probe_margin, options.grid_nodes);
    return probe;
}

double capacitance_from_current(double imaginary, double frequency) {
    if (!std::isfinite(imaginary) || !(frequency > 0)) throw Error("capacitance from a current that is not a number");
    return -imaginary / (two_pi * frequency);
}

std::string hidden_node_error(const SamplingOptions& options, double spread) {
    return "capacitances at " + format_number(options.frequency_low) + " and " + format_number(options.frequency_high) +
           " Hz differ by " + format_number(100 * spread) + "% (a node is hidden)";
}

double frequency_spread(const double low[4], const double high[4]) {
    double largest = 0.0, spread = 0.0;
    for (int e = 0; e < 4; ++e) {
        if (!std::isfinite(low[e]) || !std::isfinite(high[e])) throw Error("capacitance that is not a number");
        largest = std::max(largest, std::abs(high[e]));
        spread = std::max(spread, std::abs(low[e] - high[e]));
    }
    if (!(largest > 0)) throw Error("capacitance matrix of zeros");
    return spread / largest;
}

TemplateScope ramp_copy(const CellContext& context, const ArcSpec& arc, const std::string& tag, double v0,
                        double start, double ramp, double load) {
    TemplateScope copy;
    copy.values = {{"k", tag},
                   {"v0", format_number(v0)},
                   {"v1", format_number(context.corner.vdd - v0)},
                   {"start", format_number(start)},
                   {"end", format_number(start + ramp)},
                   {"load", format_number(load)},
                   {"instance", instance_line(context, "c" + tag, copy_nets(context, arc, tag))}};
    return copy;
}

bool batch_meets_targets(const RoundRecord& record, const SamplingOptions& options) {
    if (!std::isfinite(record.worst_current) || !std::isfinite(record.worst_capacitance))
        throw Error("batch error that is not a number");
    return record.points > 0 && record.worst_current < options.current_target &&
           record.worst_capacitance < options.capacitance_target;
}

double charge_error(double model, double measured, double floor) {
    if (!std::isfinite(model) || !std::isfinite(measured)) throw Error("ramp charge that is not a number");
    if (!std::isfinite(floor) || floor < 0) throw Error("ramp charge floor is not a number of zero or more");
    const double divisor = std::max(std::abs(measured), floor);
    if (!(divisor > 0)) throw Error("ramp moved no charge");
    return std::abs(model - measured) / divisor;
}

double largest_between_rails(const Eigen::MatrixXd& volts, const Eigen::VectorXd& values, double vdd) {
    if (volts.cols() < 2 || volts.rows() != values.size()) throw Error("capacitance scale: grid and values differ");
    double largest = 0.0;
    bool any = false;
    for (int r = 0; r < volts.rows(); ++r) {
        const double vi = volts(r, 0);
        bool inside = vi >= -1e-9 * vdd && vi <= vdd * (1 + 1e-9);
        for (int a = 1; a < volts.cols(); ++a)
            inside = inside && volts(r, a) > 1e-6 * vdd && volts(r, a) < vdd * (1 - 1e-6);
        if (!inside) continue;
        if (!std::isfinite(values(r))) throw Error("capacitance that is not a number");
        largest = std::max(largest, std::abs(values(r)));
        any = true;
    }
    if (!any) throw Error("capacitance scale: no grid node lies between the rails");
    return largest;
}

// ==== dense sweep =============================================================
std::vector<double> dense_axis(const Axis& axis, int nodes) {
    if (nodes < 2) throw Error("dense sweep: at least two nodes per axis");
    if (nodes % 2 == 0) throw Error("dense sweep: " + std::to_string(nodes) + " nodes, the count must be odd");
    if (axis.count < 2 || !std::isfinite(axis.min) || !std::isfinite(axis.max) || !(axis.max > axis.min))
        throw Error("dense sweep: bad axis");
    if (nodes >= 2 * (axis.count - 1))
        throw Error("dense sweep: " + std::to_string(nodes) + " nodes reach the top of an axis of " +
                    std::to_string(axis.count) + " grid nodes");
    const double span = axis.max - axis.min;
    std::vector<double> volts(nodes);
    for (int i = 0; i < nodes; ++i)
        volts[i] = axis.min + span * (nodes + 2.0 * (axis.count - 1) * i) / (2.0 * nodes * (axis.count - 1));
    return volts;
}

double least_distance(const std::vector<VoltPair>& nodes, const std::vector<VoltPair>& points) {
    if (nodes.empty() || points.empty()) throw Error("least distance: an empty set of nodes or points");
    auto finite = [](const VoltPair& pair) { return std::isfinite(pair.first) && std::isfinite(pair.second); };
    for (const auto& point : points)
        if (!finite(point)) throw Error("least distance: a point that is not a number");
    double least = std::numeric_limits<double>::infinity();
    for (const auto& node : nodes) {
        if (!finite(node)) throw Error("least distance: a node that is not a number");
        for (const auto& point : points) {
            double apart = std::max(std::abs(node.first - point.first), std::abs(node.second - point.second));
            least = std::min(least, apart);
        }
    }
    return least;
}

void judge_clearance(DenseCheck& check, const std::vector<VoltPair>& nodes, const std::vector<VoltPair>& points,
                     double clearance) {
    if (!(clearance > 0) || !std::isfinite(clearance)) throw Error("dense sweep: bad clearance");
    check.least_distance = least_distance(nodes, points);
    check.clearance = clearance;
    check.clear = check.least_distance > clearance;
}

std::vector<DensePoint> dense_points(const std::vector<std::vector<double>>& rows, const Axis& input,
                                     const Axis& output, int nodes) {
    const std::vector<double> in_nodes = dense_axis(input, nodes), out_nodes = dense_axis(output, nodes);
    const size_t expected = static_cast<size_t>(nodes) * nodes;
    if (rows.size() != expected)
        throw Error(std::to_string(rows.size()) + " rows, expected " + std::to_string(expected));

    // the input source is the inner sweep
    std::vector<DensePoint> points(expected);
    for (size_t r = 0; r < expected; ++r) {
        double vi = in_nodes[r % nodes];
        double vo = out_nodes[r / nodes];
        const auto& row = rows[r];
        if (row.size() < 2 || !std::isfinite(row[0]) || !std::isfinite(row[1]))
            throw Error("row " + std::to_string(r) + " is garbled");
        if (std::abs(row[0] - vi) > 1e-6 * std::max(1.0, std::abs(vi)))
            throw Error("row " + std::to_string(r) + " is not at the expected input voltage");
        points[r] = {vi, vo, row[1]};
    }
    return points;
}

DenseCheck dense_worst(const std::vector<DensePoint>& points, const GridTable& table, double switching_current,
                       double limit) {
    std::vector<StackedDensePoint> nodes;
    nodes.reserve(points.size());
    for (const auto& point : points) nodes.push_back({{point.vi, point.vo}, {point.measured}});
    return stacked_dense_worst(nodes, {table}, switching_current, limit);
}

DenseCheck stacked_dense_worst(const std::vector<StackedDensePoint>& points, const std::vector<GridTable>& tables,
                               double switching_current, double limit) {
    if (points.empty()) throw Error("dense sweep: no points");
    if (!(switching_current > 0) || !(limit > 0)) throw Error("dense sweep: bad switching current or limit");
    DenseCheck check;
    check.points = static_cast<int>(points.size());
    check.limit = limit;
    double worst = -1.0;
    for (const auto& point : points) {
        if (point.measured.size() != tables.size())
            throw Error("dense sweep: " + std::to_string(point.measured.size()) + " currents for " +
                        std::to_string(tables.size()) + " tables");
        double error = 0.0;
        for (size_t t = 0; t < tables.size(); ++t) {
            if (static_cast<int>(point.volts.size()) != tables[t].dimension())
                throw Error("dense sweep: a point of the wrong number of voltages");
            const double miss = std::abs(tables[t].value(point.volts.data()) - point.measured[t]);
            if (!std::isfinite(miss)) throw Error("dense sweep: error that is not a number");
            error = std::max(error, miss);
        }
        if (error / switching_current > limit)
            check.beyond.push_back({{point.volts[0], point.volts[1]}, error / switching_current});
        if (error > worst) {
            worst = error;
            check.worst_at_vi = point.volts[0];
            check.worst_at_vo = point.volts[1];
        }
    }
    check.worst_error = worst / switching_current;
    check.ok = check.worst_error <= limit;
    return check;
}

std::vector<std::string> stage_misses(const SampledStage& stage) {
    std::vector<std::string> misses;
    if (!stage.converged) misses.push_back("sampling: " + stage.failure);
    if (!stage.dense.clear)
        misses.push_back("dense sweep: a node lies " + format_number(stage.dense.least_distance) +
                         " V from a fitted point or grid node, clearance " + format_number(stage.dense.clearance) +
                         " V");
    if (!stage.dense.ok)
        misses.push_back("dense sweep: worst current error " + format_number(100 * stage.dense.worst_error) +
                         "% of switching at (" + format_number(stage.dense.worst_at_vi) + ", " +
                         format_number(stage.dense.worst_at_vo) + ") V, limit " +
                         format_number(100 * stage.dense.limit) + "%");
    if (stage.charges.empty()) misses.push_back("charge ramps: none measured");
    for (const auto& ramp : stage.charges)
        if (!ramp.ok)
            misses.push_back("charge ramp " + ramp.path + ": error " + format_number(100 * ramp.error) +
                             (ramp.floor > std::abs(ramp.measured)
                                  ? "% of the floor " + format_number(ramp.floor) + " C"
                                  : "% of the measured charge"));
    return misses;
}

// ==== operating points ========================================================
namespace {

using Volts = std::vector<std::pair<double, double>>;
using Rows = std::vector<std::vector<double>>;

// One row of (f, re, im) for both vectors of every copy.
void check_opac_shape(const JobResult& result, const std::string& table, int count) {
    const auto& rows = result.tables.at(table);
    if (rows.size() != 1 || rows[0].size() != static_cast<size_t>(6 * count))
        throw Error("table " + table + " has the wrong shape");
}

Job opac_job(const CellContext& context, const ArcSpec& arc, const Volts& volts, const std::string& label,
             const SamplingOptions& options) {
    const int count = static_cast<int>(volts.size());
    auto values = deck_values(context);
    values["frequency_low"] = format_number(options.frequency_low);
    values["frequency_high"] = format_number(options.frequency_high);

    // Currents are printed eight to a line to keep the print lines short.
    const int per_print = 8;
    TemplateBlocks blocks;
    auto& points = blocks["points"];
    auto& print_groups = blocks["print_groups"];
    for (int k = 0; k < count; ++k) {
        std::string tag = std::to_string(k);
        TemplateScope point;
        point.values = {{"k", tag},
                        {"vi", format_number(volts[k].first)},
                        {"vo", format_number(volts[k].second)},
                        {"instance", instance_line(context, "c" + tag, copy_nets(context, arc, tag))}};
        points.push_back(point);
        if (k % per_print == 0) print_groups.emplace_back();
        print_groups.back().blocks["members"].push_back({{{"k", tag}}, {}});
    }

    Job job;
    job.label = label;
    job.deck = render_template(load_deck_template("opac"), values, blocks);
    job.tables = {"ac_a_low.txt", "ac_a_high.txt", "ac_y_low.txt", "ac_y_high.txt"};
    job.result_check = [tables = job.tables, count](const JobResult& result) {
        for (const std::string& name : tables) check_opac_shape(result, name, count);
    };
    return job;
}

std::vector<OperatingPoint> read_opac(const Job& job, const JobResult& result, const Volts& volts, int round,
                                      const SamplingOptions& options) {
    const int count = static_cast<int>(volts.size());
    std::vector<OperatingPoint> points(count);
    for (int k = 0; k < count; ++k) {
        points[k].vi = volts[k].first;
        points[k].vo = volts[k].second;
        points[k].round = round;
    }
    // A lost run says nothing about these points, so the stage stops rather
    // than sampling on along another path.
    if (result.lost) throw Error("ngspice run " + job.label + " was lost: " + result.error);
    if (!result.ok) {
        for (auto& point : points) point.error = result.error;
        return points;
    }

    // imaginary part of vector v of copy k: columns are (f, re, im) per vector
    auto capacitance = [&](const std::string& table, int k, int vector, double frequency) {
        try {
            check_opac_shape(result, table, count);
        } catch (const Error& problem) {
            throw Error(job.label + ": " + problem.what());
        }
        size_t column = static_cast<size_t>(3 * (2 * k + vector) + 2);
        return capacitance_from_current(result.tables.at(table)[0][column], frequency);
    };
    for (int k = 0; k < count; ++k) {
        auto& point = points[k];
        auto current = result.values.find("i(vy" + std::to_string(k) + ")");
        if (current == result.values.end()) {
            point.error = "no current printed";
            continue;
        }
        point.current = current->second;
        point.c_oi = capacitance("ac_a_high.txt", k, 0, options.frequency_high);
        point.c_ii = capacitance("ac_a_high.txt", k, 1, options.frequency_high);
        point.c_oo = capacitance("ac_y_high.txt", k, 0, options.frequency_high);
        point.c_io = capacitance("ac_y_high.txt", k, 1, options.frequency_high);
        double low[4] = {capacitance("ac_a_low.txt", k, 0, options.frequency_low),
                         capacitance("ac_a_low.txt", k, 1, options.frequency_low),
                         capacitance("ac_y_low.txt", k, 0, options.frequency_low),
                         capacitance("ac_y_low.txt", k, 1, options.frequency_low)};
        double high[4] = {point.c_oi, point.c_ii, point.c_oo, point.c_io};
        point.frequency_spread = frequency_spread(low, high);
        if (point.frequency_spread > options.frequency_limit) {
            point.error = hidden_node_error(options, point.frequency_spread);
            continue;
        }
        point.ok = true;
    }
    return points;
}

}  // namespace

// The points go into decks of at most points_per_deck copies, all submitted
// at once, so every worker of the pool has a deck.
std::vector<OperatingPoint> measure_points(const CellContext& context, const ArcSpec& arc, const Volts& volts,
                                           int round, const SamplingOptions& options, JobPool& pool, int& runs) {
    if (options.points_per_deck < 1) throw Error("operating points: at least one point per deck");
    const size_t per_deck = static_cast<size_t>(options.points_per_deck);
    const std::string label = context.cell + "/" + context.corner.name + "/" + arc.pin + "/opac" +
                              std::to_string(round);
    std::vector<Volts> parts;
    for (size_t first = 0; first < volts.size(); first += per_deck)
        parts.emplace_back(volts.begin() + first, volts.begin() + std::min(volts.size(), first + per_deck));
    std::vector<Job> jobs;
    for (size_t p = 0; p < parts.size(); ++p)
        jobs.push_back(opac_job(context, arc, parts[p],
                                parts.size() == 1 ? label : label + "." + std::to_string(p + 1), options));
    auto results = pool.run(jobs);
    runs += static_cast<int>(jobs.size());

    std::vector<OperatingPoint> points;
    for (size_t p = 0; p < parts.size(); ++p) {
        auto part = read_opac(jobs[p], results[p], parts[p], round, options);
        points.insert(points.end(), part.begin(), part.end());
    }
    return points;
}

// ==== stage ===================================================================
Eigen::RowVector2d SampledStage::normalise(double vi, double vo) const {
    return Eigen::RowVector2d((vi - input_axis.min) / (input_axis.max - input_axis.min),
                              (vo - output_axis.min) / (output_axis.max - output_axis.min));
}

Eigen::RowVectorXd SampledStage::normalise(const std::vector<double>& volts) const {
    const auto all = axes();
    if (volts.size() != all.size())
        throw Error(cell + ": a point of " + std::to_string(volts.size()) + " voltages on " +
                    std::to_string(all.size()) + " axes");
    Eigen::RowVectorXd unit(all.size());
    for (size_t a = 0; a < all.size(); ++a) unit(a) = (volts[a] - all[a].min) / (all[a].max - all[a].min);
    return unit;
}

std::vector<Axis> SampledStage::axes() const {
    std::vector<Axis> all = {input_axis, output_axis};
    all.insert(all.end(), stack_axes.begin(), stack_axes.end());
    return all;
}

int stacked_quantities(int dims) { return (dims - 1) + (dims - 1) * dims; }

std::vector<int> candidate_subset(int total, int count, unsigned seed) {
    if (total < 0 || count < 1) throw Error("candidate subset: bad counts");
    std::vector<int> order(total);
    std::iota(order.begin(), order.end(), 0);
    if (count >= total) return order;

    // partial Fisher-Yates on the raw engine output, so a seed gives the same
    // subset with any standard library
    std::mt19937_64 engine(seed);
    for (int i = 0; i < count; ++i) {
        const int pick = i + static_cast<int>(engine() % static_cast<std::uint64_t>(total - i));
        std::swap(order[i], order[pick]);
    }
    order.resize(count);
    std::sort(order.begin(), order.end());
    return order;
}

namespace {

std::string stage_label(const SampledStage& stage) { return stage.cell + "/" + stage.corner + "/" + stage.arc.pin; }

Rows to_rows(const SampledStage& stage, const Eigen::MatrixXd& unit) {
    Eigen::MatrixXd volts = grid_volts(stage, unit);
    Rows rows;
    for (int r = 0; r < volts.rows(); ++r) {
        std::vector<double> row(volts.cols());
        for (int a = 0; a < volts.cols(); ++a) row[a] = volts(r, a);
        rows.push_back(row);
    }
    return rows;
}

// Points of a stage with stack nodes come from the deck that forces every
// node. The context carries the stack nets as ports.
std::vector<OperatingPoint> measure_stage_points(SampledStage& stage, const CellContext& context, const Rows& rows,
                                                 int round, const SamplingOptions& options, JobPool& pool) {
    if (stage.dims() == 2) {
        Volts pairs;
        for (const auto& row : rows) pairs.emplace_back(row.at(0), row.at(1));
        return measure_points(context, stage.arc, pairs, round, options, pool, stage.runs);
    }
    const std::string label = stage_label(stage) + "/nodes" + std::to_string(round);
    const auto measured = measure_node_points(with_channel_ports(context, stage.channels), stage.arc, stage.nets, rows,
                                              label, options, pool, stage.runs, stage.channels);
    std::vector<OperatingPoint> points;
    for (const auto& node : measured) {
        OperatingPoint point;
        point.vi = node.volts.at(0);
        point.vo = node.volts.at(1);
        point.stack.assign(node.volts.begin() + 2, node.volts.end());
        point.round = round;
        point.ok = node.ok;
        point.error = node.error;
        point.frequency_spread = node.frequency_spread;
        if (node.ok) {
            point.current = node.currents.at(0);
            point.stack_currents.assign(node.currents.begin() + 1, node.currents.end());
            point.channel_currents = node.channel_currents;
            point.matrix = node.capacitance;
            point.c_ii = node.capacitance(0, 0);
            point.c_io = node.capacitance(0, 1);
            point.c_oi = node.capacitance(1, 0);
            point.c_oo = node.capacitance(1, 1);
        }
        points.push_back(point);
    }
    return points;
}

// ==== axes from the probe =====================================================
void set_axes(SampledStage& stage, const Axis& input, const Axis& output) {
    const double vdd = stage.vdd;
    stage.input_axis = input;
    stage.output_axis = output;
    double lower_rail = stage.normalise(0.0, 0.0)(1), upper_rail = stage.normalise(0.0, vdd)(1);
    stage.c_oo_gp = SplitFit(1, lower_rail, upper_rail);
    stage.c_oi_gp = SplitFit(1, lower_rail, upper_rail);
    stage.c_ii_gp = SplitFit(1, lower_rail, upper_rail);
    stage.c_io_gp = SplitFit(1, lower_rail, upper_rail);
}

void place_axes(SampledStage& stage, const CellContext& context, double fastest_ramp, double smallest_load,
                const SamplingOptions& options, JobPool& pool) {
    const double vdd = stage.vdd;
    auto [low, high] = run_probe(context, stage.arc, fastest_ramp, smallest_load, pool, stage.runs).output;
    stage.probe_low = low;
    stage.probe_high = high;
    set_axes(stage, rail_axis(options.input_low * vdd, options.input_high * vdd, vdd, options.grid_nodes),
             probed_axis(low, high, vdd, options.probe_margin, options.grid_nodes));
    std::cerr << "[sds] " << stage_label(stage) << ": output axis " << format_number(stage.output_axis.min)
              << " to " << format_number(stage.output_axis.max) << " V from the probe\n";
}

// Far end of a channel group: a stage node's axis, a rail, or a net held
// at a rail in the context's view.
ChannelEnd channel_end(const CellContext& context, const SampledStage& stage, const std::string& net) {
    auto found = std::find(stage.nets.begin(), stage.nets.end(), net);
    if (found != stage.nets.end()) return {static_cast<int>(found - stage.nets.begin()), 0.0};
    if (net == context.structure.power) return {-1, stage.vdd};
    if (net == context.structure.ground) return {-1, 0.0};
    for (const auto& [held, level] : context.view.held)
        if (held == net) return {-1, level ? stage.vdd : 0.0};
    throw Error(stage_label(stage) + ": a channel of " + stage.nets.at(2) + " ends on " + net +
                ", which is no stage node and no rail");
}

// Every axis but the input's from the probe of the stage's nodes, and the
// capacitance fits split on the planes where a channel's drain and source
// meet. The context carries the stack nets as ports.
void place_stacked_axes(SampledStage& stage, const CellContext& context, const CellContext& plain,
                        double fastest_ramp, double smallest_load, const SamplingOptions& options, JobPool& pool) {
    const double vdd = stage.vdd;
    const StageProbe probe = probe_stage(plain, stage.arc, fastest_ramp, smallest_load, options, pool, stage.runs);
    stage.input_axis = rail_axis(options.input_low * vdd, options.input_high * vdd, vdd, options.grid_nodes);
    stage.output_axis = probe.nets.at(0).axis;
    stage.probe_low = probe.nets[0].low;
    stage.probe_high = probe.nets[0].high;
    stage.stack_axes.clear();
    stage.stack_probe.clear();
    for (size_t s = 1; s < probe.nets.size(); ++s) {
        stage.stack_axes.push_back(probe.nets[s].axis);
        stage.stack_probe.emplace_back(probe.nets[s].low, probe.nets[s].high);
    }

    const auto box = stage.axes();
    const int dims = stage.dims();
    const auto planes =
        normalised_planes(channel_surfaces(context.netlist, context.structure, 0, stage.nets, box, vdd, stage.arc.side),
                          box);
    stage.state_gp.assign(static_cast<size_t>(dims - 1) * dims, SurfaceSplitFit(planes, dims));
    stage.input_gp.assign(dims, SurfaceSplitFit(planes, dims));
    stage.channels = channel_groups(context, {stage.nets.begin() + 2, stage.nets.end()});
    stage.stack_current_fit.clear();
    for (int s = 2; s < dims; ++s) {
        std::vector<ChannelEnd> ends;
        for (size_t g : groups_of(stage, stage.nets[s]))
            ends.push_back(channel_end(context, stage, stage.channels[g].other));
        stage.stack_current_fit.emplace_back(box, s, ends);
    }

    std::cerr << "[sds] " << stage_label(stage) << ": output axis " << format_number(stage.output_axis.min) << " to "
              << format_number(stage.output_axis.max) << " V";
    for (size_t s = 0; s < stage.stack_axes.size(); ++s)
        std::cerr << ", " << stage.nets[2 + s] << " " << format_number(stage.stack_axes[s].min) << " to "
                  << format_number(stage.stack_axes[s].max) << " V";
    std::cerr << " from the probe; " << planes.size() << " split planes\n";
}

Eigen::MatrixXd round_candidates(const SampledStage& stage, const SamplingOptions& options);
bool on_split_plane(const SampledStage& stage, const Eigen::RowVectorXd& unit);

// ==== first design ============================================================
// A Chebyshev design leaves small pieces of a split fit with too few points
// to fit, so each piece short of initial_per_axis working points gets free
// grid nodes inside it, each the farthest from every point so far.
// A sliver of a piece between grid nodes (a stack axis that ends just past
// the output's rail plane) holds no node, yet quadrature points of the
// charge integration fall into it, so it is seeded from fixed-seed draws.
Eigen::MatrixXd seed_candidates(const SampledStage& stage, const SamplingOptions& options) {
    const SurfaceSplitFit& split = stage.state_gp.front();
    Eigen::MatrixXd nodes = round_candidates(stage, options);
    std::vector<bool> found(split.pieces(), false);
    for (long r = 0; r < nodes.rows(); ++r) {
        const int piece = split.piece(nodes.row(r));
        if (piece >= 0) found[piece] = true;
    }
    if (std::all_of(found.begin(), found.end(), [](bool held) { return held; })) return nodes;

    const int draws = 200000;
    std::mt19937 generator(options.candidate_seed);
    std::uniform_real_distribution<double> unit(0.0, 1.0);
    std::vector<Eigen::RowVectorXd> extra;
    Eigen::RowVectorXd point(stage.dims());
    for (int d = 0; d < draws; ++d) {
        for (int a = 0; a < stage.dims(); ++a) point(a) = unit(generator);
        const int piece = split.piece(point);
        if (piece >= 0 && !found[piece] && !on_split_plane(stage, point)) extra.push_back(point);
    }
    const long first = nodes.rows();
    nodes.conservativeResize(first + static_cast<long>(extra.size()), Eigen::NoChange);
    for (size_t i = 0; i < extra.size(); ++i) nodes.row(first + static_cast<long>(i)) = extra[i];
    return nodes;
}

void seed_pieces(SampledStage& stage, const CellContext& context, const SamplingOptions& options, JobPool& pool) {
    const SurfaceSplitFit& split = stage.state_gp.front();
    const Eigen::MatrixXd nodes = seed_candidates(stage, options);
    std::vector<Eigen::RowVectorXd> taken;
    std::vector<int> held(split.pieces(), 0);
    for (const auto& point : stage.points) {
        const Eigen::RowVectorXd unit = stage.normalise(point_volts(point));
        taken.push_back(unit);
        const int piece = split.piece(unit);
        if (point.ok && piece >= 0) ++held[piece];
    }
    std::vector<int> piece_of(nodes.rows());
    for (long r = 0; r < nodes.rows(); ++r) piece_of[r] = split.piece(nodes.row(r));

    Eigen::MatrixXd chosen(0, stage.dims());
    for (int piece = 0; piece < split.pieces(); ++piece) {
        for (int need = options.initial_per_axis - held[piece]; need > 0; --need) {
            long best = -1;
            double farthest = -1.0;
            for (long r = 0; r < nodes.rows(); ++r) {
                if (piece_of[r] != piece) continue;
                double nearest = std::numeric_limits<double>::infinity();
                for (const auto& point : taken) nearest = std::min(nearest, (nodes.row(r) - point).cwiseAbs().maxCoeff());
                if (nearest > farthest) farthest = nearest, best = r;
            }
            if (best < 0 || !(farthest > 0)) break;
            taken.push_back(nodes.row(best));
            chosen.conservativeResize(chosen.rows() + 1, Eigen::NoChange);
            chosen.row(chosen.rows() - 1) = nodes.row(best);
        }
    }
    if (chosen.rows() == 0) return;
    std::cerr << "[sds] " << stage_label(stage) << ": " << chosen.rows() << " points seed the pieces of "
              << split.pieces() << " that the first design leaves short\n";
    auto extra = measure_stage_points(stage, context, to_rows(stage, chosen), 0, options, pool);
    stage.points.insert(stage.points.end(), extra.begin(), extra.end());
}

void fit_first_design(SampledStage& stage, const CellContext& context, const SamplingOptions& options,
                      JobPool& pool) {
    stage.points = measure_stage_points(stage, context, to_rows(stage, chebyshev_design(stage.dims(), options.initial_per_axis)),
                                        0, options, pool);
    if (stage.dims() > 2) seed_pieces(stage, context, options, pool);
    if (training_inputs(stage).rows() < 10)
        throw Error(stage_label(stage) + ": too few operating points of the first design");
    fit_all(stage);
    update_scales(stage, options);
}

// ==== rounds ==================================================================
// The capacitance at an output exactly on a rail belongs to either side of
// its step by accident of rounding, so no point is placed there.
bool on_output_rail(const SampledStage& stage, double vo) {
    return std::abs(vo) <= 1e-6 * stage.vdd || std::abs(vo - stage.vdd) <= 1e-6 * stage.vdd;
}

// On a split plane a capacitance belongs to either piece by accident of
// rounding, so no node there is a candidate.
bool on_split_plane(const SampledStage& stage, const Eigen::RowVectorXd& unit) {
    for (const auto& plane : stage.state_gp.front().planes())
        if (std::abs(plane.weights.dot(unit.transpose()) + plane.offset) <= 1e-9) return true;
    return false;
}

Eigen::MatrixXd round_candidates(const SampledStage& stage, const SamplingOptions& options) {
    if (stage.dims() > 2) {
        const Eigen::MatrixXd nodes = grid_inputs(options.grid_nodes, stage.dims());
        std::vector<long> free;
        for (long r = 0; r < nodes.rows(); ++r)
            if (!on_split_plane(stage, nodes.row(r))) free.push_back(r);
        Eigen::MatrixXd candidates(free.size(), nodes.cols());
        for (size_t i = 0; i < free.size(); ++i) candidates.row(i) = nodes.row(free[i]);
        return candidates;
    }
    const Eigen::MatrixXd nodes = grid_inputs(options.grid_nodes);
    const Eigen::MatrixXd volts = grid_volts(stage, nodes);
    std::vector<int> off_rail;
    for (int r = 0; r < nodes.rows(); ++r)
        if (!on_output_rail(stage, volts(r, 1))) off_rail.push_back(r);
    Eigen::MatrixXd candidates(off_rail.size(), 2);
    for (size_t i = 0; i < off_rail.size(); ++i) candidates.row(i) = nodes.row(off_rail[i]);
    return candidates;
}

Eigen::MatrixXd existing_points(const SampledStage& stage) {
    Eigen::MatrixXd existing(stage.points.size(), stage.dims());
    for (size_t i = 0; i < stage.points.size(); ++i) existing.row(i) = stage.normalise(point_volts(stage.points[i]));
    return existing;
}

// one grid step, less a little so that neighbouring nodes are both free
double point_spacing(const SamplingOptions& options) { return 1.0 / (options.grid_nodes - 1) - 1e-9; }

// The batch is shared equally among the current and the two capacitance
// entries, each taking the candidates where its own fit is least sure. A
// batch picked on one combined score tests mostly the entry that dominates
// the score, so another entry could pass its test on points that say little.
std::vector<int> choose_batch(const SampledStage& stage, const Eigen::MatrixXd& candidates,
                              const SamplingOptions& options) {
    if (stage.dims() > 2) {
        const int quantities = stacked_quantities(stage.dims());
        std::vector<Eigen::VectorXd> sd(quantities);
        {
            ScopedPhase timer("grids");
            std::vector<ParallelJob> jobs;
            for (int q = 0; q < quantities; ++q)
                jobs.push_back([&, q] {
                    Eigen::VectorXd unused;
                    predict_stacked(stage, q, candidates, unused, &sd[q]);
                });
            run_in_groups(jobs);
        }
        return select_shared_batch(candidates, sd, existing_points(stage), options.batch, point_spacing(options));
    }
    Eigen::VectorXd mean, sd[3];
    {
        ScopedPhase timer("grids");
        run_together({[&] { stage.current_gp.predict(candidates, mean, &sd[0]); },
                      [&] {
                          Eigen::VectorXd unused;
                          stage.c_oo_gp.predict(candidates, unused, &sd[1]);
                      },
                      [&] {
                          Eigen::VectorXd unused;
                          stage.c_oi_gp.predict(candidates, unused, &sd[2]);
                      }});
    }
    return select_shared_batch(candidates, {sd[0], sd[1], sd[2]}, existing_points(stage), options.batch,
                               point_spacing(options));
}

// Currents against the switching current, each capacitance entry against
// its own largest value between the rails.
RoundRecord test_stacked_batch(const SampledStage& stage, const std::vector<OperatingPoint>& batch,
                               const std::vector<int>& good, RoundRecord record) {
    ScopedPhase timer("grids");
    const int dims = stage.dims(), states = dims - 1;
    Eigen::MatrixXd at(good.size(), dims);
    for (size_t i = 0; i < good.size(); ++i) at.row(i) = stage.normalise(point_volts(batch[good[i]]));
    record.worst_current = record.worst_capacitance = -1.0;
    for (int q = 0; q < stacked_quantities(dims); ++q) {
        Eigen::VectorXd measured(good.size()), mean, sd;
        for (size_t i = 0; i < good.size(); ++i) measured(i) = stacked_value(batch[good[i]], q, dims);
        predict_stacked(stage, q, at, mean, &sd);
        record.scores.push_back(score_batch(measured, mean, sd.cwiseMax(1e-30)));
        Eigen::Index worst = 0;
        const double error = (mean - measured).cwiseAbs().maxCoeff(&worst);
        const auto& point = batch[good[worst]];
        if (q < states && error / stage.switching_current > record.worst_current) {
            record.worst_current = error / stage.switching_current;
            record.worst_current_vi = point.vi;
            record.worst_current_vo = point.vo;
        }
        if (q >= states && error / stage.state_scale[q - states] > record.worst_capacitance) {
            record.worst_capacitance = error / stage.state_scale[q - states];
            record.worst_capacitance_vi = point.vi;
            record.worst_capacitance_vo = point.vo;
        }
    }
    record.current_score = record.scores[0];
    record.c_oi_score = record.scores[states];
    record.c_oo_score = record.scores[states + 1];
    return record;
}

// Every batch is a test set of the fit it has not joined yet.
RoundRecord test_batch(const SampledStage& stage, const std::vector<OperatingPoint>& batch, int round) {
    RoundRecord record;
    record.round = round;
    std::vector<int> good;
    for (size_t i = 0; i < batch.size(); ++i) {
        if (batch[i].ok) good.push_back(static_cast<int>(i));
        else ++record.failed;
    }
    record.points = static_cast<int>(good.size());
    if (good.empty()) return record;
    if (stage.dims() > 2) return test_stacked_batch(stage, batch, good, record);

    ScopedPhase timer("grids");
    Eigen::MatrixXd at(good.size(), 2);
    Eigen::VectorXd measured_current(good.size()), measured_oo(good.size()), measured_oi(good.size());
    for (size_t i = 0; i < good.size(); ++i) {
        const auto& point = batch[good[i]];
        at.row(i) = stage.normalise(point.vi, point.vo);
        measured_current(i) = point.current;
        measured_oo(i) = point.c_oo;
        measured_oi(i) = point.c_oi;
    }

    // current
    Eigen::VectorXd mean, sd;
    stage.current_gp.predict(at, mean, &sd);
    record.current_score = score_batch(measured_current, mean, sd.cwiseMax(1e-30));
    Eigen::Index worst_current = 0;
    (mean - measured_current).cwiseAbs().maxCoeff(&worst_current);
    record.worst_current_vi = batch[good[worst_current]].vi;
    record.worst_current_vo = batch[good[worst_current]].vo;
    record.worst_current = record.current_score.worst_abs_error / stage.switching_current;

    // capacitances, each against its own scale
    Eigen::VectorXd oo_mean, oo_sd, oi_mean, oi_sd;
    stage.c_oo_gp.predict(at, oo_mean, &oo_sd);
    record.c_oo_score = score_batch(measured_oo, oo_mean, oo_sd.cwiseMax(1e-30));
    stage.c_oi_gp.predict(at, oi_mean, &oi_sd);
    record.c_oi_score = score_batch(measured_oi, oi_mean, oi_sd.cwiseMax(1e-30));
    record.worst_capacitance = std::max(record.c_oo_score.worst_abs_error / stage.c_oo_scale,
                                        record.c_oi_score.worst_abs_error / stage.c_oi_scale);
    Eigen::VectorXd miss = ((oo_mean - measured_oo).cwiseAbs() / stage.c_oo_scale)
                               .cwiseMax((oi_mean - measured_oi).cwiseAbs() / stage.c_oi_scale);
    Eigen::Index worst = 0;
    miss.maxCoeff(&worst);
    record.worst_capacitance_vi = batch[good[worst]].vi;
    record.worst_capacitance_vo = batch[good[worst]].vo;
    return record;
}

// Measures the points, tests them against the fit they have not joined yet,
// joins them and fits again. The record is kept with the stage.
const RoundRecord& join_batch(SampledStage& stage, const CellContext& context, const Rows& volts, int round,
                              const std::string& name, const SamplingOptions& options, JobPool& pool) {
    auto batch = measure_stage_points(stage, context, volts, round, options, pool);
    RoundRecord record = test_batch(stage, batch, round);
    stage.points.insert(stage.points.end(), batch.begin(), batch.end());
    stage.rounds.push_back(record);
    std::cerr << "[sds] " << stage_label(stage) << ": " << name << ", " << record.points << " points ("
              << record.failed << " failed), worst current " << format_number(100 * record.worst_current)
              << "% of switching at (" << format_number(record.worst_current_vi) << ", "
              << format_number(record.worst_current_vo) << ") V, worst capacitance "
              << format_number(100 * record.worst_capacitance) << "% of the entry's largest at ("
              << format_number(record.worst_capacitance_vi) << ", "
              << format_number(record.worst_capacitance_vo) << ") V\n";

    fit_all(stage);
    update_scales(stage, options);
    return stage.rounds.back();
}

// On more than two axes the sd cannot be predicted at every grid node each
// round, so each round scores a fixed-seed subset of the free nodes.
Eigen::MatrixXd round_subset(const Eigen::MatrixXd& candidates, const SamplingOptions& options, int round) {
    const auto rows = candidate_subset(static_cast<int>(candidates.rows()), options.candidate_subset,
                                       options.candidate_seed + static_cast<unsigned>(round));
    Eigen::MatrixXd subset(rows.size(), candidates.cols());
    for (size_t i = 0; i < rows.size(); ++i) subset.row(i) = candidates.row(rows[i]);
    return subset;
}

void run_rounds(SampledStage& stage, const CellContext& context, const SamplingOptions& options, JobPool& pool) {
    const Eigen::MatrixXd all = round_candidates(stage, options);
    for (int round = 1; round <= options.max_rounds && !stage.converged; ++round) {
        const Eigen::MatrixXd subset = stage.dims() > 2 ? round_subset(all, options, round) : Eigen::MatrixXd();
        const Eigen::MatrixXd& candidates = stage.dims() > 2 ? subset : all;
        auto chosen = choose_batch(stage, candidates, options);
        if (chosen.empty()) {
            stage.failure = "no candidate point is left in round " + std::to_string(round);
            return;
        }
        Eigen::MatrixXd unit(chosen.size(), candidates.cols());
        for (size_t i = 0; i < chosen.size(); ++i) unit.row(i) = candidates.row(chosen[i]);
        const RoundRecord& record =
            join_batch(stage, context, to_rows(stage, unit), round, "round " + std::to_string(round), options, pool);
        stage.converged = batch_meets_targets(record, options);
    }
    if (!stage.converged) {
        stage.failure = "targets not met after " + std::to_string(options.max_rounds) + " rounds";
        if (!stage.rounds.empty())
            stage.failure += "; last batch worst current " + format_number(100 * stage.rounds.back().worst_current) +
                             "% of switching, worst capacitance " +
                             format_number(100 * stage.rounds.back().worst_capacitance) + "% of the entry's largest";
    }
}

// ==== grids ===================================================================
// Means only on the grid of a stacked stage, whose sd over every node would
// cost a solve per node and fit.
void fill_stacked_grids(SampledStage& stage, const SamplingOptions& options) {
    const int dims = stage.dims(), states = dims - 1, quantities = stacked_quantities(dims);
    std::vector<std::vector<BatchScore>> scores(quantities);
    for (const auto& record : stage.rounds)
        if (record.points > 0)
            for (int q = 0; q < quantities; ++q) scores[q].push_back(record.scores.at(q));
    stage.calibration.assign(quantities, 1.0);
    if (!scores[0].empty())
        for (int q = 0; q < quantities; ++q) stage.calibration[q] = calibration_factor(scores[q]);
    stage.current_calibration = stage.calibration[0];
    stage.c_oi_calibration = stage.calibration[states];
    stage.c_oo_calibration = stage.calibration[states + 1];

    const Eigen::MatrixXd grid = grid_inputs(options.grid_nodes, dims);
    ScopedPhase timer("grids");
    std::vector<Eigen::VectorXd> means(states + 2);
    std::vector<ParallelJob> jobs;
    for (int q = 0; q < states + 2; ++q) jobs.push_back([&, q] { predict_stacked(stage, q, grid, means[q], nullptr); });
    run_in_groups(jobs);
    stage.current = grid_table(stage, means[0], "current");
    stage.stack_current.clear();
    for (int s = 1; s < states; ++s) stage.stack_current.push_back(grid_table(stage, means[s], "stack_current"));
    stage.c_oi = grid_table(stage, means[states], "c_oi");
    stage.c_oo = grid_table(stage, means[states + 1], "c_oo");
}

// The spread is calibrated on the scores of every batch with a tested point.
void fill_grids(SampledStage& stage, const SamplingOptions& options) {
    if (stage.dims() > 2) return fill_stacked_grids(stage, options);
    std::vector<BatchScore> current, c_oo, c_oi;
    for (const auto& record : stage.rounds) {
        if (record.points == 0) continue;
        current.push_back(record.current_score);
        c_oo.push_back(record.c_oo_score);
        c_oi.push_back(record.c_oi_score);
    }
    if (!current.empty()) {
        stage.current_calibration = calibration_factor(current);
        stage.c_oo_calibration = calibration_factor(c_oo);
        stage.c_oi_calibration = calibration_factor(c_oi);
    }
    Eigen::MatrixXd grid = grid_inputs(options.grid_nodes);
    ScopedPhase timer("grids");
    Eigen::VectorXd current_mean, current_sd, c_oo_mean, c_oo_sd, c_oi_mean, c_oi_sd;
    run_together({[&] { stage.current_gp.predict(grid, current_mean, &current_sd); },
                  [&] { stage.c_oo_gp.predict(grid, c_oo_mean, &c_oo_sd); },
                  [&] { stage.c_oi_gp.predict(grid, c_oi_mean, &c_oi_sd); }});
    stage.current = grid_table(stage, current_mean, "current");
    stage.current_sd = grid_table(stage, current_sd * stage.current_calibration, "current_sd");
    stage.c_oo = grid_table(stage, c_oo_mean, "c_oo");
    stage.c_oo_sd = grid_table(stage, c_oo_sd * stage.c_oo_calibration, "c_oo_sd");
    stage.c_oi = grid_table(stage, c_oi_mean, "c_oi");
    stage.c_oi_sd = grid_table(stage, c_oi_sd * stage.c_oi_calibration, "c_oi_sd");
}

// The input row is fitted once, at the end, for the pin-charge cross-check
// and the inner net of a chain.
// Charge of every node from its row of fitted capacitances.
void fill_stacked_input_row(SampledStage& stage, const SamplingOptions& options) {
    const int dims = stage.dims();
    {
        ScopedPhase timer("fits");
        const Eigen::MatrixXd inputs = training_inputs(stage);
        std::vector<ParallelJob> jobs;
        for (int k = 0; k < dims; ++k) {
            std::vector<double> values;
            for (const auto& point : stage.points)
                if (point.ok) values.push_back(point.matrix(0, k));
            for (auto& job : stage.input_gp[k].fit_jobs(inputs, Eigen::Map<Eigen::VectorXd>(values.data(), values.size())))
                jobs.push_back(std::move(job));
        }
        run_in_groups(jobs);
    }

    const Eigen::MatrixXd grid = grid_inputs(options.grid_nodes, dims);
    ScopedPhase timer("grids");
    Eigen::VectorXd mean;
    stage.input_gp[0].predict(grid, mean);
    stage.c_ii = grid_table(stage, mean, "c_ii");
    stage.input_gp[1].predict(grid, mean);
    stage.c_io = grid_table(stage, mean, "c_io");

    auto row_charge = [&](const std::vector<const SurfaceSplitFit*>& row, const std::string& name) {
        std::vector<FittedMean> gradient;
        for (const auto* fit : row)
            gradient.push_back([fit](const Eigen::MatrixXd& points, Eigen::VectorXd& values) { fit->predict(points, values); });
        auto names = axis_names(stage);
        return GridTable(stage.axes(), integrate_fitted_gradient(stage.axes(), gradient, names).values(), names);
    };
    std::vector<std::vector<const SurfaceSplitFit*>> rows(dims);
    for (int k = 0; k < dims; ++k) rows[0].push_back(&stage.input_gp[k]);
    for (int j = 1; j < dims; ++j)
        for (int k = 0; k < dims; ++k) rows[j].push_back(&stage.state_gp[(j - 1) * dims + k]);
    std::vector<GridTable> charges(dims);
    std::vector<ParallelJob> jobs;
    for (int j = 0; j < dims; ++j) jobs.push_back([&, j] { charges[j] = row_charge(rows[j], "q" + std::to_string(j)); });
    run_in_groups(jobs);
    stage.input_charge = charges[0];
    stage.charge = charges[1];
    stage.stack_charge.assign(charges.begin() + 2, charges.end());
}

void fill_input_row(SampledStage& stage, const SamplingOptions& options) {
    if (stage.dims() > 2) return fill_stacked_input_row(stage, options);
    fit_input_row(stage);
    Eigen::MatrixXd grid = grid_inputs(options.grid_nodes);
    ScopedPhase timer("grids");
    Eigen::VectorXd mean;
    stage.c_ii_gp.predict(grid, mean);
    stage.c_ii = grid_table(stage, mean, "c_ii");
    stage.c_io_gp.predict(grid, mean);
    stage.c_io = grid_table(stage, mean, "c_io");
    run_together({[&] { stage.charge = charge_from_fits(stage, stage.c_oo_gp, stage.c_oi_gp, "q_out"); },
                  [&] { stage.input_charge = charge_from_fits(stage, stage.c_io_gp, stage.c_ii_gp, "q_in"); }});
}

// ==== unseen checks ===========================================================
// Dense sweep of a stacked stage: one deck per node of the stack axis, each
// current against its own grid table. The distance to the grid is taken per
// axis, because the grid is a tensor product. The charge ramps run beside
// the sweep.
void run_stacked_checks(SampledStage& stage, const CellContext& context, const SamplingOptions& options,
                        JobPool& pool) {
    if (stage.dims() != 3) throw Error(stage_label(stage) + ": dense sweeps of more than one stack node");
    const int nodes = options.dense_nodes_stacked;
    const auto axes = stage.axes();
    std::vector<std::vector<double>> dense(axes.size());
    for (size_t a = 0; a < axes.size(); ++a) dense[a] = dense_axis(axes[a], nodes);

    // clearance
    double least = std::numeric_limits<double>::infinity();
    for (size_t a = 0; a < axes.size(); ++a)
        for (double v : dense[a]) {
            const double k = std::round((v - axes[a].min) / axes[a].step());
            least = std::min(least, std::abs(v - (axes[a].min + k * axes[a].step())));
        }
    for (const auto& point : stage.points) {
        if (!point.ok) continue;
        const auto volts = point_volts(point);
        double apart = 0.0;
        for (size_t a = 0; a < axes.size(); ++a) {
            double nearest = std::numeric_limits<double>::infinity();
            for (double v : dense[a]) nearest = std::min(nearest, std::abs(v - volts[a]));
            apart = std::max(apart, nearest);
        }
        least = std::min(least, apart);
    }

    std::vector<Job> jobs;
    for (int s = 0; s < nodes; ++s)
        jobs.push_back(stacked_dense_job(context, stage.arc, stage.nets, {dense[2][s]}, axes[0], axes[1], nodes,
                                         stage_label(stage) + "/dense" + std::to_string(s)));
    jobs.push_back(stacked_charge_job(context, stage, options));
    stage.runs += static_cast<int>(jobs.size());
    auto results = pool.run(jobs);

    ScopedPhase timer("grids");
    std::vector<StackedDensePoint> points;
    for (int s = 0; s < nodes; ++s) {
        require_ok(jobs[s], results[s]);
        std::vector<std::vector<double>> currents;
        try {
            currents = stacked_dense_currents(results[s].tables.at("dense.txt"), axes[0], nodes, 1);
        } catch (const Error& problem) {
            throw Error(jobs[s].label + ": " + problem.what());
        }
        for (size_t r = 0; r < currents.size(); ++r)
            points.push_back({{dense[0][r % nodes], dense[1][r / nodes], dense[2][s]}, currents[r]});
    }
    std::vector<GridTable> tables = {stage.current};
    tables.insert(tables.end(), stage.stack_current.begin(), stage.stack_current.end());
    const DenseCheck judged = stacked_dense_worst(points, tables, stage.switching_current, options.current_target);
    stage.dense = judged;
    stage.dense.least_distance = least;
    stage.dense.clearance = options.dense_clearance;
    stage.dense.clear = least > options.dense_clearance;
    stage.dense.nodes = nodes;
    std::vector<std::vector<double>> where;
    std::vector<double> measured;
    for (const auto& point : points) {
        where.push_back(point.volts);
        measured.push_back(point.measured[0]);
    }

    // output current against the calibrated sd
    Eigen::MatrixXd inputs(where.size(), 3);
    for (size_t r = 0; r < where.size(); ++r) inputs.row(r) = stage.normalise(where[r]);
    judge_spread(stage, inputs, where, measured, stage.dense);

    read_stacked_charges(jobs.back(), results.back(), stage, options);
    std::cerr << "[sds] " << stage_label(stage) << ": dense sweep of " << nodes << " nodes per axis worst "
              << format_number(100 * stage.dense.worst_error) << "% of switching ("
              << (stage.dense.ok ? "pass" : "FAIL") << ") at (" << format_number(stage.dense.worst_at_vi) << ", "
              << format_number(stage.dense.worst_at_vo) << ") V, " << format_number(100 * stage.dense.within_two_sd)
              << "% within two sd, nearest fitted or grid point " << format_number(1e3 * stage.dense.least_distance)
              << " mV (" << (stage.dense.clear ? "pass" : "FAIL") << ")\n";
}

void run_unseen_checks(SampledStage& stage, const CellContext& context, const SamplingOptions& options,
                       JobPool& pool) {
    if (stage.dims() > 2) return run_stacked_checks(stage, context, options, pool);
    check_clearance(stage, options);
    std::vector<Job> checks = {dense_job(context, stage, options), charge_job(context, stage, options)};
    stage.runs += static_cast<int>(checks.size());
    auto results = pool.run(checks);
    stage.dense = read_dense(checks[0], results[0], stage, options);
    read_charge_ramps(checks[1], results[1], stage, options);
    std::cerr << "[sds] " << stage_label(stage) << ": dense sweep worst " << format_number(100 * stage.dense.worst_error)
              << "% of switching (" << (stage.dense.ok ? "pass" : "FAIL") << "), "
              << format_number(100 * stage.dense.within_two_sd) << "% within two sd, nearest fitted or grid point "
              << format_number(1e3 * stage.dense.least_distance) << " mV (" << (stage.dense.clear ? "pass" : "FAIL")
              << "); charge ramps "
              << (stage.charges_ok ? "pass" : "FAIL") << "\n";
}

void finish_stage(SampledStage& stage, const CellContext& context, const SamplingOptions& options, JobPool& pool) {
    fill_grids(stage, options);
    fill_input_row(stage, options);
    run_unseen_checks(stage, context, options, pool);
}

}  // namespace

namespace {
void refine_dense(SampledStage& stage, const CellContext& context, const SamplingOptions& options, JobPool& pool);
}  // namespace

SampledStage sample_stage(const CellContext& context, const ArcSpec& arc, double fastest_ramp,
                          double smallest_load, const SamplingOptions& options, JobPool& pool) {
    SampledStage stage;
    stage.cell = context.cell;
    stage.corner = context.corner.name;
    stage.arc = arc;
    stage.vdd = context.corner.vdd;

    const auto& stages = context.structure.stages;
    if (stages.size() == 1 && !stages.front().stack_nodes.empty()) {
        stage.nets = stage_nets(context, arc);
        const CellContext ported = with_ports(context, {stage.nets.begin() + 2, stage.nets.end()});
        place_stacked_axes(stage, ported, context, fastest_ramp, smallest_load, options, pool);
        fit_first_design(stage, ported, options, pool);
        run_rounds(stage, ported, options, pool);
        finish_stage(stage, ported, options, pool);
        return stage;
    }
    place_axes(stage, context, fastest_ramp, smallest_load, options, pool);
    fit_first_design(stage, context, options, pool);
    run_rounds(stage, context, options, pool);
    finish_stage(stage, context, options, pool);
    refine_dense(stage, context, options, pool);
    return stage;
}

SampledStage sample_stage_on(const CellContext& context, const ArcSpec& arc, const Axis& input_axis,
                             const Axis& output_axis, const SamplingOptions& options, JobPool& pool) {
    if (input_axis.count != options.grid_nodes || output_axis.count != options.grid_nodes)
        throw Error(context.cell + ": stage axes of " + std::to_string(input_axis.count) + " and " +
                    std::to_string(output_axis.count) + " nodes, the grid has " +
                    std::to_string(options.grid_nodes));
    SampledStage stage;
    stage.cell = context.cell;
    stage.corner = context.corner.name;
    stage.arc = arc;
    stage.vdd = context.corner.vdd;
    set_axes(stage, input_axis, output_axis);
    std::cerr << "[sds] " << stage_label(stage) << ": input axis " << format_number(input_axis.min) << " to "
              << format_number(input_axis.max) << " V, output axis " << format_number(output_axis.min) << " to "
              << format_number(output_axis.max) << " V\n";
    fit_first_design(stage, context, options, pool);
    run_rounds(stage, context, options, pool);
    finish_stage(stage, context, options, pool);
    refine_dense(stage, context, options, pool);
    return stage;
}

// ==== refinement ==============================================================
namespace {

// Rows of every node's voltage that a target's edge visits: the path on two
// axes, the states on more.
Rows target_rows(const SampledStage& stage, const RefineTarget& target) {
    const int dims = stage.dims();
    if (dims == 2) {
        if (target.path.empty()) throw Error("refinement points: a check transient without a path");
        Rows rows;
        for (const auto& [vi, vo] : target.path) {
            if (!std::isfinite(vi) || !std::isfinite(vo))
                throw Error("refinement points: a path voltage that is not a number");
            rows.push_back({vi, vo});
        }
        return rows;
    }
    if (target.states.empty()) throw Error("refinement points: a check transient without its states");
    const auto axes = stage.axes();
    for (const auto& row : target.states) {
        if (static_cast<int>(row.size()) != dims)
            throw Error("refinement points: a state of " + std::to_string(row.size()) + " voltages on " +
                        std::to_string(dims) + " axes");
        for (int a = 0; a < dims; ++a) {
            if (!std::isfinite(row[a])) throw Error("refinement points: a state voltage that is not a number");
            const double slack = 1e-9 * (axes[a].max - axes[a].min);
            if (row[a] < axes[a].min - slack || row[a] > axes[a].max + slack)
                throw Error("refinement points: state " + format_number(row[a]) + " V of axis " + std::to_string(a) +
                            " is off the grid");
        }
    }
    return target.states;
}

}  // namespace

// A path on two axes may leave the grid where the corners of a dense sweep
// cell lie, so only its nodes on the grid are taken. The states of a stage
// with stack nodes come from the evaluator, which stays on the grid, so a
// state off it throws.
std::vector<std::vector<double>> refinement_points(const SampledStage& stage, std::vector<RefineTarget> targets,
                                                   const SamplingOptions& options) {
    const int nodes = options.grid_nodes, dims = stage.dims();
    if (nodes < 2 || options.batch < 0) throw Error("refinement points: bad grid or batch size");
    const double step = 1.0 / (nodes - 1);
    for (const auto& target : targets)
        if (!std::isfinite(target.share)) throw Error("refinement points: a share that is not a number");
    std::stable_sort(targets.begin(), targets.end(),
                     [](const RefineTarget& a, const RefineTarget& b) { return a.share > b.share; });

    // nearest grid node of the path every quarter step, in path order
    std::vector<Eigen::RowVectorXd> along;
    auto visit = [&](const Eigen::RowVectorXd& unit) {
        Eigen::RowVectorXd node(dims);
        for (int a = 0; a < dims; ++a) {
            const long k = std::lround(unit(a) / step);
            if (k < 0 || k >= nodes) return;
            node(a) = k * step;
        }
        if (on_output_rail(stage, grid_volts(stage, node)(0, 1))) return;
        if (dims > 2 && on_split_plane(stage, node)) return;
        if (along.empty() || along.back() != node) along.push_back(node);
    };
    for (const auto& target : targets) {
        const Rows rows = target_rows(stage, target);
        Eigen::RowVectorXd previous = stage.normalise(rows.front());
        for (const auto& row : rows) {
            const Eigen::RowVectorXd unit = stage.normalise(row);
            const double reach = (unit - previous).cwiseAbs().maxCoeff();
            const int pieces = std::max(1, static_cast<int>(std::ceil(reach / (0.25 * step))));
            for (int p = 1; p <= pieces; ++p) visit(previous + (unit - previous) * (double(p) / pieces));
            previous = unit;
        }
    }

    // earlier nodes first, with the same spacing as the sampling rounds
    Eigen::MatrixXd candidates(along.size(), dims);
    Eigen::VectorXd order(along.size());
    for (size_t r = 0; r < along.size(); ++r) {
        candidates.row(r) = along[r];
        order(r) = static_cast<double>(along.size() - r);
    }
    auto chosen = select_batch(candidates, order, existing_points(stage), options.batch, point_spacing(options));
    Eigen::MatrixXd unit(chosen.size(), dims);
    for (size_t r = 0; r < chosen.size(); ++r) unit.row(r) = candidates.row(chosen[r]);
    return to_rows(stage, unit);
}

std::vector<std::vector<double>> dense_refinement_points(const SampledStage& stage, const SamplingOptions& options) {
    std::vector<RefineTarget> targets;
    const double half_input = 0.5 * stage.input_axis.step(), half_output = 0.5 * stage.output_axis.step();
    for (const auto& [at, error] : stage.dense.beyond) {
        RefineTarget target;
        target.share = error;
        const auto [vi, vo] = at;
        target.path = {{vi - half_input, vo - half_output}, {vi + half_input, vo - half_output},
                       {vi + half_input, vo + half_output}, {vi - half_input, vo + half_output}};
        targets.push_back(target);
    }
    if (targets.empty()) return {};
    return refinement_points(stage, targets, options);
}

namespace {

// While the dense sweep misses, a round around its worst points, and then a
// new sweep two nodes coarser, so that no node of the earlier sweep is
// tested again.
void refine_dense(SampledStage& stage, const CellContext& context, const SamplingOptions& options, JobPool& pool) {
    SamplingOptions sweep = options;
    for (int extra = 1; extra <= options.dense_refinements && stage.dense.clear && !stage.dense.ok; ++extra) {
        auto rows = dense_refinement_points(stage, sweep);
        if (rows.empty()) return;
        const int round = stage.rounds.empty() ? 1 : stage.rounds.back().round + 1;
        std::cerr << "[sds] " << stage_label(stage) << ": dense sweep worst "
                  << format_number(100 * stage.dense.worst_error) << "% of switching, "
                  << stage.dense.beyond.size() << " points past the limit\n";
        join_batch(stage, context, rows, round,
                   "dense refinement round " + std::to_string(extra) + " (round " + std::to_string(round) + ")",
                   options, pool);
        stage.rounds.back().dense_refinement = true;
        sweep.dense_nodes -= 2;
        finish_stage(stage, context, sweep, pool);
    }
}

}  // namespace

void refine_stage(SampledStage& stage, const CellContext& context, const std::vector<RefineTarget>& targets,
                  const SamplingOptions& options, JobPool& pool) {
    const auto rows = refinement_points(stage, targets, options);
    if (rows.empty())
        throw Error(stage_label(stage) + ": no grid node along the missed check transients is free to refine");
    int number = 1;
    for (const auto& record : stage.rounds)
        if (record.refinement) ++number;
    const int round = stage.rounds.empty() ? 1 : stage.rounds.back().round + 1;

    // the decks of a stage with stack nodes force them through their ports
    const bool stacked = stage.dims() > 2;
    const CellContext own = stacked ? with_ports(context, {stage.nets.begin() + 2, stage.nets.end()}) : context;
    join_batch(stage, own, rows, round,
               "refinement round " + std::to_string(number) + " (round " + std::to_string(round) + ") around " +
                   std::to_string(targets.size()) + " check transients",
               options, pool);

    RoundRecord& record = stage.rounds.back();
    record.refinement = true;
    record.around = targets;
    for (auto& target : record.around) {
        target.path.clear();
        target.states.clear();
    }

    // the sweep stays at the nodes of the stage's last one
    SamplingOptions sweep = options;
    if (stage.dense.nodes > 0) (stacked ? sweep.dense_nodes_stacked : sweep.dense_nodes) = stage.dense.nodes;
    finish_stage(stage, own, sweep, pool);
}

// ==== evaluator stage =========================================================
DriverStage driver_from(const SampledStage& stage) {
    DriverStage driver;
    driver.axis_names = axis_names(stage);
    driver.current = {stage.current};
    driver.charge = {stage.charge};
    driver.current.insert(driver.current.end(), stage.stack_current.begin(), stage.stack_current.end());
    driver.charge.insert(driver.charge.end(), stage.stack_charge.begin(), stage.stack_charge.end());
    check_stage(driver);
    return driver;
}

std::vector<long> visited_nodes(const SampledStage& stage, const std::vector<VoltPair>& path, int reach) {
    const Axis& in = stage.input_axis;
    const Axis& out = stage.output_axis;
    if (reach < 1) throw Error(stage_label(stage) + ": visited nodes need a reach of at least one node");
    std::vector<char> taken(static_cast<size_t>(in.count) * out.count, 0);
    std::vector<long> nodes;
    auto cell_of = [](const Axis& axis, double position) {
        return std::min(axis.count - 2, static_cast<int>(std::floor(position)));
    };
    auto visit = [&](double ui, double uo) {
        const int i = cell_of(in, ui), j = cell_of(out, uo);
        for (int a = std::max(0, i - reach + 1); a <= std::min(in.count - 1, i + reach); ++a)
            for (int b = std::max(0, j - reach + 1); b <= std::min(out.count - 1, j + reach); ++b) {
                const long flat = static_cast<long>(a) * out.count + b;
                if (!taken[flat]) nodes.push_back(flat);
                taken[flat] = 1;
            }
    };
    double previous_i = 0.0, previous_o = 0.0;
    for (size_t k = 0; k < path.size(); ++k) {
        const auto [vi, vo] = path[k];
        if (!std::isfinite(vi) || !std::isfinite(vo)) throw Error(stage_label(stage) + ": a path point that is not a number");
        const double ui = (vi - in.min) / in.step(), uo = (vo - out.min) / out.step();
        const double slack = 1e-12 * (in.count + out.count);
        if (ui < -slack || ui > in.count - 1 + slack || uo < -slack || uo > out.count - 1 + slack)
            throw Error(stage_label(stage) + ": path point (" + format_number(vi) + ", " + format_number(vo) +
                        ") V is off the grid");
        const double clamped_i = std::clamp(ui, 0.0, in.count - 1.0), clamped_o = std::clamp(uo, 0.0, out.count - 1.0);
        if (k == 0) {
            previous_i = clamped_i;
            previous_o = clamped_o;
        }
        const double reach_along = std::max(std::abs(clamped_i - previous_i), std::abs(clamped_o - previous_o));
        const int pieces = std::max(1, static_cast<int>(std::ceil(reach_along / 0.5)));
        for (int p = 1; p <= pieces; ++p)
            visit(previous_i + (clamped_i - previous_i) * p / pieces, previous_o + (clamped_o - previous_o) * p / pieces);
        previous_i = clamped_i;
        previous_o = clamped_o;
    }
    return nodes;
}

std::vector<long> visited_stacked_nodes(const SampledStage& stage, const std::vector<std::vector<double>>& states,
                                        int reach) {
    const auto axes = stage.axes();
    const int dims = stage.dims();
    if (reach < 1) throw Error(stage_label(stage) + ": visited nodes need a reach of at least one node");
    long total = 1;
    for (const auto& axis : axes) total *= axis.count;
    std::vector<char> taken(total, 0);
    std::vector<long> nodes;

    // every node of the block of (2 reach)^D nodes around the cell of a point
    auto visit = [&](const std::vector<double>& position) {
        std::vector<int> low(dims), high(dims), at(dims);
        for (int a = 0; a < dims; ++a) {
            const int cell = std::min(axes[a].count - 2, static_cast<int>(std::floor(position[a])));
            low[a] = std::max(0, cell - reach + 1);
            high[a] = std::min(axes[a].count - 1, cell + reach);
            at[a] = low[a];
        }
        while (true) {
            long flat = 0;
            for (int a = 0; a < dims; ++a) flat = flat * axes[a].count + at[a];
            if (!taken[flat]) nodes.push_back(flat);
            taken[flat] = 1;
            int a = dims - 1;
            while (a >= 0 && at[a] == high[a]) at[a] = low[a], --a;
            if (a < 0) break;
            ++at[a];
        }
    };
    std::vector<double> previous(dims);
    for (size_t k = 0; k < states.size(); ++k) {
        if (static_cast<int>(states[k].size()) != dims)
            throw Error(stage_label(stage) + ": a state row of " + std::to_string(states[k].size()) + " voltages");
        std::vector<double> position(dims);
        const double slack = 1e-12 * dims * axes[0].count;
        for (int a = 0; a < dims; ++a) {
            const double v = states[k][a];
            if (!std::isfinite(v)) throw Error(stage_label(stage) + ": a path point that is not a number");
            const double u = (v - axes[a].min) / axes[a].step();
            if (u < -slack || u > axes[a].count - 1 + slack)
                throw Error(stage_label(stage) + ": path point " + format_number(v) + " V of axis " +
                            std::to_string(a) + " is off the grid");
            position[a] = std::clamp(u, 0.0, axes[a].count - 1.0);
        }
        if (k == 0) previous = position;
        double along = 0.0;
        for (int a = 0; a < dims; ++a) along = std::max(along, std::abs(position[a] - previous[a]));
        const int pieces = std::max(1, static_cast<int>(std::ceil(along / 0.5)));
        for (int p = 1; p <= pieces; ++p) {
            std::vector<double> step(dims);
            for (int a = 0; a < dims; ++a) step[a] = previous[a] + (position[a] - previous[a]) * p / pieces;
            visit(step);
        }
        previous = position;
    }
    return nodes;
}

namespace {

// Draws of a stacked stage: every state current and every state row of the
// matrix drawn jointly at the nodes, the charges integrated from the drawn
// deviations of their rows.
std::vector<DriverStage> stacked_posterior(const SampledStage& stage, int count, unsigned seed,
                                           const std::vector<long>& nodes) {
    if (nodes.empty()) throw Error(stage_label(stage) + ": posterior draws of a stacked stage need the visited nodes");
    const int dims = stage.dims(), states = dims - 1, quantities = stacked_quantities(dims);
    const Eigen::MatrixXd grid = grid_inputs(stage.input_axis.count, dims);
    Eigen::MatrixXd at(nodes.size(), dims);
    for (size_t r = 0; r < nodes.size(); ++r) {
        if (nodes[r] < 0 || nodes[r] >= grid.rows()) throw Error(stage_label(stage) + ": a drawn node off the grid");
        at.row(r) = grid.row(nodes[r]);
    }
    std::vector<Eigen::MatrixXd> draws(quantities);
    std::vector<Eigen::VectorXd> means(quantities);
    std::vector<ParallelJob> jobs;
    for (int q = 0; q < quantities; ++q)
        jobs.push_back([&, q] {
            const unsigned own = seed + static_cast<unsigned>(q);
            if (q == 0) draws[q] = stage.current_gp.sample(at, count, own);
            else if (q < states) draws[q] = stage.stack_current_fit[q - 1].sample(at, count, own);
            else draws[q] = stage.state_gp[q - states].sample(at, count, own);
            predict_stacked(stage, q, at, means[q], nullptr);
        });
    run_in_groups(jobs);

    const auto axes = stage.axes();
    std::vector<DriverStage> drivers;
    for (int s = 0; s < count; ++s) {
        std::vector<GridTable> shift(quantities);
        for (int q = 0; q < quantities; ++q) {
            Eigen::VectorXd deviation = Eigen::VectorXd::Zero(grid.rows());
            for (size_t r = 0; r < nodes.size(); ++r)
                deviation(nodes[r]) = stage.calibration.at(q) * (draws[q](r, s) - means[q](r));
            shift[q] = grid_table(stage, deviation, "deviation");
        }
        DriverStage driver = driver_from(stage);
        for (int j = 1; j < dims; ++j) {
            std::vector<FittedMean> gradient;
            for (int k = 0; k < dims; ++k) {
                const GridTable* table = &shift[states + (j - 1) * dims + k];
                gradient.push_back([table, axes](const Eigen::MatrixXd& points, Eigen::VectorXd& values) {
                    values.resize(points.rows());
                    std::vector<double> volts(points.cols());
                    for (int r = 0; r < points.rows(); ++r) {
                        for (int a = 0; a < points.cols(); ++a)
                            volts[a] = axes[a].min + points(r, a) * (axes[a].max - axes[a].min);
                        values(r) = table->value(volts.data());
                    }
                });
            }
            const GridTable charge = integrate_fitted_gradient(axes, gradient, axis_names(stage));
            driver.charge[j - 1] = grid_table(stage, driver.charge[j - 1].values() + charge.values(), "charge");
            driver.current[j - 1] = grid_table(stage, driver.current[j - 1].values() + shift[j - 1].values(), "current");
        }
        drivers.push_back(driver);
    }
    return drivers;
}

}  // namespace

std::vector<DriverStage> posterior_drivers(const SampledStage& stage, int count, unsigned seed,
                                           const std::vector<long>& nodes) {
    if (stage.dims() > 2) return stacked_posterior(stage, count, seed, nodes);
    if (stage.input_axis.count != stage.output_axis.count)
        throw Error(stage_label(stage) + ": posterior draws on axes of " + std::to_string(stage.input_axis.count) +
                    " and " + std::to_string(stage.output_axis.count) + " nodes");
    const Eigen::MatrixXd grid = grid_inputs(stage.input_axis.count);
    std::vector<long> rows = nodes;
    if (rows.empty())
        for (long r = 0; r < grid.rows(); ++r) rows.push_back(r);
    Eigen::MatrixXd at(rows.size(), 2);
    for (size_t r = 0; r < rows.size(); ++r) {
        if (rows[r] < 0 || rows[r] >= grid.rows()) throw Error(stage_label(stage) + ": a drawn node off the grid");
        at.row(r) = grid.row(rows[r]);
    }

    Eigen::MatrixXd current, c_oo, c_oi;
    Eigen::VectorXd mean_current, mean_oo, mean_oi;
    run_together({[&] {
                      current = stage.current_gp.sample(at, count, seed);
                      stage.current_gp.predict(at, mean_current);
                  },
                  [&] {
                      c_oo = stage.c_oo_gp.sample(at, count, seed + 1);
                      stage.c_oo_gp.predict(at, mean_oo);
                  },
                  [&] {
                      c_oi = stage.c_oi_gp.sample(at, count, seed + 2);
                      stage.c_oi_gp.predict(at, mean_oi);
                  }});

    // deviations scaled by the calibration factors, on the fitted stage
    std::vector<DriverStage> drivers;
    for (int s = 0; s < count; ++s) {
        Eigen::VectorXd i = Eigen::VectorXd::Zero(grid.rows()), oo = i, oi = i;
        for (size_t r = 0; r < rows.size(); ++r) {
            i(rows[r]) = stage.current_calibration * (current(r, s) - mean_current(r));
            oo(rows[r]) = stage.c_oo_calibration * (c_oo(r, s) - mean_oo(r));
            oi(rows[r]) = stage.c_oi_calibration * (c_oi(r, s) - mean_oi(r));
        }
        GridTable charge_shift = integrate_charge(grid_table(stage, oo, "c_oo"), grid_table(stage, oi, "c_oi"));
        DriverStage driver;
        driver.axis_names = {"v_" + stage.arc.pin, "v_out"};
        driver.current = {grid_table(stage, stage.current.values() + i, "current")};
        driver.charge = {grid_table(stage, stage.charge.values() + charge_shift.values(), "charge")};
        drivers.push_back(driver);
    }
    return drivers;
}

// ==== model file ==============================================================
nlohmann::json stage_json(const SampledStage& stage) {
    using nlohmann::json;
    auto axis = [](const Axis& a) { return json{{"min_V", a.min}, {"max_V", a.max}, {"count", a.count}}; };
    auto values = [](const GridTable& table) {
        return std::vector<double>(table.values().data(), table.values().data() + table.values().size());
    };
    json points = json::array();
    int used = 0, failed = 0;
    for (const auto& p : stage.points) {
        json entry = {{"vi", p.vi}, {"vo", p.vo}, {"round", p.round}, {"ok", p.ok}};
        if (p.ok) {
            ++used;
            entry.update({{"current_A", p.current}, {"c_oo_F", p.c_oo}, {"c_oi_F", p.c_oi}, {"c_io_F", p.c_io},
                          {"c_ii_F", p.c_ii}, {"frequency_spread", p.frequency_spread}});
        } else {
            ++failed;
            entry["error"] = p.error;
        }
        points.push_back(entry);
    }
    json rounds = json::array();
    int refinement_rounds = 0;
    for (const auto& r : stage.rounds) {
        auto score = [](const BatchScore& s) {
            return json{{"worst_abs_error", s.worst_abs_error}, {"rms_ratio", s.rms_ratio},
                        {"coverage_2sd", s.coverage_2sd}, {"count", s.count}};
        };
        json around = json::array();
        for (const auto& target : r.around)
            around.push_back({{"slew_s", target.slew}, {"load_F", target.load},
                              {"input", target.input_rising ? "rise" : "fall"},
                              {"worst_share_of_bound", target.share}});
        if (r.refinement) ++refinement_rounds;
        rounds.push_back({{"round", r.round}, {"refinement", r.refinement}, {"dense_refinement", r.dense_refinement},
                          {"around_check_transients", around},
                          {"points", r.points}, {"failed", r.failed},
                          {"worst_current_of_switching", r.worst_current},
                          {"worst_capacitance_of_entry_largest", r.worst_capacitance},
                          {"worst_capacitance_at_V", {r.worst_capacitance_vi, r.worst_capacitance_vo}},
                          {"worst_current_at_V", {r.worst_current_vi, r.worst_current_vo}},
                          {"current", score(r.current_score)}, {"c_oo", score(r.c_oo_score)},
                          {"c_oi", score(r.c_oi_score)}});
    }
    json charges = json::array();
    for (const auto& c : stage.charges) {
        charges.push_back({{"path", c.path}, {"measured_C", c.measured}, {"model_C", c.model},
                           {"error", c.error}, {"ok", c.ok}});
        if (stage.dims() > 2) charges.back()["floor_C"] = c.floor;
    }
    json model = json{
        {"arc", {{"pin", stage.arc.pin}, {"when", stage.arc.when}, {"negative_unate", stage.arc.negative}}},
        {"axes", {{"input", axis(stage.input_axis)}, {"output", axis(stage.output_axis)}}},
        {"axis_order", "input first, output second; the last axis varies fastest"},
        {"current_sign", "current flows from the cell into its output node"},
        {"probe", {{"lowest_V", stage.probe_low}, {"highest_V", stage.probe_high}}},
        {"ngspice_runs", stage.runs},
        {"points_used", used},
        {"points_failed", failed},
        {"converged", stage.converged},
        {"failure", stage.failure},
        {"switching_current_A", stage.switching_current},
        {"largest_capacitance_F", stage.largest_capacitance},
        {"largest_between_rails_F", {{"c_oo", stage.c_oo_scale}, {"c_oi", stage.c_oi_scale}}},
        {"calibration", {{"current", stage.current_calibration}, {"c_oo", stage.c_oo_calibration},
                         {"c_oi", stage.c_oi_calibration}}},
        {"rounds", rounds},
        {"refinement_rounds", refinement_rounds},
        {"dense_sweep", {{"points", stage.dense.points},
                         {"nodes_per_axis", stage.dense.nodes},
                         {"points_past_limit", stage.dense.beyond.size()},
                         {"worst_error_of_switching", stage.dense.worst_error},
                         {"limit_of_switching", stage.dense.limit},
                         {"ok", stage.dense.ok},
                         {"worst_at_V", {stage.dense.worst_at_vi, stage.dense.worst_at_vo}},
                         {"within_two_calibrated_sd", stage.dense.within_two_sd},
                         {"rms_error_over_calibrated_sd", stage.dense.rms_ratio},
                         {"least_distance_V", stage.dense.least_distance},
                         {"clearance_V", stage.dense.clearance},
                         {"clear", stage.dense.clear},
                         {"distance", "larger of the input and output differences, sweep node to the nearest "
                                      "fitted point or grid node"}}},
        {"charge_ramps", charges},
        {"grids", {{"current_A", values(stage.current)}, {"current_sd_A", values(stage.current_sd)},
                   {"c_oo_F", values(stage.c_oo)}, {"c_oo_sd_F", values(stage.c_oo_sd)},
                   {"c_oi_F", values(stage.c_oi)}, {"c_oi_sd_F", values(stage.c_oi_sd)},
                   {"c_ii_F", values(stage.c_ii)}, {"c_io_F", values(stage.c_io)}}},
        {"points", points}};
    if (stage.dims() == 2) return model;

    // stack nodes
    json stack = json::array();
    for (size_t s = 0; s < stage.stack_axes.size(); ++s) {
        json groups = json::array();
        for (size_t g : groups_of(stage, stage.nets.at(2 + s)))
            groups.push_back({{"far_end", stage.channels[g].other}, {"port", stage.channels[g].port}});
        stack.push_back({{"net", stage.nets.at(2 + s)}, {"axis", axis(stage.stack_axes[s])},
                         {"probe", {{"lowest_V", stage.stack_probe[s].first}, {"highest_V", stage.stack_probe[s].second}}},
                         {"channel_groups", groups},
                         {"current_A", values(stage.stack_current.at(s))},
                         {"charge_C", values(stage.stack_charge.at(s))}});
    }
    model["stack_current_fit"] = {
        {"form", "sum over channel groups, each the current fit or (V_far - V_node) exp(log conductance fit)"},
        {"log_form_below", ChannelCurrentFit::log_below},
        {"current_fit_above", ChannelCurrentFit::plain_above},
        {"of", "the switching current"},
        {"least_conductance_S", ChannelCurrentFit::least_conductance}};
    model["axis_order"] = "input, output, then the stack nodes; the last axis varies fastest";
    model["stack_nodes"] = stack;
    model["calibration"]["every_quantity"] = stage.calibration;
    model["largest_between_rails_F"]["state_entries"] = stage.state_scale;
    return model;
}

// ==== deck jobs ===============================================================
Job inner_force_deck(const CellContext& context, const ArcSpec& arc, const std::vector<InnerCase>& cases) {
    const auto& ports = context.netlist.ports;
    const std::string& inner = context.structure.inner_net;
    if (inner.empty() || std::find(ports.begin(), ports.end(), inner) == ports.end())
        throw Error(context.cell + ": forcing the inner net needs the netlist with the inner port");
    if (cases.empty()) throw Error(context.cell + ": inner-net deck without a case");

    TemplateBlocks blocks;
    std::vector<bool> forced;
    for (size_t k = 0; k < cases.size(); ++k) {
        const std::string tag = std::to_string(k);
        TemplateScope copy;
        copy.values = {{"k", tag},
                       {"vi", format_number(cases[k].input)},
                       {"instance", instance_line(context, "c" + tag, copy_nets(context, arc, tag))}};
        copy.blocks["forced"];
        if (cases[k].forced) copy.blocks["forced"].push_back(TemplateScope{{{"vn", format_number(cases[k].inner)}}, {}});
        blocks["copies"].push_back(copy);
        forced.push_back(cases[k].forced);
    }

    Job job;
    job.label = context.cell + "/" + context.corner.name + "/" + arc.pin + "/inner";
    job.deck = render_template(load_deck_template("force"), deck_values(context), blocks);
    job.result_check = [forced](const JobResult& result) {
        for (size_t k = 0; k < forced.size(); ++k) {
            const std::string tag = std::to_string(k);
            std::vector<std::string> names = {"v(y" + tag + ")", "v(n" + tag + ")"};
            if (forced[k]) names.push_back("i(vn" + tag + ")");
            for (const auto& name : names)
                if (!result.values.count(name)) throw Error(name + " was not printed");
        }
    };
    return job;
}

Job probe_deck(const CellContext& context, const ArcSpec& arc, double ramp, double load) {
    return probe_job(context, arc, ramp, load);
}

Job opac_deck(const CellContext& context, const ArcSpec& arc, const Volts& volts, const std::string& label,
              const SamplingOptions& options) {
    return opac_job(context, arc, volts, label, options);
}

Job dense_deck(const CellContext& context, const SampledStage& stage, const SamplingOptions& options) {
    return dense_job(context, stage, options);
}

Job charge_deck(const CellContext& context, const SampledStage& stage, const SamplingOptions& options) {
    return charge_job(context, stage, options);
}

}  // namespace sds
