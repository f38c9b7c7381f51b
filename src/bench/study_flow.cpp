#include "bench/study_flow.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "bench/netlist.hpp"
#include "fit/min_dq.hpp"

namespace ns::bench {

namespace {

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

engine::Task task_of(const std::string& stage, const Corner& corner, const std::string& cell, int weight,
                     std::vector<std::size_t> needs) {
  engine::Task task;
  task.stage = stage;
  task.corner = corner.name;
  task.cell = cell;
  task.weight = weight;
  task.needs = std::move(needs);
  return task;
}

}  // namespace

StudyResult run_study(const Config& config, const engine::PoolOptions& options) {
  StudyResult result;
  result.header = liberty::read_kit_header_file(config.header_lib());
  check_plan(config, result.header);
  const auto& design = config.design;
  const auto& header = result.header;
  const auto cell_count = config.cells.size();

  // Every corner holds every cell; the design point's drivers reach them all once sized.
  std::size_t design_index = 0;
  for (std::size_t c = 0; c < config.corners.size(); ++c) {
    CornerStudy study;
    study.corner = config.corners[c];
    if (is_design(config, study.corner)) design_index = c;
    for (const auto& entry : config.cells) {
      CellStudy cell;
      cell.cell = entry;
      cell.outputs = within("sizing", study.corner, entry.tag, [&] { return cell_outputs(config, entry); });
      study.cells.push_back(cell);
    }
    result.corners.push_back(study);
  }
  std::vector<SweepResult> sweeps(config.corners.size() * cell_count);

  // The graph: each job waits only for the results its deck or its reading holds.
  std::vector<engine::Task> tasks;
  auto add = [&tasks](engine::Task task) {
    tasks.push_back(std::move(task));
    return tasks.size() - 1;
  };

  // P/N RATIO AT THE DESIGN POINT
  auto ring = task_of("ring", design, "", ring_transients(config), {});
  ring.plan = [&] { return std::optional(plan_ring(config, design, header)); };
  ring.take = [&](const engine::JobResult& job) {
    result.design_ring = within("ring", design, "", [&] { return read_ring(job, config); });
    result.corners[design_index].ring = result.design_ring;
  };
  const auto ring_task = add(ring);
  auto ratio = [&result] { return result.design_ring.ratio; };

  // DRIVER SIZES AT THE DESIGN POINT
  std::vector<std::size_t> sizing_tasks;
  for (std::size_t i = 0; i < cell_count; ++i) {
    const auto& entry = config.cells[i];
    auto sizing = task_of("sizing", design, entry.tag, input_cap_transients(config), {ring_task});
    sizing.plan = [&, i] { return std::optional(plan_input_cap(config, design, config.cells[i], header, ratio())); };
    sizing.take = [&, i](const engine::JobResult& job) {
      auto& own = result.corners[design_index].cells[i];
      within("sizing", design, own.cell.tag, [&] {
        own.caps = read_input_cap(job);
        own.clk_driver = size_driver(own.caps.clk_f, own.caps.min_inverter_f, config.bench.gain);
        own.d_driver = size_driver(own.caps.d_f, own.caps.min_inverter_f, config.bench.gain);
        return 0;
      });
      for (auto& study : result.corners) {
        study.cells[i].clk_driver = own.clk_driver;
        study.cells[i].d_driver = own.d_driver;
      }
    };
    sizing_tasks.push_back(add(sizing));
  }

  for (std::size_t c = 0; c < config.corners.size(); ++c) {
    const auto& corner = config.corners[c];
    std::vector<std::size_t> caps_tasks(cell_count, ring_task);

    // STAGE DELAY AND PIN CAPACITANCE AT THE OTHER CORNERS
    if (!is_design(config, corner)) {
      auto delay = task_of("delay", corner, "", stage_delay_transients(config), {ring_task});
      delay.plan = [&, c] { return std::optional(plan_stage_delay(config, config.corners[c], header, ratio())); };
      delay.take = [&, c](const engine::JobResult& job) {
        auto& study = result.corners[c];
        study.ring = within("delay", study.corner, "", [&] { return read_stage_delay(job, config, ratio()); });
      };
      add(delay);
      for (std::size_t i = 0; i < cell_count; ++i) {
        auto caps = task_of("caps", corner, config.cells[i].tag, input_cap_transients(config), {ring_task});
        caps.plan = [&, c, i] {
          return std::optional(plan_input_cap(config, config.corners[c], config.cells[i], header, ratio()));
        };
        caps.take = [&, c, i](const engine::JobResult& job) {
          auto& cell = result.corners[c].cells[i];
          cell.caps = within("caps", result.corners[c].corner, cell.cell.tag, [&] { return read_input_cap(job); });
        };
        caps_tasks[i] = add(caps);
      }
    }

    for (std::size_t i = 0; i < cell_count; ++i) {
      const auto slot = c * cell_count + i;
      const auto& tag = config.cells[i].tag;

      // COARSE SWEEP
      auto sweep = task_of("sweep", corner, tag, sweep_transients(config), {ring_task, sizing_tasks[i]});
      sweep.plan = [&, c, i] {
        const auto& cell = result.corners[c].cells[i];
        return std::optional(plan_sweep(config, config.corners[c], cell.cell, header, ratio(), cell.clk_driver, cell.d_driver));
      };
      sweep.take = [&, c, i, slot](const engine::JobResult& job) {
        sweeps[slot] = within("sweep", config.corners[c], config.cells[i].tag, [&] { return read_sweep(job); });
      };
      const auto sweep_task = add(sweep);

      // GOLDEN SECTION AND PARABOLA ROUNDS, CLOCK-TO-Q, HELD DATA AND POWER
      // A cell that captures at no offset of the sweep is a finding and has nothing to refine.
      auto refine = task_of("refine", corner, tag, refine_transients(config), {sweep_task, caps_tasks[i]});
      refine.plan = [&, c, i, slot]() -> std::optional<engine::Job> {
        auto& cell = result.corners[c].cells[i];
        const auto& corner = config.corners[c];
        std::optional<fit::SweepBracket> rise, fall;
        std::vector<std::string> misses;
        for (const bool rising : {true, false}) {
          const auto& points = rising ? sweeps[slot].rise : sweeps[slot].fall;
          try {
            (rising ? rise : fall) = fit::choose_bracket(points);
          } catch (const fit::NoCapture&) {
            misses.push_back(within("sweep", corner, cell.cell.tag,
                                    [&] { return no_capture_text(points, rising, corner.vdd); }));
          }
        }
        cell.captured = misses.empty();
        if (!cell.captured) {
          cell.finding = "at " + corner.name + ", ";
          for (std::size_t k = 0; k < misses.size(); ++k) cell.finding += (k ? "; " : "") + misses[k];
          return std::nullopt;
        }
        return plan_refine(config, corner, cell.cell, header, ratio(), cell.clk_driver, cell.d_driver, *rise, *fall);
      };
      refine.take = [&, c, i](const engine::JobResult& job) {
        auto& cell = result.corners[c].cells[i];
        cell.figures = within("refine", config.corners[c], cell.cell.tag, [&] {
          return read_refine(job, config, cell.caps, cell.clk_driver, cell.d_driver, cell.outputs.size() > 1);
        });
      };
      add(refine);
    }
  }

  result.run = engine::run_graph(tasks, options);
  if (!result.run.failures.empty()) {
    std::string message = std::to_string(result.run.failures.size()) + " job(s) failed, so no report is written:";
    for (const auto& failure : result.run.failures) message += "\n" + failure;
    if (!result.run.not_run.empty()) {
      message += "\nnot run, because a job they need failed:";
      for (const auto& item : result.run.not_run) message += "\n  " + item;
    }
    throw StudyError(message);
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

  // CORNER CODES
  // reported.spice selects each corner's figures by its code, so without one the run would
  // fail only after its last job, when the reports are written.
  for (std::size_t c = 0; c < config.corners.size(); ++c) {
    try {
      corner_code(config.corners[c]);
    } catch (const ConfigError& error) {
      const auto file = c < config.corner_files.size() ? config.corner_files[c].string() : std::string("the configuration");
      throw ConfigError(file + ": " + error.what() + ", and reported.spice selects every corner's figures by its code");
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
