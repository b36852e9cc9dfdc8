// ------------------------------------------------------------------------------
// arc.cpp    tables, check transients and confidence of one arc
// ------------------------------------------------------------------------------
#include "flow/arc.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <tuple>
#include <utility>

#include "common/error.hpp"
#include "common/number.hpp"
#include "common/parallel.hpp"
#include "common/phase.hpp"
#include "flow/decks.hpp"
#include "model/evaluator.hpp"
#include "model/measure.hpp"
#include "spice/template.hpp"
#include "surrogate/design.hpp"

namespace sds {

namespace {

// ==== transistor check transients =============================================
// The transistor runs set their own length: each deck starts with a window
// from the load and the measured switching current and is run again with the
// window doubled, a fixed number of times, until every output has settled
// within the band of its final rail. The model's delay plays no part, so a
// model that is far too fast is measured, not cut short.
struct CheckDeck {
    bool input_rising = true;
    std::vector<size_t> cases;  // into arc.checks
    double window = 0.0;        // s from the ramp start to the stop time
    int extensions = 0;
};

const double check_start = 20e-12;

// First window: the ramp and this many times load x vdd / switching current.
const double settle_charge_times = 5.0;

Job check_job(const CellContext& context, const ArcResult& arc, const LibertyHeader& header,
              const CheckDeck& deck) {
    const double vdd = context.corner.vdd;
    const Thresholds t = thresholds_of(header);
    const double stop = check_start + deck.window;
    double shortest = 1.0;
    for (size_t k : deck.cases)
        shortest = std::min(shortest, full_ramp_time(arc.checks[k].slew, header, arc.checks[k].input_rising));

    // the final value is read one step before the stop time, which ngspice
    // may not land on exactly
    const double settle_at = stop - shortest / 50;
    auto values = deck_values(context);
    values["step"] = format_number(shortest / 50);
    values["stop"] = format_number(stop);
    values["settle_at"] = format_number(settle_at);

    // copies with their thresholds and edges
    TemplateBlocks blocks;
    for (size_t k : deck.cases) {
        const CheckCase& check = arc.checks[k];
        bool output_rising = check.input_rising != arc.spec.negative;
        double ramp = full_ramp_time(check.slew, header, check.input_rising);
        TemplateScope copy = ramp_copy(context, arc.spec, std::to_string(k), check.input_rising ? 0.0 : vdd,
                                       check_start, ramp, check.load);
        copy.values["input_edge"] = check.input_rising ? "rise" : "fall";
        copy.values["output_edge"] = output_rising ? "rise" : "fall";
        copy.values["input_level"] = format_number((check.input_rising ? t.input_rise : t.input_fall) * vdd);
        copy.values["output_level"] = format_number((output_rising ? t.output_rise : t.output_fall) * vdd);
        copy.values["slew_lower"] = format_number((output_rising ? t.slew_lower_rise : t.slew_lower_fall) * vdd);
        copy.values["slew_upper"] = format_number((output_rising ? t.slew_upper_rise : t.slew_upper_fall) * vdd);
        blocks["copies"].push_back(copy);
    }
    Job job;
    job.label = context.cell + "/" + context.corner.name + "/" + arc.spec.pin + "/checks-" +
                (deck.input_rising ? "rise" : "fall") + (deck.extensions ? "-x" + std::to_string(deck.extensions) : "");
    job.deck = render_template(load_deck_template("checks"), values, blocks);
    job.result_check = [cases = deck.cases](const JobResult& result) {
        for (size_t k : cases)
            for (const char* name : {"tin", "tout", "tlow", "thigh", "yend"})
                if (!result.values.count(name + std::to_string(k)))
                    throw Error(name + std::to_string(k) + " not measured");
    };
    return job;
}

// Rise and fall capacitance of the pin from its charge over each edge.
std::pair<double, double> pin_capacitances(const JobResult& result, double vdd) {
    for (const char* name : {"qin0", "qin1"})
        if (!result.values.count(name)) throw Error(std::string(name) + " not measured");

    // source current flows into its + terminal, so charging the pin is negative
    double rise = -result.values.at("qin0") / vdd;
    double fall = result.values.at("qin1") / vdd;
    if (!(rise > 0) || !(fall > 0)) throw Error("pin charge has the wrong sign");
    return {rise, fall};
}

Job pin_capacitance_job(const CellContext& context, const LibertyHeader& header, const ArcResult& arc) {
    const double vdd = context.corner.vdd;
    const double start = 20e-12, slew = 100e-12;
    const double load = std::sqrt(arc.max_capacitance * 0.5e-15);
    TemplateBlocks blocks;
    double stop = 0.0;
    for (int edge = 0; edge < 2; ++edge) {
        bool rising = edge == 0;
        double ramp = full_ramp_time(slew, header, rising);
        stop = std::max(stop, start + ramp);
        blocks["copies"].push_back(
            ramp_copy(context, arc.spec, std::to_string(edge), rising ? 0.0 : vdd, start, ramp, load));
    }
    auto values = deck_values(context);
    values["stop"] = format_number(stop + 2e-9);
    Job job;
    job.label = context.cell + "/" + context.corner.name + "/" + arc.spec.pin + "/pincap";
    job.deck = render_template(load_deck_template("pincap"), values, blocks);
    job.result_check = [vdd](const JobResult& result) { pin_capacitances(result, vdd); };
    return job;
}

void read_pin_capacitance(const Job& job, const JobResult& result, double vdd, ArcResult& arc) {
    require_ok(job, result);
    try {
        std::tie(arc.pin_rise_capacitance, arc.pin_fall_capacitance) = pin_capacitances(result, vdd);
    } catch (const Error& problem) {
        throw Error(job.label + ": " + problem.what());
    }
}

void read_checks(const Job& job, const JobResult& result, const CheckDeck& deck, const LibertyHeader& header,
                 const ArcSettings& settings, ArcResult& arc) {
    const Thresholds t = thresholds_of(header);
    for (size_t k : deck.cases) {
        auto& check = arc.checks[k];
        std::string tag = std::to_string(k);
        for (const char* name : {"tin", "tout", "tlow", "thigh"})
            if (!result.values.count(name + tag)) throw Error(job.label + ": " + name + tag + " not measured");
        check.spice_delay = result.values.at("tout" + tag) - result.values.at("tin" + tag);
        check.spice_slew = std::abs(result.values.at("thigh" + tag) - result.values.at("tlow" + tag)) / t.derate;
        judge_check(check, settings);
    }
}

// Check transients of both input edges and the pin charge, all decks at once.
// The check loads span load_min to check_load_max.
void run_transistor_decks(const CellContext& context, const StageChain& chain, const DriverStage& driver,
                          const LibertyHeader& header, ArcResult& arc, const ArcSettings& settings,
                          double check_load_max, JobPool& pool, int& runs) {
    const double vdd = context.corner.vdd;
    const double switching_current = output_switching_current(chain);
    Eigen::MatrixXd design = space_filling(2, settings.checks, settings.seed);

    // model figures
    std::vector<CheckDeck> decks(2);
    for (int edge = 0; edge < 2; ++edge) decks[edge].input_rising = edge == 0;
    for (int c = 0; c < design.rows(); ++c) {
        ScopedPhase timer("checks");
        double slew = settings.slew_min * std::pow(settings.slew_max / settings.slew_min, design(c, 0));
        double load = settings.load_min * std::pow(check_load_max / settings.load_min, design(c, 1));
        for (int edge = 0; edge < 2; ++edge) {
            CheckCase check;
            check.slew = slew;
            check.load = load;
            check.input_rising = edge == 0;
            bool output_rising = check.input_rising != arc.spec.negative;
            auto point = evaluate_edge(driver, header, vdd, check.input_rising, output_rising, slew, load);
            if (!point.ok) throw Error("evaluator failed at a check point: " + point.error);
            check.model_delay = point.delay;
            check.model_slew = point.slew;
            decks[edge].cases.push_back(arc.checks.size());
            decks[edge].window = std::max(decks[edge].window, full_ramp_time(slew, header, check.input_rising) +
                                                                  settle_charge_times * load * vdd /
                                                                      switching_current);
            arc.checks.push_back(check);
        }
    }

    for (const auto& deck : decks)
        if (!std::isfinite(deck.window) || !(deck.window > 0))
            throw Error("check transients: no usable first window from a switching current of " +
                        format_number(switching_current) + " A");

    // first runs, then longer runs of any deck whose outputs have not settled
    Job pin_job = pin_capacitance_job(context, header, arc);
    std::vector<size_t> open = {0, 1};
    bool first = true;
    while (!open.empty()) {
        std::vector<Job> batch;
        for (size_t d : open) batch.push_back(check_job(context, arc, header, decks[d]));
        if (first) batch.push_back(pin_job);
        runs += static_cast<int>(batch.size());
        auto results = pool.run(batch);
        if (first) read_pin_capacitance(pin_job, results.back(), vdd, arc);
        first = false;

        // A window too short also fails the run, because the crossings it
        // measures never come, so the settled outputs are read first.
        std::vector<size_t> still_open;
        for (size_t i = 0; i < open.size(); ++i) {
            CheckDeck& deck = decks[open[i]];
            if (results[i].lost) require_ok(batch[i], results[i]);
            std::vector<size_t> unsettled;
            for (size_t k : deck.cases) {
                std::string name = "yend" + std::to_string(k);
                auto end = results[i].values.find(name);
                if (end == results[i].values.end()) {
                    require_ok(batch[i], results[i]);
                    throw Error(batch[i].label + ": " + name + " not measured");
                }
                bool output_rising = arc.checks[k].input_rising != arc.spec.negative;
                if (!output_settled(end->second, output_rising, vdd, settings.settle_band)) unsettled.push_back(k);
            }
            if (unsettled.empty()) {
                require_ok(batch[i], results[i]);
                read_checks(batch[i], results[i], deck, header, settings, arc);
                continue;
            }
            if (deck.extensions == settings.settle_extensions)
                throw Error(batch[i].label + ": " + std::to_string(unsettled.size()) +
                            " outputs still outside " + format_number(100 * settings.settle_band) +
                            "% of the rail after " + format_number(deck.window * 1e9) + " ns");
            std::cerr << "[sds] " << batch[i].label << ": " << unsettled.size() << " outputs not settled after "
                      << format_number(deck.window * 1e9) << " ns, run again with the window doubled\n";
            deck.window *= 2;
            ++deck.extensions;
            ++arc.check_extensions;
            still_open.push_back(open[i]);
        }
        open = still_open;
    }
}

// ==== confidence ==============================================================
void run_confidence(const StageChain& chain, const LibertyHeader& header, ArcResult& arc,
                    const ArcSettings& settings) {
    ScopedPhase timer("confidence");
    const SampledStage& stage = chain.stages.back();
    const int n = settings.confidence_points;
    auto slew_at = [&](int i) { return settings.slew_min * std::pow(settings.slew_max / settings.slew_min, double(i) / (n - 1)); };
    auto load_at = [&](int j) {
        return settings.load_min * std::pow(arc.max_capacitance / settings.load_min, double(j) / (n - 1));
    };

    // the draws are taken on the grid nodes that the fitted model's edges visit
    const DriverStage fitted = chain_driver(chain);
    std::vector<std::vector<double>> visited;
    for (int edge = 0; edge < 2; ++edge)
        for (int i = 0; i < n; ++i)
            for (int j = 0; j < n; ++j) {
                auto states = edge_states(fitted, header, stage.vdd, edge == 0, (edge == 0) != arc.spec.negative,
                                          slew_at(i), load_at(j));
                visited.insert(visited.end(), states.begin(), states.end());
            }
    auto drivers = chain_posterior(chain, settings.posterior_samples, settings.seed, visited);
    for (int edge = 0; edge < 2; ++edge) {
        bool input_rising = edge == 0;
        bool output_rising = input_rising != arc.spec.negative;
        for (int i = 0; i < n; ++i) {
            for (int j = 0; j < n; ++j) {
                ConfidencePoint point;
                point.input_rising = input_rising;
                point.slew = slew_at(i);
                point.load = load_at(j);
                std::vector<double> delays, slews;
                for (const auto& driver : drivers) {
                    auto value = evaluate_edge(driver, header, stage.vdd, input_rising, output_rising, point.slew,
                                               point.load);
                    if (!value.ok) throw Error(stage.cell + ": a posterior draw failed to evaluate: " + value.error);
                    delays.push_back(value.delay);
                    slews.push_back(value.slew);
                }
                auto spread = [](const std::vector<double>& v, double& mean) {
                    mean = 0.0;
                    for (double x : v) mean += x;
                    mean /= v.size();
                    double sum = 0.0;
                    for (double x : v) sum += (x - mean) * (x - mean);
                    return std::sqrt(sum / (v.size() - 1));
                };
                double delay_sd = spread(delays, point.delay), slew_sd = spread(slews, point.slew_out);

                // nearest check transient, in log slew and log load
                const CheckCase* nearest = nullptr;
                double best = 1e300;
                for (const auto& check : arc.checks) {
                    if (check.input_rising != input_rising) continue;
                    double d = std::pow(std::log(check.slew / point.slew), 2) + std::pow(std::log(check.load / point.load), 2);
                    if (d < best) best = d, nearest = &check;
                }
                double delay_residual = nearest ? nearest->model_delay - nearest->spice_delay : 0.0;
                double slew_residual = nearest ? nearest->model_slew - nearest->spice_slew : 0.0;
                point.delay_sd = std::hypot(delay_sd, delay_residual);
                point.slew_sd = std::hypot(slew_sd, slew_residual);
                arc.confidence.push_back(point);
            }
        }
    }
}

}  // namespace

// ==== residual ================================================================
double relative_error(double model, double reference) {
    if (!std::isfinite(model) || !std::isfinite(reference)) throw Error("figure that is not a number");
    if (reference == 0.0) throw Error("relative error against a zero figure");
    return (model - reference) / std::abs(reference);
}

double error_bound(double reference, double limit) {
    if (!std::isfinite(reference) || reference == 0.0) throw Error("error bound against a zero or non-finite figure");
    if (!std::isfinite(limit) || !(limit > 0.0)) throw Error("error bound from a limit that is not a positive number");
    return limit;
}

bool output_settled(double volts, bool output_rising, double vdd, double band) {
    if (!std::isfinite(volts) || !(vdd > 0) || !(band > 0) || !(band < 1))
        throw Error("settling test on a figure that is not a number");
    double rail = output_rising ? vdd : 0.0;
    return std::abs(volts - rail) <= band * vdd;
}

// ==== one edge ================================================================
namespace {

Waveform edge_input(const LibertyHeader& header, double vdd, bool input_rising, double table_slew) {
    double ramp = full_ramp_time(table_slew, header, input_rising);
    double v0 = input_rising ? 0.0 : vdd;
    return Waveform::ramp(v0, vdd - v0, 0.0, ramp);
}

// The run stops where the output passes the far slew threshold.
EvalResult run_edge(const DriverStage& driver, const LibertyHeader& header, double vdd, const Waveform& input,
                    bool output_rising, double load) {
    const Thresholds t = thresholds_of(header);
    Network network(1);
    network.add_capacitor(0, ground_node, load);
    // The inner net of a chain starts opposite the input, because a first
    // stage inverts.
    const int inner_nodes = state_count(driver) - 1;
    Eigen::VectorXd guess(1 + inner_nodes);
    guess(0) = output_rising ? 0.0 : vdd;
    for (int k = 0; k < inner_nodes; ++k) guess(1 + k) = input.first_value() > 0.5 * vdd ? 0.0 : vdd;
    Eigen::VectorXd initial = dc_solve(driver, network, input.first_value(), guess);
    StopRule stop;
    stop.node = 0;
    stop.rising = output_rising;
    stop.level = (output_rising ? t.slew_upper_rise : t.slew_lower_fall) * vdd;
    return evaluate(driver, network, input, initial, stop, EvalOptions{});
}

}  // namespace

ArcPoint evaluate_edge(const DriverStage& driver, const LibertyHeader& header, double vdd, bool input_rising,
                       bool output_rising, double table_slew, double load) {
    ArcPoint point;
    try {
        const Thresholds t = thresholds_of(header);
        Waveform input = edge_input(header, vdd, input_rising, table_slew);
        auto result = run_edge(driver, header, vdd, input, output_rising, load);
        if (!result.ok) {
            point.error = result.error;
            return point;
        }
        auto timing = measure_edge(result, input, 0, output_rising, vdd, t);
        point.delay = timing.delay;
        point.slew = timing.slew;
        point.ok = true;
    } catch (const Error& error) {
        point.error = error.what();
    }
    return point;
}

std::vector<std::vector<double>> edge_states(const DriverStage& driver, const LibertyHeader& header, double vdd,
                                             bool input_rising, bool output_rising, double table_slew, double load) {
    Waveform input = edge_input(header, vdd, input_rising, table_slew);
    auto result = run_edge(driver, header, vdd, input, output_rising, load);
    if (!result.ok) throw Error("edge path at slew " + format_number(table_slew * 1e12) + " ps, load " +
                                format_number(load * 1e15) + " fF: " + result.error);
    std::vector<std::vector<double>> states;
    for (size_t k = 0; k < result.time.size(); ++k) {
        std::vector<double> row = {input.at(result.time[k])};
        for (Eigen::Index c = 0; c < result.volts.cols(); ++c) row.push_back(result.volts(k, c));
        states.push_back(row);
    }
    return states;
}

std::vector<std::pair<double, double>> edge_path(const DriverStage& driver, const LibertyHeader& header, double vdd,
                                                 bool input_rising, bool output_rising, double table_slew,
                                                 double load) {
    std::vector<std::pair<double, double>> path;
    for (const auto& row : edge_states(driver, header, vdd, input_rising, output_rising, table_slew, load))
        path.emplace_back(row[0], row[1]);
    return path;
}

// ==== verdict =================================================================
namespace {

std::string check_place(const CheckCase& check) {
    return "check transient at slew " + format_number(check.slew * 1e12) + " ps, load " +
           format_number(check.load * 1e15) + " fF, input " + (check.input_rising ? "rise" : "fall");
}

}  // namespace

void judge_check(CheckCase& check, const ArcSettings& settings) {
    try {
        check.delay_error = relative_error(check.model_delay, check.spice_delay);
        check.slew_error = relative_error(check.model_slew, check.spice_slew);
        check.delay_bound = error_bound(check.spice_delay, settings.residual_limit);
        check.slew_bound = error_bound(check.spice_slew, settings.residual_limit);
    } catch (const Error& problem) {
        throw Error(check_place(check) + ": " + problem.what());
    }
    check.ok = std::abs(check.delay_error) <= check.delay_bound && std::abs(check.slew_error) <= check.slew_bound;
    check.judged = true;
}

void judge_arc(ArcResult& arc, const SampledStage& stage) { judge_arc(arc, stage_misses(stage)); }

void judge_arc(ArcResult& arc, const std::vector<std::string>& stage_misses) {
    size_t unjudged = 0;
    for (const auto& check : arc.checks) {
        if (!check.judged) {
            ++unjudged;
            continue;
        }
        if (!check.ok)
            arc.misses.push_back(check_place(check) + ": delay error " + format_fixed(100 * check.delay_error, 2) +
                                 "% (bound " + format_fixed(100 * check.delay_bound, 2) + "%), slew error " +
                                 format_fixed(100 * check.slew_error, 2) + "% (bound " +
                                 format_fixed(100 * check.slew_bound, 2) + "%)");
    }

    for (const auto& miss : stage_misses) arc.misses.push_back(miss);

    // Checks stop unjudged only behind a failure that is already listed, so
    // the count is added only where nothing else explains it.
    if (arc.misses.empty() && arc.checks.empty()) arc.misses.push_back("check transients: none run");
    if (arc.misses.empty() && unjudged > 0)
        arc.misses.push_back("check transients: " + std::to_string(unjudged) + " of " +
                             std::to_string(arc.checks.size()) + " not measured");
    arc.ok = arc.misses.empty();
}

// ==== arc =====================================================================
namespace {

void build_arc(const CellContext& context, const StageChain& chain, const LibertyHeader& header,
               const ArcSettings& settings, double check_load_max, JobPool& pool, int& runs, ArcResult& arc) {
    const double vdd = context.corner.vdd;
    const std::string label = context.cell + "/" + context.corner.name + "/" + arc.spec.pin;
    DriverStage driver = chain_driver(chain);

    auto evaluator = [&](bool input_rising) {
        bool output_rising = input_rising != arc.spec.negative;
        return ArcEvaluator([&, input_rising, output_rising](double slew, double load) {
            return evaluate_edge(driver, header, vdd, input_rising, output_rising, slew, load);
        });
    };

    // max_capacitance: the weaker edge's output reaches the kit's slew limit
    {
        ScopedPhase timer("tables");
        arc.max_capacitance = weaker_edge_max_capacitance(evaluator(true), evaluator(false), settings.slew_min,
                                                          max_transition_seconds(header), settings.load_min,
                                                          settings.load_search_start, settings.load_doublings);
    }

    // tables by output edge
    {
        ScopedPhase timer("tables");
        NldmTable tables[2];
        RefineReport reports[2];
        std::vector<ParallelJob> jobs;
        for (int edge = 0; edge < 2; ++edge)
            jobs.push_back([&, edge] {
                tables[edge] = build_nldm(evaluator(edge == 0), settings.slew_min, settings.slew_max, settings.load_min,
                                          arc.max_capacitance, settings.table_points, settings.table_max_points,
                                          settings.table_rel_tol, settings.table_abs_tol, &reports[edge]);
            });
        run_together(jobs);
        for (int edge = 0; edge < 2; ++edge) {
            bool output_rising = (edge == 0) != arc.spec.negative;
            if (!reports[edge].ok)
                arc.misses.push_back(std::string("index refinement of the ") + (output_rising ? "rise" : "fall") +
                                     " tables: " + reports[edge].error);
            (output_rising ? arc.rise : arc.fall) = tables[edge];
            (output_rising ? arc.rise_report : arc.fall_report) = reports[edge];
            std::cerr << "[sds] " << label << ": " << (output_rising ? "rise" : "fall") << " tables "
                      << tables[edge].slew_index.size() << " by " << tables[edge].load_index.size() << ", "
                      << reports[edge].evaluations << " evaluations\n";
        }
    }

    run_transistor_decks(context, chain, driver, header, arc, settings,
                         check_load_max > 0 ? check_load_max : arc.max_capacitance, pool, runs);
    run_confidence(chain, header, arc, settings);
}

// A failure anywhere in the arc leaves the arc out with its reason, so the
// other arcs and cells of the library are still written.
ArcResult judged_arc(const CellContext& context, const ArcSpec& spec, const StageChain& chain,
                     const LibertyHeader& header, const ArcSettings& settings, double check_load_max, JobPool& pool,
                     int& runs) {
    ArcResult arc;
    arc.spec = spec;
    try {
        build_arc(context, chain, header, settings, check_load_max, pool, runs, arc);
    } catch (const std::exception& problem) {
        arc.misses.push_back(problem.what());
    }
    judge_arc(arc, chain_misses(chain));
    arc.worst_shares.push_back(worst_check_share(arc));
    return arc;
}

std::string arc_label(const CellContext& context, const ArcResult& arc) {
    return context.cell + "/" + context.corner.name + "/" + arc.spec.pin;
}

void print_verdict(const CellContext& context, const ArcResult& arc) {
    std::cerr << "[sds] " << arc_label(context, arc) << ": check transients worst "
              << format_number(100 * (arc.worst_shares.empty() ? 0.0 : arc.worst_shares.back()), 3)
              << "% of their bound, arc " << (arc.ok ? "kept" : "left out") << "\n";
}

bool any_check_missed(const ArcResult& arc) {
    for (const auto& check : arc.checks)
        if (check.judged && !check.ok) return true;
    return false;
}

}  // namespace

double worst_check_share(const ArcResult& arc) {
    double worst = 0.0;
    for (const auto& check : arc.checks)
        if (check.judged)
            worst = std::max({worst, std::abs(check.delay_error) / check.delay_bound,
                              std::abs(check.slew_error) / check.slew_bound});
    return worst;
}

ArcResult characterise_arc(const CellContext& context, const SampledStage& stage, const LibertyHeader& header,
                           const ArcSettings& settings, JobPool& pool, int& runs) {
    ArcResult arc = judged_arc(context, stage.arc, single_chain(context, stage), header, settings, 0.0, pool, runs);
    print_verdict(context, arc);
    return arc;
}

// ==== refinement ==============================================================
std::vector<RefineTarget> missed_checks(const ArcResult& arc, const DriverStage& driver, const LibertyHeader& header,
                                        double vdd) {
    std::vector<RefineTarget> targets;
    for (const auto& check : arc.checks) {
        if (!check.judged || check.ok) continue;
        RefineTarget target;
        target.slew = check.slew;
        target.load = check.load;
        target.input_rising = check.input_rising;
        target.share = std::max(std::abs(check.delay_error) / check.delay_bound,
                                std::abs(check.slew_error) / check.slew_bound);
        target.states = edge_states(driver, header, vdd, check.input_rising,
                                    check.input_rising != arc.spec.negative, check.slew, check.load);
        for (const auto& row : target.states) target.path.emplace_back(row[0], row[1]);
        targets.push_back(target);
    }
    return targets;
}

int refine_until_passed(int limit, const std::function<bool()>& passes, const std::function<void(int)>& refine) {
    if (limit < 0) throw Error("refinement: the round limit must not be negative");
    int rounds = 0;
    while (!passes() && rounds < limit) {
        ++rounds;
        refine(rounds);
    }
    return rounds;
}

// The stage is refitted for this arc. Every cell built today has one arc on
// its one stage; a stage shared by several arcs would change under the arcs
// already judged, and those must then be built and judged again.
ArcResult characterise_refined_arc(const CellContext& context, SampledStage& stage, const LibertyHeader& header,
                                   const ArcSettings& settings, const SamplingOptions& sampling, JobPool& pool,
                                   int& runs) {
    const ArcSpec spec = stage.arc;
    StageChain chain = single_chain(context, std::move(stage));
    ArcResult arc = characterise_refined_arc(context, spec, chain, header, settings, sampling, pool, runs);
    stage = std::move(chain.stages[0]);
    return arc;
}

ArcResult characterise_refined_arc(const CellContext& context, const ArcSpec& spec, StageChain& chain,
                                   const LibertyHeader& header, const ArcSettings& settings,
                                   const SamplingOptions& sampling, JobPool& pool, int& runs) {
    ArcResult arc;
    std::vector<double> shares;
    double check_load_max = 0.0;

    // The checks stay at the loads of the first build, so the refined model
    // is judged where it missed rather than where its new tables move them.
    auto passes = [&] {
        arc = judged_arc(context, spec, chain, header, settings, check_load_max, pool, runs);
        if (check_load_max == 0.0) check_load_max = arc.max_capacitance;
        shares.push_back(arc.worst_shares.back());
        return !any_check_missed(arc);
    };
    auto refine = [&](int round) {
        auto targets = missed_checks(arc, chain_driver(chain), header, context.corner.vdd);
        std::cerr << "[sds] " << arc_label(context, arc) << ": check transients worst "
                  << format_number(100 * shares.back(), 3) << "% of their bound, " << targets.size()
                  << " past it; refinement round " << round << " of " << settings.refinement_rounds << "\n";
        refine_chain(chain, targets, sampling, pool);
    };
    try {
        arc.refinement_rounds = refine_until_passed(settings.refinement_rounds, passes, refine);
    } catch (const std::exception& problem) {
        arc.misses.push_back(std::string("refinement: ") + problem.what());
        arc.ok = false;
        arc.refinement_rounds = 0;
        for (const auto& record : chain.stages.back().rounds)
            if (record.refinement) ++arc.refinement_rounds;
    }
    arc.worst_shares = shares;
    print_verdict(context, arc);
    return arc;
}

// ==== report ==================================================================
nlohmann::json arc_json(const ArcResult& arc) {
    using nlohmann::json;
    json checks = json::array();
    for (const auto& c : arc.checks)
        checks.push_back({{"slew_s", c.slew}, {"load_F", c.load}, {"input", c.input_rising ? "rise" : "fall"},
                          {"spice_delay_s", c.spice_delay}, {"model_delay_s", c.model_delay},
                          {"spice_slew_s", c.spice_slew}, {"model_slew_s", c.model_slew},
                          {"delay_error", c.delay_error}, {"delay_bound", c.delay_bound},
                          {"slew_error", c.slew_error}, {"slew_bound", c.slew_bound}, {"judged", c.judged},
                          {"ok", c.ok}});
    json confidence = json::array();
    for (const auto& p : arc.confidence)
        confidence.push_back({{"slew_s", p.slew}, {"load_F", p.load}, {"input", p.input_rising ? "rise" : "fall"},
                              {"delay_s", p.delay}, {"delay_sd_s", p.delay_sd}, {"slew_out_s", p.slew_out},
                              {"slew_sd_s", p.slew_sd}});
    auto table = [](const NldmTable& t, const RefineReport& r) {
        json delay = json::array(), slew = json::array();
        for (int i = 0; i < t.delay.rows(); ++i) {
            delay.push_back(std::vector<double>(t.delay.cols()));
            slew.push_back(std::vector<double>(t.slew.cols()));
            for (int j = 0; j < t.delay.cols(); ++j) delay[i][j] = t.delay(i, j), slew[i][j] = t.slew(i, j);
        }
        return json{{"slew_index_s", t.slew_index}, {"load_index_F", t.load_index}, {"delay_s", delay},
                    {"slew_s", slew}, {"refinement", {{"ok", r.ok}, {"evaluations", r.evaluations},
                                                      {"worst_miss_s", r.worst_miss}, {"error", r.error}}}};
    };
    return json{{"pin", arc.spec.pin}, {"when", arc.spec.when}, {"ok", arc.ok}, {"misses", arc.misses},
                {"max_capacitance_F", arc.max_capacitance}, {"check_windows_doubled", arc.check_extensions},
                {"refinement_rounds", arc.refinement_rounds}, {"check_worst_share_by_build", arc.worst_shares},
                {"pin_capacitance_F", {{"rise", arc.pin_rise_capacitance}, {"fall", arc.pin_fall_capacitance}}},
                {"rise", table(arc.rise, arc.rise_report)}, {"fall", table(arc.fall, arc.fall_report)},
                {"check_transients", checks}, {"confidence", confidence}};
}

// ==== deck jobs ===============================================================
Job check_deck(const CellContext& context, const ArcResult& arc, const LibertyHeader& header, bool input_rising,
               const std::vector<size_t>& cases, double window, int extensions) {
    CheckDeck deck;
    deck.input_rising = input_rising;
    deck.cases = cases;
    deck.window = window;
    deck.extensions = extensions;
    return check_job(context, arc, header, deck);
}

Job pin_capacitance_deck(const CellContext& context, const LibertyHeader& header, const ArcResult& arc) {
    return pin_capacitance_job(context, header, arc);
}

}  // namespace sds
