// ------------------------------------------------------------------------------
// process.hpp    child process with a log file and a hang guard
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace sds {

struct ProcessOutcome {
    bool started = false;
    std::string start_error;  // why exec failed
    bool timed_out = false;
    int exit_status = -1;     // when it exited
    int signal = 0;           // when a signal ended it
};

// Runs command (command[0] an absolute path) in folder with stdin from
// /dev/null and stdout and stderr appended to log_path. The child leads its
// own process group, and the whole group is killed after time_limit seconds.
ProcessOutcome run_process(const std::vector<std::string>& command, const std::string& folder,
                           const std::string& log_path,
                           const std::map<std::string, std::string>& environment,
                           double time_limit);

// Absolute path of an executable program, looked up on PATH unless the name
// holds a '/'. Empty when there is none.
std::string find_on_path(const std::string& program);

}  // namespace sds
