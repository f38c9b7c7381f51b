#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "engine/job.hpp"

namespace ns::engine {

struct PoolOptions {
  int workers = 2;
  std::filesystem::path work_root = "build/run";         // PID-wN folders below it
  std::filesystem::path failed_root = "build/failed";    // failed run folders are kept here
  std::filesystem::path cache_dir = "build/cache";       // see cache_dir_from_env
  std::filesystem::path scripts_dir = "config/ngspice";  // SPICE_SCRIPTS, our spinit
  bool progress = true;                                  // the progress line on stderr
};

// One node of a run's graph: a job that can be planned only once the tasks it
// needs have finished, because its deck holds their results.
struct Task {
  std::string stage;                    // for the statistics and the messages
  std::string cell, corner;             // for the messages; either may be empty
  std::vector<std::size_t> needs;       // indices of earlier tasks
  double weight = 1;                    // expected cost (transients), for the order of runs
  // Called once every need has finished, on the thread that called run_graph.
  // Returns the job to run, or nothing when the task has nothing to run.
  std::function<std::optional<Job>()> plan;
  // Called with the job's result, on the same thread. An exception refuses the records. A
  // cached result it refuses is run again and taken again, so take must only assign.
  std::function<void(const JobResult&)> take;
};

struct StageStats {
  std::string stage;
  std::size_t tasks = 0;
  std::size_t jobs = 0;                 // tasks that had a job to run: taken from the cache, run, or served by a run
  std::size_t jobs_run = 0, cache_hits = 0, failed = 0, not_run = 0;
  double busy_seconds = 0;              // the wall time of its ngspice runs, summed over workers
  double first_start = -1, last_end = -1;   // of its runs, in seconds after run_graph began
};

struct GraphRun {
  std::vector<StageStats> stages;       // in the order of the tasks' first appearance
  double wall_seconds = 0;
  double child_cpu_seconds = 0;         // user and system time of the ngspice processes
  std::vector<std::string> failures;    // one message per failed task, in task order
  std::vector<std::size_t> failed_tasks;     // the task of each failure
  std::vector<std::string> failed_decks;     // the deck each failure kept, empty where none was kept
  std::vector<std::string> not_run;     // tasks left out because a task they need failed
  std::vector<std::size_t> not_run_tasks;    // the task of each line of not_run
};

// Runs a graph of tasks on `workers` ngspice processes at once. A task is planned as soon
// as every task it needs has finished; its deck is rendered and looked up in the cache, and
// a miss waits for a worker. A cached entry whose records the task's take refuses is a miss,
// named on stderr with the reader's error, and its run replaces it. Among waiting jobs, the
// one with the longest chain of weight still ahead of it runs first. Tasks whose decks have
// one key run once. A fresh result is stored only when every task it serves has taken it.
// A failed task keeps its deck and log under failed_root and fails every task that needs it,
// while all other tasks still run; the failures are returned, not thrown. Errors that stop
// the whole run (a cache that cannot take results, a run folder held elsewhere) are thrown
// before any ngspice run starts.
GraphRun run_graph(const std::vector<Task>& tasks, const PoolOptions& options);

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
