// ------------------------------------------------------------------------------
// parallel.hpp    independent jobs on threads of their own
// ------------------------------------------------------------------------------
#pragma once

#include <functional>
#include <vector>

namespace sds {

using ParallelJob = std::function<void()>;

// Runs the first job on the calling thread and every other one on a thread of
// its own, then waits for all of them. When jobs throw, the exception of the
// first of them in list order is rethrown after the others have finished.
void run_together(const std::vector<ParallelJob>& jobs);

}  // namespace sds
