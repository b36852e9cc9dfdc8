// ------------------------------------------------------------------------------
// pool.hpp    ngspice job pool and result cache
// ------------------------------------------------------------------------------
#pragma once

#include <atomic>
#include <map>
#include <string>
#include <vector>

namespace sds {

// ==== jobs and results ========================================================
struct Job {
    std::string label;
    std::string deck;                 // whole deck text, echoing SDS_END last
    std::vector<std::string> tables;  // wrdata files the deck writes into its run folder
    double span = 0.0;                // > 0: end time each table's first column must reach
    std::string base_dir;             // for relative file references, empty for the current folder
};

struct JobResult {
    bool ok = false;
    bool from_cache = false;
    bool lost = false;  // the run did not finish by itself, so its failure says nothing of the circuit
    std::string error;
    std::string key;
    std::map<std::string, double> values;  // also those printed before a failure
    std::map<std::string, std::vector<std::vector<double>>> tables;
};

// ==== pool ====================================================================
class JobPool {
public:
    JobPool(std::string work_dir, std::string cache_dir, int workers = 2);

    // Results come back in job order. A failed run gives ok = false with the
    // reason; bad jobs and unreadable referenced files throw sds::Error.
    std::vector<JobResult> run(const std::vector<Job>& jobs);

    int runs() const { return runs_; }
    int cache_hits() const { return cache_hits_; }

    // Guard against a hung ngspice, 600 s unless set.
    void set_time_limit(double seconds);

private:
    JobResult execute(const Job& job, const std::string& key, const std::string& folder);

    std::string work_dir_;
    std::string cache_dir_;
    int workers_;
    double time_limit_ = 600.0;
    std::atomic<int> runs_{0};
    std::atomic<int> cache_hits_{0};
};

}  // namespace sds
