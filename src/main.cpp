#include <cstdio>
#include <filesystem>
#include <iostream>

#include <CLI/CLI.hpp>

#include "bench/study_flow.hpp"
#include "config.hpp"
#include "engine/cache.hpp"
#include "report/study_report.hpp"

int main(int argc, char** argv) {
  CLI::App app{"node-settle: flip-flop characterisation on sky130 with ngspice"};
  app.require_subcommand(1);

  std::string config_file = "config/node-settle.toml";
  int workers = 2;
  app.add_option("--config", config_file, "configuration file")->check(CLI::ExistingFile);

  auto* run = app.add_subcommand("run", "characterise and write the reports");
  run->add_option("-j,--jobs", workers, "ngspice processes at once")->check(CLI::Range(1, 256));

  auto* plan = app.add_subcommand("plan", "the job list without running it");
  bool count = false;
  plan->add_flag("--count", count, "jobs, model loads and transients per stage");

  CLI11_PARSE(app, argc, argv);

  try {
    const auto root = std::filesystem::current_path();
    const auto config = ns::load_config(config_file, root);

    if (*plan) {
      if (!count) {
        std::cerr << "node-settle plan: give --count\n";
        return 2;
      }
      int jobs = 0, loads = 0, transients = 0;
      std::printf("%-10s %6s %12s %11s\n", "stage", "jobs", "model loads", "transients");
      for (const auto& stage : ns::bench::count_stages(config)) {
        std::printf("%-10s %6d %12d %11d\n", stage.stage.c_str(), stage.jobs, stage.model_loads, stage.transients);
        jobs += stage.jobs;
        loads += stage.model_loads;
        transients += stage.transients;
      }
      std::printf("%-10s %6d %12d %11d\n", "total", jobs, loads, transients);
      return 0;
    }

    ns::engine::PoolOptions options;
    options.workers = workers;
    options.cache_dir = ns::engine::cache_dir_from_env("build/cache");
    options.work_root = "build/run";
    auto study = ns::bench::run_study(config, options);

    for (const auto& stage : study.stage_times) {
      std::fprintf(stderr, "stage %-8s %3zu jobs, %3zu cached, %7.1f s\n", stage.stage.c_str(), stage.jobs,
                   stage.cache_hits, stage.seconds);
    }

    ns::report::RunInfo info = ns::report::describe_run(argc, argv, workers);
    ns::report::write_study_reports(study, config, info, "reports");
    ns::report::write_reported_params(study, "build/study_bench/reported.spice");

    // A driver off its gain means the bench is not the study's, so the run fails after reporting.
    auto misses = ns::bench::gain_misses(study, config.bench.gain, config.bench.gain_tolerance);
    for (const auto& miss : misses) std::cerr << "node-settle: " << miss << "\n";
    return misses.empty() ? 0 : 3;
  } catch (const std::exception& error) {
    std::cerr << "node-settle: " << error.what() << "\n";
    return 1;
  }
}
