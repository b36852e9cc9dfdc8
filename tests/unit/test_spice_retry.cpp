// ------------------------------------------------------------------------------
// test_spice_retry.cpp    killed and unfinished ngspice runs
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "common/kit.hpp"
#include "common/text.hpp"
#include "spice/cache.hpp"
#include "spice/deck_key.hpp"
#include "spice/pool.hpp"
#include "spice/process.hpp"
#include "spice/template.hpp"

namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) { return std::string(SDS_TEST_DIR) + "/cases/spice/" + name; }

sds::Job rc_job() {
    sds::Job job;
    job.label = "rc_1k";
    job.deck = sds::render_template(sds::read_text_file(case_path("rc_tran.sp")), {{"resistance", "1k"}});
    job.tables = {"rc_out.txt"};
    job.span = 10e-9;
    return job;
}

// The stand-in ngspice goes first on PATH before anything looks ngspice up.
// ngspice_program() keeps its first answer for the whole process, so these
// tests need a process each, as ctest gives them.
class SpiceRetry : public ::testing::Test {
protected:
    void SetUp() override {
        std::string pattern = ::testing::TempDir() + "sds_spice_retry_XXXXXX";
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        folder = pattern;
        work = folder + "/work";
        cache = folder + "/cache";

        real = sds::find_on_path("ngspice");
        ASSERT_FALSE(real.empty()) << "no ngspice on PATH";
        fs::create_directories(folder + "/bin");
        fs::create_directories(folder + "/state");
        wrapper = folder + "/bin/ngspice";
        fs::copy_file(case_path("ngspice_wrapper.sh"), wrapper);
        fs::permissions(wrapper, fs::perms::owner_all | fs::perms::group_read | fs::perms::group_exec |
                                     fs::perms::others_read | fs::perms::others_exec);

        const char* path = std::getenv("PATH");
        setenv("PATH", (folder + "/bin:" + (path ? path : "")).c_str(), 1);
        setenv("SDS_WRAPPER_REAL", real.c_str(), 1);
        setenv("SDS_WRAPPER_STATE", (folder + "/state").c_str(), 1);
        mode("pass");
        ASSERT_EQ(sds::ngspice_program(), wrapper) << "ngspice was looked up before this test; run it alone";
        ASSERT_NE(sds::ngspice_version().find("ngspice-"), std::string::npos);
    }
    void TearDown() override { fs::remove_all(folder); }

    void mode(const std::string& text) { setenv("SDS_WRAPPER_MODE", text.c_str(), 1); }

    size_t calls() {
        std::string path = folder + "/state/calls.txt";
        return fs::exists(path) ? sds::lines_of(sds::read_text_file(path)).size() : 0;
    }

    std::string folder, work, cache, real, wrapper;
};

}  // namespace

// ==== retried =================================================================
TEST_F(SpiceRetry, KilledOnceMatchesCleanRun) {
    mode("kill 1");
    sds::JobPool pool(work, cache);
    sds::JobResult retried = pool.run({rc_job()}).at(0);
    ASSERT_TRUE(retried.ok) << retried.error;
    EXPECT_FALSE(retried.lost);
    EXPECT_EQ(retried.attempts, 2);
    EXPECT_EQ(pool.retries(), 1);
    EXPECT_EQ(pool.runs(), 2);
    EXPECT_EQ(calls(), 2u);

    // clean run on a cache of its own
    sds::JobPool clean(work, folder + "/clean_cache");
    sds::JobResult reference = clean.run({rc_job()}).at(0);
    ASSERT_TRUE(reference.ok) << reference.error;
    EXPECT_EQ(reference.attempts, 1);
    EXPECT_EQ(clean.retries(), 0);
    EXPECT_EQ(retried.key, reference.key);
    EXPECT_EQ(retried.values, reference.values);
    EXPECT_EQ(retried.tables, reference.tables);
    EXPECT_TRUE(fs::is_regular_file(sds::ResultCache(cache).entry_path(retried.key)));
}

TEST_F(SpiceRetry, EndWithoutMarkerIsRetried) {
    mode("quiet 2");
    sds::JobPool pool(work, cache);
    sds::JobResult result = pool.run({rc_job()}).at(0);
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_FALSE(result.lost);
    EXPECT_EQ(result.attempts, 3);
    EXPECT_EQ(pool.retries(), 2);
    EXPECT_EQ(calls(), 3u);
}

// ==== lost ====================================================================
TEST_F(SpiceRetry, KilledThreeTimesIsLost) {
    mode("kill 3");
    std::string kept;
    {
        sds::JobPool pool(work, cache);
        sds::JobResult result = pool.run({rc_job()}).at(0);
        EXPECT_FALSE(result.ok);
        EXPECT_TRUE(result.lost);
        EXPECT_EQ(result.attempts, 3);
        EXPECT_EQ(pool.retries(), 2);
        EXPECT_EQ(pool.runs(), 3);
        EXPECT_EQ(calls(), 3u);
        EXPECT_NE(result.error.find("killed by signal 9"), std::string::npos) << result.error;
        EXPECT_TRUE(result.tables.empty());
        EXPECT_FALSE(fs::exists(sds::ResultCache(cache).entry_path(result.key)));

        // the last attempt's folder outlives the pool
        size_t at = result.error.find("run folder kept as ");
        ASSERT_NE(at, std::string::npos) << result.error;
        kept = result.error.substr(at + std::string("run folder kept as ").size());
    }
    EXPECT_NE(sds::read_text_file(kept + "/deck.log").find("stand-in run 3 killed"), std::string::npos);

    // a fourth start would have passed
    sds::JobPool later(work, cache);
    EXPECT_TRUE(later.run({rc_job()}).at(0).ok);
}

TEST_F(SpiceRetry, QuietThreeTimesIsLost) {
    mode("quiet 3");
    sds::JobPool pool(work, cache);
    sds::JobResult result = pool.run({rc_job()}).at(0);
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(result.lost);
    EXPECT_EQ(result.attempts, 3);
    EXPECT_NE(result.error.find("no SDS_END"), std::string::npos) << result.error;
}

TEST_F(SpiceRetry, UnstartableRunIsLost) {
    fs::permissions(wrapper, fs::perms::owner_read | fs::perms::owner_write);
    sds::JobPool pool(work, cache);
    sds::JobResult result = pool.run({rc_job()}).at(0);
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(result.lost);
    EXPECT_EQ(result.attempts, 1);
    EXPECT_EQ(pool.runs(), 0);
    EXPECT_NE(result.error.find("could not be started"), std::string::npos) << result.error;
}

// ==== not retried =============================================================
TEST_F(SpiceRetry, SimulationErrorIsNotRetried) {
    sds::Job job;
    job.label = "unknown_model";
    job.deck = sds::read_text_file(case_path("unknown_model.sp"));
    sds::JobPool pool(work, cache);
    sds::JobResult result = pool.run({job}).at(0);
    EXPECT_FALSE(result.ok);
    EXPECT_FALSE(result.lost);
    EXPECT_EQ(result.attempts, 1);
    EXPECT_EQ(pool.retries(), 0);
    EXPECT_EQ(calls(), 1u);
    EXPECT_NE(result.error.find("Error on line 7"), std::string::npos) << result.error;
}

TEST_F(SpiceRetry, MissingTableIsNotRetried) {
    sds::Job job = rc_job();
    job.tables.push_back("missing.txt");
    sds::JobPool pool(work, cache);
    sds::JobResult result = pool.run({job}).at(0);
    EXPECT_FALSE(result.ok);
    EXPECT_FALSE(result.lost);
    EXPECT_EQ(result.attempts, 1);
    EXPECT_EQ(calls(), 1u);
}
