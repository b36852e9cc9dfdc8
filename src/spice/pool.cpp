// ------------------------------------------------------------------------------
// pool.cpp    ngspice job pool and result cache
// ------------------------------------------------------------------------------
#include "spice/pool.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <sstream>
#include <thread>

#include "common/error.hpp"
#include "spice/cache.hpp"
#include "spice/deck_key.hpp"
#include "spice/output.hpp"
#include "spice/process.hpp"

namespace sds {

namespace fs = std::filesystem;

namespace {

const size_t log_lines_in_reason = 4;

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    out << text;
    out.flush();
    if (!out) throw Error("cannot write " + path.string());
}

std::string read_file(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void empty_folder(const fs::path& folder) {
    fs::create_directories(folder);
    for (const auto& entry : fs::directory_iterator(folder)) fs::remove_all(entry.path());
}

void check_job(const Job& job) {
    if (job.label.empty()) throw Error("ngspice job without a label");
    if (job.deck.empty()) throw Error("ngspice job " + job.label + " has an empty deck");
    if (!std::isfinite(job.span) || job.span < 0.0)
        throw Error("ngspice job " + job.label + " has a bad span");
    for (const std::string& name : job.tables)
        if (name.empty() || name == "." || name == ".." || name.find('/') != std::string::npos)
            throw Error("ngspice job " + job.label + " names a bad table file '" + name + "'");
}

std::string join(const std::vector<std::string>& parts) {
    std::string out;
    for (const std::string& part : parts) out += (out.empty() ? "" : "; ") + part;
    return out;
}

}  // namespace

// ==== pool ====================================================================
JobPool::JobPool(std::string work_dir, std::string cache_dir, int workers)
    : work_dir_(std::move(work_dir)), cache_dir_(std::move(cache_dir)), workers_(workers) {
    if (work_dir_.empty()) throw Error("ngspice pool needs a work folder");
    if (cache_dir_.empty()) throw Error("ngspice pool needs a cache folder");
    if (workers_ < 1) throw Error("ngspice pool needs at least one worker, not " + std::to_string(workers_));
    work_dir_ = fs::absolute(work_dir_).string();
    cache_dir_ = fs::absolute(cache_dir_).string();

    std::error_code error;
    for (const std::string& folder : {work_dir_, cache_dir_}) {
        fs::create_directories(folder, error);
        if (error) throw Error("cannot create " + folder + ": " + error.message());
    }
}

void JobPool::set_time_limit(double seconds) {
    if (!(seconds > 0.0)) throw Error("ngspice time limit must be positive");
    time_limit_ = seconds;
}

std::vector<JobResult> JobPool::run(const std::vector<Job>& jobs) {
    const size_t total = jobs.size();
    std::vector<JobResult> results(total);
    ResultCache cache(cache_dir_);

    // keys
    ReferenceHashes hashes;
    std::vector<std::string> keys;
    for (const Job& job : jobs) {
        check_job(job);
        try {
            keys.push_back(cache_key(job.deck, job.base_dir, &hashes));
        } catch (const Error& problem) {
            throw Error("ngspice job " + job.label + ": " + problem.what());
        }
    }

    // progress
    std::mutex progress_lock;
    size_t finished = 0;
    auto report = [&](size_t index, const std::string& note) {
        std::lock_guard<std::mutex> hold(progress_lock);
        const JobResult& result = results[index];
        std::cerr << "[spice] " << ++finished << "/" << total << " " << jobs[index].label
                  << (result.ok ? " ok" : " FAILED: " + result.error) << note << "\n";
    };

    // cache hits and repeated jobs
    std::vector<size_t> pending;
    std::vector<std::pair<size_t, size_t>> repeats;  // index, index of the same job
    std::map<std::string, size_t> first_of_kind;
    for (size_t index = 0; index < total; ++index) {
        std::ostringstream kind;
        kind.precision(17);
        kind << keys[index] << " " << jobs[index].span;
        for (const std::string& name : jobs[index].tables) kind << " " << name;
        auto earlier = first_of_kind.find(kind.str());
        if (earlier != first_of_kind.end()) {
            repeats.emplace_back(index, earlier->second);
            continue;
        }
        first_of_kind[kind.str()] = index;
        if (cache.load(keys[index], jobs[index], results[index])) {
            ++cache_hits_;
            report(index, " (cache)");
            continue;
        }
        pending.push_back(index);
    }

    // workers
    std::atomic<size_t> next{0};
    auto work = [&](int worker) {
        std::string folder = (fs::path(work_dir_) / ("worker-" + std::to_string(worker))).string();
        for (size_t slot = next++; slot < pending.size(); slot = next++) {
            size_t index = pending[slot];
            JobResult result;
            try {
                result = execute(jobs[index], keys[index], folder);
            } catch (const std::exception& problem) {
                result = JobResult{};
                result.key = keys[index];
                result.error = std::string("pool error: ") + problem.what();
            }
            if (result.ok) {
                try {
                    cache.store(keys[index], jobs[index].label, result);
                } catch (const Error& problem) {
                    std::lock_guard<std::mutex> hold(progress_lock);
                    std::cerr << "[spice] " << problem.what() << "\n";
                }
            }
            results[index] = std::move(result);
            report(index, "");
        }
    };
    int count = static_cast<int>(std::min<size_t>(workers_, pending.size()));
    std::vector<std::thread> threads;
    for (int worker = 0; worker < count; ++worker) threads.emplace_back(work, worker);
    for (auto& thread : threads) thread.join();

    for (const auto& [index, same] : repeats) {
        results[index] = results[same];
        if (results[index].from_cache) ++cache_hits_;
        report(index, " (same job as " + jobs[same].label + ")");
    }
    return results;
}

// ==== one run =================================================================
JobResult JobPool::execute(const Job& job, const std::string& key, const std::string& folder) {
    JobResult result;
    result.key = key;

    // run folder
    fs::path run_dir(folder);
    empty_folder(run_dir);
    write_file(run_dir / "deck.sp", absolute_references(job.deck, job.base_dir));
    write_file(run_dir / ".spiceinit", spiceinit_text());

    // ngspice
    fs::path log_path = run_dir / "deck.log";
    ProcessOutcome outcome = run_process({ngspice_program(), "-b", "deck.sp"}, run_dir.string(),
                                         log_path.string(), {{"OMP_NUM_THREADS", "1"}}, time_limit_);
    if (!outcome.started) {
        result.error = "ngspice could not be started: " + outcome.start_error;
        return result;
    }
    ++runs_;

    std::vector<std::string> problems;
    if (outcome.timed_out) {
        std::ostringstream text;
        text << "time-out after " << time_limit_ << " s, ngspice killed";
        problems.push_back(text.str());
    } else if (outcome.signal) {
        problems.push_back("ngspice killed by signal " + std::to_string(outcome.signal));
    } else if (outcome.exit_status != 0) {
        problems.push_back("ngspice exit status " + std::to_string(outcome.exit_status));
    }

    // log
    std::string log = read_file(log_path);
    OutputScan scan = scan_output(log);
    if (!scan.problems.empty()) {
        std::string lines;
        for (size_t n = 0; n < scan.problems.size() && n < log_lines_in_reason; ++n)
            lines += (n ? " | " : "") + scan.problems[n];
        if (scan.problems.size() > log_lines_in_reason)
            lines += " (+" + std::to_string(scan.problems.size() - log_lines_in_reason) + " more)";
        problems.push_back("log: " + lines);
    }
    if (!scan.end_marker && !outcome.timed_out) problems.push_back("no SDS_END line in the log");

    // tables
    if (!outcome.timed_out) {
        for (const std::string& name : job.tables) {
            fs::path path = run_dir / name;
            if (!fs::is_regular_file(path)) {
                problems.push_back("table " + name + " was not written");
                continue;
            }
            try {
                result.tables[name] = parse_table(read_file(path), name, job.span);
            } catch (const Error& problem) {
                problems.push_back(problem.what());
            }
        }
    }

    // values measured before a failure are kept for the caller's diagnosis
    result.values = std::move(scan.values);
    if (!problems.empty()) {
        result.error = join(problems);
        result.tables.clear();
        return result;
    }
    result.ok = true;
    return result;
}

}  // namespace sds
