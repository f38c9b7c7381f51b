#include "bench/supply_capture.hpp"

#include <cmath>

#include "bench/netlist.hpp"
#include "bench/study_bench.hpp"
#include "bench/supply_search.hpp"
#include "fit/printed.hpp"
#include "spice/template.hpp"

namespace ns::bench {

namespace {

// The 1.8 V bench's step limits, as the driver-gain deck runs them.
constexpr double print_step_ps = 2;
constexpr double max_step_ps = 5;

}  // namespace

std::string capture_data_pwl(int edges) {
  std::string points = "0 {vdd}";
  int previous = 0;
  const auto values = capture_pattern(edges);
  for (int k = 0; k < edges; ++k) {
    if (values[k] == previous) continue;

    // Tested edge k is clock edge k + 2, whose midpoint lies at t1 + (k + 1) periods.
    const auto middle = "t1 + " + std::to_string(k + 1) + "*period - period/4";
    const std::string from = previous ? "0" : "{vdd}";
    const std::string to = values[k] ? "0" : "{vdd}";
    points += " {" + middle + " - slew/2} " + from + " {" + middle + " + slew/2} " + to;
    previous = values[k];
  }
  return points;
}

engine::Job plan_capture(const Config& config, const Corner& corner, const CellEntry& cell, double ratio, const DriverSize& clk,
                         const DriverSize& d, double time_scale) {
  const auto& bench = config.bench;
  const auto& search = config.search;
  if (search.capture_cycles < 4 || search.capture_cycles % 4 != 0)
    throw ConfigError("supply_search: capture_cycles must be a multiple of 4, not " + std::to_string(search.capture_cycles));
  if (!(std::isfinite(time_scale) && time_scale > 0))
    throw BenchError("capture check: the time scale " + fit::message_number(time_scale) + " is not positive");
  if (!(bench.period_ns > 0 && bench.source_slew_ps > 0 && bench.source_slew_ps * 1e-3 < bench.period_ns / 4))
    throw ConfigError("bench: source_slew_ps must be positive and below a quarter of the period for the capture check");
  if (!(std::isfinite(ratio) && ratio >= 1))
    throw BenchError("P/N ratio " + fit::message_number(ratio) + " gives a driver PMOS below " + fit::message_number(min_width_um) + " um");
  for (const auto* size : {&clk, &d})
    if (!(std::isfinite(size->scale) && size->scale >= 1))
      throw BenchError("driver scale " + fit::message_number(size->scale) + " is below the minimum inverter");

  const auto netlist = read_cell_netlist(config, cell);
  const auto& outputs = netlist.outputs;
  std::string output_nodes;
  for (const auto& output : outputs) output_nodes += (output_nodes.empty() ? "" : " ") + output;

  engine::Job job;
  job.stage = "capture";
  job.cell = cell.tag;
  job.corner = corner.name;
  job.template_path = config.root / "decks" / "supply_capture.sp";
  job.transients = capture_transients(config);
  job.inlined = {netlist.source};
  job.values = {
      {"models", corner_models(config, corner)},
      {"cells", netlist.text},
      {"temp", spice::format_number(corner.temp)},
      {"vdd", spice::format_number(corner.vdd)},
      {"period_ns", spice::format_number(bench.period_ns * time_scale)},
      {"slew_ps", spice::format_number(bench.source_slew_ps * time_scale)},
      {"step_ps", spice::format_number(print_step_ps * time_scale)},
      {"max_step_ps", spice::format_number(max_step_ps * time_scale)},
      {"ratio", spice::format_number(ratio)},
      {"clk_scale", spice::format_number(clk.scale)},
      {"d_scale", spice::format_number(d.scale)},
      {"clk_dummy_lines", dummy_lines("clk", "clk", clk.dummies)},
      {"d_dummy_lines", dummy_lines("d", "d", d.dummies)},
      {"unit_line", unit_line(cell.name, outputs)},
      {"load_lines", load_lines(cell.name, outputs, bench.load_copies)},
      {"output_nodes", output_nodes},
      {"has_qn", outputs.size() > 1 ? "1" : "0"},
      {"capture_cycles", std::to_string(search.capture_cycles)},
      {"data_pwl", capture_data_pwl(search.capture_cycles)},
  };
  return job;
}

int capture_transients(const Config&) { return 1; }

}  // namespace ns::bench
