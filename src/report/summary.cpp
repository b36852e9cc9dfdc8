// ------------------------------------------------------------------------------
// summary.cpp    short report of the models and their twins
// ------------------------------------------------------------------------------
#include "report/summary.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/number.hpp"
#include "flow/arc.hpp"
#include "flow/logic.hpp"
#include "views/kit_header.hpp"
#include "views/kit_leakage.hpp"
#include "views/nldm.hpp"

namespace sds {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

json read_json(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    try {
        return json::parse(in);
    } catch (const std::exception& error) {
        throw Error("garbled JSON in " + path + ": " + error.what());
    }
}

NldmTable table_of(const json& side) {
    NldmTable table;
    table.slew_index = side.at("slew_index_s").get<std::vector<double>>();
    table.load_index = side.at("load_index_F").get<std::vector<double>>();
    const auto& delay = side.at("delay_s");
    const auto& slew = side.at("slew_s");
    table.delay.resize(table.slew_index.size(), table.load_index.size());
    table.slew.resize(table.slew_index.size(), table.load_index.size());
    for (size_t i = 0; i < table.slew_index.size(); ++i)
        for (size_t j = 0; j < table.load_index.size(); ++j) {
            table.delay(i, j) = delay.at(i).at(j).get<double>();
            table.slew(i, j) = slew.at(i).at(j).get<double>();
        }
    return table;
}

// Judged check transient whose error is the largest share of its bound.
struct WorstCheck {
    bool found = false;
    double error = 0.0, bound = 0.0;
};

WorstCheck worst_check(const json& checks, const std::string& figure) {
    WorstCheck worst;
    double worst_share = 0.0;
    for (const auto& check : checks) {
        if (!check.at("judged").get<bool>()) continue;
        double error = check.at(figure + "_error").get<double>();
        double bound = check.at(figure + "_bound").get<double>();
        if (!std::isfinite(error) || !std::isfinite(bound) || !(bound > 0.0))
            throw Error("check transient with " + figure + " error " + format_number(error) + " and bound " +
                        format_number(bound));
        double share = std::abs(error) / bound;
        if (!worst.found || share > worst_share) {
            worst = {true, error, bound};
            worst_share = share;
        }
    }
    return worst;
}

// Rows of one cell's leakage: the written value of each input vector beside
// the kit's, which is read for comparison only.
void leakage_rows(const json& model, const std::string& cell, const std::map<std::string, double>& kit_nw,
                  std::vector<std::vector<std::string>>& rows) {
    const json& leakage = model.at("leakage");
    const auto conditions = leakage.at("conditions").get<std::vector<std::string>>();
    const json& steps = leakage.at("steps");
    const json& written = leakage.at("written");
    if (steps.size() < 2) throw Error(cell + ": leakage of fewer than two gmin steps in the model");
    size_t step = steps.size();
    if (!written.is_null()) {
        double gmin = written.at("gmin_S").get<double>();
        for (size_t k = 0; k + 1 < steps.size() && step == steps.size(); ++k)
            if (steps.at(k).at("gmin_S").get<double>() == gmin) step = k;
        if (step == steps.size()) throw Error(cell + ": written leakage at gmin " + format_number(gmin) +
                                              " S has no lower step in the model");
    }
    for (size_t v = 0; v < conditions.size(); ++v) {
        auto kit = kit_nw.find(conditions[v]);
        if (kit == kit_nw.end()) throw Error(cell + ": the kit Liberty has no leakage when " + conditions[v]);
        double first = steps.at(0).at("watts").at(v).get<double>();
        std::vector<std::string> row = {cell, conditions[v], format_number(first * 1e12, 4)};
        if (step == steps.size()) {
            row.insert(row.end(), {"not settled", "none", "none"});
        } else {
            double value = steps.at(step).at("watts").at(v).get<double>();
            double lower = steps.at(step + 1).at("watts").at(v).get<double>();
            if (!written.at("watts").at(v).is_number() || written.at("watts").at(v).get<double>() != value)
                throw Error(cell + ": written leakage when " + conditions[v] + " is not its step's value");
            row.insert(row.end(), {format_number(steps.at(step).at("gmin_S").get<double>()),
                                   format_number(value * 1e12, 4),
                                   format_fixed(100 * std::abs(lower - value) / value, 3)});
        }
        row.push_back(format_number(kit->second * 1e3, 4));
        rows.push_back(row);
    }
}

// Table rows in columns, each row introduced by the caller.
std::string list_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows) {
    std::ostringstream out;
    out << ".. list-table::\n   :header-rows: 1\n\n";
    auto row = [&](const std::vector<std::string>& cells) {
        for (size_t i = 0; i < cells.size(); ++i) out << (i == 0 ? "   * - " : "     - ") << cells[i] << "\n";
    };
    row(header);
    for (const auto& r : rows) row(r);
    out << "\n";
    return out.str();
}

}  // namespace

std::string write_summary(const std::string& build_dir, const std::vector<std::string>& libraries,
                          const std::vector<std::string>& corners, const std::vector<std::string>& cells);

std::string summary_report(const std::string& build_dir, const std::vector<std::string>& libraries,
                           const std::vector<std::string>& corners, const std::vector<std::string>& cells) {
    try {
        return write_summary(build_dir, libraries, corners, cells);
    } catch (const json::exception& error) {
        throw Error(std::string("a model or signoff report lacks a field the summary reads: ") + error.what());
    }
}

std::string write_summary(const std::string& build_dir, const std::vector<std::string>& libraries,
                          const std::vector<std::string>& corners, const std::vector<std::string>& cells) {
    std::ostringstream out;
    out << ".. Generated by sds report from build/models and build/signoff; do not edit.\n\n"
        << "========================\nCharacterisation results\n========================\n\n"
        << "The figures below come from the run that last wrote build/models and build/signoff before this\n"
        << "file was generated (``scripts/characterise.sh``, then ``signoff run`` on both configurations).\n\n";

    // ==== models ==============================================================
    std::vector<std::vector<std::string>> model_rows, check_rows, confidence_rows, signoff_rows, leakage_table;
    std::vector<std::vector<std::string>> chain_rows;
    std::map<std::string, json> models;  // key cell base name + corner + library short name
    for (const auto& library_name : libraries) {
        Library library = find_library(library_name);
        for (const auto& corner : corners) {
            const std::string kit_path = kit_liberty_path(library, parse_corner(corner));
            const std::string kit_text = read_text_file(kit_path);
            if (read_kit_header(kit_text).leakage_power_unit != "1nW")
                throw Error(kit_path + ": leakage_power_unit is not 1nW");
            for (const auto& cell : cells) {
                std::string full = full_cell_name(library, cell);
                json model = read_json(build_dir + "/models/" + library.name + "/" + corner + "/" + full + ".json");
                models[cell + "/" + corner + "/" + library.short_name] = model;
                leakage_rows(model, full, read_kit_leakage(kit_text, full), leakage_table);
                const json& arc = model.at("arcs").at(0);
                if (model.contains("chain")) {
                    const json& chain = model.at("chain");
                    double worst = -1.0;
                    for (const auto& check : chain.at("inner_charge_checks"))
                        worst = std::max(worst, check.at("error").get<double>());
                    if (worst < 0) throw Error(full + ": a chain without inner-net charge checks");
                    chain_rows.push_back({full, chain.at("inner_net").get<std::string>(),
                                          std::to_string(chain.at("inner_charge_checks").size()),
                                          format_fixed(100 * worst, 3),
                                          format_fixed(100 * chain.at("self_term_spread_of_largest").get<double>(), 1)});
                }
                for (const json& stage : model.at("stages")) {
                    double worst_charge = 0.0;
                    for (const auto& ramp : stage.at("charge_ramps"))
                        worst_charge = std::max(worst_charge, ramp.at("error").get<double>());
                    std::string name = full;
                    std::string runs = std::to_string(model.at("ngspice_runs").get<int>());
                    if (stage.contains("stage")) {
                        name += ", " + stage.at("stage").at("name").get<std::string>() + " stage";
                        runs = std::to_string(stage.at("ngspice_runs").get<int>()) + " of " + runs;
                    }
                    model_rows.push_back(
                        {name, corner, runs,
                         std::to_string(stage.at("points_used").get<int>()) + " / " +
                             std::to_string(stage.at("points_failed").get<int>()),
                         std::to_string(stage.at("rounds").size()),
                         format_fixed(100 * stage.at("dense_sweep").at("worst_error_of_switching").get<double>(), 2),
                         format_fixed(100 * stage.at("dense_sweep").at("within_two_calibrated_sd").get<double>(), 1),
                         format_fixed(1e3 * stage.at("dense_sweep").at("least_distance_V").get<double>(), 2),
                         format_fixed(100 * worst_charge, 2)});
                }

                const json& checks = arc.at("check_transients");
                size_t judged = 0;
                for (const auto& check : checks)
                    if (check.at("judged").get<bool>()) ++judged;
                std::string count = std::to_string(judged);
                if (judged != checks.size()) count += " of " + std::to_string(checks.size());
                std::vector<std::string> row = {full, count};
                for (const char* figure : {"delay", "slew"}) {
                    WorstCheck worst = worst_check(checks, figure);
                    row.push_back(worst.found ? format_fixed(100 * worst.error, 2) : "none");
                    row.push_back(worst.found ? format_fixed(100 * worst.bound, 2) : "none");
                }
                row.push_back(std::to_string(arc.at("refinement_rounds").get<int>()));
                row.push_back(format_fixed(arc.at("max_capacitance_F").get<double>() * 1e15, 1));
                row.push_back(std::to_string(arc.at("rise").at("slew_index_s").size()) + " x " +
                              std::to_string(arc.at("rise").at("load_index_F").size()) + ", " +
                              std::to_string(arc.at("fall").at("slew_index_s").size()) + " x " +
                              std::to_string(arc.at("fall").at("load_index_F").size()));
                check_rows.push_back(row);

                double low = 1e300, high = 0.0;
                for (const auto& point : arc.at("confidence")) {
                    low = std::min(low, point.at("delay_sd_s").get<double>());
                    high = std::max(high, point.at("delay_sd_s").get<double>());
                }
                confidence_rows.push_back({full, std::to_string(arc.at("confidence").size()),
                                           format_fixed(low * 1e12, 3), format_fixed(high * 1e12, 3)});
            }

            // sign-off figures
            std::string report = build_dir + "/signoff/sds-" + library.short_name + "/report.json";
            if (!fs::exists(report)) {
                signoff_rows.push_back({library.name, corner, "not run", "not run", "not run"});
                continue;
            }
            json signoff = read_json(report);
            std::string median = "not in report";
            auto figure = signoff.at("figures").find("kit_median_error_" + corner + "_extracted_pct");
            if (figure != signoff.at("figures").end())
                median = format_fixed(
                    figure->is_number() ? figure->get<double>() : figure->at("value").get<double>(), 2);
            double worst = 0.0;
            int items = 0;
            for (const auto& item : signoff.at("checks").at("arcs").at("items")) {
                if (!item.contains("table_ps") || !item.contains("ngspice_ps")) continue;
                double table = item.at("table_ps").get<double>();
                for (const auto& spice : item.at("ngspice_ps"))
                    worst = std::max(worst, 100 * std::abs(table - spice.get<double>()) /
                                                std::max(std::abs(spice.get<double>()), 1e-9));
                ++items;
            }
            signoff_rows.push_back({library.name, corner, median, std::to_string(items), format_fixed(worst, 2)});
        }
    }

    out << "1 Models\n========\n\n"
        << "Each cell's stage is sampled in rounds until the current and capacitances meet their targets in\n"
        << "one batch. A chain of two (buf_8, clkbuf_4) has a row for each stage, sampled on its own with the\n"
        << "inner net forced. Its ngspice runs are given as those of the stage of those of the whole cell, and\n"
        << "the first stage's include the probe of the whole cell. The dense sweep is placed as the datasheet\n"
        << "gives in section 3, and its error is given in percent of the switching current, with the least\n"
        << "distance of its nodes from a fitted point or grid node. The charge ramps measure the capacitances\n"
        << "a second time.\n\n"
        << list_table({"Cell", "Corner", "ngspice runs", "Points used / failed", "Rounds",
                       "Dense sweep worst (%)", "Within two sd (%)", "Dense sweep clearance (mV)",
                       "Charge ramps worst (%)"},
                      model_rows);
    if (!chain_rows.empty())
        out << "The inner net of a chain is checked against a transistor run of the whole cell: full swings of\n"
            << "the forced inner net, both ways, at held input and output values other than those of the\n"
            << "sampling. The spread of the self term is the largest difference of the inner net's capacitance\n"
            << "as the two stages' sweeps see it at the held values, over the larger.\n\n"
            << list_table({"Cell", "Inner net", "Swings", "Inner-net charge worst (%)", "Self term spread (%)"},
                          chain_rows);
    const ArcSettings arc_settings;
    out << "2 Arcs\n======\n\n"
        << "The check transients are transistor runs at points of slew and load that the fit never saw,\n"
        << "compared with the evaluator. The error of a check is (model - transistor) / |transistor|, and the\n"
        << "check passes when the size of its error is within "
        << format_number(100 * arc_settings.residual_limit) << "% of the transistor figure. Where a check\n"
        << "misses, the stage is sampled along the path of that edge for at most "
        << arc_settings.refinement_rounds << " more rounds, and the\n"
        << "arc is built and checked again. For delay and for slew, the table gives the check whose error is\n"
        << "the largest share of its bound, with that bound.\n\n"
        << list_table({"Cell", "Check transients", "Delay worst (%)", "Delay bound (%)", "Slew worst (%)",
                       "Slew bound (%)", "Refinement rounds", "max_capacitance (fF)", "Rise, fall tables"},
                      check_rows);
    out << "The reported confidence of a delay combines the spread of 8 posterior draws with the residual of\n"
        << "the nearest check transient, at 4 by 4 table points for each edge.\n\n"
        << list_table({"Cell", "Points", "Smallest delay sd (ps)", "Largest delay sd (ps)"}, confidence_rows);
    out << "3 Sign-off figures\n==================\n\n"
        << "The figures below are read from signoff's report of the same run. The arcs column gives the worst\n"
        << "difference of a Liberty delay or slew from signoff's own ngspice run.\n\n"
        << list_table({"Library", "Corner", "Kit median error (%)", "Arc items", "Arc worst (%)"}, signoff_rows);

    // ==== twins ===============================================================
    std::vector<std::vector<std::string>> twin_rows;
    for (const auto& corner : corners) {
        for (const auto& cell : cells) {
            auto hdll = models.find(cell + "/" + corner + "/hdll");
            auto hd = models.find(cell + "/" + corner + "/hd");
            if (hdll == models.end() || hd == models.end()) continue;
            auto both = [&](const std::string& name, double a, double b, int digits) {
                twin_rows.push_back({cell, name, format_fixed(a, digits), format_fixed(b, digits),
                                     format_fixed(100 * (a - b) / std::abs(b), 1)});
            };
            const json& a = hdll->second;
            const json& b = hd->second;
            // the stage that drives the output
            const json& out_a = a["stages"].back();
            const json& out_b = b["stages"].back();
            both("switching current (mA)", out_a["switching_current_A"].get<double>() * 1e3,
                 out_b["switching_current_A"].get<double>() * 1e3, 4);
            both("largest capacitance entry between the rails (fF)", out_a["largest_capacitance_F"].get<double>() * 1e15,
                 out_b["largest_capacitance_F"].get<double>() * 1e15, 3);
            both("pin rise capacitance (fF)", a["arcs"][0]["pin_capacitance_F"]["rise"].get<double>() * 1e15,
                 b["arcs"][0]["pin_capacitance_F"]["rise"].get<double>() * 1e15, 3);
            both("pin fall capacitance (fF)", a["arcs"][0]["pin_capacitance_F"]["fall"].get<double>() * 1e15,
                 b["arcs"][0]["pin_capacitance_F"]["fall"].get<double>() * 1e15, 3);
            both("max_capacitance (fF)", a["arcs"][0]["max_capacitance_F"].get<double>() * 1e15,
                 b["arcs"][0]["max_capacitance_F"].get<double>() * 1e15, 1);

            // table figures at one physical 20-80% input time
            for (const char* side : {"rise", "fall"}) {
                for (double load : {5e-15, 50e-15}) {
                    double physical = 50e-12;
                    double values[2][2];
                    const json* pair[2] = {&a, &b};
                    for (int k = 0; k < 2; ++k) {
                        double derate = pair[k]->at("slew_derate_from_library").get<double>();
                        NldmTable table = table_of(pair[k]->at("arcs").at(0).at(side));
                        values[k][0] = interpolate(table, true, physical / derate, load);
                        values[k][1] = interpolate(table, false, physical / derate, load) * derate;
                    }
                    std::string where = std::string(side) + " at 50 ps, " + format_fixed(load * 1e15, 0) + " fF";
                    both("delay " + where + " (ps)", values[0][0] * 1e12, values[1][0] * 1e12, 2);
                    both("20-80% time " + where + " (ps)", values[0][1] * 1e12, values[1][1] * 1e12, 2);
                }
            }
        }
    }
    out << "4 Twins\n=======\n\n"
        << "Each hdll cell is compared with its hd twin below. The switching current and the largest\n"
        << "capacitance entry are those of the stage that drives the output. Times are physical, so the input is a ramp\n"
        << "of 50 ps from 20 to 80% and output slews are 20 to 80% times, whatever each library's derate.\n"
        << "The difference is hdll against hd. The far-end delay of a ladder is not given, because the\n"
        << "evaluator is not yet run on the route ladders.\n\n"
        << list_table({"Cell", "Figure", "hdll", "hd", "Difference (%)"}, twin_rows);

    // ==== leakage =============================================================
    out << "5 Leakage\n=========\n\n"
        << "The leakage of each input vector is the supply current of an operating point times vdd. ngspice\n"
        << "puts gmin across every junction, so the points are run at gmin from "
        << format_number(leakage_gmin(0)) << " S down to " << format_number(leakage_gmin(leakage_gmin_count - 1))
        << " S\nin tenfold steps. The value written is the first that the run at ten times lower gmin moves by\n"
        << "less than " << format_number(100 * leakage_settle_limit)
        << "%, and the table gives that move. The kit's value is read from its Liberty for\n"
        << "comparison only.\n\n"
        << list_table({"Cell", "When", "At " + format_number(leakage_gmin(0)) + " S (pW)", "gmin (S)",
                       "Written (pW)", "Move at ten times lower gmin (%)", "Kit (pW)"},
                      leakage_table);
    return out.str();
}

}  // namespace sds
