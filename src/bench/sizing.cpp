#include "bench/sizing.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <tuple>

#include "bench/netlist.hpp"
#include "fit/printed.hpp"
#include "spice/template.hpp"

namespace ns::bench {

namespace {

// A pin's rising and falling charge must agree this closely. A larger gap
// means the window closed before the cell settled.
constexpr double charge_mismatch = 0.01;

// Rounding guard, in units of Cmin, so a pin that is an exact multiple of
// Cmin short of the target does not get one dummy more.
constexpr double count_guard = 1e-9;

double positive(const spice::Record& record, const std::string& key) {
  const double value = record.at(key);
  if (!std::isfinite(value) || value <= 0)
    throw std::runtime_error("input capacitance " + key + " = " + fit::message_number(value) + " F is not positive");
  return value;
}

void require_settled(const std::string& what, double rise, double fall, std::vector<std::string>* mismatches = nullptr) {
  const double mean = 0.5 * (rise + fall);
  if (std::abs(rise - fall) > charge_mismatch * mean) {
    if (mismatches) {
      mismatches->push_back(what + ": rise " + fit::message_number(rise) + " F and fall " + fit::message_number(fall) +
                            " F differ by " + fit::message_number(100 * std::abs(rise - fall) / mean) + " %");
      return;
    }
    throw std::runtime_error("input capacitance of " + what + ": rise " + fit::message_number(rise) + " F and fall " +
                             fit::message_number(fall) + " F differ by more than " + fit::message_number(100 * charge_mismatch) +
                             " %, so the charge window did not settle");
  }
}

}  // namespace

// INPUT CAPACITANCE

engine::Job plan_input_cap(const Config& config, const Corner& corner, const CellEntry& cell,
                           const liberty::KitHeader&, double ratio, double time_scale) {
  if (!std::isfinite(ratio) || ratio < 1) {
    throw std::invalid_argument("P/N ratio " + fit::message_number(ratio) + " gives a minimum inverter with Wp below " +
                                fit::message_number(min_width_um) + " um");
  }
  if (!std::isfinite(time_scale) || time_scale <= 0)
    throw std::invalid_argument("time scale " + fit::message_number(time_scale) + " is not positive");

  const auto netlist = read_cell_netlist(config, cell);
  engine::Job job;
  job.stage = "sizing";
  job.cell = cell.tag;
  job.corner = corner.name;
  job.template_path = config.root / "decks" / "input_cap.sp";
  job.transients = input_cap_transients(config);
  job.inlined = {netlist.source};
  job.values = {
      {"models", corner_models(config, corner)},
      {"cells", netlist.text},
      {"cell", cell.name},
      {"temp", spice::format_number(corner.temp)},
      {"vdd", spice::format_number(corner.vdd)},
      {"period_ns", spice::format_number(config.bench.period_ns * time_scale)},
      {"slew_ps", spice::format_number(config.bench.source_slew_ps * time_scale)},
      {"ratio", spice::format_number(ratio)},
  };
  for (const std::string instance : {"d", "d0", "d1"}) {
    std::string nodes;
    for (const auto& output : netlist.outputs) nodes += (nodes.empty() ? "" : " ") + output + "_" + instance;
    job.values["outputs_" + instance] = nodes;
  }
  return job;
}

PinCaps read_input_cap(const engine::JobResult& result, bool hold_agreement) {
  if (result.records.size() != 2) {
    throw std::runtime_error("input capacitance: expected 2 records, found " +
                             std::to_string(result.records.size()));
  }
  const auto& record = result.records.front();
  const auto& gross = result.records.back();
  if (record.values.count("raw") || gross.at("raw") != 1)
    throw std::runtime_error("input capacitance: the net record must come first and the gross one (raw=1) second");

  PinCaps caps;
  caps.d_rise_f = positive(record, "d_rise");
  caps.d_fall_f = positive(record, "d_fall");
  const double clk_d0_rise = positive(record, "clk_d0_rise");
  const double clk_d0_fall = positive(record, "clk_d0_fall");
  const double clk_d1_rise = positive(record, "clk_d1_rise");
  const double clk_d1_fall = positive(record, "clk_d1_fall");
  caps.min_inverter_rise_f = positive(record, "inv_rise");
  caps.min_inverter_fall_f = positive(record, "inv_fall");

  auto* record_to = hold_agreement ? nullptr : &caps.mismatches;
  require_settled("D", caps.d_rise_f, caps.d_fall_f, record_to);
  require_settled("CLK with D low", clk_d0_rise, clk_d0_fall, record_to);
  require_settled("CLK with D high", clk_d1_rise, clk_d1_fall, record_to);
  require_settled("the minimum inverter", caps.min_inverter_rise_f, caps.min_inverter_fall_f, record_to);

  caps.clk_rise_f = 0.5 * (clk_d0_rise + clk_d1_rise);
  caps.clk_fall_f = 0.5 * (clk_d0_fall + clk_d1_fall);
  caps.clk_f = 0.5 * (caps.clk_rise_f + caps.clk_fall_f);
  caps.d_f = 0.5 * (caps.d_rise_f + caps.d_fall_f);
  caps.min_inverter_f = 0.5 * (caps.min_inverter_rise_f + caps.min_inverter_fall_f);

  // GROSS FIGURES
  // Leakage may take these anywhere at low supply, so they need only be finite.
  auto finite = [&gross](const std::string& key) {
    const double value = gross.at(key);
    if (!std::isfinite(value)) throw std::runtime_error("input capacitance " + key + " with the static current left in is not finite");
    return value;
  };
  caps.clk_gross_f = 0.25 * (finite("clk_d0_rise") + finite("clk_d0_fall") + finite("clk_d1_rise") + finite("clk_d1_fall"));
  caps.d_gross_f = 0.5 * (finite("d_rise") + finite("d_fall"));
  caps.min_inverter_gross_f = 0.5 * (finite("inv_rise") + finite("inv_fall"));
  return caps;
}

// One transient holds every pin and the inverter, each on its own source, and two more hold
// their high and low states for the static currents.
int input_cap_transients(const Config&) { return 3; }

// DRIVER SIZE

DriverSize size_driver(double pin_cap_f, double min_inverter_cap_f, double gain) {
  if (!std::isfinite(pin_cap_f) || pin_cap_f <= 0)
    throw std::invalid_argument("pin capacitance " + fit::message_number(pin_cap_f) + " F is not positive");
  if (!std::isfinite(min_inverter_cap_f) || min_inverter_cap_f <= 0)
    throw std::invalid_argument("minimum inverter capacitance " + fit::message_number(min_inverter_cap_f) +
                                " F is not positive");
  if (!std::isfinite(gain) || gain <= 0)
    throw std::invalid_argument("driver gain " + fit::message_number(gain) + " is not positive");

  const double shortfall = gain - pin_cap_f / min_inverter_cap_f;
  const int dummies = std::max(0, static_cast<int>(std::ceil(shortfall - count_guard)));

  DriverSize size;
  size.dummies = dummies;
  size.load_f = pin_cap_f + dummies * min_inverter_cap_f;
  size.scale = std::max(1.0, size.load_f / (gain * min_inverter_cap_f));
  size.gain = size.load_f / (size.scale * min_inverter_cap_f);
  size.dummy_share = dummies * min_inverter_cap_f / size.load_f;
  return size;
}

// GAIN ROUNDS

namespace {

std::string gain_text(double gain) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f", gain);
  return text;
}

}  // namespace

bool gain_met(double measured_gain, double gain, double tolerance) {
  return std::isfinite(measured_gain) && std::abs(measured_gain - gain) <= tolerance * gain;
}

double measured_pin_cap(double measured_gain, const DriverSize& driver, double min_inverter_cap_f) {
  if (!std::isfinite(measured_gain) || measured_gain <= 0)
    throw std::invalid_argument("measured gain " + fit::message_number(measured_gain) + " is not positive");
  if (!std::isfinite(min_inverter_cap_f) || min_inverter_cap_f <= 0)
    throw std::invalid_argument("minimum inverter capacitance " + fit::message_number(min_inverter_cap_f) +
                                " F is not positive");
  const double pin = (measured_gain * driver.scale - driver.dummies) * min_inverter_cap_f;
  if (!(pin > 0)) {
    throw std::runtime_error("a measured gain of " + fit::message_number(measured_gain) + " on a driver of scale " +
                             fit::message_number(driver.scale) + " with " + std::to_string(driver.dummies) +
                             " dummies leaves no load for the pin");
  }
  return pin;
}

GainRound next_gain_round(const DriverSize& clk, const DriverSize& d, double gain_clk, double gain_d,
                          double min_inverter_cap_f, double gain, double tolerance) {
  GainRound round;
  round.clk = clk;
  round.d = d;
  for (auto [pin, measured, size] : {std::tuple{"CLK", gain_clk, &round.clk}, std::tuple{"D", gain_d, &round.d}}) {
    if (gain_met(measured, gain, tolerance)) continue;
    round.misses.push_back(std::string(pin) + " measured " + gain_text(measured));
    try {
      *size = size_driver(measured_pin_cap(measured, *size, min_inverter_cap_f), min_inverter_cap_f, gain);
    } catch (const std::exception& error) {
      throw std::runtime_error(std::string(pin) + " driver: " + error.what());
    }
  }
  round.met = round.misses.empty();
  return round;
}

double counted_driver_power(double driver_power_w, double pin_cap_f, double dummy_cap_f) {
  if (!std::isfinite(driver_power_w))
    throw std::invalid_argument("driver power " + fit::message_number(driver_power_w) + " W is not a number");
  if (!std::isfinite(pin_cap_f) || pin_cap_f <= 0)
    throw std::invalid_argument("pin capacitance " + fit::message_number(pin_cap_f) + " F is not positive");
  if (!std::isfinite(dummy_cap_f) || dummy_cap_f < 0)
    throw std::invalid_argument("dummy capacitance " + fit::message_number(dummy_cap_f) + " F is negative");
  return driver_power_w * pin_cap_f / (pin_cap_f + dummy_cap_f);
}

}  // namespace ns::bench
