#pragma once

#include <string>
#include <vector>

#include "bench/ring.hpp"
#include "bench/sizing.hpp"
#include "bench/study_bench.hpp"
#include "config.hpp"
#include "engine/pool.hpp"
#include "liberty/kit_header.hpp"

namespace ns::bench {

struct CellStudy {
  CellEntry cell;
  std::vector<std::string> outputs;   // deck nodes: q, or q and qn
  PinCaps caps;
  DriverSize clk_driver, d_driver;
  std::vector<DriverGains> gain_rounds;   // the gain stage's measurements, in order
  bool captured = false;          // false: the cell never captured in the sweep (a finding)
  std::string finding;            // what failed and under which condition
  BenchFigures figures;
};

struct CornerStudy {
  Corner corner;
  RingResult ring;                // at the design point's ratio
  std::vector<CellStudy> cells;
};

// An error while reading a stage's results, with the stage, corner and cell.
struct StudyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct StudyResult {
  liberty::KitHeader header;
  RingResult design_ring;         // the bisection at the design point
  std::vector<CornerStudy> corners;
  engine::GraphRun run;            // the statistics of the run, stage by stage
};

// The study's method. The P/N ratio and the driver sizes are found once at the
// design point. Every corner runs the ring at that ratio for its stage delay,
// measures its own pin capacitances and runs the bench with the design point's
// drivers. check_plan runs first. Each job runs as soon as the results it needs
// exist (engine::run_graph), so one cell's refine can run beside another's
// sweep. When any job fails, every runnable job still runs and is cached, and
// StudyError then lists every failure with its kept deck.
StudyResult run_study(const Config& config, const engine::PoolOptions& options);

// Plans every stage once with stand-in ratio, drivers and brackets and renders
// every deck, so each check the planners and templates make (settings, kit
// sections and their files, netlists, placeholders, the load copies on every
// output) fails before the first job runs. The stand-in jobs are never run.
void check_plan(const Config& config, const liberty::KitHeader& header);

// GAIN ROUNDS
// At the design point, after sizing and before any sweep, the gain stage measures each cell's
// drivers in the bench and sizes a pin that misses its gain again, for at most
// bench.gain_rounds measurements. The sweeps at every corner run with the drivers it leaves.

// True when the cell's last gain round met the gain on both pins.
bool gain_rounds_met(const CellStudy& cell, const BenchConfig& bench);

// Takes round `round` (from 1) of the cell's drivers measured in the bench: records the gains
// and sizes a pin that misses again for its measured load (next_gain_round). Returns true when
// both pins met the gain. A miss in round bench.gain_rounds throws BenchError naming each pin
// that missed and its gain.
bool take_gain_round(CellStudy& cell, const DriverGains& measured, int round, const BenchConfig& bench);

// Each driver's measured gain against the target (design review R1), at the
// design point only, where the drivers are sized. Returns one line per miss.
std::vector<std::string> gain_misses(const StudyResult& study, const Corner& design, double gain, double tolerance);

struct StageCount {
  std::string stage;
  int jobs = 0;
  int model_loads = 0;
  int transients = 0;
  bool at_most = false;
};

// Counted from the configuration and the templates' fixed step counts, without running. The gain
// stage's counts are at most: a cell whose drivers meet the gain ends its rounds there.
std::vector<StageCount> count_stages(const Config& config);

}  // namespace ns::bench
