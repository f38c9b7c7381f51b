#include "engine/pool.hpp"

#include <deque>
#include <fstream>
#include <sstream>

#include "engine/cache.hpp"
#include "engine/progress.hpp"
#include "spice/ngspice.hpp"

namespace ns::engine {

namespace fs = std::filesystem;

namespace {

constexpr int log_tail_lines = 20;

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

std::string job_name(const Job& job, std::size_t index) {
  std::string name = job.stage.empty() ? "job" : job.stage;
  if (!job.cell.empty()) name += '-' + job.cell;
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

}  // namespace

std::string render_job(const Job& job) {
  std::ifstream in(job.template_path, std::ios::binary);
  if (!in) throw spice::RenderError("cannot read deck template " + job.template_path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return spice::render(text.str(), job.values);
}

std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options) {
  Cache cache(options.cache_dir);
  Progress progress(stage_label(jobs), jobs.size(), options.progress);

  auto task = [&](std::size_t index, int worker) -> JobResult {
    const auto& job = jobs[index];
    const auto identity = job_identity(job, index);
    JobResult result;

    // RENDER AND LOOK UP
    std::string deck, key;
    try {
      deck = render_job(job);
      key = cache.key(deck, fs::absolute(job.template_path).parent_path());
      if (const auto cached = cache.load(key)) {
        result.records = spice::read_records(*cached);
        result.cache_hit = true;
        progress.done(true, false);
        return result;
      }
    } catch (const std::exception& error) {
      progress.done(false, true);
      throw JobError(identity + " failed before ngspice ran: " + error.what() +
                     "\n  template: " + job.template_path.string());
    }

    // RUN AND PARSE
    const auto run_dir = options.work_root / ("w" + std::to_string(worker));
    spice::RunOutput output;
    std::string reason;
    try {
      output = spice::run_ngspice(run_dir, deck);
      if (output.exit_code != 0) {
        reason = "ngspice exited with code " + std::to_string(output.exit_code);
      } else {
        result.records = spice::parse_log(output.log, spice::read_directives(deck));
      }
    } catch (const std::exception& error) {
      reason = error.what();
    }

    if (reason.empty()) {
      try {
        cache.store(key, spice::format_records(result.records));
      } catch (const std::exception& error) {
        progress.done(false, true);
        throw JobError(identity + " ran but its result could not be cached: " + error.what());
      }
      progress.done(false, false);
      return result;
    }

    // FAILURE
    progress.done(false, true);
    std::string kept = "(run folder not kept)";
    try {
      kept = (keep_failed_run(run_dir, options.failed_root, job_name(job, index)) / "deck.sp").string();
    } catch (const std::exception& error) {
      kept = (run_dir / "deck.sp").string() + " (copy failed: " + error.what() + ")";
    }
    throw JobError(identity + " failed: " + reason + "\n  deck: " + kept + "\n  last " +
                   std::to_string(log_tail_lines) + " lines of the log:\n" +
                   tail(output.log, log_tail_lines));
  };

  try {
    auto results = run_ordered<JobResult>(jobs.size(), options.workers, task);
    progress.finish();
    return results;
  } catch (...) {
    progress.finish();
    throw;
  }
}

}  // namespace ns::engine
