#include "bench/study_flow.hpp"

#include <chrono>
#include <cmath>
#include <stdexcept>

#include "fit/min_dq.hpp"

namespace ns::bench {

namespace {

using Clock = std::chrono::steady_clock;

// Runs one stage's jobs and records its wall time and cache hits.
std::vector<engine::JobResult> run_stage(const std::string& stage, const std::vector<engine::Job>& jobs,
                                         const engine::PoolOptions& options, StudyResult& result) {
  auto start = Clock::now();
  auto results = engine::run_jobs(jobs, options);
  StageTime time;
  time.stage = stage;
  time.jobs = jobs.size();
  for (const auto& item : results) time.cache_hits += item.cache_hit ? 1 : 0;
  time.seconds = std::chrono::duration<double>(Clock::now() - start).count();
  result.stage_times.push_back(time);
  return results;
}

}  // namespace

StudyResult run_study(const Config& config, const engine::PoolOptions& options) {
  StudyResult result;
  result.header = liberty::read_kit_header_file(config.header_lib());

  for (const auto& corner : config.corners) {
    CornerStudy study;
    study.corner = corner;

    // P/N RATIO
    auto ring_results = run_stage("ring", {plan_ring(config, corner, result.header)}, options, result);
    study.ring = read_ring(ring_results.front(), config);
    const double ratio = study.ring.ratio;

    // INPUT CAPACITANCE AND DRIVER SIZES
    std::vector<engine::Job> cap_jobs;
    for (const auto& cell : config.cells) cap_jobs.push_back(plan_input_cap(config, corner, cell, result.header, ratio));
    auto cap_results = run_stage("sizing", cap_jobs, options, result);
    for (std::size_t i = 0; i < config.cells.size(); ++i) {
      CellStudy cell;
      cell.cell = config.cells[i];
      cell.caps = read_input_cap(cap_results[i]);
      cell.clk_driver = size_driver(cell.caps.clk_f, cell.caps.min_inverter_f, config.bench.gain);
      cell.d_driver = size_driver(cell.caps.d_f, cell.caps.min_inverter_f, config.bench.gain);
      study.cells.push_back(cell);
    }

    // COARSE SWEEP
    std::vector<engine::Job> sweep_jobs;
    for (const auto& cell : study.cells) {
      sweep_jobs.push_back(plan_sweep(config, corner, cell.cell, result.header, ratio, cell.clk_driver, cell.d_driver));
    }
    auto sweep_results = run_stage("sweep", sweep_jobs, options, result);

    // A cell that captures at no offset is a finding and leaves the later stages.
    std::vector<engine::Job> refine_jobs;
    std::vector<std::size_t> refined;
    for (std::size_t i = 0; i < study.cells.size(); ++i) {
      auto& cell = study.cells[i];
      auto sweep = read_sweep(sweep_results[i]);
      try {
        auto rise = fit::choose_bracket(sweep.rise);
        auto fall = fit::choose_bracket(sweep.fall);
        refine_jobs.push_back(plan_refine(config, corner, cell.cell, result.header, ratio, cell.clk_driver,
                                          cell.d_driver, rise, fall));
        refined.push_back(i);
        cell.captured = true;
      } catch (const fit::NoCapture& finding) {
        cell.captured = false;
        cell.finding = finding.what();
      }
    }

    // GOLDEN SECTION AND PARABOLA ROUNDS, CLOCK-TO-Q AND POWER
    auto refine_results = run_stage("refine", refine_jobs, options, result);
    for (std::size_t k = 0; k < refined.size(); ++k) {
      auto& cell = study.cells[refined[k]];
      cell.figures = read_refine(refine_results[k], config, cell.caps, cell.clk_driver, cell.d_driver);
    }

    result.corners.push_back(study);
  }
  return result;
}

std::vector<std::string> gain_misses(const StudyResult& study, double gain, double tolerance) {
  std::vector<std::string> misses;
  auto check = [&](const std::string& corner, const CellStudy& cell, const std::string& pin, double measured) {
    if (std::abs(measured - gain) <= tolerance * gain) return;
    misses.push_back(corner + " " + cell.cell.tag + " " + pin + " driver: measured gain " + std::to_string(measured) +
                     ", target " + std::to_string(gain) + " within " + std::to_string(tolerance * 100) + " %");
  };
  for (const auto& corner : study.corners) {
    for (const auto& cell : corner.cells) {
      if (!cell.captured) continue;
      check(corner.corner.name, cell, "CLK", cell.figures.gain_clk);
      check(corner.corner.name, cell, "D", cell.figures.gain_d);
    }
  }
  return misses;
}

std::vector<StageCount> count_stages(const Config& config) {
  const int corners = static_cast<int>(config.corners.size());
  const int cells = static_cast<int>(config.cells.size());
  std::vector<StageCount> counts;
  counts.push_back({"ring", corners, corners, corners * ring_transients(config)});
  counts.push_back({"sizing", corners * cells, corners * cells, corners * cells * input_cap_transients(config)});
  counts.push_back({"sweep", corners * cells, corners * cells, corners * cells * sweep_transients(config)});
  counts.push_back({"refine", corners * cells, corners * cells, corners * cells * refine_transients(config)});
  return counts;
}

}  // namespace ns::bench
