// ------------------------------------------------------------------------------
// main.cpp    command line of sds
// ------------------------------------------------------------------------------
#include <chrono>
#include <fstream>
#include <iostream>

#include <CLI/CLI.hpp>

#include "common/error.hpp"
#include "flow/library.hpp"
#include "report/summary.hpp"
#include "views/readcheck.hpp"

int main(int argc, char** argv) {
    CLI::App app{"sds: current-source driver models for sky130 standard cells"};
    app.require_subcommand(1);

    std::vector<std::string> libraries = {"sky130_fd_sc_hdll", "sky130_fd_sc_hd"};
    std::vector<std::string> corners = {"tt_025C_1v80"};
    std::vector<std::string> cells = {"inv_2"};
    sds::RunOptions options;

    auto* characterise = app.add_subcommand("characterise", "characterise cells and write Liberty and model files");
    characterise->add_option("--lib", libraries, "libraries (hdll, hd or full names)");
    characterise->add_option("--corner", corners, "kit corners");
    characterise->add_option("--cell", cells, "cells, by base name (inv_2)");
    characterise->add_option("-j,--jobs", options.workers, "ngspice workers")->check(CLI::Range(1, 64));
    characterise->add_option("--build", options.build_dir, "build folder");

    std::string report_path = "doc/results.rst";
    auto* report = app.add_subcommand("report", "write the short report of the models and their twins");
    report->add_option("--lib", libraries, "libraries");
    report->add_option("--corner", corners, "kit corners");
    report->add_option("--cell", cells, "cells");
    report->add_option("--build", options.build_dir, "build folder");
    report->add_option("-o,--output", report_path, "report file");

    CLI11_PARSE(app, argc, argv);

    if (*report) {
        try {
            std::string text = sds::summary_report(options.build_dir, libraries, corners, cells);
            std::ofstream out(report_path);
            out << text;
            if (!out) throw sds::Error("cannot write " + report_path);
            std::cout << "wrote " << report_path << "\n";
            return 0;
        } catch (const sds::Error& error) {
            std::cerr << "sds: " << error.what() << "\n";
            return 2;
        }
    }

    try {
        int failures = 0;
        for (const auto& library_name : libraries) {
            auto library = sds::find_library(library_name);
            for (const auto& corner_name : corners) {
                auto corner = sds::parse_corner(corner_name);
                auto begin = std::chrono::steady_clock::now();
                auto outcome = sds::characterise_library(library, corner, cells, options);
                double seconds =
                    std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
                for (const auto& cell : outcome.cells) {
                    std::cout << (cell.written ? "written  " : "left out ") << cell.cell << " " << corner.name << "\n";
                    for (const auto& miss : cell.misses) std::cout << "    " << miss << "\n";
                    if (!cell.written) ++failures;
                }
                if (!outcome.liberty_path.empty() && std::ifstream(outcome.liberty_path)) {
                    auto mapping = sds::map_design_with_yosys(
                        outcome.liberty_path, options.build_dir + "/synth/" + library.short_name + "_" + corner.name);
                    std::cout << (mapping.ok ? "mapped   " : "FAILED   ") << mapping.message << "\n";
                    if (!mapping.ok) ++failures;
                }
                std::cout << library.name << " " << corner.name << ": " << outcome.ngspice_runs << " ngspice runs, "
                          << outcome.cache_hits << " from the cache, " << static_cast<int>(seconds) << " s\n";
            }
        }
        return failures ? 3 : 0;
    } catch (const sds::Error& error) {
        std::cerr << "sds: " << error.what() << "\n";
        return 2;
    }
}
