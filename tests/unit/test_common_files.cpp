// ------------------------------------------------------------------------------
// test_common_files.cpp    whole-file writes and the writable check
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <csignal>
#include <filesystem>
#include <fstream>
#include <set>
#include <string>

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"

namespace fs = std::filesystem;

namespace {

struct ChildWrite {
    bool threw = false;
    std::string message;
};

// Writes `bytes` bytes in a child whose files may not grow past `limit`
// bytes. SIGXFSZ is ignored, so a write past the limit fails with EFBIG.
ChildWrite write_under_limit(const std::string& path, size_t bytes, rlim_t limit) {
    int channel[2];
    if (pipe(channel) != 0) throw sds::Error("pipe failed");
    pid_t pid = fork();
    if (pid < 0) throw sds::Error("fork failed");
    if (pid == 0) {
        close(channel[0]);
        std::signal(SIGXFSZ, SIG_IGN);
        rlimit size{limit, limit};
        setrlimit(RLIMIT_FSIZE, &size);
        std::string message;
        int code = 0;
        try {
            sds::write_file_atomic(path, std::string(bytes, 'x'));
        } catch (const std::exception& problem) {
            message = problem.what();
            code = 1;
        }
        ssize_t written = write(channel[1], message.data(), message.size());
        (void)written;
        _exit(code);
    }

    close(channel[1]);
    ChildWrite outcome;
    char buffer[512];
    ssize_t count;
    while ((count = read(channel[0], buffer, sizeof buffer)) > 0) outcome.message.append(buffer, count);
    close(channel[0]);
    int status = 0;
    waitpid(pid, &status, 0);
    if (!WIFEXITED(status)) throw sds::Error("writer child did not exit");
    outcome.threw = WEXITSTATUS(status) == 1;
    return outcome;
}

std::set<std::string> names_in(const std::string& folder) {
    std::set<std::string> names;
    for (const auto& item : fs::directory_iterator(folder)) names.insert(item.path().filename().string());
    return names;
}

class CommonFiles : public ::testing::Test {
protected:
    void SetUp() override {
        std::string pattern = ::testing::TempDir() + "sds_common_files_XXXXXX";
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        folder = pattern;
    }
    void TearDown() override { fs::remove_all(folder); }

    std::string folder;
};

}  // namespace

// ==== write_file_atomic =======================================================
TEST_F(CommonFiles, WritesWholeFileAndParents) {
    std::string path = folder + "/a/b/misses.txt";
    sds::write_file_atomic(path, "inv_2: no arc\n");
    EXPECT_EQ(sds::read_text_file(path), "inv_2: no arc\n");
    sds::write_file_atomic(path, "");
    EXPECT_TRUE(fs::is_regular_file(path));
    EXPECT_EQ(fs::file_size(path), 0u);
    EXPECT_EQ(names_in(folder + "/a/b"), std::set<std::string>{"misses.txt"});
}

TEST_F(CommonFiles, FullDiskLeavesNoFile) {
    for (size_t bytes : {size_t(100000), size_t(1000), size_t(101)}) {
        std::string path = folder + "/misses.txt";
        ChildWrite outcome = write_under_limit(path, bytes, 100);
        EXPECT_TRUE(outcome.threw) << bytes << " bytes";
        EXPECT_NE(outcome.message.find(path), std::string::npos) << outcome.message;
        EXPECT_NE(outcome.message.find("File too large"), std::string::npos) << outcome.message;
        EXPECT_TRUE(fs::is_empty(folder)) << bytes << " bytes left a file";
    }
}

TEST_F(CommonFiles, FullDiskKeepsOldContent) {
    std::string path = folder + "/cell.lib";
    sds::write_file_atomic(path, "library (old) { }\n");
    ChildWrite outcome = write_under_limit(path, 5000, 100);
    EXPECT_TRUE(outcome.threw);
    EXPECT_EQ(sds::read_text_file(path), "library (old) { }\n");
    EXPECT_EQ(names_in(folder), std::set<std::string>{"cell.lib"});
}

TEST_F(CommonFiles, WriteAtTheLimitPasses) {
    std::string path = folder + "/exact.txt";
    ChildWrite outcome = write_under_limit(path, 100, 100);
    EXPECT_FALSE(outcome.threw) << outcome.message;
    EXPECT_EQ(fs::file_size(path), 100u);
    EXPECT_EQ(names_in(folder), std::set<std::string>{"exact.txt"});
}

TEST_F(CommonFiles, UnwritablePlacesThrow) {
    std::ofstream(folder + "/plain") << "a file\n";

    // parent is a file
    try {
        sds::write_file_atomic(folder + "/plain/report.rst", "text");
        ADD_FAILURE() << "no error under a file";
    } catch (const sds::Error& problem) {
        EXPECT_NE(std::string(problem.what()).find(folder + "/plain/report.rst"), std::string::npos)
            << problem.what();
    }

    // target is a folder
    fs::create_directories(folder + "/taken");
    EXPECT_THROW(sds::write_file_atomic(folder + "/taken", "text"), sds::Error);
    EXPECT_TRUE(fs::is_directory(folder + "/taken"));
    EXPECT_EQ(names_in(folder), (std::set<std::string>{"plain", "taken"}));

    EXPECT_THROW(sds::write_file_atomic("", "text"), sds::Error);
}

// ==== check_writable ==========================================================
TEST_F(CommonFiles, WritableFolderIsCreatedAndLeftClean) {
    sds::check_writable(folder + "/build/new");
    EXPECT_TRUE(fs::is_directory(folder + "/build/new"));
    EXPECT_TRUE(fs::is_empty(folder + "/build/new"));
}

TEST_F(CommonFiles, FolderUnderAFileIsRefused) {
    std::ofstream(folder + "/plain") << "a file\n";
    for (const std::string& target : {folder + "/plain/build", folder + "/plain"}) {
        try {
            sds::check_writable(target);
            ADD_FAILURE() << "no error for " << target;
        } catch (const sds::Error& problem) {
            EXPECT_NE(std::string(problem.what()).find(target), std::string::npos) << problem.what();
        }
    }
    EXPECT_THROW(sds::check_writable(""), sds::Error);
}

TEST_F(CommonFiles, PathCharactersOfTheBuildFolder) {
    sds::check_path_characters("out/build-1.2_a+b,c=d@e%f~g/x");
    sds::check_path_characters("relative/build");
    for (const char* odd : {" ", "\t", "#", ";", "$", "[", "]", "\"", "'", "`", "(", "*", "?", "\\", "{"}) {
        std::string path = "out/build" + std::string(odd) + "x";
        try {
            sds::check_path_characters(path);
            ADD_FAILURE() << "no error for " << path;
        } catch (const sds::Error& problem) {
            EXPECT_NE(std::string(problem.what()).find("holds the character"), std::string::npos) << problem.what();
        }
    }
    EXPECT_THROW(sds::check_path_characters(""), sds::Error);
}
