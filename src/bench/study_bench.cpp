#include "bench/study_bench.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <map>
#include <sstream>

#include "bench/netlist.hpp"
#include "fit/golden.hpp"
#include "fit/printed.hpp"
#include "spice/template.hpp"

namespace ns::bench {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

// The value as ngspice's $& prints it, read back.
double printed(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return std::strtod(buffer, nullptr);
}

void check_bench(const BenchConfig& bench) {
  if (!(bench.period_ns > 0)) throw ConfigError("bench: period_ns must be positive");
  if (!(bench.source_slew_ps > 0 && bench.source_slew_ps * 1e-3 < bench.period_ns / 2))
    throw ConfigError("bench: source_slew_ps must be positive and below half the period");
  if (bench.load_copies < 1) throw ConfigError("bench: load_copies must be at least 1");
}

void check_drivers(double ratio, const DriverSize& clk, const DriverSize& d) {
  if (!(std::isfinite(ratio) && ratio >= 1))
    throw BenchError("P/N ratio " + fit::message_number(ratio) + " gives a driver PMOS below " + fit::message_number(min_width_um) + " um");
  for (const auto* size : {&clk, &d}) {
    if (!(std::isfinite(size->scale) && size->scale >= 1))
      throw BenchError("driver scale " + fit::message_number(size->scale) + " is below the minimum inverter");
    if (size->dummies < 0) throw BenchError("driver dummy count is negative");
  }
}

void check_time_scale(double time_scale) {
  if (!(std::isfinite(time_scale) && time_scale > 0))
    throw BenchError("time scale " + fit::message_number(time_scale) + " is not positive");
}

// TIME AXES
// The bench decks' fixed times besides the period and the source slew, as the decks wrote them
// when they held them as text. At a time scale of exactly 1 each keeps that text, so the decks at
// the design point's supply render as they always have.
struct DeckTime {
  const char* name;
  const char* text;
  double seconds;
};
constexpr DeckTime deck_times[] = {
    {"print_step", "2p", 2e-12},       // every transient's print step
    {"coarse_step", "20p", 20e-12},    // step limit of the sweep and the golden section
    {"fine_step", "5p", 5e-12},        // the evaluation, held data, power and gain runs
    {"round1_step", "10e-12", 10e-12},
    {"round2_step", "5e-12", 5e-12},
    {"stop_margin", "20e-12", 20e-12}, // run past the last sample
};

spice::ValueMap bench_values(const Config& config, const Corner& corner, const CellEntry& cell,
                             const liberty::KitHeader& header, double ratio, const DriverSize& clk,
                             const DriverSize& d, double time_scale) {
  check_bench(config.bench);
  check_drivers(ratio, clk, d);
  check_time_scale(time_scale);

  const auto& bench = config.bench;
  const auto netlist = read_cell_netlist(config, cell);
  const auto& outputs = netlist.outputs;
  std::string output_nodes;
  for (const auto& output : outputs) output_nodes += (output_nodes.empty() ? "" : " ") + output;
  spice::ValueMap values{
      {"models", corner_models(config, corner)},
      {"cells", netlist.text},
      {"cell", cell.name},
      {"temp", spice::format_number(corner.temp)},
      {"vdd", spice::format_number(corner.vdd)},
      {"period_ns", spice::format_number(bench.period_ns * time_scale)},
      {"slew_ps", spice::format_number(bench.source_slew_ps * time_scale)},
      {"ratio", spice::format_number(ratio)},
      {"clk_scale", spice::format_number(clk.scale)},
      {"d_scale", spice::format_number(d.scale)},
      {"clk_dummy_lines", dummy_lines("clk", "clk", clk.dummies)},
      {"d_dummy_lines", dummy_lines("d", "d", d.dummies)},
      {"unit_line", unit_line(cell.name, outputs)},
      {"load_lines", load_lines(cell.name, outputs, bench.load_copies)},
      {"output_nodes", output_nodes},
      {"has_qn", outputs.size() > 1 ? "1" : "0"},
      {"in_rise_pct", spice::format_number(header.input_threshold_pct_rise)},
      {"in_fall_pct", spice::format_number(header.input_threshold_pct_fall)},
      {"out_rise_pct", spice::format_number(header.output_threshold_pct_rise)},
      {"out_fall_pct", spice::format_number(header.output_threshold_pct_fall)},
  };
  for (const auto& time : deck_times)
    values[time.name] = time_scale == 1 ? std::string(time.text) : spice::format_number(time.seconds * time_scale);
  return values;
}

// A job of one of the bench decks, which share the bench's circuit and its values.
engine::Job bench_job(const std::string& stage, const std::string& deck, int transients, const Config& config,
                      const Corner& corner, const CellEntry& cell, const liberty::KitHeader& header, double ratio,
                      const DriverSize& clk, const DriverSize& d, double time_scale) {
  engine::Job job;
  job.stage = stage;
  job.cell = cell.tag;
  job.corner = corner.name;
  job.template_path = config.root / "decks" / deck;
  job.transients = transients;
  job.values = bench_values(config, corner, cell, header, ratio, clk, d, time_scale);
  job.inlined = {read_cell_netlist(config, cell).source};
  return job;
}

double finite(const spice::Record& record, const std::string& key) {
  const double value = record.at(key);
  if (!std::isfinite(value)) throw BenchError(key + " is not a finite number");
  return value;
}

double positive(const spice::Record& record, const std::string& key) {
  const double value = record.at(key);
  if (!(std::isfinite(value) && value > 0)) throw BenchError(key + " is " + fit::message_number(value) + ", not positive");
  return value;
}

void require_key(const spice::Record& record, const std::string& key, double expected, const std::string& what) {
  if (record.at(key) != expected)
    throw BenchError(what + ": " + key + " is " + fit::message_number(record.at(key)) + ", expected " + fit::message_number(expected));
}

// EDGE REPLAY
fit::GoldenResult replay_edge(const std::vector<spice::Record>& records, int steps, const std::string& edge) {
  std::vector<fit::GoldenStep> echoed;
  for (int k = 0; k < steps; ++k) {
    const auto& record = records[k];
    require_key(record, "step", k + 1, "golden-section record " + std::to_string(k + 1));
    const bool captured = record.captured("cap_" + edge);
    echoed.push_back({record.at("low_" + edge), record.at("high_" + edge), record.at("off_" + edge),
                      captured ? positive(record, "tdq_" + edge) : infinity});
  }

  fit::GoldenResult replay;
  try {
    replay = fit::replay_golden(echoed.front().low, echoed.front().high, echoed);
  } catch (const fit::GoldenError& error) {
    throw BenchError(std::string(edge == "r" ? "rising" : "falling") + " data: " + error.what());
  }
  if (!replay.found)
    throw BenchError(std::string(edge == "r" ? "rising" : "falling") + " data: no golden-section probe captured");
  return replay;
}

// PARABOLA ROUNDS
// Offsets and delays of the rounds are echoed relative to the golden-section best.
std::vector<fit::ParabolaRound> read_rounds(const std::vector<spice::Record>& records, std::size_t first,
                                            const std::string& edge) {
  std::vector<fit::ParabolaRound> rounds;
  std::size_t index = first;
  for (std::size_t k = 0; k < parabola_rounds.size(); ++k) {
    const double number = static_cast<double>(k + 1);
    fit::ParabolaRound round;
    for (int j = 0; j < parabola_rounds[k].points; ++j) {
      const auto& record = records[index++];
      const auto what = "parabola round " + std::to_string(k + 1) + " point " + std::to_string(j + 1);
      require_key(record, "round", number, what);
      require_key(record, "point", j, what);
      fit::ParabolaPoint point;
      point.x = record.at("shift_" + edge);
      point.captured = record.captured("cap_" + edge);
      if (point.captured) point.y = record.at("excess_" + edge);
      round.points.push_back(point);
    }
    const auto& record = records[index++];
    const auto what = "parabola round " + std::to_string(k + 1) + " result";
    require_key(record, "round", number, what);
    if (record.values.count("point")) throw BenchError(what + ": a point record stands where the result belongs");
    const double fitted = record.at("fitted_" + edge);
    if (fitted != 0 && fitted != 1)
      throw BenchError(what + ": fitted_" + edge + " is " + fit::message_number(fitted) + ", not 0 or 1");
    round.fitted = fitted == 1;
    round.vertex = record.at("vertex_" + edge);
    rounds.push_back(round);
  }
  return rounds;
}

std::vector<fit::RoundShape> scaled_rounds(double time_scale) {
  std::vector<fit::RoundShape> shapes(parabola_rounds.begin(), parabola_rounds.end());
  for (auto& shape : shapes) shape.spacing *= time_scale;
  return shapes;
}

std::size_t round_records() {
  std::size_t count = 0;
  for (const auto& shape : parabola_rounds) count += static_cast<std::size_t>(shape.points) + 1;
  return count;
}

// Printed values agree when they differ by no more than the rounding of the
// numbers they were made from, half a unit in the sixth digit.
bool agrees(double echoed, double exact, double scale) {
  using fit::printed_rounding;
  return std::abs(echoed - exact) <= printed_rounding * (std::abs(echoed) + std::abs(scale)) + 1e-300;
}

EdgeFigures evaluate_edge(const std::vector<spice::Record>& records, const spice::Record& final_record,
                          const fit::GoldenResult& replay, int steps, const std::string& edge, bool has_qn,
                          double time_scale) {
  const std::string name = edge == "r" ? "rising data" : "falling data";

  // The deck's own best step, which may differ from the replay's only by a tie.
  const double step = final_record.at("best_step_" + edge);
  if (!(step >= 1 && step <= steps && step == std::floor(step)))
    throw BenchError(name + ": best step " + fit::message_number(step) + " is not one of the " + std::to_string(steps));
  const auto& chosen = replay.steps[static_cast<std::size_t>(step) - 1];
  const auto& least = replay.steps[replay.best];
  if (!std::isfinite(chosen.score) ||
      (chosen.score != least.score && !fit::printed_tie(chosen.score, least.score)))
    throw BenchError(name + ": best step " + fit::message_number(step) + " scores " + fit::message_number(chosen.score) + ", but step " +
                     std::to_string(replay.best + 1) + " scores " + fit::message_number(least.score));

  // ROUNDS FROM THE BEST STEP
  const auto rounds = read_rounds(records, static_cast<std::size_t>(steps), edge);
  try {
    fit::replay_rounds(0, scaled_rounds(time_scale), rounds);
  } catch (const fit::ParabolaError& error) {
    throw BenchError(name + ": " + error.what());
  }

  // BRACKET
  // Each round keeps its vertex within its points, so a last vertex at the first or last point
  // of its round, where the data still captured, says only that the least D-Q delay lies there
  // or beyond: the offset would be a bound, not the setup, and no figure is given.
  const auto& last = rounds.back();
  for (const auto* end : {&last.points.front(), &last.points.back()})
    if (end->captured &&
        std::abs(last.vertex - end->x) <= fit::printed_rounding * (std::abs(last.vertex) + std::abs(end->x)) + 1e-18 * time_scale)
      throw BenchError(name + ": the last parabola round ends at its outermost point " + fit::message_number(end->x) +
                       " s from the best step, so the least D-Q delay may lie beyond the rounds' reach");

  // EVALUATION AT THE LAST VERTEX
  const double shift = final_record.at("shift_" + edge);
  if (shift != rounds.back().vertex)
    throw BenchError(name + ": the evaluation ran " + fit::message_number(shift) + " s from the best step, not at the last vertex " +
                     fit::message_number(rounds.back().vertex) + " s");
  const double offset = chosen.probe + shift;
  if (!agrees(final_record.at("off_" + edge), offset, chosen.probe))
    throw BenchError(name + ": the evaluation ran at " + fit::message_number(final_record.at("off_" + edge)) + " s, not at " +
                     fit::message_number(offset) + " s");
  if (!final_record.captured("cap_" + edge))
    throw BenchError(name + ": the evaluation at the last vertex did not capture");

  EdgeFigures figures;
  figures.src_offset_s = offset;
  figures.setup_s = final_record.at("setup_" + edge);
  figures.tcq_s = positive(final_record, "tcq_" + edge);
  figures.tdq_s = positive(final_record, "tdq_" + edge);
  if (has_qn) {
    figures.tcqn_s = positive(final_record, "tcqn_" + edge);
    figures.tdqn_s = positive(final_record, "tdqn_" + edge);
  } else if (final_record.values.count("tcqn_" + edge) || final_record.values.count("tdqn_" + edge)) {
    throw BenchError(name + ": the evaluation gives QN delays for a cell without QN");
  }
  return figures;
}

struct SupplyPower {
  double unit = 0, clk = 0, d = 0, load = 0;
};

SupplyPower read_power(const spice::Record& record) {
  SupplyPower power;
  power.unit = positive(record, "p_unit");
  power.clk = record.at("p_clk");
  power.d = record.at("p_d");
  power.load = record.at("p_load");
  return power;
}

// The static currents of the CLK window's later state belong to Q at 1, so a static run that
// left Q elsewhere gives no gain.
DriverGains read_gains(const spice::Record& record) {
  const double took = record.at("q_took");
  if (took != 1) {
    if (took != 0) throw BenchError("driver gain: q_took is " + fit::message_number(took) + ", not 0 or 1");
    throw BenchError("driver gain: the static run with D at 1 and CLK held high left Q at " +
                     fit::message_number(record.at("q_high")) + " V, below half the supply, so the CLK window's "
                     "later state is not the one its static current belongs to");
  }
  return {positive(record, "gain_clk"), positive(record, "gain_d")};
}

double total_power(const SupplyPower& power, const PinCaps& caps, const DriverSize& clk, const DriverSize& d) {
  return power.unit + counted_driver_power(power.clk, caps.clk_f, clk.dummies * caps.min_inverter_f) +
         counted_driver_power(power.d, caps.d_f, d.dummies * caps.min_inverter_f);
}

}  // namespace

// DECK LINES
std::string dummy_lines(const std::string& name, const std::string& node, int count) {
  if (count < 0) throw BenchError("dummy count for " + name + " is negative");
  if (count == 0) return "* no " + name + " dummies";
  std::string lines;
  for (int k = 1; k <= count; ++k) {
    const auto label = name + std::to_string(k);
    lines += "xdummy_" + label + " " + node + " dummy_" + label + " vpwr_dummy 0 drive_inv s=1";
    if (k < count) lines += "\n";
  }
  return lines;
}

std::string unit_line(const std::string& cell, const std::vector<std::string>& outputs) {
  std::string line = "xunit clk d 0 0 vpwr_unit vpwr_unit";
  for (const auto& output : outputs) line += " " + output;
  return line + " " + cell;
}

std::string load_lines(const std::string& cell, const std::vector<std::string>& outputs, int copies) {
  if (copies < 0) throw BenchError("load copy count is negative");
  if (copies == 0) return "* no load copies";
  std::string lines;
  for (const auto& node : outputs) {
    for (int k = 1; k <= copies; ++k) {
      const auto label = node + "_load" + std::to_string(k);
      if (!lines.empty()) lines += "\n";
      lines += "x" + label + " clk_load " + node + " 0 0 vpwr_load vpwr_load";
      for (const auto& output : outputs) lines += " " + label + "_" + output;
      lines += " " + cell;
    }
  }
  return lines;
}

void check_output_loads(const std::string& deck, const std::string& cell, const std::vector<std::string>& outputs,
                        int copies) {
  auto lower = [](std::string word) {
    for (auto& c : word) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return word;
  };
  auto words_of = [](const std::string& line) {
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    return tokens;
  };
  auto joined = [](const std::vector<std::string>& tokens, std::size_t from, std::size_t to) {
    std::string text;
    for (std::size_t k = from; k < to; ++k) text += (k > from ? " " : "") + tokens[k];
    return text;
  };
  constexpr std::size_t fixed_ports = 6;
  const auto expected_unit = words_of(unit_line(lower(cell), outputs));

  // INSTANCES OF THE CELL
  std::vector<std::vector<std::string>> units, copies_found;
  std::istringstream lines(deck);
  for (std::string line; std::getline(lines, line);) {
    auto tokens = words_of(lower(line));
    if (tokens.size() < 3 || tokens.front()[0] != 'x' || tokens.back() != lower(cell)) continue;
    (tokens.front() == "xunit" ? units : copies_found).push_back(tokens);
  }
  if (units.size() != 1) throw BenchError("the deck holds " + std::to_string(units.size()) + " units xunit of " + cell + ", not 1");
  if (units.front() != expected_unit)
    throw BenchError("the unit reads \"" + joined(units.front(), 0, units.front().size()) + "\", not \"" +
                     joined(expected_unit, 0, expected_unit.size()) + "\"");

  // LOAD COPIES
  // A copy is clocked by the load clock and fed from the load supply, and its own outputs hang
  // on nodes of their own, so neither its power nor its outputs reach the unit's figures.
  const std::vector<std::string> own_nodes{"clk", "d", "clk_load", "vpwr_unit", "vpwr_load", "0"};
  std::map<std::string, int> loads;
  for (const auto& tokens : copies_found) {
    const auto& name = tokens.front();
    if (tokens.size() != 2 + fixed_ports + outputs.size() || tokens[1] != "clk_load" ||
        joined(tokens, 3, 7) != "0 0 vpwr_load vpwr_load")
      throw BenchError("load copy " + name + " is not clocked by clk_load and fed from vpwr_load with " +
                       std::to_string(fixed_ports + outputs.size()) + " ports");
    for (std::size_t k = 1 + fixed_ports; k + 1 < tokens.size(); ++k) {
      const auto& node = tokens[k];
      const bool taken = std::find(outputs.begin(), outputs.end(), node) != outputs.end() ||
                         std::find(own_nodes.begin(), own_nodes.end(), node) != own_nodes.end();
      if (taken) throw BenchError("load copy " + name + " drives node " + node + " of the bench");
    }
    ++loads[tokens[2]];
  }
  for (const auto& output : outputs) {
    std::string name = output;
    for (auto& c : name) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    if (loads[output] != copies)
      throw BenchError("output " + name + " of the unit (node " + output + ") drives " + std::to_string(loads[output]) +
                       " load copies, not " + std::to_string(copies));
  }
}

// COUNTS
int sweep_transients(const Config& config) { return config.bench.sweep_points; }

// Golden-section steps, parabola points, the evaluation, the held-data run, three power runs and
// three static runs, the first of them for leakage.
int refine_transients(const Config& config) {
  int points = 0;
  for (const auto& shape : parabola_rounds) points += shape.points;
  return config.bench.golden_steps + points + 8;
}

// Each parabola round adds its result to its points' records, and the gains follow the leakage.
int refine_records(const Config& config) {
  return config.bench.golden_steps + static_cast<int>(round_records()) + 7;
}

double worst_delay(const BenchFigures& figures) {
  double worst = std::max(figures.rise.tdq_s, figures.fall.tdq_s);
  if (figures.has_qn) worst = std::max({worst, figures.rise.tdqn_s, figures.fall.tdqn_s});
  return worst;
}

double worst_clock_to_output(const BenchFigures& figures) {
  double worst = std::max(figures.rise.tcq_s, figures.fall.tcq_s);
  if (figures.has_qn) worst = std::max({worst, figures.rise.tcqn_s, figures.fall.tcqn_s});
  return worst;
}

double held_glitch(const EdgeFigures& edge, bool rising, bool has_qn, double vdd) {
  double moved = rising ? vdd - edge.held_q_v : edge.held_q_v;
  if (has_qn) moved = std::max(moved, rising ? edge.held_qn_v : vdd - edge.held_qn_v);
  return moved / vdd;
}

double pdp(double power_w, double tdq_s) { return power_w * tdq_s; }
double edp(double power_w, double tdq_s) { return power_w * tdq_s * tdq_s; }

// SWEEP
engine::Job plan_sweep(const Config& config, const Corner& corner, const CellEntry& cell,
                       const liberty::KitHeader& header, double ratio, const DriverSize& clk,
                       const DriverSize& d, double time_scale) {
  const auto& bench = config.bench;
  check_bench(bench);
  if (bench.sweep_points < 3) throw ConfigError("bench: sweep_points must be at least 3");
  if (bench.sweep_first_ps == bench.sweep_last_ps) throw ConfigError("bench: the sweep range is empty");

  // Data edges must stay within a quarter period of their clock edge, where
  // the deck's windows look for them.
  const double reach_ps = std::max(std::abs(bench.sweep_first_ps), std::abs(bench.sweep_last_ps));
  const double window_ps = bench.period_ns * 1e3 / 4 - bench.source_slew_ps;
  if (reach_ps > window_ps)
    throw ConfigError("bench: a sweep offset of " + fit::message_number(reach_ps) +
                      " ps leaves the quarter period around the clock edge");

  // A scaled bench starts its sweep as early as the window allows. Setup there can near the
  // quarter period by which the capture check leads the clock, and the configured first offset
  // would then leave every point uncaptured.
  const auto [first_ps, last_ps] = sweep_ends(bench, time_scale);

  auto job = bench_job("sweep", "study_sweep.sp", sweep_transients(config), config, corner, cell, header, ratio, clk, d,
                       time_scale);
  job.values["sweep_first_ps"] = spice::format_number(first_ps);
  job.values["sweep_last_ps"] = spice::format_number(last_ps);
  job.values["sweep_points"] = std::to_string(bench.sweep_points);
  return job;
}

std::pair<double, double> sweep_ends(const BenchConfig& bench, double time_scale) {
  check_time_scale(time_scale);
  if (time_scale == 1) return {bench.sweep_first_ps, bench.sweep_last_ps};
  const double window_ps = bench.period_ns * 1e3 / 4 - bench.source_slew_ps;
  if (bench.sweep_first_ps > bench.sweep_last_ps) return {window_ps * time_scale, bench.sweep_last_ps * time_scale};
  return {bench.sweep_first_ps * time_scale, window_ps * time_scale};
}

SweepResult read_sweep(const engine::JobResult& result) {
  if (result.records.empty()) throw BenchError("sweep: no records");
  SweepResult sweep;
  for (std::size_t k = 0; k < result.records.size(); ++k) {
    const auto& record = result.records[k];
    require_key(record, "point", static_cast<double>(k), "sweep record " + std::to_string(k + 1));
    const double offset = record.at("off");
    for (const std::string edge : {"r", "f"}) {
      fit::SweepPoint point;
      point.offset_s = offset;
      point.captured = record.captured("cap_" + edge);
      if (point.captured) point.tdq_s = positive(record, "tdq_" + edge);
      point.q_before_v = finite(record, "q0_" + edge);
      point.q_after_v = finite(record, "q1_" + edge);
      const double pins = record.at("pins_" + edge);
      if (pins != 0 && pins != 1) throw BenchError("sweep: pins_" + edge + " is " + fit::message_number(pins) + ", not 0 or 1");
      point.pins_crossed = pins == 1;
      point.clk_peak_v = finite(record, "clk_peak_" + edge);
      point.d_far_v = finite(record, "d_far_" + edge);
      (edge == "r" ? sweep.rise : sweep.fall).push_back(point);
    }
  }
  sweep.points = result.records;
  return sweep;
}

std::string no_capture_text(const std::vector<fit::SweepPoint>& points, bool rising, double vdd, double clk_threshold_v,
                            double d_threshold_v) {
  if (points.empty()) throw BenchError("no sweep points to describe");
  double clk_peak = points.front().clk_peak_v, d_far = points.front().d_far_v;
  for (const auto& point : points) {
    clk_peak = std::max(clk_peak, point.clk_peak_v);
    d_far = rising ? std::max(d_far, point.d_far_v) : std::min(d_far, point.d_far_v);
  }
  const auto earliest = *std::max_element(points.begin(), points.end(),
                                          [](const auto& a, const auto& b) { return a.offset_s < b.offset_s; });
  const auto latest = *std::min_element(points.begin(), points.end(),
                                        [](const auto& a, const auto& b) { return a.offset_s < b.offset_s; });
  double low = points.front().q_after_v, high = low;
  for (const auto& point : points) {
    low = std::min(low, point.q_after_v);
    high = std::max(high, point.q_after_v);
  }
  const double half = vdd / 2;
  const bool held_old = rising ? high < half : low > half;
  std::ostringstream text;
  text.setf(std::ios::fixed);
  text.precision(3);

  // Drivers too slow for the period leave the cell untested, which says nothing of the cell.
  if (std::none_of(points.begin(), points.end(), [](const auto& point) { return point.pins_crossed; })) {
    text << (rising ? "rising" : "falling") << " data: at no offset from " << fit::message_number(earliest.offset_s * 1e12)
         << " to " << fit::message_number(latest.offset_s * 1e12) << " ps did the bench's drivers take both pins across "
         << "their thresholds within a quarter period of the clock edge (CLK reached at most " << clk_peak << " V against "
         << clk_threshold_v << " V, and D " << (rising ? "reached at most " : "fell only to ") << d_far << " V against "
         << d_threshold_v << " V), so the cell was not driven at this supply and period; Q lay between " << low
         << " and " << high << " V after the edge";
    return text.str();
  }

  text.precision(2);
  text << (rising ? "rising" : "falling") << " data captured at no offset from " << fit::message_number(earliest.offset_s * 1e12)
       << " to " << fit::message_number(latest.offset_s * 1e12) << " ps; at the earliest, Q read " << earliest.q_before_v
       << " V a quarter period before the clock edge and " << earliest.q_after_v << " V after it, and after the edge "
       << "Q lay between " << low << " and " << high << " V over the sweep";
  if (held_old) text << ", so it kept the stored " << (rising ? "0" : "1");
  else text << ", so where Q took the new value another condition of capture (QN's complement, or Q's level before "
               "the edge) failed";
  const auto slow = std::count_if(points.begin(), points.end(), [](const auto& point) { return !point.pins_crossed; });
  if (slow > 0)
    text << "; at " << slow << " of the " << points.size() << " offsets the D or CLK pin did not cross its threshold "
         << "within a quarter period of the clock edge";
  return text.str();
}

// DRIVER GAINS
engine::Job plan_driver_gain(const Config& config, const Corner& corner, const CellEntry& cell,
                             const liberty::KitHeader& header, double ratio, const DriverSize& clk,
                             const DriverSize& d, double time_scale) {
  if (config.bench.gain_rounds < 1) throw ConfigError("bench: gain_rounds must be at least 1");

  return bench_job("gain", "driver_gain.sp", driver_gain_transients(config), config, corner, cell, header, ratio, clk, d,
                   time_scale);
}

DriverGains read_driver_gain(const engine::JobResult& result) {
  if (result.records.size() != 1)
    throw BenchError("driver gain: expected 1 record, found " + std::to_string(result.records.size()));
  return read_gains(result.records.front());
}

// The toggling run and the static runs of the three states around the windows' edges.
int driver_gain_transients(const Config&) { return 4; }

// REFINE
engine::Job plan_refine(const Config& config, const Corner& corner, const CellEntry& cell,
                        const liberty::KitHeader& header, double ratio, const DriverSize& clk,
                        const DriverSize& d, const fit::SweepBracket& rise, const fit::SweepBracket& fall,
                        double time_scale) {
  const auto& bench = config.bench;
  if (bench.golden_steps < 2) throw ConfigError("bench: golden_steps must be at least 2");

  // Toggling data repeats every second cycle.
  if (bench.power_cycles < 2 || bench.power_cycles % 2 != 0)
    throw ConfigError("bench: power_cycles must be even and at least 2");

  auto job = bench_job("refine", "study_refine.sp", refine_transients(config), config, corner, cell, header, ratio, clk, d,
                       time_scale);

  for (const auto& [edge, bracket] : {std::pair{std::string("r"), rise}, std::pair{std::string("f"), fall}}) {
    const double low = printed(bracket.low_s);
    const double mid = printed(bracket.mid_s);
    const double high = printed(bracket.high_s);
    if (!(low < mid && mid < high))
      throw BenchError("bracket " + fit::message_number(bracket.low_s) + ", " + fit::message_number(bracket.mid_s) + ", " + fit::message_number(bracket.high_s) +
                       " s is not ordered at six digits");
    job.values["bracket_low_" + edge] = spice::format_number(low);
    job.values["bracket_mid_" + edge] = spice::format_number(mid);
    job.values["bracket_high_" + edge] = spice::format_number(high);
  }
  job.values["golden_steps"] = std::to_string(bench.golden_steps);
  job.values["power_cycles"] = std::to_string(bench.power_cycles);
  job.values["refine_records"] = std::to_string(refine_records(config));
  for (std::size_t k = 0; k < parabola_rounds.size(); ++k) {
    const auto round = "round" + std::to_string(k + 1);
    job.values[round + "_points"] = std::to_string(parabola_rounds[k].points);
    job.values[round + "_spacing_ps"] = spice::format_number(parabola_rounds[k].spacing * 1e12 * time_scale);
    job.values[round + "_fits"] = parabola_rounds[k].fits ? "1" : "0";
  }
  return job;
}

BenchFigures read_refine(const engine::JobResult& result, const Config& config, const PinCaps& caps,
                         const DriverSize& clk, const DriverSize& d, bool has_qn, double time_scale) {
  check_time_scale(time_scale);
  const int steps = config.bench.golden_steps;
  const auto& records = result.records;
  const auto expected = static_cast<std::size_t>(refine_records(config));
  if (records.size() != expected)
    throw BenchError("refine: expected " + std::to_string(expected) + " records, found " +
                     std::to_string(records.size()));

  // SEARCH AND EVALUATION
  const auto rise = replay_edge(records, steps, "r");
  const auto fall = replay_edge(records, steps, "f");
  const std::size_t evaluation = static_cast<std::size_t>(steps) + round_records();
  const auto& final_record = records[evaluation];
  require_key(final_record, "final", 1, "evaluation record");

  BenchFigures figures;
  figures.rise = evaluate_edge(records, final_record, rise, steps, "r", has_qn, time_scale);
  figures.fall = evaluate_edge(records, final_record, fall, steps, "f", has_qn, time_scale);
  figures.has_qn = has_qn;

  // HELD DATA
  const auto& held = records[evaluation + 1];
  require_key(held, "held", 1, "held-data record");
  figures.rise.held_q_v = held.at("q_low_r");
  figures.fall.held_q_v = held.at("q_high_f");
  if (has_qn) {
    figures.rise.held_qn_v = held.at("qn_high_r");
    figures.fall.held_qn_v = held.at("qn_low_f");
  } else if (held.values.count("qn_high_r") || held.values.count("qn_low_f")) {
    throw BenchError("the held-data record gives QN levels for a cell without QN");
  }

  // POWER
  const auto& toggling = records[evaluation + 2];
  const auto& held_low = records[evaluation + 3];
  const auto& held_high = records[evaluation + 4];
  require_key(toggling, "power", 0, "toggling power record");
  require_key(toggling, "activity", 1, "toggling power record");
  require_key(held_low, "power", 1, "D=0 power record");
  require_key(held_low, "activity", 0, "D=0 power record");
  require_key(held_low, "d_held", 0, "D=0 power record");
  require_key(held_high, "power", 2, "D=1 power record");
  require_key(held_high, "activity", 0, "D=1 power record");
  require_key(held_high, "d_held", 1, "D=1 power record");


  const auto active = read_power(toggling);
  figures.power_unit_w = active.unit;
  figures.power_clk_driver_w = active.clk;
  figures.power_d_driver_w = active.d;
  figures.power_load_w = active.load;
  figures.power_w = total_power(active, caps, clk, d);
  figures.power_stable_d0_w = total_power(read_power(held_low), caps, clk, d);
  figures.power_stable_d1_w = total_power(read_power(held_high), caps, clk, d);
  figures.power_stable_w = 0.5 * (figures.power_stable_d0_w + figures.power_stable_d1_w);

  // LEAKAGE
  const auto& static_run = records[evaluation + 5];
  require_key(static_run, "leak", 1, "leakage record");
  const auto leak = read_power(static_run);
  figures.power_leak_unit_w = leak.unit;
  figures.power_leak_w = total_power(leak, caps, clk, d);

  // DRIVER GAINS
  const auto& gains = records[evaluation + 6];
  require_key(gains, "gains", 1, "gain record");
  const auto net = read_gains(gains);
  figures.gain_clk = net.clk;
  figures.gain_d = net.d;

  const double worse = worst_delay(figures);
  figures.pdp_j = pdp(figures.power_w, worse);
  figures.edp_js = edp(figures.power_w, worse);
  figures.steps = records;
  return figures;
}

}  // namespace ns::bench
