// ------------------------------------------------------------------------------
// test_spice_shared.cpp    one pool for many threads, many pools on one folder
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <atomic>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <thread>

#include <sys/wait.h>
#include <unistd.h>

#include <nlohmann/json.hpp>

#include "common/files.hpp"
#include "common/kit.hpp"
#include "common/text.hpp"
#include "spice/deck_key.hpp"
#include "spice/pool.hpp"
#include "spice/process.hpp"
#include "spice/template.hpp"

namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) { return std::string(SDS_TEST_DIR) + "/cases/spice/" + name; }

sds::Job rc_job(int ohms) {
    sds::Job job;
    job.label = "rc_" + std::to_string(ohms);
    job.deck = sds::render_template(sds::read_text_file(case_path("rc_tran.sp")),
                                    {{"resistance", std::to_string(ohms)}});
    job.tables = {"rc_out.txt"};
    job.span = 10e-9;
    return job;
}

std::vector<sds::Job> deck_set() {
    std::vector<sds::Job> jobs;
    for (int ohms : {300, 400, 500, 700, 1000, 1500, 2000, 3000}) jobs.push_back(rc_job(ohms));
    return jobs;
}

// RC = R x 1 pF, so the 50 % delay is R x 1 pF x ln 2
void expect_rc_delay(const sds::Job& job, const sds::JobResult& result) {
    ASSERT_TRUE(result.ok) << job.label << ": " << result.error;
    double ohms = std::stod(job.label.substr(3));
    EXPECT_NEAR(result.values.at("tdelay"), ohms * 1e-12 * 0.6931, 0.02 * ohms * 1e-12) << job.label;
}

nlohmann::json summary(const std::vector<sds::Job>& jobs, const std::vector<sds::JobResult>& results) {
    nlohmann::json out = nlohmann::json::array();
    for (size_t n = 0; n < results.size(); ++n)
        out.push_back({{"label", jobs[n].label}, {"ok", results[n].ok}, {"error", results[n].error},
                       {"values", results[n].values}, {"tables", results[n].tables}});
    return out;
}

class SpiceShared : public ::testing::Test {
protected:
    void SetUp() override {
        std::string pattern = ::testing::TempDir() + "sds_spice_shared_XXXXXX";
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        folder = pattern;
        work = folder + "/work";
        cache = folder + "/cache";
    }
    void TearDown() override { fs::remove_all(folder); }

    std::string folder, work, cache;
};

}  // namespace

// ==== pools side by side ======================================================
TEST_F(SpiceShared, TwoPoolsOnOneFolderInThreads) {
    std::vector<sds::Job> jobs = deck_set();
    std::vector<sds::JobResult> first, second;
    std::atomic<int> ready{0};
    auto side = [&](std::vector<sds::JobResult>& results) {
        sds::JobPool pool(work, cache, 2);
        ++ready;
        while (ready < 2) std::this_thread::yield();
        results = pool.run(jobs);
    };
    std::thread one(side, std::ref(first)), two(side, std::ref(second));
    one.join();
    two.join();

    ASSERT_EQ(first.size(), jobs.size());
    ASSERT_EQ(second.size(), jobs.size());
    for (size_t n = 0; n < jobs.size(); ++n) {
        expect_rc_delay(jobs[n], first[n]);
        expect_rc_delay(jobs[n], second[n]);
        EXPECT_EQ(first[n].values, second[n].values) << jobs[n].label;
        EXPECT_EQ(first[n].tables, second[n].tables) << jobs[n].label;
    }
    EXPECT_TRUE(fs::is_empty(work)) << "a pool left its run folder behind";
}

TEST_F(SpiceShared, TwoProcessesOnOneFolder) {
    std::vector<sds::Job> jobs = deck_set();

    // Both children wait on the pipe until the parent closes it.
    int gate[2];
    ASSERT_EQ(pipe(gate), 0);
    std::vector<pid_t> children;
    for (int side = 0; side < 2; ++side) {
        pid_t pid = fork();
        ASSERT_GE(pid, 0);
        if (pid == 0) {
            close(gate[1]);
            char byte;
            while (read(gate[0], &byte, 1) > 0) {
            }
            int code = 0;
            try {
                sds::JobPool pool(work, cache, 2);
                std::vector<sds::JobResult> results = pool.run(jobs);
                for (const auto& result : results)
                    if (!result.ok) code = 1;
                sds::write_file_atomic(folder + "/side" + std::to_string(side) + ".json",
                                       summary(jobs, results).dump(1));
            } catch (const std::exception&) {
                code = 2;
            }
            _exit(code);
        }
        children.push_back(pid);
    }
    close(gate[0]);
    close(gate[1]);

    for (pid_t pid : children) {
        int status = 0;
        ASSERT_EQ(waitpid(pid, &status, 0), pid);
        ASSERT_TRUE(WIFEXITED(status));
        EXPECT_EQ(WEXITSTATUS(status), 0) << "a child had a failed run or an error";
    }
    auto first = nlohmann::json::parse(sds::read_text_file(folder + "/side0.json"));
    auto second = nlohmann::json::parse(sds::read_text_file(folder + "/side1.json"));
    for (size_t n = 0; n < jobs.size(); ++n) {
        EXPECT_TRUE(first[n]["ok"].get<bool>()) << first[n]["error"];
        EXPECT_TRUE(second[n]["ok"].get<bool>()) << second[n]["error"];
    }
    EXPECT_EQ(first, second);
    EXPECT_TRUE(fs::is_empty(work)) << "a pool left its run folder behind";
}

// ==== one pool, many callers ==================================================
// The stand-in ngspice stamps the start and end of every run, and the stamps
// give the largest number of runs alive at one time.
TEST_F(SpiceShared, SharedPoolKeepsToItsWorkers) {
    std::string real = sds::find_on_path("ngspice");
    ASSERT_FALSE(real.empty()) << "no ngspice on PATH";
    fs::create_directories(folder + "/bin");
    fs::create_directories(folder + "/state");
    std::string wrapper = folder + "/bin/ngspice";
    fs::copy_file(case_path("ngspice_wrapper.sh"), wrapper);
    fs::permissions(wrapper, fs::perms::owner_all);
    const char* path = std::getenv("PATH");
    setenv("PATH", (folder + "/bin:" + (path ? path : "")).c_str(), 1);
    setenv("SDS_WRAPPER_REAL", real.c_str(), 1);
    setenv("SDS_WRAPPER_STATE", (folder + "/state").c_str(), 1);
    setenv("SDS_WRAPPER_MODE", "stamp", 1);
    ASSERT_EQ(sds::ngspice_program(), wrapper) << "ngspice was looked up before this test; run it alone";

    const int callers = 3;
    std::vector<std::vector<sds::Job>> batches(callers);
    for (int caller = 0; caller < callers; ++caller)
        for (int n = 0; n < 4; ++n) batches[caller].push_back(rc_job(300 + 100 * (4 * caller + n)));
    std::vector<std::vector<sds::JobResult>> results(callers);

    sds::JobPool pool(work, cache, 2);
    std::vector<std::thread> threads;
    for (int caller = 0; caller < callers; ++caller)
        threads.emplace_back([&, caller] { results[caller] = pool.run(batches[caller]); });
    for (auto& thread : threads) thread.join();

    // results and counters
    for (int caller = 0; caller < callers; ++caller) {
        ASSERT_EQ(results[caller].size(), batches[caller].size());
        for (size_t n = 0; n < batches[caller].size(); ++n) expect_rc_delay(batches[caller][n], results[caller][n]);
    }
    EXPECT_EQ(pool.runs(), 12);
    EXPECT_EQ(pool.cache_hits(), 0);
    EXPECT_EQ(pool.retries(), 0);

    // runs alive at once
    std::vector<std::pair<long long, int>> events;
    for (const std::string& line : sds::lines_of(sds::read_text_file(folder + "/state/stamps.txt"))) {
        std::istringstream fields(line);
        std::string kind, pid;
        long long time = 0;
        ASSERT_TRUE(fields >> kind >> pid >> time) << line;
        events.emplace_back(time, kind == "start" ? 1 : -1);
    }
    ASSERT_EQ(events.size(), 24u);
    std::sort(events.begin(), events.end());
    int alive = 0, most = 0;
    for (const auto& event : events) most = std::max(most, alive += event.second);
    EXPECT_EQ(most, 2);
}
