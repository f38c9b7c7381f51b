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
  std::filesystem::path work_root = "build/run";         // PID-wN folders below it
  std::filesystem::path failed_root = "build/failed";    // failed run folders are kept here
  std::filesystem::path cache_dir = "build/cache";       // see cache_dir_from_env
  std::filesystem::path scripts_dir = "config/ngspice";  // SPICE_SCRIPTS, our spinit
  bool progress = true;                                  // the progress line on stderr
};

// Renders every job and looks it up in the cache, then runs the misses. A
// damaged entry is named on stderr and run again. Before the first run the
// cache folder must take a probe file, so an unwritable cache stops the run
// before ngspice starts. A failed job throws JobError carrying the deck path
// and the last lines of its log; it is never cached. A result that cannot be
// stored later is named on stderr with the reason and used uncached.
std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options);

// The key of every job's deck, in plan order, as run_jobs computes them.
std::vector<std::string> job_keys(const std::vector<Job>& jobs, const PoolOptions& options);

// Each worker's run folder, <work_root>/<pid>-w<N>, for this process.
std::filesystem::path run_folder(const std::filesystem::path& work_root, int worker);

// The simulator set-up tag in every key: SHA-256 of "ngspice -v" and of the
// spinit in scripts_dir, computed once per process and folder.
std::string setup_tag(const PoolOptions& options);

// Renders one job's deck: the template's text with the job's values.
std::string render_job(const Job& job);

// The deck as it runs: rendered, with relative includes written in from the
// template's folder. A template that states no record count fails here.
std::string render_deck(const Job& job);

}  // namespace ns::engine

#include "engine/pool_impl.hpp"
