#include "bench/study_flow.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <stdexcept>

#include "bench/netlist.hpp"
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

// Reads one job's results, and names the stage, corner and cell of any error.
template <class Read>
auto within(const std::string& stage, const Corner& corner, const std::string& cell, Read read) {
  try {
    return read();
  } catch (const std::exception& error) {
    std::string where = stage + " at corner " + corner.name;
    if (!cell.empty()) where += ", cell " + cell;
    throw StudyError(where + ": " + error.what());
  }
}

bool is_design(const Config& config, const Corner& corner) { return same_point(corner, config.design); }

}  // namespace

StudyResult run_study(const Config& config, const engine::PoolOptions& options) {
  StudyResult result;
  result.header = liberty::read_kit_header_file(config.header_lib());
  check_plan(config, result.header);
  const auto& design = config.design;
  const auto& header = result.header;

  // P/N RATIO AT THE DESIGN POINT
  auto ring_results = run_stage("ring", {plan_ring(config, design, header)}, options, result);
  result.design_ring = within("ring", design, "", [&] { return read_ring(ring_results.front(), config); });
  const double ratio = result.design_ring.ratio;

  // DRIVER SIZES AT THE DESIGN POINT
  std::vector<engine::Job> sizing_jobs;
  for (const auto& cell : config.cells) sizing_jobs.push_back(plan_input_cap(config, design, cell, header, ratio));
  auto sizing_results = run_stage("sizing", sizing_jobs, options, result);
  std::vector<CellStudy> design_cells;
  for (std::size_t i = 0; i < config.cells.size(); ++i) {
    CellStudy cell;
    cell.cell = config.cells[i];
    cell.outputs = within("sizing", design, cell.cell.tag, [&] { return cell_outputs(config, cell.cell); });
    cell.caps = within("sizing", design, cell.cell.tag, [&] { return read_input_cap(sizing_results[i]); });
    cell.clk_driver = within("sizing", design, cell.cell.tag,
                             [&] { return size_driver(cell.caps.clk_f, cell.caps.min_inverter_f, config.bench.gain); });
    cell.d_driver = within("sizing", design, cell.cell.tag,
                           [&] { return size_driver(cell.caps.d_f, cell.caps.min_inverter_f, config.bench.gain); });
    design_cells.push_back(cell);
  }

  // STAGE DELAY AND PIN CAPACITANCE AT THE OTHER CORNERS
  std::vector<engine::Job> delay_jobs, caps_jobs;
  for (const auto& corner : config.corners) {
    if (is_design(config, corner)) continue;
    delay_jobs.push_back(plan_stage_delay(config, corner, header, ratio));
    for (const auto& cell : config.cells) {
      caps_jobs.push_back(plan_input_cap(config, corner, cell, header, ratio));
      caps_jobs.back().stage = "caps";
    }
  }
  auto delay_results = run_stage("delay", delay_jobs, options, result);
  auto caps_results = run_stage("caps", caps_jobs, options, result);

  std::size_t other = 0;
  for (const auto& corner : config.corners) {
    CornerStudy study;
    study.corner = corner;
    study.cells = design_cells;
    if (is_design(config, corner)) {
      study.ring = result.design_ring;
    } else {
      study.ring = within("delay", corner, "", [&] { return read_stage_delay(delay_results[other], config, ratio); });
      for (std::size_t i = 0; i < study.cells.size(); ++i) {
        study.cells[i].caps = within("caps", corner, study.cells[i].cell.tag,
                                     [&] { return read_input_cap(caps_results[other * config.cells.size() + i]); });
      }
      ++other;
    }
    result.corners.push_back(study);
  }

  // COARSE SWEEP
  std::vector<engine::Job> sweep_jobs;
  for (const auto& study : result.corners) {
    for (const auto& cell : study.cells)
      sweep_jobs.push_back(plan_sweep(config, study.corner, cell.cell, header, ratio, cell.clk_driver, cell.d_driver));
  }
  auto sweep_results = run_stage("sweep", sweep_jobs, options, result);

  // A cell that captures at no offset is a finding and leaves the later stages.
  std::vector<engine::Job> refine_jobs;
  std::vector<std::pair<std::size_t, std::size_t>> refined;
  std::size_t sweep_index = 0;
  for (std::size_t c = 0; c < result.corners.size(); ++c) {
    auto& study = result.corners[c];
    for (std::size_t i = 0; i < study.cells.size(); ++i) {
      auto& cell = study.cells[i];
      const auto sweep = within("sweep", study.corner, cell.cell.tag, [&] { return read_sweep(sweep_results[sweep_index]); });
      ++sweep_index;
      try {
        auto rise = fit::choose_bracket(sweep.rise);
        auto fall = fit::choose_bracket(sweep.fall);
        refine_jobs.push_back(plan_refine(config, study.corner, cell.cell, header, ratio, cell.clk_driver,
                                          cell.d_driver, rise, fall));
        refined.emplace_back(c, i);
        cell.captured = true;
      } catch (const fit::NoCapture& finding) {
        cell.captured = false;
        cell.finding = finding.what();
      }
    }
  }

  // GOLDEN SECTION AND PARABOLA ROUNDS, CLOCK-TO-Q AND POWER
  auto refine_results = run_stage("refine", refine_jobs, options, result);
  for (std::size_t k = 0; k < refined.size(); ++k) {
    auto& study = result.corners[refined[k].first];
    auto& cell = study.cells[refined[k].second];
    cell.figures = within("refine", study.corner, cell.cell.tag, [&] {
      return read_refine(refine_results[k], config, cell.caps, cell.clk_driver, cell.d_driver, cell.outputs.size() > 1);
    });
  }
  return result;
}

void check_plan(const Config& config, const liberty::KitHeader& header) {
  const auto& ring = config.ring;
  const double ratio = std::max(1.0, 0.5 * (ring.ratio_low + ring.ratio_high));
  const DriverSize driver;
  const auto& bench = config.bench;
  fit::SweepBracket bracket;
  bracket.low_s = std::min(bench.sweep_first_ps, bench.sweep_last_ps) * 1e-12;
  bracket.high_s = std::max(bench.sweep_first_ps, bench.sweep_last_ps) * 1e-12;
  bracket.mid_s = 0.5 * (bracket.low_s + bracket.high_s);

  auto check = [](const std::string& stage, const Corner& corner, const std::string& cell, auto plan) {
    within(stage, corner, cell, [&] { return engine::render_deck(plan()); });
  };
  auto check_bench = [&](const std::string& stage, const Corner& corner, const CellEntry& cell, auto plan) {
    within(stage, corner, cell.tag, [&] {
      check_output_loads(engine::render_deck(plan()), cell.name, cell_outputs(config, cell), config.bench.load_copies);
      return 0;
    });
  };
  check("ring", config.design, "", [&] { return plan_ring(config, config.design, header); });
  for (const auto& corner : config.corners) {
    check("delay", corner, "", [&] { return plan_stage_delay(config, corner, header, ratio); });
    for (const auto& cell : config.cells) {
      check("sizing", corner, cell.tag, [&] { return plan_input_cap(config, corner, cell, header, ratio); });
      check_bench("sweep", corner, cell, [&] { return plan_sweep(config, corner, cell, header, ratio, driver, driver); });
      check_bench("refine", corner, cell,
                  [&] { return plan_refine(config, corner, cell, header, ratio, driver, driver, bracket, bracket); });
    }
  }
}

std::vector<std::string> gain_misses(const StudyResult& study, const Corner& design, double gain, double tolerance) {
  std::vector<std::string> misses;
  auto check = [&](const std::string& corner, const CellStudy& cell, const std::string& pin, double measured) {
    if (std::abs(measured - gain) <= tolerance * gain) return;
    misses.push_back(corner + " " + cell.cell.tag + " " + pin + " driver: measured gain " + std::to_string(measured) +
                     ", target " + std::to_string(gain) + " within " + std::to_string(tolerance * 100) + " %");
  };
  for (const auto& corner : study.corners) {
    if (!same_point(corner.corner, design)) continue;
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
  const int others = static_cast<int>(
      std::count_if(config.corners.begin(), config.corners.end(), [&](const Corner& corner) { return !is_design(config, corner); }));
  const int cells = static_cast<int>(config.cells.size());
  std::vector<StageCount> counts;
  counts.push_back({"ring", 1, ring_model_loads(config), ring_transients(config)});
  counts.push_back({"sizing", cells, cells, cells * input_cap_transients(config)});
  counts.push_back({"delay", others, others * stage_delay_model_loads(config), others * stage_delay_transients(config)});
  counts.push_back({"caps", others * cells, others * cells, others * cells * input_cap_transients(config)});
  counts.push_back({"sweep", corners * cells, corners * cells, corners * cells * sweep_transients(config)});
  counts.push_back({"refine", corners * cells, corners * cells, corners * cells * refine_transients(config)});
  return counts;
}

}  // namespace ns::bench
