#pragma once

#include <string>
#include <vector>

#include "config.hpp"
#include "engine/job.hpp"
#include "liberty/kit_header.hpp"

namespace ns::bench {

constexpr double min_width_um = 0.42;   // the kit's narrowest nfet_01v8 and pfet_01v8_hvt

// Input capacitance by charge over swing, F, each charge net of the static current of the state
// its window holds. The plain figures are the mean of rise and fall.
struct PinCaps {
  double clk_f = 0;                 // over D low and D high
  double d_f = 0;                   // CLK low
  double min_inverter_f = 0;        // Wn 0.42 um, Wp ratio x 0.42 um, driving four like it
  double clk_rise_f = 0;
  double clk_fall_f = 0;
  double d_rise_f = 0;
  double d_fall_f = 0;
  double min_inverter_rise_f = 0;
  double min_inverter_fall_f = 0;
  double clk_gross_f = 0;           // the plain figures with the static current left in
  double d_gross_f = 0;
  double min_inverter_gross_f = 0;
  std::vector<std::string> mismatches;   // pins whose rise and fall charges differ past the limit, where not held
};

// time_scale stretches the bench's period and source slew, for a supply whose
// stage delay is that many times the one at the design point.
engine::Job plan_input_cap(const Config& config, const Corner& corner, const CellEntry& cell,
                           const liberty::KitHeader& header, double ratio, double time_scale = 1);
// Two records: the net figures, then the gross ones (raw=1).
// With hold_agreement, a pin whose rising and falling charges differ by more than 1 % fails the
// reading. Without it (corners off the design point's supply, where the static current taken out is
// many times the pin's charge) the difference is recorded in mismatches instead.
PinCaps read_input_cap(const engine::JobResult& result, bool hold_agreement = true);
int input_cap_transients(const Config& config);

// A driver is the minimum inverter scaled by `scale`, loaded by the unit's pin
// and `dummies` minimum inverters.
struct DriverSize {
  double scale = 1;
  int dummies = 0;
  double load_f = 0;          // pin plus dummies
  double gain = 0;            // load over the driver's own input capacitance
  double dummy_share = 0;     // the dummies' part of the load
};

// The least dummy count that brings the load to gain x Cmin, and the scale
// that then makes the gain exact. A pin of at least gain x Cmin needs no
// dummies and scales the driver to pin / gain.
DriverSize size_driver(double pin_cap_f, double min_inverter_cap_f, double gain);

// GAIN ROUNDS
// A measured gain within tolerance x gain of gain meets it.
bool gain_met(double measured_gain, double gain, double tolerance);

// The pin's load as the bench measured it: the measured gain times the driver's input
// capacitance, less its dummies. Throws std::runtime_error when that leaves no positive load.
double measured_pin_cap(double measured_gain, const DriverSize& driver, double min_inverter_cap_f);

// One measurement of both drivers in the bench. A pin that meets the gain keeps its driver, and
// one that misses is sized again by size_driver for its measured load. A pin that cannot be sized
// again throws std::runtime_error naming it.
struct GainRound {
  bool met = false;                    // both pins
  DriverSize clk, d;                   // for the next round
  std::vector<std::string> misses;     // "CLK measured 4.341"
};
GainRound next_gain_round(const DriverSize& clk, const DriverSize& d, double gain_clk, double gain_d,
                          double min_inverter_cap_f, double gain, double tolerance);

// The driver's supply power that is counted for the unit: its share of the
// driver's load.
double counted_driver_power(double driver_power_w, double pin_cap_f, double dummy_cap_f);

}  // namespace ns::bench
