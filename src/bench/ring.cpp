#include "bench/ring.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

#include "bench/netlist.hpp"
#include "bench/sizing.hpp"
#include "fit/bisect.hpp"
#include "fit/printed.hpp"
#include "spice/template.hpp"

namespace ns::bench {

namespace {

// Records printed through $& carry six significant digits.
constexpr double printed_digits = 1e-5;

// CHECKS

void check_ring(const RingConfig& ring, double ratio_low, double ratio_high) {
  if (ring.stages < 3 || ring.stages % 2 == 0)
    throw ConfigError("ring: stages must be odd and at least 3, not " + std::to_string(ring.stages));
  if (ring.fanout < 1) throw ConfigError("ring: fanout must be at least 1, not " + std::to_string(ring.fanout));
  if (!(ring.total_width_um > 0)) throw ConfigError("ring: total_width_um must be positive");
  if (!(ratio_low > 0 && ratio_low <= ratio_high))
    throw ConfigError("ring: the ratio bracket [" + fit::message_number(ratio_low) + ", " + fit::message_number(ratio_high) + "] is empty");

  // Wn is least at the high end of the bracket and Wp at the low end.
  const double n_width = ring.total_width_um / (1 + ratio_high);
  const double p_width = ring.total_width_um * ratio_low / (1 + ratio_low);
  if (n_width < min_width_um)
    throw ConfigError("ring: ratio " + fit::message_number(ratio_high) + " gives Wn " + fit::message_number(n_width) + " um, below the kit's " +
                      fit::message_number(min_width_um) + " um");
  if (p_width < min_width_um)
    throw ConfigError("ring: ratio " + fit::message_number(ratio_low) + " gives Wp " + fit::message_number(p_width) + " um, below the kit's " +
                      fit::message_number(min_width_um) + " um");
}

void require_near(double value, double expected, double tolerance, const std::string& what) {
  if (!(std::abs(value - expected) <= tolerance))
    throw fit::BisectionError("ring: " + what + " is " + fit::message_number(value) + ", expected " + fit::message_number(expected));
}

bool flag(const spice::Record& record, const std::string& key, const std::string& what) {
  const double value = record.at(key);
  if (value != 0 && value != 1)
    throw fit::BisectionError("ring: " + what + " has " + key + "=" + fit::message_number(value) + ", not 0 or 1");
  return value == 1;
}

// A try that found the cycles gives its three falling crossings in order inside its window, and
// one that did not gives none.
void check_crossings(const spice::Record& record, bool found, double window, const std::string& what) {
  if (!found) {
    for (const auto* key : {"cal_start", "cal_end", "cal_done"})
      if (record.has(key)) throw fit::BisectionError("ring: " + what + " found no cycles but gives " + key);
    return;
  }
  const double start = record.at("cal_start");
  const double end = record.at("cal_end");
  const double done = record.at("cal_done");
  if (!(0 < start && start < end && end < done && done <= window * (1 + printed_digits)))
    throw fit::BisectionError("ring: " + what + " gives the crossings " + fit::message_number(start) + ", " + fit::message_number(end) + " and " +
                              fit::message_number(done) + " s, not in order inside its window of " + fit::message_number(window) + " s");
}

// CALIBRATION
// Try k runs a window of calibration_window_s x 10^(k-1) with the step limit likewise, until one
// finds the cycles, and the tries after it are echoed unrun. The run again keeps the found try's
// window with the step limit at a fiftieth of its period.
struct Calibration {
  int found_try = 0;
  double last_window = 0;
  double settled = 0;
};

Calibration check_calibration(const std::vector<spice::Record>& records, int tries) {
  Calibration out;
  double scale = 1;
  for (int k = 1; k <= tries; ++k, scale *= 10) {
    const auto& record = records[static_cast<std::size_t>(k - 1)];
    const auto what = "calibration try " + std::to_string(k);
    if (record.at("try") != k)
      throw fit::BisectionError("ring: record " + std::to_string(k) + " is try " + fit::message_number(record.at("try")) + ", expected " +
                                std::to_string(k));
    const double window = calibration_window_s * scale;
    require_near(record.at("window"), window, printed_digits * window, "the window of " + what);
    require_near(record.at("max_step"), calibration_step_s * scale, printed_digits * calibration_step_s * scale,
                 "the step limit of " + what);

    const bool ran = flag(record, "ran", what);
    const bool found = flag(record, "found", what);
    if (ran != (out.found_try == 0)) {
      throw fit::BisectionError("ring: " + what + (ran ? " ran after try " + std::to_string(out.found_try) + " found the cycles"
                                                       : " did not run, though no earlier try found the cycles"));
    }
    if (!ran) {
      if (found || record.has("s1_end")) throw fit::BisectionError("ring: " + what + " did not run but gives results");
      check_crossings(record, false, window, what);
      continue;
    }
    out.last_window = window;
    out.settled = record.at("s1_end");
    check_crossings(record, found, window, what);
    if (found) out.found_try = k;
  }

  // RUN AGAIN AT A FIFTIETH OF THE PERIOD
  const auto& again = records[static_cast<std::size_t>(tries)];
  const std::string what = "the calibration run again";
  if (again.at("recal") != 1) throw fit::BisectionError("ring: record " + std::to_string(tries + 1) + " is not " + what);
  const bool ran = flag(again, "ran", what);
  const bool found = flag(again, "found", what);
  if (ran != (out.found_try > 0))
    throw fit::BisectionError("ring: " + what + (ran ? " ran, though no try found the cycles" : " did not run after a try found the cycles"));
  if (!ran) {
    if (found) throw fit::BisectionError("ring: " + what + " did not run but found the cycles");
    check_crossings(again, false, 0, what);
    return out;
  }
  const auto& source = records[static_cast<std::size_t>(out.found_try - 1)];
  const double window = source.at("window");
  require_near(again.at("window"), window, printed_digits * window, "the window of " + what);
  const double start = source.at("cal_start");
  const double end = source.at("cal_end");
  require_near(again.at("max_step"), (end - start) / 50, printed_digits * (end + start + end - start) / 50,
               "the step limit of " + what);
  if (!found)
    throw fit::BisectionError("ring: the cycles that try " + std::to_string(out.found_try) +
                              " found did not show when its window ran again with a step limit of " + fit::message_number(again.at("max_step")) + " s");
  check_crossings(again, true, window, what);
  return out;
}

// Step numbers, positive times and a skew that matches them. A ring without cycles runs no point.
void check_points(const std::vector<spice::Record>& records, bool oscillates) {
  for (std::size_t k = 0; k < records.size(); ++k) {
    const auto& record = records[k];
    const double step = k < 2 ? 0 : static_cast<double>(k - 1);
    if (record.at("step") != step)
      throw fit::BisectionError("ring: point " + std::to_string(k + 1) + " is step " + fit::message_number(record.at("step")) +
                                ", expected " + fit::message_number(step));
    const auto what = "step " + fit::message_number(step);
    if (flag(record, "ran", what) != oscillates)
      throw fit::BisectionError("ring: " + what + (oscillates ? " did not run, though the calibration found the cycles" : " ran without the cycles"));
    if (!oscillates) {
      for (const auto* key : {"trise", "tfall", "skew", "period"})
        if (record.has(key)) throw fit::BisectionError("ring: " + what + " did not run but gives " + key);
      continue;
    }
    const double trise = record.at("trise");
    const double tfall = record.at("tfall");
    const double period = record.at("period");
    if (!(trise > 0 && tfall > 0 && period > 0))
      throw fit::BisectionError("ring: " + what + " has a time that is not positive");
    require_near(record.at("skew"), trise - tfall, printed_digits * (trise + tfall), "t_rise - t_fall at " + what);
  }
}

// The calibration tries, the run again and the points, in that order.
RingResult check_records(const std::vector<spice::Record>& records, const RingConfig& ring, std::size_t points) {
  const auto tries = static_cast<std::size_t>(ring.calibration_tries);
  const auto expected = tries + 1 + points;
  if (records.size() != expected)
    throw fit::BisectionError("ring: expected " + std::to_string(expected) + " records, found " + std::to_string(records.size()));
  const auto calibration = check_calibration(records, ring.calibration_tries);

  RingResult out;
  out.oscillates = calibration.found_try > 0;
  out.found_try = calibration.found_try;
  out.last_window_s = calibration.last_window;
  out.settled_v = calibration.settled;
  out.tries.assign(records.begin(), records.begin() + static_cast<std::ptrdiff_t>(tries + 1));
  out.steps.assign(records.begin() + static_cast<std::ptrdiff_t>(tries + 1), records.end());
  check_points(out.steps, out.oscillates);
  return out;
}

RingResult final_point(RingResult out, const RingConfig& ring) {
  const auto& last = out.steps.back();
  out.ratio = last.at("ratio");
  if (!out.oscillates) {
    out.trise_s = out.tfall_s = out.stage_delay_s = std::numeric_limits<double>::quiet_NaN();
    return out;
  }
  out.trise_s = last.at("trise");
  out.tfall_s = last.at("tfall");
  out.stage_delay_s = last.at("period") / (2.0 * ring.stages);
  return out;
}

// PLANNING

engine::Job ring_job(const Config& config, const Corner& corner, const liberty::KitHeader& header,
                     double ratio_low, double ratio_high, int points, int transients) {
  engine::Job job;
  job.stage = "ring";
  job.corner = corner.name;
  job.template_path = config.root / "decks" / "ring_oscillator.sp";
  job.transients = transients;
  job.values = {
      {"models", corner_models(config, corner)},
      {"temp", spice::format_number(corner.temp)},
      {"vdd", spice::format_number(corner.vdd)},
      {"total_width_um", spice::format_number(config.ring.total_width_um)},
      {"ratio_low", spice::format_number(ratio_low)},
      {"ratio_high", spice::format_number(ratio_high)},
      {"points", std::to_string(points)},
      {"calibration_tries", std::to_string(config.ring.calibration_tries)},
      {"records", std::to_string(config.ring.calibration_tries + 1 + points)},
      {"ring_instances", ring_instances(config.ring.stages, config.ring.fanout)},
      {"rise_lower_pct", spice::format_number(header.slew_lower_threshold_pct_rise)},
      {"rise_upper_pct", spice::format_number(header.slew_upper_threshold_pct_rise)},
      {"fall_lower_pct", spice::format_number(header.slew_lower_threshold_pct_fall)},
      {"fall_upper_pct", spice::format_number(header.slew_upper_threshold_pct_fall)},
  };
  return job;
}

}  // namespace

std::string ring_instances(int stages, int fanout) {
  std::string lines;
  for (int k = 1; k <= stages; ++k) {
    const auto node = std::to_string(k);
    const auto input = std::to_string(k == 1 ? stages : k - 1);
    lines += "xs" + node + " s" + input + " s" + node + " 0 vpwr ring_inverter\n";
    if (fanout > 1) {
      lines += "xd" + node + " s" + node + " d" + node + " 0 vpwr ring_inverter m=" + std::to_string(fanout - 1) + "\n";
      lines += "xl" + node + " d" + node + " l" + node + " 0 vpwr ring_inverter m=" +
               std::to_string(fanout * (fanout - 1)) + "\n";
    }
  }
  if (!lines.empty()) lines.pop_back();
  return lines;
}

// BISECTION

int ring_transients(const Config& config) { return config.ring.calibration_tries + 1 + config.ring.steps + 3; }

// Each point's transient follows a reset; the calibration runs on the first load.
int ring_model_loads(const Config& config) { return 1 + config.ring.steps + 3; }

engine::Job plan_ring(const Config& config, const Corner& corner, const liberty::KitHeader& header) {
  const auto& ring = config.ring;
  check_ring(ring, ring.ratio_low, ring.ratio_high);
  if (ring.ratio_low == ring.ratio_high)
    throw ConfigError("ring: the ratio bracket [" + fit::message_number(ring.ratio_low) + ", " + fit::message_number(ring.ratio_high) +
                      "] is empty");
  if (ring.steps < 1) throw ConfigError("ring: steps must be at least 1, not " + std::to_string(ring.steps));
  return ring_job(config, corner, header, ring.ratio_low, ring.ratio_high, ring.steps + 3, ring_transients(config));
}

RingResult read_ring(const engine::JobResult& result, const Config& config) {
  const auto& ring = config.ring;
  auto out = check_records(result.records, ring, static_cast<std::size_t>(ring.steps) + 3);
  if (!out.oscillates) throw fit::BisectionError("ring: " + no_oscillation_text(out) + ", so no P/N ratio can be found");
  const auto& records = out.steps;
  const double tolerance = printed_digits * std::max(std::abs(ring.ratio_low), std::abs(ring.ratio_high));

  // BRACKET ENDS
  const auto& low_end = records[0];
  const auto& high_end = records[1];
  for (const auto* end : {&low_end, &high_end}) {
    require_near(end->at("lo"), ring.ratio_low, tolerance, "the bracket's low end");
    require_near(end->at("hi"), ring.ratio_high, tolerance, "the bracket's high end");
  }
  require_near(low_end.at("ratio"), ring.ratio_low, tolerance, "the ratio of the low end");
  require_near(high_end.at("ratio"), ring.ratio_high, tolerance, "the ratio of the high end");

  // STEPS
  std::vector<fit::BisectionStep> steps;
  for (int k = 0; k < ring.steps; ++k) {
    const auto& record = records[2 + static_cast<std::size_t>(k)];
    steps.push_back({record.at("lo"), record.at("hi"), record.at("ratio"), record.at("skew")});
  }
  const fit::BisectionNames names{"t_rise - t_fall", "ratio"};
  const auto bracket = fit::check_bisection(ring.ratio_low, ring.ratio_high, low_end.at("skew"),
                                            high_end.at("skew"), steps, ring.steps, tolerance, names);

  // FINAL POINT
  const auto& last = records.back();
  require_near(last.at("lo"), bracket.lo, tolerance, "the final bracket's low end");
  require_near(last.at("hi"), bracket.hi, tolerance, "the final bracket's high end");
  require_near(last.at("ratio"), 0.5 * (bracket.lo + bracket.hi), tolerance, "the final ratio");
  return final_point(std::move(out), ring);
}

// FIXED RATIO

// The calibration tries, the run again and three transients at the one ratio.
int stage_delay_transients(const Config& config) { return config.ring.calibration_tries + 1 + 3; }
int stage_delay_model_loads(const Config&) { return 1 + 3; }

engine::Job plan_stage_delay(const Config& config, const Corner& corner, const liberty::KitHeader& header,
                             double ratio) {
  check_ring(config.ring, ratio, ratio);
  return ring_job(config, corner, header, ratio, ratio, 3, stage_delay_transients(config));
}

RingResult read_stage_delay(const engine::JobResult& result, const Config& config, double ratio) {
  auto out = check_records(result.records, config.ring, 3);
  const double tolerance = printed_digits * std::abs(ratio);
  for (const auto& record : out.steps) {
    require_near(record.at("lo"), ratio, tolerance, "the low end at a fixed ratio");
    require_near(record.at("hi"), ratio, tolerance, "the high end at a fixed ratio");
    require_near(record.at("ratio"), ratio, tolerance, "the fixed ratio");
  }
  return final_point(std::move(out), config.ring);
}

std::string no_oscillation_text(const RingResult& ring) {
  if (ring.oscillates) throw std::logic_error("no_oscillation_text: the ring oscillates");
  char level[32];
  std::snprintf(level, sizeof level, "%.4f", ring.settled_v);
  return "the ring does not oscillate: no calibration try up to a window of " + fit::message_number(ring.last_window_s) +
         " s found its cycles, and s1 ended at " + level + " V";
}

}  // namespace ns::bench
