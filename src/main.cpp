#include <signal.h>
#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <iostream>

#include <CLI/CLI.hpp>

#include "bench/study_flow.hpp"
#include "config.hpp"
#include "engine/cache.hpp"
#include "built_sources.hpp"
#include "engine/digest.hpp"
#include "report/study_report.hpp"

namespace {

// A run ended by a signal says so and dies of it. Its ngspice processes end
// with it, because each carries a death signal tied to the thread that started it.
void on_signal(int signal) {
  const char* name = sigabbrev_np(signal);
  const char head[] = "\nnode-settle: ended by SIG";
  const char tail[] = "; results already cached are kept\n";
  [[maybe_unused]] auto ignored = ::write(STDERR_FILENO, head, sizeof head - 1);
  if (name) ignored = ::write(STDERR_FILENO, name, std::strlen(name));
  ignored = ::write(STDERR_FILENO, tail, sizeof tail - 1);
  ::signal(signal, SIG_DFL);
  ::raise(signal);
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"node-settle: flip-flop characterisation on sky130 with ngspice"};
  app.require_subcommand(1);

  std::string config_file = "config/node-settle.toml";
  int workers = 2;
  app.add_option("--config", config_file, "configuration file")->check(CLI::ExistingFile);

  auto* run = app.add_subcommand("run", "characterise and write the reports");
  run->add_option("-j,--jobs", workers, "ngspice processes at once")->check(CLI::Range(1, 256));
  std::string out_folder;
  run->add_option("--out", out_folder,
                  "write the reports and the reported values here, not to the configuration's report folder and "
                  "build/study_bench (for a benchmark beside a real run)");

  auto* plan = app.add_subcommand("plan", "the job list without running it");
  bool count = false, digest = false, inputs = false;
  auto* count_flag = plan->add_flag("--count", count, "jobs, model loads and transients per stage");
  auto* digest_flag = plan->add_flag("--digest", digest,
                                     "SHA-256 of every input the results depend on (64 hex digits), without the cache");
  auto* inputs_flag = plan->add_flag("--inputs", inputs, "the digest's inputs, one a line: role, SHA-256 and path");
  digest_flag->excludes(count_flag);
  inputs_flag->excludes(count_flag)->excludes(digest_flag);

  CLI11_PARSE(app, argc, argv);

  for (int signal : {SIGINT, SIGTERM, SIGHUP}) ::signal(signal, on_signal);

  try {
    const auto root = std::filesystem::current_path();
    const auto config = ns::load_config(config_file, root);
    for (const auto& warning : config.warnings) std::cerr << "node-settle: warning: " << warning << "\n";

    // The digest covers the tree's files whatever the plan would do with them, so it skips
    // check_plan. Nothing reaches stdout until every input has been read.
    if (*plan && (digest || inputs)) {
      const auto list = ns::engine::digest_inputs(config);
      const auto text = inputs ? ns::engine::format_inputs(list) : ns::engine::input_digest(list) + "\n";
      std::fputs(text.c_str(), stdout);
      if (std::fflush(stdout) != 0) {
        std::cerr << "node-settle: cannot write to stdout\n";
        return 1;
      }
      return 0;
    }

    // run_study makes the same checks before its first job.
    if (*plan) {
      ns::bench::check_plan(config, ns::liberty::read_kit_header_file(config.header_lib()));
      if (!count) {
        std::cerr << "node-settle plan: give --count, --digest or --inputs\n";
        return 2;
      }
      int jobs = 0, loads = 0, transients = 0;
      bool at_most = false;
      std::printf("%-10s %6s %12s %11s\n", "stage", "jobs", "model loads", "transients");
      for (const auto& stage : ns::bench::count_stages(config)) {
        std::printf("%-10s %6d %12d %11d%s\n", stage.stage.c_str(), stage.jobs, stage.model_loads, stage.transients,
                    stage.at_most ? "  at most" : "");
        jobs += stage.jobs;
        loads += stage.model_loads;
        transients += stage.transients;
        at_most = at_most || stage.at_most;
      }
      std::printf("%-10s %6d %12d %11d%s\n", "total", jobs, loads, transients, at_most ? "  at most" : "");
      return 0;
    }

    ns::engine::PoolOptions options;
    options.workers = workers;
    options.cache_dir = ns::engine::cache_dir_from_env("build/cache");
    options.work_root = "build/run";
    options.scripts_dir = root / "config" / "ngspice";
    // The digest is taken before the first job and again after the last, so a report never names
    // inputs that changed while its figures were made.
    const auto inputs_before = ns::engine::digest_inputs(config);
    if (ns::engine::sources_digest(inputs_before) != NODE_SETTLE_BUILT_SOURCES) {
      std::cerr << "node-settle: this binary was built from other sources than the tree's (src/, CMakeLists.txt, "
                   "Makefile), so its figures would not be the tree's; rebuild it (make build) and run again\n";
      return 1;
    }
    const auto digest_before = ns::engine::input_digest(inputs_before);
    auto study = ns::bench::run_study(config, options);
    const auto digest_after = ns::engine::input_digest(config);
    if (digest_after != digest_before) {
      std::cerr << "node-settle: the inputs changed during the run (input digest " << digest_before << " before, "
                << digest_after << " after), so no report is written; `node-settle plan --inputs` lists them\n";
      return 1;
    }

    for (const auto& stage : study.run.stages) {
      std::fprintf(stderr, "stage %-8s %3zu jobs, %3zu cached, %8.1f s busy, from %7.1f s to %7.1f s\n",
                   stage.stage.c_str(), stage.jobs, stage.cache_hits, stage.busy_seconds,
                   std::max(0.0, stage.first_start), std::max(0.0, stage.last_end));
    }
    std::fprintf(stderr, "run: %.1f s wall, %.1f s CPU in ngspice on %d workers\n", study.run.wall_seconds,
                 study.run.child_cpu_seconds, workers);

    ns::report::RunInfo info = ns::report::describe_run(argc, argv, workers);
    info.digest = digest_after;
    const auto reports = out_folder.empty() ? root / config.report_folder : std::filesystem::path(out_folder);
    const auto reported = out_folder.empty() ? std::filesystem::path("build/study_bench") : std::filesystem::path(out_folder);
    ns::report::write_run_outputs(study, config, info, {reports, reported, config_file});

    // A failed job fails the run after reporting all that succeeded. A cell that captured at no
    // offset is a finding, not a failure.
    const auto& failures = study.run.failures;
    if (!failures.empty()) {
      std::cerr << "node-settle: " << failures.size() << " job(s) failed; the reports mark the figures they withhold:\n";
      for (const auto& failure : failures) std::cerr << failure << "\n";
      if (!study.run.not_run.empty()) {
        std::cerr << "not run, because a job they need failed:\n";
        for (const auto& item : study.run.not_run) std::cerr << "  " << item << "\n";
      }
    }

    // A driver off its gain means the bench is not the study's, so the run fails after reporting.
    auto misses = ns::bench::gain_misses(study, config.design, config.bench.gain, config.bench.gain_tolerance);
    for (const auto& miss : misses) std::cerr << "node-settle: " << miss << "\n";
    return ns::bench::run_status(study, config);
  } catch (const std::exception& error) {
    std::cerr << "node-settle: " << error.what() << "\n";
    return 1;
  }
}
