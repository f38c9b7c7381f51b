#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "bench/sizing.hpp"
#include "config.hpp"
#include "engine/job.hpp"
#include "fit/min_dq.hpp"
#include "fit/parabola.hpp"
#include "liberty/kit_header.hpp"
#include "spice/parser.hpp"

namespace ns::bench {

struct BenchError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One data edge at the offset of minimum D-Q delay. Rise is rising data.
struct EdgeFigures {
  double src_offset_s = 0;   // data source midpoint before the clock source midpoint
  double setup_s = 0;        // D pin to CLK pin
  double tcq_s = 0;          // CLK pin to Q
  double tdq_s = 0;          // D pin to Q
  double tcqn_s = 0;         // CLK pin to QN, on cells with QN
  double tdqn_s = 0;         // D pin to QN
  // The same data edge over a stored value equal to the new one, where the output must hold: Q's
  // level furthest from that value (least for rising data, greatest for falling), and QN's.
  double held_q_v = 0;
  double held_qn_v = 0;
};

// How far an output that must hold moved towards the other rail in the held-data run, as a share
// of the supply, the worse of Q and QN.
double held_glitch(const EdgeFigures& edge, bool rising, bool has_qn, double vdd);

struct BenchFigures {
  EdgeFigures rise, fall;
  bool has_qn = false;
  double gain_clk = 0, gain_d = 0;          // driver load charge over driver input charge
  double power_unit_w = 0;                  // supply powers at 100 % data activity
  double power_clk_driver_w = 0;
  double power_d_driver_w = 0;
  double power_load_w = 0;
  double power_w = 0;                       // unit + counted share of both drivers, 100 % activity
  double power_stable_w = 0;                // the same with stable data (mean of D=0 and D=1)
  double power_stable_d0_w = 0;
  double power_stable_d1_w = 0;
  double power_leak_w = 0;                  // the same with both clocks stopped low after storing D = 0
  double power_leak_unit_w = 0;             // the unit's part of it
  double pdp_j = 0, edp_js = 0;             // power_w x worst_delay, x worst_delay again
  std::vector<spice::Record> steps;
};

// Points and spacing (s) of the rounds that follow the golden-section search.
// The refine deck runs exactly two. Round 1 spans 20 ps and moves to its least
// point, so it reaches a minimum that the golden section's noise left up to
// 10 ps away, without a fit that a point near the capture cliff would pull.
// Round 2 fits a parabola to the 10 ps around it: together 15 ps.
inline constexpr std::array<fit::RoundShape, 2> parabola_rounds{{{5, 5e-12, false}, {5, 2.5e-12, true}}};

struct SweepResult {
  std::vector<fit::SweepPoint> rise, fall;
  std::vector<spice::Record> points;
};

// TIME SCALE
// Each planner and read_refine take the corner's time scale: every time axis of the bench decks
// (period, source slew, sweep offsets, parabola spacings, step limits and margins) is multiplied
// by it. At exactly 1 the decks render as the design point's bench always has.

engine::Job plan_sweep(const Config& config, const Corner& corner, const CellEntry& cell,
                       const liberty::KitHeader& header, double ratio, const DriverSize& clk,
                       const DriverSize& d, double time_scale = 1);

// The sweep's first and last offsets in ps. At a time scale other than 1 the earlier end moves to
// the farthest the deck's window allows, a quarter period less the source slew, and both are scaled.
std::pair<double, double> sweep_ends(const BenchConfig& bench, double time_scale);
SweepResult read_sweep(const engine::JobResult& result);

// What Q did at one data edge of a sweep in which the cell captured at no offset, for the
// finding: the offsets, Q's levels at the earliest offset and the range of Q after the edge.
// A sweep whose drivers never took both pins across their thresholds says so, with the pins' levels.
std::string no_capture_text(const std::vector<fit::SweepPoint>& points, bool rising, double vdd, double clk_threshold_v,
                            double d_threshold_v);

// Bracket ends are rounded to six significant digits before they are written,
// so the deck echoes them back exactly and read_refine can replay the search.
engine::Job plan_refine(const Config& config, const Corner& corner, const CellEntry& cell,
                        const liberty::KitHeader& header, double ratio, const DriverSize& clk,
                        const DriverSize& d, const fit::SweepBracket& rise, const fit::SweepBracket& fall,
                        double time_scale = 1);
// With has_qn the evaluation record must give QN's delays for both data edges, and without it
// must give none.
BenchFigures read_refine(const engine::JobResult& result, const Config& config, const PinCaps& caps,
                         const DriverSize& clk, const DriverSize& d, bool has_qn = false, double time_scale = 1);

// DRIVER GAINS
// The bench's circuit with the refine deck's first power run alone: toggling data and both
// gains, measured as that run measures them.
engine::Job plan_driver_gain(const Config& config, const Corner& corner, const CellEntry& cell,
                             const liberty::KitHeader& header, double ratio, const DriverSize& clk,
                             const DriverSize& d, double time_scale = 1);
struct DriverGains {
  double clk = 0, d = 0;
};
DriverGains read_driver_gain(const engine::JobResult& result);
int driver_gain_transients(const Config& config);

int sweep_transients(const Config& config);
int refine_transients(const Config& config);
int refine_records(const Config& config);

// The greatest D-to-output and CLK-to-output delay over both data edges, QN included where the
// cell has it.
double worst_delay(const BenchFigures& figures);
double worst_clock_to_output(const BenchFigures& figures);

double pdp(double power_w, double tdq_s);
double edp(double power_w, double tdq_s);

// Instance lines for the decks: `count` minimum inverters on `node`, or a
// comment when there are none, the unit, and `copies` load copies of the
// cell on each output, where their D pins hang. Outputs are deck nodes, as
// cell_outputs gives them.
std::string dummy_lines(const std::string& name, const std::string& node, int count);
std::string unit_line(const std::string& cell, const std::vector<std::string>& outputs);
std::string load_lines(const std::string& cell, const std::vector<std::string>& outputs, int copies);

// Counts, in a rendered bench deck, the copies of `cell` whose D pin hangs on each output of the
// unit (instance xunit). Throws BenchError naming the output when a count is not `copies`, when
// the unit is not unit_line's, or when a copy is not clocked and fed like a load or drives a node
// of the bench.
void check_output_loads(const std::string& deck, const std::string& cell, const std::vector<std::string>& outputs,
                        int copies);

}  // namespace ns::bench
