#pragma once

#include <string>
#include <vector>

#include "config.hpp"
#include "engine/job.hpp"
#include "liberty/kit_header.hpp"
#include "spice/parser.hpp"

namespace ns::bench {

struct RingResult {
  double ratio = 0;                    // Wp/Wn where t_rise = t_fall
  double trise_s = 0;                  // at that ratio, the header's slew thresholds
  double tfall_s = 0;
  double stage_delay_s = 0;            // period / (2 x stages)
  std::vector<spice::Record> steps;    // both bracket ends, every step and the final point
  bool oscillates = true;              // false where the ring settles, so no clock follows it
};

engine::Job plan_ring(const Config& config, const Corner& corner, const liberty::KitHeader& header);
RingResult read_ring(const engine::JobResult& result, const Config& config);
int ring_transients(const Config& config);

// The first load and one more for each reset, which reloads the whole
// circuit with its models.
int ring_model_loads(const Config& config);

// The same ring held at one ratio, for the stage delay at another supply or
// corner, where the ratio is not bisected again.
engine::Job plan_stage_delay(const Config& config, const Corner& corner, const liberty::KitHeader& header,
                             double ratio);
RingResult read_stage_delay(const engine::JobResult& result, const Config& config, double ratio);
int stage_delay_transients(const Config& config);
int stage_delay_model_loads(const Config& config);

// Instance lines of the ring: stage k drives node sk, a bank of fanout - 1
// dummy inverters hangs on sk, and each dummy drives fanout inverters.
std::string ring_instances(int stages, int fanout);

}  // namespace ns::bench
