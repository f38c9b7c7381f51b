#include "engine/pool.hpp"

#include <fcntl.h>
#include <sys/file.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <condition_variable>
#include <cstring>
#include <deque>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

#include "engine/cache.hpp"
#include "engine/progress.hpp"
#include "spice/error_lines.hpp"
#include "spice/inline.hpp"
#include "spice/ngspice.hpp"

namespace ns::engine {

namespace fs = std::filesystem;

namespace {

constexpr int log_tail_lines = 20;
constexpr int claim_attempts = 3;

std::string tail(const std::string& text, int count) {
  std::deque<std::string> lines;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) {
    lines.push_back(line);
    if (static_cast<int>(lines.size()) > count) lines.pop_front();
  }
  std::string out;
  for (const auto& line : lines) out += "  | " + line + '\n';
  return out;
}

// Process, stage, cell, corner and index, so no other run's failure can take its place.
std::string failed_name(const Job& job, std::size_t index) {
  std::string name = std::to_string(::getpid()) + '-' + (job.stage.empty() ? "job" : job.stage);
  if (!job.cell.empty()) name += '-' + job.cell;
  if (!job.corner.empty()) name += '-' + job.corner;
  return name + '-' + std::to_string(index);
}

// Keep the failed run where the next job on this worker cannot empty it.
fs::path keep_failed_run(const fs::path& run_dir, const fs::path& failed_root, const std::string& name) {
  const auto target = failed_root / name;
  fs::remove_all(target);
  fs::create_directories(target.parent_path());
  fs::copy(run_dir, target, fs::copy_options::recursive);
  return target;
}

// A finished run whose records its reader refused. The worker may already hold another deck,
// so the deck and log are written from what the run returned.
fs::path keep_refused_run(const fs::path& failed_root, const std::string& name, const std::string& deck,
                          const std::string& log) {
  const auto target = failed_root / name;
  fs::remove_all(target);
  fs::create_directories(target);
  for (const auto& [file, text] : {std::pair{"deck.sp", &deck}, std::pair{"run.log", &log}}) {
    std::ofstream out(target / file, std::ios::binary | std::ios::trunc);
    out << *text;
    if (!out.flush()) throw std::runtime_error("cannot write " + (target / file).string());
  }
  return target / "deck.sp";
}

// RUN FOLDERS

// A folder held with an exclusive lock for as long as this process uses it,
// and removed afterwards. A process ID alone does not make a folder one
// process's own, because processes in two containers or on two hosts sharing
// a checkout can have the same ID.
class FolderClaim {
 public:
  explicit FolderClaim(fs::path folder) : folder_(std::move(folder)) {
    // Another run's sweep may take and remove the folder between its making
    // and its lock, so the lock must be on the folder that stands at the path.
    for (int attempt = 0; attempt < claim_attempts; ++attempt) {
      fs::create_directories(folder_);
      fd_ = ::open(folder_.c_str(), O_RDONLY | O_DIRECTORY | O_CLOEXEC);
      if (fd_ < 0 && errno == ENOENT) continue;
      if (fd_ < 0) throw std::runtime_error("cannot open the run folder " + folder_.string() + ": " + std::strerror(errno));
      if (::flock(fd_, LOCK_EX | LOCK_NB) != 0) {
        const int code = errno;
        ::close(fd_);
        throw std::runtime_error("the run folder " + folder_.string() + " is held by another process" +
                                 (code == EWOULDBLOCK ? std::string() : std::string(": ") + std::strerror(code)));
      }
      struct stat held {}, standing {};
      if (::fstat(fd_, &held) == 0 && ::stat(folder_.c_str(), &standing) == 0 && held.st_dev == standing.st_dev &&
          held.st_ino == standing.st_ino)
        return;
      ::close(fd_);
    }
    throw std::runtime_error("the run folder " + folder_.string() + " was removed " + std::to_string(claim_attempts) +
                             " times while it was claimed");
  }
  FolderClaim(const FolderClaim&) = delete;
  FolderClaim& operator=(const FolderClaim&) = delete;
  ~FolderClaim() {
    std::error_code ignored;
    fs::remove_all(folder_, ignored);
    ::close(fd_);
  }

 private:
  fs::path folder_;
  int fd_ = -1;
};

// Folders left by killed runs: those whose lock nobody holds.
void remove_stale_folders(const fs::path& work_root) {
  static const std::regex owned(R"([0-9]+-(w[0-9]+|version))");
  std::error_code error;
  if (!fs::is_directory(work_root, error)) return;
  for (const auto& entry : fs::directory_iterator(work_root, error)) {
    if (!std::regex_match(entry.path().filename().string(), owned)) continue;
    const int fd = ::open(entry.path().c_str(), O_RDONLY | O_DIRECTORY | O_CLOEXEC);
    if (fd < 0) continue;
    if (::flock(fd, LOCK_EX | LOCK_NB) == 0) fs::remove_all(entry.path(), error);
    ::close(fd);
  }
}

struct Prepared {
  std::string deck;
  KeyedDeck keyed;
  int records = 0;
};

Prepared prepare(const Job& job, const Cache& cache) {
  Prepared prepared;
  prepared.deck = render_deck(job);
  prepared.records = *spice::read_directives(prepared.deck).records;
  prepared.keyed = cache.keyed(prepared.deck, fs::absolute(job.template_path).parent_path());
  return prepared;
}

std::string file_digest(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  std::ostringstream bytes;
  bytes << in.rdbuf();
  if (!in) throw CacheError("cannot read " + file.string());
  return sha256_hex(bytes.str());
}

}  // namespace

fs::path run_folder(const fs::path& work_root, int worker) {
  return work_root / (std::to_string(::getpid()) + "-w" + std::to_string(worker));
}

std::string setup_tag(const PoolOptions& options) {
  static std::mutex mutex;
  static std::map<std::pair<fs::path, fs::path>, std::string> tags;
  const auto scripts = fs::absolute(options.scripts_dir);
  const auto program = spice::ngspice_program();
  std::lock_guard lock(mutex);
  if (const auto found = tags.find({scripts, program}); found != tags.end()) return found->second;

  const auto spinit = scripts / "spinit";
  if (!fs::is_regular_file(spinit)) throw CacheError("the ngspice start-up file " + spinit.string() + " is missing");

  // Builds of one version print the same text, so the executable's bytes go in too.
  std::string version;
  {
    const auto scratch = options.work_root / (std::to_string(::getpid()) + "-version");
    FolderClaim claim(scratch);
    version = spice::ngspice_version(scratch, scripts);
  }
  const auto tag = sha256_hex("ngspice -v\n" + version + "\nexecutable " + file_digest(program) + "\nspinit " +
                              file_digest(spinit));
  tags.emplace(std::pair{scripts, program}, tag);
  return tag;
}

std::vector<std::string> job_keys(const std::vector<Job>& jobs, const PoolOptions& options) {
  Cache cache(options.cache_dir, setup_tag(options));
  std::vector<std::string> keys;
  for (const auto& job : jobs) keys.push_back(prepare(job, cache).keyed.key);
  return keys;
}

std::string render_job(const Job& job) {
  std::ifstream in(job.template_path, std::ios::binary);
  if (!in) throw spice::RenderError("cannot read deck template " + job.template_path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return spice::render(text.str(), job.values);
}

std::string render_deck(const Job& job) {
  const auto deck = spice::inline_relative_includes(render_job(job), fs::absolute(job.template_path));
  if (!spice::read_directives(deck).records)
    throw spice::RenderError("the template " + job.template_path.string() + " states no record count (*@ records N)");
  return deck;
}

namespace {

using Clock = std::chrono::steady_clock;

double seconds_since(Clock::time_point start) { return std::chrono::duration<double>(Clock::now() - start).count(); }

double child_cpu_seconds() {
  struct rusage usage {};
  ::getrusage(RUSAGE_CHILDREN, &usage);
  auto seconds = [](const timeval& time) { return static_cast<double>(time.tv_sec) + 1e-6 * time.tv_usec; };
  return seconds(usage.ru_utime) + seconds(usage.ru_stime);
}

std::string task_identity(const Task& task, std::size_t index) {
  std::string text = "job " + std::to_string(index) + " (stage " + (task.stage.empty() ? "?" : task.stage);
  if (!task.cell.empty()) text += ", cell " + task.cell;
  if (!task.corner.empty()) text += ", corner " + task.corner;
  return text + ")";
}

// A run of one deck on one worker: its result and log, or why it failed.
struct Finished {
  std::size_t index = 0;
  JobResult result;
  std::string log;
  std::string failure;
  std::string kept_deck;
  double start = 0, end = 0;
};

// Runs one deck in the worker's folder and parses it. A failure keeps the run folder and is
// returned as a message. The result is stored only once its readers have taken it.
Finished run_one(const Task& task, const Job& job, const Prepared& deck, std::size_t index, int worker,
                 const PoolOptions& options) {
  Finished finished;
  finished.index = index;
  const auto identity = task_identity(task, index);
  const auto run_dir = run_folder(options.work_root, worker);
  spice::RunOutput output;
  std::string reason;
  try {
    output = spice::run_ngspice(run_dir, deck.deck, options.scripts_dir);
    reason = output.failure();
    if (reason.empty()) finished.result.records = spice::parse_log(output.log, spice::read_directives(deck.deck));
    if (const auto changed = changed_file(deck.keyed.files); reason.empty() && !changed.empty())
      reason = changed + " changed after the job's key was made, so its result is not kept";
  } catch (const std::exception& error) {
    reason = error.what();
  }

  if (reason.empty()) {
    finished.log = std::move(output.log);
    return finished;
  }

  std::string kept = "(run folder not kept)";
  try {
    kept = (keep_failed_run(run_dir, options.failed_root, failed_name(job, index)) / "deck.sp").string();
    finished.kept_deck = kept;
  } catch (const std::exception& error) {
    kept = (run_dir / "deck.sp").string() + " (copy failed: " + error.what() + ")";
  }
  finished.failure = identity + " failed: " + reason + "\n  deck: " + kept;
  for (const auto& line : spice::inlined_lines_named(output.log, deck.deck, job.inlined)) finished.failure += "\n  " + line;
  finished.failure += "\n  last " + std::to_string(log_tail_lines) + " lines of the log:\n" + tail(output.log, log_tail_lines);
  return finished;
}

// The workers and their run folders. The destructor stops and joins them, so no thread
// outlives a run that ends by an exception.
class Workers {
 public:
  using RunFn = std::function<Finished(std::size_t index, int worker)>;

  bool started() const { return !threads_.empty(); }

  // Claims every run folder first, so a folder held elsewhere stops the run before any job.
  void start(const PoolOptions& options, RunFn run) {
    run_ = std::move(run);
    for (int worker = 0; worker < options.workers; ++worker)
      folders_.push_back(std::make_unique<FolderClaim>(run_folder(options.work_root, worker)));
    for (int worker = 0; worker < options.workers; ++worker) threads_.emplace_back([this, worker] { loop(worker); });
  }

  // Hands one job to the next free worker.
  void assign(std::size_t index) {
    {
      std::lock_guard lock(mutex_);
      assigned_.push_back(index);
    }
    work_.notify_one();
  }

  Finished wait_finished() {
    std::unique_lock lock(mutex_);
    finished_cv_.wait(lock, [this] { return !finished_.empty(); });
    auto item = std::move(finished_.front());
    finished_.pop_front();
    return item;
  }

  ~Workers() {
    {
      std::lock_guard lock(mutex_);
      stop_ = true;
      assigned_.clear();
    }
    work_.notify_all();
    for (auto& thread : threads_) thread.join();
  }

 private:
  void loop(int worker) {
    for (;;) {
      std::size_t index = 0;
      {
        std::unique_lock lock(mutex_);
        work_.wait(lock, [this] { return stop_ || !assigned_.empty(); });
        if (stop_) return;
        index = assigned_.front();
        assigned_.pop_front();
      }
      Finished item;
      try {
        item = run_(index, worker);
      } catch (const std::exception& error) {
        // A failure outside ngspice (a folder that cannot be written, memory) fails the job, not the process.
        item.index = index;
        item.failure = "job " + std::to_string(index) + " failed on worker " + std::to_string(worker) + ": " + error.what();
      }
      {
        std::lock_guard lock(mutex_);
        finished_.push_back(std::move(item));
      }
      finished_cv_.notify_one();
    }
  }

  RunFn run_;
  std::vector<std::unique_ptr<FolderClaim>> folders_;
  std::vector<std::thread> threads_;
  std::mutex mutex_;
  std::condition_variable work_, finished_cv_;
  std::deque<std::size_t> assigned_;
  std::deque<Finished> finished_;
  bool stop_ = false;
};

}  // namespace

GraphRun run_graph(const std::vector<Task>& tasks, const PoolOptions& options) {
  if (options.workers < 1) throw std::invalid_argument("run_graph needs at least one worker");
  const auto count = tasks.size();
  for (std::size_t index = 0; index < count; ++index)
    for (auto need : tasks[index].needs)
      if (need >= index) throw std::invalid_argument(task_identity(tasks[index], index) + " needs a task that is not earlier");

  const auto start = Clock::now();
  const double cpu_before = child_cpu_seconds();
  GraphRun run;
  Cache cache(options.cache_dir, setup_tag(options));
  Progress progress("jobs", count, options.progress);

  // STATISTICS, BY STAGE
  std::map<std::string, std::size_t> stage_of;
  std::vector<std::size_t> stage_index(count);
  for (std::size_t index = 0; index < count; ++index) {
    const auto [found, added] = stage_of.emplace(tasks[index].stage, run.stages.size());
    if (added) run.stages.push_back({tasks[index].stage});
    stage_index[index] = found->second;
    ++run.stages[found->second].tasks;
  }
  auto stats = [&](std::size_t index) -> StageStats& { return run.stages[stage_index[index]]; };

  // RANK: the longest chain of weight from a task to the graph's end, itself included.
  std::vector<std::vector<std::size_t>> dependents(count);
  for (std::size_t index = 0; index < count; ++index)
    for (auto need : tasks[index].needs) dependents[need].push_back(index);
  std::vector<double> rank(count, 0);
  for (std::size_t index = count; index-- > 0;) {
    double ahead = 0;
    for (auto dependent : dependents[index]) ahead = std::max(ahead, rank[dependent]);
    rank[index] = tasks[index].weight + ahead;
  }

  enum class State { waiting, queued, done, failed, not_run };
  std::vector<State> state(count, State::waiting);
  std::vector<Job> jobs(count);
  std::vector<Prepared> prepared(count);
  std::map<std::string, std::vector<std::size_t>> in_flight;   // key -> tasks served by its one run
  std::size_t outstanding = 0;
  Workers workers;

  struct Failure {
    std::size_t index;
    std::string message, deck;
  };
  std::vector<Failure> failures;
  auto fail = [&](std::size_t index, std::string message, std::string deck = {}) {
    state[index] = State::failed;
    ++stats(index).failed;
    failures.push_back({index, std::move(message), std::move(deck)});
    progress.done(false, true);
  };
  auto finish = [&](std::size_t index, bool cache_hit) {
    state[index] = State::done;
    if (cache_hit) ++stats(index).cache_hits;
    progress.done(cache_hit, false);
  };

  // The reader's error, or an empty string once the task has taken the result.
  auto take = [&](std::size_t index, const JobResult& result) -> std::string {
    try {
      if (tasks[index].take) tasks[index].take(result);
    } catch (const std::exception& error) {
      const std::string what = error.what();
      return what.empty() ? "the reader refused the records" : what;
    }
    return "";
  };

  // Jobs wait here until a worker is free, so the choice among them is made as late as it can
  // be: the highest rank first, and the lowest index among equal ranks.
  struct Ready {
    double rank;
    std::size_t index;
  };
  auto later = [](const Ready& a, const Ready& b) { return a.rank < b.rank || (a.rank == b.rank && a.index > b.index); };
  std::vector<Ready> ready;
  int idle = options.workers;
  auto dispatch = [&] {
    for (; idle > 0 && !ready.empty(); --idle) {
      std::pop_heap(ready.begin(), ready.end(), later);
      workers.assign(ready.back().index);
      ready.pop_back();
    }
  };

  // Plans every task whose needs have all finished, until none is left to plan.
  auto advance = [&] {
    for (bool moved = true; moved;) {
      moved = false;
      for (std::size_t index = 0; index < count; ++index) {
        if (state[index] != State::waiting) continue;
        const auto& task = tasks[index];
        const auto identity = task_identity(task, index);
        bool blocked = false, needs_done = true;
        for (auto need : task.needs) {
          blocked = blocked || state[need] == State::failed || state[need] == State::not_run;
          needs_done = needs_done && state[need] == State::done;
        }
        if (blocked) {
          state[index] = State::not_run;
          ++stats(index).not_run;
          run.not_run.push_back(identity);
          run.not_run_tasks.push_back(index);
          progress.skip();
          moved = true;
          continue;
        }
        if (!needs_done) continue;
        moved = true;

        std::optional<Job> job;
        try {
          if (task.plan) job = task.plan();
        } catch (const std::exception& error) {
          fail(index, identity + " could not be planned: " + error.what());
          continue;
        }
        if (!job) {
          state[index] = State::done;
          progress.skip();
          continue;
        }
        jobs[index] = std::move(*job);
        ++stats(index).jobs;
        try {
          prepared[index] = prepare(jobs[index], cache);
        } catch (const std::exception& error) {
          fail(index, identity + " failed before ngspice ran: " + error.what() + "\n  template: " +
                          jobs[index].template_path.string());
          continue;
        }
        // A key already queued or running waits for that run, which replaces an entry refused
        // by the task that queued it.
        const auto& key = prepared[index].keyed.key;
        if (const auto waiting = in_flight.find(key); waiting != in_flight.end()) {
          state[index] = State::queued;
          waiting->second.push_back(index);
          continue;
        }

        // An entry whose digest was recomputed after an edit passes the cache's checks, so one
        // whose records the reader refuses is a miss as well.
        auto lookup = cache.load(key, prepared[index].records);
        if (lookup.records) {
          const auto refusal = take(index, {std::move(*lookup.records), true});
          if (refusal.empty()) {
            finish(index, true);
            continue;
          }
          lookup.damage = "cache entry " + cache.result_path(key).string() + " is refused by its reader: " + refusal;
        }
        if (!lookup.damage.empty())
          std::cerr << "node-settle: " << lookup.damage << "\n  " << identity << " runs again and replaces it\n";

        state[index] = State::queued;
        in_flight[key].push_back(index);

        // A cache that cannot take results stops the run before any simulation.
        if (!workers.started()) {
          cache.check_writable();
          remove_stale_folders(options.work_root);
          workers.start(options, [&](std::size_t item, int worker) {
            const double began = seconds_since(start);
            auto finished = run_one(tasks[item], jobs[item], prepared[item], item, worker, options);
            finished.start = began;
            finished.end = seconds_since(start);
            return finished;
          });
        }
        ++outstanding;
        ready.push_back({rank[index], index});
        std::push_heap(ready.begin(), ready.end(), later);
      }
    }
    dispatch();
  };

  try {
    advance();
    while (outstanding > 0) {
      auto item = workers.wait_finished();
      --outstanding;
      ++idle;
      auto& own = stats(item.index);
      ++own.jobs_run;
      own.busy_seconds += item.end - item.start;
      if (own.first_start < 0 || item.start < own.first_start) own.first_start = item.start;
      own.last_end = std::max(own.last_end, item.end);

      const auto key = prepared[item.index].keyed.key;
      const auto served = std::move(in_flight[key]);
      in_flight.erase(key);
      bool taken = item.failure.empty();
      for (auto index : served) {
        if (!item.failure.empty()) {
          fail(index,
               index == item.index ? item.failure
                                   : task_identity(tasks[index], index) + " has the deck of " +
                                         task_identity(tasks[item.index], item.index) + ", which failed",
               item.kept_deck);
          continue;
        }
        const auto refusal = take(index, item.result);
        if (refusal.empty()) {
          finish(index, false);
          continue;
        }

        // The records parsed but cannot be used, so the run counts as failed and is not stored.
        taken = false;
        const auto name = failed_name(jobs[index], index);
        std::string kept, kept_deck;
        try {
          kept = keep_refused_run(options.failed_root, name, prepared[index].deck, item.log).string();
          kept_deck = kept;
        } catch (const std::exception& error) {
          kept = "(not kept: " + std::string(error.what()) + ")";
        }
        fail(index, task_identity(tasks[index], index) + ": " + refusal + "\n  deck: " + kept, kept_deck);
      }

      if (taken) {
        try {
          cache.store(key, item.result.records);
        } catch (const std::exception& error) {
          std::cerr << "node-settle: " << task_identity(tasks[item.index], item.index)
                    << " is used uncached: " << error.what() << "\n";
        }
      }
      advance();
    }
  } catch (...) {
    progress.finish();
    throw;
  }
  progress.finish();
  std::sort(failures.begin(), failures.end(), [](const auto& a, const auto& b) { return a.index < b.index; });
  for (auto& failure : failures) {
    run.failures.push_back(std::move(failure.message));
    run.failed_tasks.push_back(failure.index);
    run.failed_decks.push_back(std::move(failure.deck));
  }
  run.wall_seconds = seconds_since(start);
  run.child_cpu_seconds = child_cpu_seconds() - cpu_before;
  return run;
}

std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options) {
  std::vector<JobResult> results(jobs.size());
  std::vector<Task> tasks;
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    Task task;
    task.stage = jobs[index].stage;
    task.cell = jobs[index].cell;
    task.corner = jobs[index].corner;
    task.weight = jobs[index].transients;
    task.plan = [&jobs, index] { return std::optional<Job>(jobs[index]); };
    task.take = [&results, index](const JobResult& result) { results[index] = result; };
    tasks.push_back(std::move(task));
  }
  auto run = run_graph(tasks, options);
  if (!run.failures.empty()) throw JobError(run.failures.front());
  return results;
}

}  // namespace ns::engine
