// ------------------------------------------------------------------------------
// main.cpp    command line of sds
// ------------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <future>
#include <sstream>
#include <fstream>
#include <iostream>

#include <CLI/CLI.hpp>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/phase.hpp"
#include "flow/library.hpp"
#include "flow/routes.hpp"
#include "load/actest.hpp"
#include "load/route.hpp"
#include "report/summary.hpp"
#include "spice/process.hpp"
#include "spice/signals.hpp"
#include "views/mapping.hpp"

int main(int argc, char** argv) {
#if defined(__AVX2__) && defined(__FMA__)
    // A build for x86-64-v3 copied to an older host would stop on an illegal
    // instruction somewhere in the fits.
    __builtin_cpu_init();
    if (!__builtin_cpu_supports("avx2") || !__builtin_cpu_supports("fma")) {
        std::cerr << "sds: this build needs AVX2 and FMA, which this host lacks; "
                     "configure with -DSDS_ISA=baseline\n";
        return 2;
    }
#endif

    // before any thread starts, so that every thread inherits the blocked signals
    sds::start_signal_thread();

    CLI::App app{"sds: current-source driver models for sky130 standard cells"};
    app.require_subcommand(1);

    std::vector<std::string> libraries = {"sky130_fd_sc_hdll", "sky130_fd_sc_hd"};
    std::vector<std::string> corners = {"tt_025C_1v80"};
    std::vector<std::string> cells = {"inv_2", "buf_8", "clkbuf_4"};
    sds::RunOptions options;

    auto* characterise = app.add_subcommand("characterise", "characterise cells and write Liberty and model files");
    characterise->add_option("--lib", libraries, "libraries (hdll, hd or full names)");
    characterise->add_option("--corner", corners, "kit corners");
    characterise->add_option("--cell", cells, "cells, by base name (inv_2 buf_8 clkbuf_4)");
    characterise->add_option("-j,--jobs", options.workers, "ngspice runs at once, over all libraries and corners")
        ->check(CLI::Range(1, 64));
    characterise->add_option("--build", options.build_dir, "build folder");
    int parallel = 2;
    characterise->add_option("-p,--parallel", parallel, "libraries and corners characterised at once")
        ->check(CLI::Range(1, 16));

    std::string report_path = "doc/results.rst";
    auto* report = app.add_subcommand("report", "write the short report of the models and their twins");
    report->add_option("--lib", libraries, "libraries");
    report->add_option("--corner", corners, "kit corners");
    report->add_option("--cell", cells, "cells");
    report->add_option("--build", options.build_dir, "build folder");
    report->add_option("-o,--output", report_path, "report file");

    std::string ladder_library = "hdll", ladder_layer = "met1", ladder_work = "build/ladders";
    double ladder_length = 1000.0;
    int ladder_workers = 2;
    std::string ladder_report_path;
    auto* ladders = app.add_subcommand("ladders", "AC test of the route ladders against a divided line");
    ladders->add_option("--lib", ladder_library, "library whose technology LEF gives the route");
    ladders->add_option("--layer", ladder_layer, "routing layer (met1 to met5)");
    ladders->add_option("--length", ladder_length, "route length, um")->check(CLI::PositiveNumber);
    ladders->add_option("--work", ladder_work, "work and cache folder");
    ladders->add_option("-j,--jobs", ladder_workers, "ngspice workers")->check(CLI::Range(1, 64));
    ladders->add_option("--report", ladder_report_path, "also write the short report (doc/ladders.rst)");

    auto* routes = app.add_subcommand("routes", "write the route loads of the checks as subcircuits and SPEF");
    routes->add_option("--lib", libraries, "libraries");
    routes->add_option("--corner", corners, "kit corners");
    routes->add_option("--build", options.build_dir, "build folder");

    CLI11_PARSE(app, argc, argv);

    if (*routes) {
        try {
            sds::check_path_characters(options.build_dir);

            // every output folder before the first tool runs
            std::vector<std::pair<sds::Library, sds::Corner>> runs;
            for (const auto& library_name : libraries)
                for (const auto& corner_name : corners)
                    runs.emplace_back(sds::find_library(library_name), sds::parse_corner(corner_name));
            for (const auto& [library, corner] : runs)
                for (const auto& folder : sds::route_folders(library, corner, options.build_dir))
                    sds::check_writable(folder);

            int failures = 0;
            for (const auto& [library, corner] : runs) {
                auto outcome = sds::write_route_views(library, corner, options.build_dir);
                std::cout << library.name << " " << corner.name << ": receiver pin "
                          << outcome.pin_capacitance * 1e15 << " fF\n";
                for (const auto& view : outcome.routes)
                    std::cout << (view.read_ok ? "    read ok " : "    FAILED  ") << view.name << " R "
                              << view.resistance << " ohm, C " << view.capacitance * 1e15 << " fF: "
                              << view.message << "\n";
                failures += outcome.failures;
            }
            return failures ? 3 : 0;
        } catch (const sds::Error& error) {
            std::cerr << "sds: " << error.what() << "\n";
            return 2;
        }
    }

    if (*ladders) {
        try {
            auto layers = sds::read_routing_layers(sds::find_library(ladder_library));
            sds::RouteLoad load = sds::route_load(layers, {ladder_layer, ladder_length, 0.0});
            for (const std::string& folder : {ladder_work + "/runs", ladder_work + "/cache"})
                sds::check_writable(folder);
            if (!ladder_report_path.empty()) {
                std::string parent = std::filesystem::path(ladder_report_path).parent_path().string();
                sds::check_writable(parent.empty() ? "." : parent);
            }
            sds::JobPool pool(ladder_work + "/runs", ladder_work + "/cache", ladder_workers);
            sds::LadderAcResult result = sds::run_ladder_ac_test(load.resistance, load.capacitance, pool);
            std::ostringstream route;
            route << ladder_length << " um of " << ladder_layer << " from the technology LEF "
                  << std::filesystem::path(sds::kit_tech_lef_path(sds::find_library(ladder_library)))
                         .filename()
                         .string()
                  << ", which both libraries read";
            for (const auto& row : result.rows)
                std::cerr << row.name << ": bandwidth " << row.measured << " (specified " << row.specified
                          << "), band error " << 100.0 * row.band_error << " %, Y22 " << 100.0 * row.band_error_y22
                          << " %\n";
            if (!ladder_report_path.empty()) {
                std::ostringstream run;
                run << "sds ladders --lib " << ladder_library << " --layer " << ladder_layer << " --length "
                    << ladder_length;
                sds::write_file_atomic(ladder_report_path, sds::ladder_report(result, route.str(), run.str()));
                std::cerr << "wrote " << ladder_report_path << "\n";
            }
            for (const auto& figure : result.figures) std::cout << figure.name << " = " << figure.value << "\n";
            return 0;
        } catch (const sds::Error& error) {
            std::cerr << "sds: " << error.what() << "\n";
            return 2;
        }
    }

    if (*report) {
        try {
            std::string text = sds::summary_report(options.build_dir, libraries, corners, cells);
            sds::write_file_atomic(report_path, text);
            std::cout << "wrote " << report_path << "\n";
            return 0;
        } catch (const sds::Error& error) {
            std::cerr << "sds: " << error.what() << "\n";
            return 2;
        }
    }

    try {
        // names first, so a bad one stops the run before any work
        struct Task {
            sds::Library library;
            sds::Corner corner;
        };
        std::vector<Task> tasks;
        for (const auto& library_name : libraries) {
            auto library = sds::find_library(library_name);
            for (const auto& cell : cells) sds::full_cell_name(library, cell);
            for (const auto& corner_name : corners) tasks.push_back({library, sds::parse_corner(corner_name)});
        }
        sds::check_path_characters(options.build_dir);

        // Earlier Liberty and misses.txt go before any work, so a run that
        // stops, fails or is killed leaves none that a later sign-off could
        // take for its own.
        for (const auto& task : tasks) sds::remove_library_files(task.library, task.corner, options.build_dir);

        // Every output folder is made and written once before the first
        // ngspice run, so a blocked one stops the run before any work.
        std::vector<std::pair<sds::Library, sds::Corner>> runs;
        for (const auto& task : tasks) runs.emplace_back(task.library, task.corner);
        for (const auto& folder : sds::output_folders(runs, options.build_dir)) sds::check_writable(folder);

        // One pool serves every library and corner, so -j bounds the ngspice
        // runs of the whole process.
        sds::JobPool pool(options.build_dir + "/runs", options.build_dir + "/cache", options.workers);

        // each library and corner on its own thread, `parallel` at a time
        auto run_task = [&](const Task& task, int& failures) {
            std::ostringstream out;
            auto begin = std::chrono::steady_clock::now();
            auto outcome = sds::characterise_library(task.library, task.corner, cells, options, pool);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
            for (const auto& cell : outcome.cells) {
                out << (cell.written ? "written  " : "left out ") << cell.cell << " " << task.corner.name << ": "
                    << cell.decks << " ngspice decks, " << cell.points << " points, "
                    << static_cast<int>(cell.seconds + 0.5) << " s\n";
                for (const auto& miss : cell.misses) out << "    " << miss << "\n";
                if (!cell.written) ++failures;
            }
            if (!outcome.liberty_path.empty() && std::ifstream(outcome.liberty_path)) {
                // a folder of this process's own, kept only when the mapping fails
                std::filesystem::create_directories(options.build_dir + "/synth");
                std::string folder = sds::make_private_folder(
                    options.build_dir + "/synth", task.library.short_name + "_" + task.corner.name + "-");
                sds::ScopedPhase timer(outcome.phases, "mapping");
                auto mapping = sds::map_design_with_yosys(outcome.liberty_path, folder);
                out << (mapping.ok ? "mapped   " : "FAILED   ") << mapping.message << "\n";
                if (mapping.ok) {
                    std::filesystem::remove_all(folder);
                } else {
                    out << "         its files are kept in " << folder << "\n";
                    ++failures;
                }
            }
            out << task.library.name << " " << task.corner.name << ": " << outcome.decks << " ngspice decks, "
                << static_cast<int>(seconds) << " s\n";
            out << task.library.name << " " << task.corner.name << ": " << sds::phase_line(outcome.phases) << "\n";
            return out.str();
        };

        int failures = 0, errors = 0;
        for (size_t first = 0; first < tasks.size(); first += parallel) {
            size_t last = std::min(tasks.size(), first + static_cast<size_t>(parallel));
            std::vector<std::future<std::string>> running;
            std::vector<int> counts(last - first, 0);
            for (size_t i = first; i < last; ++i)
                running.push_back(std::async(std::launch::async, run_task, std::cref(tasks[i]),
                                             std::ref(counts[i - first])));
            for (size_t i = 0; i < running.size(); ++i) {
                try {
                    std::cout << running[i].get();
                } catch (const std::exception& error) {
                    // a Liberty written before the error goes too
                    std::cerr << "sds: " << error.what() << "\n";
                    ++errors;
                    const Task& task = tasks[first + i];
                    try {
                        sds::remove_library_files(task.library, task.corner, options.build_dir);
                    } catch (const std::exception& problem) {
                        std::cerr << "sds: " << problem.what() << "\n";
                    }
                }
                failures += counts[i];
            }
        }
        std::cout << "ngspice: " << pool.runs() << " runs, " << pool.cache_hits() << " from the cache, at most "
                  << options.workers << " at once, " << sds::processor_line(sds::processor_times()) << "\n";
        if (errors) return 2;
        return failures ? 3 : 0;
    } catch (const std::exception& error) {
        std::cerr << "sds: " << error.what() << "\n";
        return 2;
    }
}
