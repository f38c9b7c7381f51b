#include "bench/study_flow.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <stdexcept>

#include "bench/netlist.hpp"
#include "bench/netlist_check.hpp"
#include "bench/supply_capture.hpp"
#include "fit/min_dq.hpp"
#include "fit/printed.hpp"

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

// The bench runs at the 1.8 V bench's times only at the design point's supply.
bool is_scaled(const Config& config, const Corner& corner) { return corner.vdd != config.design.vdd; }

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

double bench_time_scale(const Config& config, const Corner& corner, const RingResult& design_ring,
                        const RingResult& corner_ring) {
  if (!is_scaled(config, corner)) return 1;
  if (!corner_ring.oscillates)
    throw BenchError("the ring does not oscillate at " + corner.name + ", so no clock period follows it");
  const double design = design_ring.stage_delay_s, own = corner_ring.stage_delay_s;
  if (!(std::isfinite(design) && design > 0 && std::isfinite(own) && own > 0))
    throw BenchError("stage delays of " + fit::message_number(own) + " s at " + corner.name + " and " +
                     fit::message_number(design) + " s at the design point give no time scale");
  return own / design;
}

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
    if (!is_scaled(config, study.corner)) study.time_scale = 1.0;
    for (const auto& entry : config.cells) {
      CellStudy cell;
      cell.cell = entry;
      cell.benched = config.benches(study.corner, entry.tag);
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
  auto share_drivers = [&result, design_index](std::size_t i) {
    const auto& own = result.corners[design_index].cells[i];
    for (auto& study : result.corners) {
      study.cells[i].clk_driver = own.clk_driver;
      study.cells[i].d_driver = own.d_driver;
    }
  };
  std::vector<std::size_t> driver_tasks;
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
      share_drivers(i);
    };
    auto last = add(sizing);

    // GAIN ROUNDS
    // Each round measures the drivers in the bench. A round that meets the gain on both pins ends
    // the cell's rounds, so the later ones plan nothing, and a miss in the last round fails the cell.
    for (int round = 1; round <= config.bench.gain_rounds; ++round) {
      auto gain = task_of("gain", design, entry.tag, driver_gain_transients(config), {ring_task, last});
      gain.plan = [&, i]() -> std::optional<engine::Job> {
        const auto& own = result.corners[design_index].cells[i];
        if (gain_rounds_met(own, config.bench)) return std::nullopt;
        return plan_driver_gain(config, design, own.cell, header, ratio(), own.clk_driver, own.d_driver);
      };
      gain.take = [&, i, round](const engine::JobResult& job) {
        auto& own = result.corners[design_index].cells[i];
        within("gain", design, own.cell.tag, [&] { return take_gain_round(own, read_driver_gain(job), round, config.bench); });
        share_drivers(i);
      };
      last = add(gain);
    }
    driver_tasks.push_back(last);
  }

  // LOWEST SUPPLY
  // Each searched cell runs a chain of slots at its process, each the ring's stage delay at one
  // supply and then the capture check there with the design point's drivers. A slot plans from
  // the points before it, so a step or confirmation the search does not need plans nothing. The
  // confirmations need only the last step, so they run side by side.
  const auto& search = config.search;
  const int slot_count = config.lowest.empty() ? 0 : search_slots(search);
  const int last_step = 1 + search.steps;
  auto is_design_supply = [&](double vdd) { return std::lround(vdd * 1000) == std::lround(design.vdd * 1000); };
  auto role_of = [last_step](int slot) {
    return std::string(slot == 0 ? "top" : slot == 1 ? "floor" : slot <= last_step ? "step" : "confirmation");
  };
  for (const auto& entry : config.lowest) {
    for (const auto& tag : entry.cells) {
      LowestStudy study;
      study.process = entry.process;
      for (const auto& cell : config.cells)
        if (cell.tag == tag) study.cell = cell;
      study.slots.resize(static_cast<std::size_t>(slot_count));
      study.points.resize(static_cast<std::size_t>(slot_count));
      result.lowest.push_back(study);
    }
  }
  struct ChainTask {
    std::size_t task;
    int slot;
    bool ring;
  };
  std::vector<std::vector<ChainTask>> chains(result.lowest.size());
  std::vector<std::vector<std::optional<int>>> planned(result.lowest.size(), std::vector<std::optional<int>>(static_cast<std::size_t>(slot_count)));
  std::vector<std::vector<RingResult>> slot_rings(result.lowest.size(), std::vector<RingResult>(static_cast<std::size_t>(slot_count)));
  auto supply_point = [&](std::size_t s, int slot) {
    const auto& study = result.lowest[s];
    SupplyPoint point;
    point.index = *planned[s][static_cast<std::size_t>(slot)];
    point.vdd = grid_volts(search, point.index);
    point.corner = supply_corner(config, study.process, point.vdd).name;
    point.role = role_of(slot);
    return point;
  };

  for (std::size_t s = 0; s < result.lowest.size(); ++s) {
    const auto& tag = result.lowest[s].cell.tag;
    const auto i = static_cast<std::size_t>(
        std::find_if(config.cells.begin(), config.cells.end(), [&](const CellEntry& cell) { return cell.tag == tag; }) - config.cells.begin());
    const Corner label{result.lowest[s].process, result.lowest[s].process, 0, design.temp};
    std::size_t previous = ring_task, last_step_task = ring_task;
    for (int slot = 0; slot < slot_count; ++slot) {
      const auto at = static_cast<std::size_t>(slot);

      // STAGE DELAY AT THE SUPPLY
      // At the design point's supply the time scale is 1 exactly, at every process, so no ring runs.
      auto delay = task_of("lowest", label, tag, stage_delay_transients(config), {ring_task, slot > last_step ? last_step_task : previous});
      delay.plan = [&, label, s, slot, at]() -> std::optional<engine::Job> {
        auto& study = result.lowest[s];
        planned[s][at] = within("lowest", label, study.cell.tag, [&] { return slot_point(search, study.slots, slot); });
        if (!planned[s][at] || is_design_supply(grid_volts(search, *planned[s][at]))) return std::nullopt;
        return plan_stage_delay(config, supply_corner(config, study.process, grid_volts(search, *planned[s][at])), header, ratio());
      };
      delay.take = [&, s, slot, at](const engine::JobResult& job) {
        auto& study = result.lowest[s];
        auto point = supply_point(s, slot);
        slot_rings[s][at] = within("lowest", supply_corner(config, study.process, point.vdd), study.cell.tag,
                                   [&] { return read_stage_delay(job, config, ratio()); });
        study.slots[at].reset();
        study.points[at].reset();
        if (slot_rings[s][at].oscillates) return;
        point.outcome = PointOutcome::no_clock;
        point.time_scale = point.period_s = std::numeric_limits<double>::quiet_NaN();
        point.detail = no_oscillation_text(slot_rings[s][at]);
        study.slots[at] = SearchPoint{point.index, point.outcome};
        study.points[at] = point;
      };
      const auto delay_task = add(delay);

      // CAPTURE CHECK WITH THE SCALED PERIOD
      auto capture = task_of("lowest", label, tag, capture_transients(config), {delay_task, driver_tasks[i]});
      capture.plan = [&, s, i, slot, at]() -> std::optional<engine::Job> {
        auto& study = result.lowest[s];
        if (!planned[s][at] || study.slots[at]) return std::nullopt;
        auto point = supply_point(s, slot);
        point.time_scale = is_design_supply(point.vdd) ? 1.0 : slot_rings[s][at].stage_delay_s / result.design_ring.stage_delay_s;
        point.period_s = config.bench.period_ns * 1e-9 * point.time_scale;
        study.points[at] = point;
        const auto corner = supply_corner(config, study.process, point.vdd);
        const auto& own = result.corners[design_index].cells[i];
        return within("lowest", corner, study.cell.tag,
                      [&] { return plan_capture(config, corner, study.cell, ratio(), own.clk_driver, own.d_driver, point.time_scale); });
      };
      capture.take = [&, s, i, at](const engine::JobResult& job) {
        auto& study = result.lowest[s];
        auto& point = *study.points[at];
        const bool has_qn = result.corners[design_index].cells[i].outputs.size() > 1;
        const auto check = within("lowest", supply_corner(config, study.process, point.vdd), study.cell.tag,
                                  [&] { return read_capture(job.records, search, point.vdd, has_qn); });
        point.outcome = check.captured ? PointOutcome::captured : PointOutcome::failed;
        point.detail = check.captured ? "" : capture_miss_text(check, point.vdd);
        study.slots[at] = SearchPoint{point.index, point.outcome};
      };
      previous = add(capture);
      if (slot == last_step) last_step_task = previous;
      chains[s].push_back({delay_task, slot, true});
      chains[s].push_back({previous, slot, false});
    }
  }

  // CORNERS AT A SEARCHED SUPPLY
  // A corner whose supply_of names a search waits for it, and its jobs fail unless its supply is
  // the one found.
  std::vector<std::optional<std::size_t>> supply_gates(config.corners.size());
  for (std::size_t c = 0; c < config.corners.size(); ++c) {
    const auto& corner = config.corners[c];
    if (corner.supply_of.empty()) continue;
    std::vector<std::size_t> needs;
    for (std::size_t s = 0; s < result.lowest.size(); ++s) {
      const auto& study = result.lowest[s];
      const bool named = corner.supply_of == v_low_name ? study.process == "tt"
                                                         : study.process == corner.process && study.cell.tag == corner.supply_of;
      if (named)
        for (const auto& item : chains[s]) needs.push_back(item.task);
    }
    auto gate = task_of("supply", corner, "", 0, needs);
    gate.plan = [&, c]() -> std::optional<engine::Job> {
      check_corner_supply(config, result.lowest, c);
      return std::nullopt;
    };
    supply_gates[c] = add(gate);
  }

  std::vector<std::size_t> ring_tasks(config.corners.size(), ring_task);
  constexpr auto no_task = static_cast<std::size_t>(-1);
  std::vector<std::size_t> refine_tasks(config.corners.size() * cell_count, no_task);
  for (std::size_t c = 0; c < config.corners.size(); ++c) {
    const auto& corner = config.corners[c];

    // STAGE DELAY AT THE OTHER CORNERS
    if (!is_design(config, corner)) {
      auto delay = task_of("delay", corner, "", stage_delay_transients(config), {ring_task});
      delay.plan = [&, c] { return std::optional(plan_stage_delay(config, config.corners[c], header, ratio())); };
      delay.take = [&, c](const engine::JobResult& job) {
        auto& study = result.corners[c];
        study.ring = within("delay", study.corner, "", [&] { return read_stage_delay(job, config, ratio()); });
        if (study.ring.oscillates)
          study.time_scale = bench_time_scale(config, study.corner, result.design_ring, study.ring);
      };
      ring_tasks[c] = add(delay);
    }

    // TIME SCALE
    // A corner away from the design point's supply waits for its own stage delay. Where its ring
    // does not oscillate, the sweep makes each cell a finding and nothing more runs there.
    std::vector<std::size_t> scale_needs;
    if (is_scaled(config, corner)) scale_needs.push_back(ring_tasks[c]);
    auto scale_of = [&, c](const std::string& stage, const std::string& tag) {
      return within(stage, config.corners[c], tag, [&] {
        return bench_time_scale(config, config.corners[c], result.design_ring, result.corners[c].ring);
      });
    };
    auto needing = [&scale_needs](std::vector<std::size_t> needs) {
      needs.insert(needs.end(), scale_needs.begin(), scale_needs.end());
      return needs;
    };

    for (std::size_t i = 0; i < cell_count; ++i) {
      const auto slot = c * cell_count + i;
      const auto& tag = config.cells[i].tag;
      // A cell left out of the corner's cells list has no job here.
      if (!config.benches(corner, tag)) continue;

      // COARSE SWEEP
      // A cell that captures at no offset of the sweep is a finding and has nothing more to run here.
      auto sweep = task_of("sweep", corner, tag, sweep_transients(config), needing({ring_task, driver_tasks[i]}));
      sweep.plan = [&, c, i, scale_of]() -> std::optional<engine::Job> {
        auto& cell = result.corners[c].cells[i];
        // Where the ring settles, the logic has no gain to run a clock: a finding for every cell there.
        const auto& study = result.corners[c];
        if (is_scaled(config, study.corner) && !study.ring.oscillates) {
          cell.finding = "at " + study.corner.name + ", the ring does not oscillate, so no clock period follows the "
                         "logic and the bench did not run";
          return std::nullopt;
        }
        const double scale = scale_of("sweep", cell.cell.tag);
        return std::optional(
            plan_sweep(config, config.corners[c], cell.cell, header, ratio(), cell.clk_driver, cell.d_driver, scale));
      };
      sweep.take = [&, c, i, slot](const engine::JobResult& job) {
        auto& cell = result.corners[c].cells[i];
        const auto& corner = config.corners[c];
        sweeps[slot] = within("sweep", corner, cell.cell.tag, [&] { return read_sweep(job); });
        std::vector<std::string> misses;
        for (const bool rising : {true, false}) {
          const auto& points = rising ? sweeps[slot].rise : sweeps[slot].fall;
          if (std::none_of(points.begin(), points.end(), [](const fit::SweepPoint& point) { return point.captured; }))
            misses.push_back(within("sweep", corner, cell.cell.tag, [&] {
              const double clk_threshold = corner.vdd * header.input_threshold_pct_rise / 100;
              const double d_threshold = corner.vdd * (rising ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
              return no_capture_text(points, rising, corner.vdd, clk_threshold, d_threshold);
            }));
        }
        if (!misses.empty()) {
          cell.finding = "at " + corner.name + ", ";
          for (std::size_t k = 0; k < misses.size(); ++k) cell.finding += (k ? "; " : "") + misses[k];
        }
      };
      const auto sweep_task = add(sweep);

      // PIN CAPACITANCE AT THE OTHER CORNERS
      // Only where the cell captured, since the refine alone uses it. At low supply a cell
      // that cannot capture may not settle inside the charge windows either.
      auto caps_task = driver_tasks[i];
      if (!is_design(config, corner)) {
        auto caps = task_of("caps", corner, tag, input_cap_transients(config), needing({ring_task, sweep_task}));
        caps.plan = [&, c, i, scale_of]() -> std::optional<engine::Job> {
          if (!result.corners[c].cells[i].finding.empty()) return std::nullopt;
          const double scale = scale_of("caps", config.cells[i].tag);
          return plan_input_cap(config, config.corners[c], config.cells[i], header, ratio(), scale);
        };
        caps.take = [&, c, i](const engine::JobResult& job) {
          auto& cell = result.corners[c].cells[i];
          // Off the design point's supply the charges stand on static currents many times their size, so
          // a rise and fall that disagree are reported rather than failing the corner.
          const bool hold = !is_scaled(config, result.corners[c].corner);
          cell.caps = within("caps", result.corners[c].corner, cell.cell.tag, [&] { return read_input_cap(job, hold); });
        };
        caps_task = add(caps);
      }

      // GOLDEN SECTION AND PARABOLA ROUNDS, CLOCK-TO-Q, HELD DATA AND POWER
      auto refine = task_of("refine", corner, tag, refine_transients(config), needing({sweep_task, caps_task}));
      refine.plan = [&, c, i, slot, scale_of]() -> std::optional<engine::Job> {
        const auto& cell = result.corners[c].cells[i];
        const auto& corner = config.corners[c];
        if (!cell.finding.empty()) return std::nullopt;
        const double scale = scale_of("refine", cell.cell.tag);
        const auto rise = within("sweep", corner, cell.cell.tag, [&] { return fit::choose_bracket(sweeps[slot].rise); });
        const auto fall = within("sweep", corner, cell.cell.tag, [&] { return fit::choose_bracket(sweeps[slot].fall); });
        return plan_refine(config, corner, cell.cell, header, ratio(), cell.clk_driver, cell.d_driver, rise, fall, scale);
      };
      refine.take = [&, c, i, scale_of](const engine::JobResult& job) {
        auto& cell = result.corners[c].cells[i];
        const double scale = scale_of("refine", cell.cell.tag);
        cell.figures = within("refine", config.corners[c], cell.cell.tag, [&] {
          return read_refine(job, config, cell.caps, cell.clk_driver, cell.d_driver, cell.outputs.size() > 1, scale);
        });
        cell.captured = true;
      };
      refine_tasks[slot] = add(refine);
    }
  }

  // Every job at a corner tied to a search waits for it
  for (std::size_t c = 0; c < config.corners.size(); ++c) {
    if (!supply_gates[c]) continue;
    for (std::size_t k = *supply_gates[c] + 1; k < tasks.size(); ++k)
      if (tasks[k].corner == config.corners[c].name) tasks[k].needs.push_back(*supply_gates[c]);
  }

  result.run = engine::run_graph(tasks, options);

  // FAILURES
  // Each cell and corner without figures names the job that failed, followed back through the jobs
  // it needs, so a report can mark what is missing and where the kept deck lies.
  std::map<std::size_t, std::size_t> failed, not_run;
  for (std::size_t k = 0; k < result.run.failed_tasks.size(); ++k) failed[result.run.failed_tasks[k]] = k;
  for (std::size_t k = 0; k < result.run.not_run_tasks.size(); ++k) not_run[result.run.not_run_tasks[k]] = k;
  auto reason = [&](std::size_t task) {
    while (not_run.count(task)) {
      const auto& needs = tasks[task].needs;
      const auto next = std::find_if(needs.begin(), needs.end(),
                                     [&](std::size_t need) { return failed.count(need) || not_run.count(need); });
      if (next == needs.end()) break;
      task = *next;
    }
    const auto found = failed.find(task);
    if (found == failed.end()) return std::string("not run");
    const auto& source = tasks[task];
    std::string text = "the " + source.stage + " job";
    if (!source.cell.empty()) text += " of " + source.cell;
    text += " at " + source.corner + " failed";
    const auto& deck = result.run.failed_decks[found->second];
    // A job that failed in its planning, or whose deck could not be copied, kept none.
    return text + (deck.empty() ? std::string(", keeping no deck") : " (deck " + deck + ")");
  };
  auto withheld = [&](std::size_t task) { return failed.count(task) || not_run.count(task); };
  for (std::size_t c = 0; c < config.corners.size(); ++c) {
    auto& study = result.corners[c];
    if (withheld(ring_tasks[c])) study.ring_failure = reason(ring_tasks[c]);
    const bool stopped = is_scaled(config, study.corner) && !withheld(ring_tasks[c]) && !study.ring.oscillates;
    for (std::size_t i = 0; i < cell_count; ++i) {
      const auto task = refine_tasks[c * cell_count + i];
      if (task == no_task || !withheld(task)) continue;
      study.cells[i].failure = stopped ? "the ring does not oscillate at " + study.corner.name +
                                             ", so no clock period follows it and the bench did not run"
                                       : reason(task);
    }
  }

  // A corner whose ring does not oscillate has no ring figures.
  for (auto& study : result.corners)
    if (study.ring_failure.empty() && !study.ring.oscillates) study.ring_failure = no_oscillation_text(study.ring) + " at " + study.corner.name;

  // LOWEST SUPPLIES AND V_LOW
  // A search with a failed or unrun job names the first one in its chain, with the supply it ran.
  for (std::size_t s = 0; s < result.lowest.size(); ++s) {
    auto& study = result.lowest[s];
    for (const auto& item : chains[s]) {
      if (!withheld(item.task)) continue;
      const auto found = failed.find(item.task);
      const auto& index = planned[s][static_cast<std::size_t>(item.slot)];
      if (found == failed.end() || !index) {
        study.failure = reason(item.task);
      } else {
        const auto& deck = result.run.failed_decks[found->second];
        study.failure = std::string("the ") + (item.ring ? "stage-delay" : "capture") + " job of " + study.cell.tag + " at " +
                        supply_corner(config, study.process, grid_volts(search, *index)).name + " failed" +
                        (deck.empty() ? std::string(", keeping no deck") : " (deck " + deck + ")");
      }
      break;
    }
    if (!study.failure.empty()) continue;
    try {
      study.result = conclude_search(search, study.slots);
      study.concluded = true;
    } catch (const SearchError& error) {
      study.failure = "the search of " + study.cell.tag + " at " + study.process + " could not conclude: " + error.what();
    }
  }
  std::vector<std::pair<std::string, LowestResult>> tt_cells;
  for (const auto& study : result.lowest) {
    if (study.process != "tt") continue;
    if (!study.concluded) {
      result.v_low.reason = "the search of " + study.cell.tag + " at tt did not finish: " + study.failure;
      tt_cells.clear();
      break;
    }
    tt_cells.push_back({study.cell.tag, study.result});
  }
  if (!tt_cells.empty()) result.v_low = v_low(search, tt_cells);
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
    // A stand-in scale away from the design point's supply, so the scaled sweep is planned too
    const double scale = is_scaled(config, corner) ? 2 : 1;
    check("delay", corner, "", [&] { return plan_stage_delay(config, corner, header, ratio); });
    for (const auto& cell : config.cells) {
      check("sizing", corner, cell.tag, [&] { return plan_input_cap(config, corner, cell, header, ratio, scale); });
      if (is_design(config, corner))
        check_bench("gain", corner, cell, [&] { return plan_driver_gain(config, corner, cell, header, ratio, driver, driver); });
      check_bench("sweep", corner, cell, [&] { return plan_sweep(config, corner, cell, header, ratio, driver, driver, scale); });
      check_bench("refine", corner, cell, [&] {
        return plan_refine(config, corner, cell, header, ratio, driver, driver, bracket, bracket, scale);
      });
    }
  }

  // LOWEST SUPPLY
  // Each search's decks at both ends of its grid
  for (const auto& entry : config.lowest) {
    for (const auto& cell : config.cells) {
      if (std::find(entry.cells.begin(), entry.cells.end(), cell.tag) == entry.cells.end()) continue;
      for (const double vdd : {config.search.low_v, config.search.high_v}) {
        const auto corner = within("lowest", {entry.process, entry.process, vdd, config.design.temp}, cell.tag,
                                   [&] { return supply_corner(config, entry.process, vdd); });
        check("lowest", corner, cell.tag, [&] { return plan_stage_delay(config, corner, header, ratio); });
        check_bench("lowest", corner, cell, [&] { return plan_capture(config, corner, cell, ratio, driver, driver, 1); });
      }
    }
  }

  // NETLISTS
  // An own cell's netlist reads the same at every corner. A kit cell's instances are checked
  // against each process's models, and a model file that several processes share is read once.
  ModelReader reader;
  std::map<std::string, DeclaredParameters> models;
  for (const auto& corner : config.corners) {
    for (const auto& cell : config.cells) {
      const bool own = cell.view == "own";
      if (own && &corner != &config.corners.front()) continue;
      within("netlist", corner, cell.tag, [&] {
        if (!own && !models.count(corner.process))
          models[corner.process] = reader.subcircuits(corner_models(config, corner), config.model_lib());
        check_cell_netlist(config, cell, own ? DeclaredParameters{} : models.at(corner.process));
        return 0;
      });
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

// Rounds aim at half the tolerance. The refine deck measures the same drivers up to 0.16 % apart
// (its data source keeps breakpoints at the searched offsets), so a pin left just inside the limit
// here could fail the refine's own check.
constexpr double gain_aim = 0.5;

bool gain_rounds_met(const CellStudy& cell, const BenchConfig& bench) {
  if (cell.gain_rounds.empty()) return false;
  const auto& last = cell.gain_rounds.back();
  const double aim = gain_aim * bench.gain_tolerance;
  return gain_met(last.clk, bench.gain, aim) && gain_met(last.d, bench.gain, aim);
}

bool take_gain_round(CellStudy& cell, const DriverGains& measured, int round, const BenchConfig& bench) {
  // A cached round that its reader refused is taken again, so the round replaces any earlier take.
  if (cell.gain_rounds.size() >= static_cast<std::size_t>(round)) cell.gain_rounds.resize(static_cast<std::size_t>(round - 1));
  cell.gain_rounds.push_back(measured);
  const auto next = next_gain_round(cell.clk_driver, cell.d_driver, measured.clk, measured.d, cell.caps.min_inverter_f,
                                    bench.gain, gain_aim * bench.gain_tolerance);
  if (next.met) return true;

  // The last round's drivers stand when they meet the limit itself, since no round measures a correction.
  if (round >= bench.gain_rounds) {
    const auto limit = next_gain_round(cell.clk_driver, cell.d_driver, measured.clk, measured.d,
                                       cell.caps.min_inverter_f, bench.gain, bench.gain_tolerance);
    if (limit.met) return true;
    std::string misses;
    for (const auto& miss : limit.misses) misses += (misses.empty() ? "" : " and ") + miss;
    throw BenchError("driver gain still off " + fit::message_number(bench.gain) + " by more than " +
                     fit::message_number(100 * bench.gain_tolerance) + " % after " + std::to_string(round) +
                     " round(s), the limit of bench.gain_rounds: " + misses);
  }
  cell.clk_driver = next.clk;
  cell.d_driver = next.d;
  return false;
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

int run_status(const StudyResult& study, const Config& config) {
  if (!study.run.failures.empty()) return 1;
  return gain_misses(study, config.design, config.bench.gain, config.bench.gain_tolerance).empty() ? 0 : 3;
}

std::vector<StageCount> count_stages(const Config& config) {
  const int others = static_cast<int>(
      std::count_if(config.corners.begin(), config.corners.end(), [&](const Corner& corner) { return !is_design(config, corner); }));
  const int cells = static_cast<int>(config.cells.size());

  // Cell and corner pairs that the bench runs, and those of them away from the design point
  int benched = 0, benched_others = 0;
  for (const auto& corner : config.corners)
    for (const auto& cell : config.cells)
      if (config.benches(corner, cell.tag)) {
        ++benched;
        if (!is_design(config, corner)) ++benched_others;
      }

  std::vector<StageCount> counts;
  counts.push_back({"ring", 1, ring_model_loads(config), ring_transients(config)});
  counts.push_back({"sizing", cells, cells, cells * input_cap_transients(config)});
  const int rounds = config.bench.gain_rounds * cells;
  counts.push_back({"gain", rounds, rounds, rounds * driver_gain_transients(config), true});
  counts.push_back({"delay", others, others * stage_delay_model_loads(config), others * stage_delay_transients(config)});
  counts.push_back({"caps", benched_others, benched_others, benched_others * input_cap_transients(config)});
  counts.push_back({"sweep", benched, benched, benched * sweep_transients(config)});
  counts.push_back({"refine", benched, benched, benched * refine_transients(config)});

  // The ring's calibration tries stop at the first that finds its cycles.
  for (auto& count : counts)
    if (count.stage == "ring" || count.stage == "delay") count.at_most = true;

  // A search runs at most every slot, each a stage delay and a capture check, and no stage delay
  // at the design point's supply.
  if (!config.lowest.empty()) {
    int searches = 0;
    for (const auto& entry : config.lowest) searches += static_cast<int>(entry.cells.size());
    const int slots = search_slots(config.search);
    const bool top_at_design = std::lround(config.search.high_v * 1000) == std::lround(config.design.vdd * 1000);
    const int rings = searches * (slots - (top_at_design ? 1 : 0));
    const int captures = searches * slots;
    counts.push_back({"lowest", rings + captures, rings * stage_delay_model_loads(config) + captures,
                      rings * stage_delay_transients(config) + captures * capture_transients(config), true});
  }
  return counts;
}

// LOWEST SUPPLY

namespace {

std::string volts(double value) { return fit::message_number(std::round(value * 1000) / 1000); }

}  // namespace

Corner supply_corner(const Config& config, const std::string& process, double vdd) {
  return {kit_corner_name(process, config.design.temp, vdd), process, vdd, config.design.temp};
}

void check_corner_supply(const Config& config, const std::vector<LowestStudy>& lowest, std::size_t c) {
  const auto& corner = config.corners[c];
  const auto& search = config.search;
  const auto file = c < config.corner_files.size() ? config.corner_files[c].string() : std::string("the configuration");
  const auto where = file + ": corner " + corner.name + " has supply_of = \"" + corner.supply_of + "\"";
  int index = -1;
  if (corner.supply_of == v_low_name) {
    std::vector<std::pair<std::string, LowestResult>> cells;
    for (const auto& study : lowest)
      if (study.process == "tt") cells.push_back({study.cell.tag, conclude_search(search, study.slots)});
    const auto found = v_low(search, cells);
    if (!found.defined) throw StudyError(where + ", but V_low is undefined, since " + found.reason);
    index = found.index;
  } else {
    for (const auto& study : lowest) {
      if (study.process != corner.process || study.cell.tag != corner.supply_of) continue;
      const auto found = conclude_search(search, study.slots);
      if (found.found < 0)
        throw StudyError(where + ", but " + study.cell.tag + " fails to capture at " + corner.process + " and the top of the grid, " +
                         volts(search.high_v) + " V, so it has no lowest supply");
      index = found.found;
    }
  }
  if (index < 0) throw StudyError(where + ", which no search gives");
  const double found_v = grid_volts(search, index);
  if (std::lround(found_v * 1000) != std::lround(corner.vdd * 1000))
    throw StudyError(where + " and vdd = " + volts(corner.vdd) + ", but the search found " + volts(found_v) +
                     " V, so the corner should be " + kit_corner_name(corner.process, corner.temp, found_v) + " with vdd = " + volts(found_v));
}

const SupplyPoint* point_at(const LowestStudy& study, int index) {
  for (const auto& point : study.points)
    if (point && point->index == index) return &*point;
  return nullptr;
}

}  // namespace ns::bench
