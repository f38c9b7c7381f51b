#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "engine/job.hpp"

namespace ns::engine {

// Runs task(index, worker) for every index on `workers` threads and returns
// the results in index order, whatever the finish order. Every task runs; the
// first exception (by index) is rethrown after all have finished.
template <class T>
std::vector<T> run_ordered(std::size_t count, int workers,
                           const std::function<T(std::size_t index, int worker)>& task);

struct PoolOptions {
  int workers = 2;
  std::filesystem::path work_root = "build/run";     // one folder a worker below it
  std::filesystem::path failed_root = "build/failed";  // failed run folders are kept here
  std::filesystem::path cache_dir = "build/cache";   // see cache_dir_from_env
  bool progress = true;                              // the progress line on stderr
};

// Renders, looks up, runs and parses every job. A failed job throws JobError
// carrying the deck path and the last lines of its log; it is never cached.
std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options);

// Renders one job's deck: the template's text with the job's values.
std::string render_job(const Job& job);

}  // namespace ns::engine

#include "engine/pool_impl.hpp"
