// ------------------------------------------------------------------------------
// parallel.cpp    independent jobs on threads of their own
// ------------------------------------------------------------------------------
#include "common/parallel.hpp"

#include <exception>
#include <future>

namespace sds {

void run_together(const std::vector<ParallelJob>& jobs) {
    if (jobs.empty()) return;
    std::vector<std::future<void>> others;
    for (size_t i = 1; i < jobs.size(); ++i) others.push_back(std::async(std::launch::async, jobs[i]));

    std::exception_ptr first;
    try {
        jobs.front()();
    } catch (...) {
        first = std::current_exception();
    }
    for (auto& other : others) {
        try {
            other.get();
        } catch (...) {
            if (!first) first = std::current_exception();
        }
    }
    if (first) std::rethrow_exception(first);
}

}  // namespace sds
