#include "engine/pool.hpp"

#include <fcntl.h>
#include <sys/file.h>
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <deque>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <mutex>
#include <regex>
#include <sstream>

#include "engine/cache.hpp"
#include "engine/progress.hpp"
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

std::string job_identity(const Job& job, std::size_t index) {
  std::string text = "job " + std::to_string(index) + " (stage " + (job.stage.empty() ? "?" : job.stage);
  if (!job.cell.empty()) text += ", cell " + job.cell;
  if (!job.corner.empty()) text += ", corner " + job.corner;
  return text + ")";
}

// Keep the failed run where the next job on this worker cannot empty it.
fs::path keep_failed_run(const fs::path& run_dir, const fs::path& failed_root, const std::string& name) {
  const auto target = failed_root / name;
  fs::remove_all(target);
  fs::create_directories(target.parent_path());
  fs::copy(run_dir, target, fs::copy_options::recursive);
  return target;
}

std::string stage_label(const std::vector<Job>& jobs) {
  if (jobs.empty()) return "jobs";
  for (const auto& job : jobs)
    if (job.stage != jobs.front().stage) return "jobs";
  return jobs.front().stage;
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

std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options) {
  Cache cache(options.cache_dir, setup_tag(options));
  Progress progress(stage_label(jobs), jobs.size(), options.progress);
  std::vector<JobResult> results(jobs.size());

  // RENDER AND LOOK UP
  std::vector<Prepared> prepared(jobs.size());
  std::vector<std::size_t> misses;
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    const auto& job = jobs[index];
    try {
      prepared[index] = prepare(job, cache);
    } catch (const std::exception& error) {
      progress.done(false, true);
      progress.finish();
      throw JobError(job_identity(job, index) + " failed before ngspice ran: " + error.what() +
                     "\n  template: " + job.template_path.string());
    }
    auto lookup = cache.load(prepared[index].keyed.key, prepared[index].records);
    if (lookup.records) {
      results[index] = {std::move(*lookup.records), true};
      progress.done(true, false);
      continue;
    }
    if (!lookup.damage.empty())
      std::cerr << "node-settle: " << lookup.damage << "\n  " << job_identity(job, index)
                << " runs again and replaces it\n";
    misses.push_back(index);
  }

  // Jobs with one key run once.
  std::map<std::string, std::size_t> first_of_key;
  std::vector<std::pair<std::size_t, std::size_t>> copies;
  std::erase_if(misses, [&](std::size_t index) {
    const auto [first, inserted] = first_of_key.emplace(prepared[index].keyed.key, index);
    if (!inserted) copies.emplace_back(index, first->second);
    return !inserted;
  });
  if (misses.empty()) {
    progress.finish();
    return results;
  }

  // A cache that cannot take results stops the run before any simulation.
  std::vector<std::unique_ptr<FolderClaim>> folders;
  try {
    cache.check_writable();
    remove_stale_folders(options.work_root);
    for (int worker = 0; worker < std::min<int>(options.workers, static_cast<int>(misses.size())); ++worker)
      folders.push_back(std::make_unique<FolderClaim>(run_folder(options.work_root, worker)));
  } catch (...) {
    progress.finish();
    throw;
  }
  std::mutex warning_mutex;

  auto task = [&](std::size_t miss, int worker) -> JobResult {
    const auto index = misses[miss];
    const auto& job = jobs[index];
    const auto& deck = prepared[index];
    const auto identity = job_identity(job, index);
    JobResult result;

    // RUN AND PARSE
    const auto run_dir = run_folder(options.work_root, worker);
    spice::RunOutput output;
    std::string reason;
    try {
      output = spice::run_ngspice(run_dir, deck.deck, options.scripts_dir);
      reason = output.failure();
      if (reason.empty()) result.records = spice::parse_log(output.log, spice::read_directives(deck.deck));
      if (const auto changed = changed_file(deck.keyed.files); reason.empty() && !changed.empty())
        reason = changed + " changed after the job's key was made, so its result is not kept";
    } catch (const std::exception& error) {
      reason = error.what();
    }

    if (reason.empty()) {
      try {
        cache.store(deck.keyed.key, result.records);
      } catch (const std::exception& error) {
        std::lock_guard lock(warning_mutex);
        std::cerr << "node-settle: " << identity << " is used uncached: " << error.what() << "\n";
      }
      progress.done(false, false);
      return result;
    }

    // FAILURE
    progress.done(false, true);
    std::string kept = "(run folder not kept)";
    try {
      kept = (keep_failed_run(run_dir, options.failed_root, failed_name(job, index)) / "deck.sp").string();
    } catch (const std::exception& error) {
      kept = (run_dir / "deck.sp").string() + " (copy failed: " + error.what() + ")";
    }
    throw JobError(identity + " failed: " + reason + "\n  deck: " + kept + "\n  last " +
                   std::to_string(log_tail_lines) + " lines of the log:\n" + tail(output.log, log_tail_lines));
  };

  try {
    auto ran = run_ordered<JobResult>(misses.size(), options.workers, task);
    for (std::size_t miss = 0; miss < misses.size(); ++miss) results[misses[miss]] = std::move(ran[miss]);
    for (const auto& [copy, first] : copies) {
      results[copy] = results[first];
      progress.done(false, false);
    }
    progress.finish();
    return results;
  } catch (...) {
    progress.finish();
    throw;
  }
}

}  // namespace ns::engine
