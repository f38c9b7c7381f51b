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

  // A ring whose cycles no calibration try found does not oscillate: its times are NaN and its
  // points were not run. The last try's window and the level s1 held at its end say so.
  bool oscillates = true;
  int found_try = 0;                   // the try that found the cycles, from 1
  double last_window_s = 0;
  double settled_v = 0;
  std::vector<spice::Record> tries{};  // each calibration try, then the run again at a fiftieth of the period
};

// The ring's calibration widens its window tenfold at each try, from these.
inline constexpr double calibration_window_s = 10e-3;
inline constexpr double calibration_step_s = 100e-6;

engine::Job plan_ring(const Config& config, const Corner& corner, const liberty::KitHeader& header);
// A ring that does not oscillate fails here, since the design point needs its ratio.
RingResult read_ring(const engine::JobResult& result, const Config& config);

// Every calibration try, the run again and the points: an upper bound, since the tries stop at
// the first that finds the ring's cycles, and a ring without them runs no point.
int ring_transients(const Config& config);

// The first load and one more for each reset, which reloads the whole
// circuit with its models.
int ring_model_loads(const Config& config);

// The same ring held at one ratio, for the stage delay at another supply or
// corner, where the ratio is not bisected again.
engine::Job plan_stage_delay(const Config& config, const Corner& corner, const liberty::KitHeader& header,
                             double ratio);
// A ring that does not oscillate is a result here, with oscillates false.
RingResult read_stage_delay(const engine::JobResult& result, const Config& config, double ratio);

// What the calibration tries of a ring that does not oscillate saw, for a finding.
std::string no_oscillation_text(const RingResult& ring);
int stage_delay_transients(const Config& config);
int stage_delay_model_loads(const Config& config);

// Instance lines of the ring: stage k drives node sk, a bank of fanout - 1
// dummy inverters hangs on sk, and each dummy drives fanout inverters.
std::string ring_instances(int stages, int fanout);

}  // namespace ns::bench
