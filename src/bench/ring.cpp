#include "bench/ring.hpp"

#include <algorithm>
#include <cmath>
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

// Step numbers, positive times and a skew that matches them.
void check_records(const std::vector<spice::Record>& records, std::size_t expected) {
  if (records.size() != expected) {
    throw fit::BisectionError("ring: expected " + std::to_string(expected) + " records, found " +
                              std::to_string(records.size()));
  }
  for (std::size_t k = 0; k < records.size(); ++k) {
    const auto& record = records[k];
    const double step = k < 2 ? 0 : static_cast<double>(k - 1);
    if (record.at("step") != step)
      throw fit::BisectionError("ring: record " + std::to_string(k + 1) + " is step " + fit::message_number(record.at("step")) +
                                ", expected " + fit::message_number(step));
    const double trise = record.at("trise");
    const double tfall = record.at("tfall");
    const double period = record.at("period");
    if (!(trise > 0 && tfall > 0 && period > 0))
      throw fit::BisectionError("ring: step " + fit::message_number(step) + " has a time that is not positive");
    require_near(record.at("skew"), trise - tfall, printed_digits * (trise + tfall),
                 "t_rise - t_fall at step " + fit::message_number(step));
  }
}

RingResult final_point(const std::vector<spice::Record>& records, const RingConfig& ring) {
  const auto& last = records.back();
  RingResult out;
  out.ratio = last.at("ratio");
  out.trise_s = last.at("trise");
  out.tfall_s = last.at("tfall");
  out.stage_delay_s = last.at("period") / (2.0 * ring.stages);
  out.steps = records;
  return out;
}

// PLANNING

engine::Job ring_job(const Config& config, const Corner& corner, const liberty::KitHeader& header,
                     double ratio_low, double ratio_high, int steps, int transients) {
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
      {"records", std::to_string(steps + 3)},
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

// Calibration, both bracket ends, the steps and the final point.
int ring_transients(const Config& config) { return config.ring.steps + 4; }

// Each record's transient follows a reset; the calibration runs on the first load.
int ring_model_loads(const Config& config) { return 1 + config.ring.steps + 3; }

engine::Job plan_ring(const Config& config, const Corner& corner, const liberty::KitHeader& header) {
  const auto& ring = config.ring;
  check_ring(ring, ring.ratio_low, ring.ratio_high);
  if (ring.ratio_low == ring.ratio_high)
    throw ConfigError("ring: the ratio bracket [" + fit::message_number(ring.ratio_low) + ", " + fit::message_number(ring.ratio_high) +
                      "] is empty");
  if (ring.steps < 1) throw ConfigError("ring: steps must be at least 1, not " + std::to_string(ring.steps));
  return ring_job(config, corner, header, ring.ratio_low, ring.ratio_high, ring.steps, ring_transients(config));
}

RingResult read_ring(const engine::JobResult& result, const Config& config) {
  const auto& ring = config.ring;
  const auto& records = result.records;
  check_records(records, static_cast<std::size_t>(ring.steps) + 3);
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
    const auto& record = records[2 + k];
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
  return final_point(records, ring);
}

// FIXED RATIO

// Calibration and three transients at the one ratio.
int stage_delay_transients(const Config&) { return 4; }
int stage_delay_model_loads(const Config&) { return 1 + 3; }

engine::Job plan_stage_delay(const Config& config, const Corner& corner, const liberty::KitHeader& header,
                             double ratio) {
  check_ring(config.ring, ratio, ratio);
  return ring_job(config, corner, header, ratio, ratio, 0, stage_delay_transients(config));
}

RingResult read_stage_delay(const engine::JobResult& result, const Config& config, double ratio) {
  const auto& records = result.records;
  check_records(records, 3);
  const double tolerance = printed_digits * std::abs(ratio);
  for (const auto& record : records) {
    require_near(record.at("lo"), ratio, tolerance, "the low end at a fixed ratio");
    require_near(record.at("hi"), ratio, tolerance, "the high end at a fixed ratio");
    require_near(record.at("ratio"), ratio, tolerance, "the fixed ratio");
  }
  return final_point(records, config.ring);
}

}  // namespace ns::bench
