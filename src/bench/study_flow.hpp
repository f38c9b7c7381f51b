#pragma once

#include <optional>
#include <string>
#include <vector>

#include "bench/ring.hpp"
#include "bench/sizing.hpp"
#include "bench/study_bench.hpp"
#include "bench/supply_search.hpp"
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
  bool benched = true;            // false where the corner's cells list leaves the cell out
  bool captured = false;          // true once the refine's figures are read
  std::string finding;            // the cell captured at no offset of its sweep: the edge and Q's levels
  std::string failure;            // a job this cell's figures need failed or did not run: which, and its kept deck
  BenchFigures figures;
};

struct CornerStudy {
  Corner corner;
  RingResult ring;                // at the design point's ratio
  std::string ring_failure;       // the ring or stage-delay job failed or did not run
  std::optional<double> time_scale;   // on the bench's time axes, once the ring gives it
  std::vector<CellStudy> cells;
};

// The factor on every time axis of a corner's bench decks. It is exactly 1 at the design point's
// supply, at any process and temperature, and elsewhere the corner's stage delay over the design
// point's, both from the ring at the design point's ratio. A corner whose ring does not oscillate
// has no clock period to follow, so this throws BenchError naming the corner.
double bench_time_scale(const Config& config, const Corner& corner, const RingResult& design_ring,
                        const RingResult& corner_ring);

// An error while reading a stage's results, with the stage, corner and cell.
struct StudyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// LOWEST SUPPLY
// One grid point of a cell's search: the ring's stage delay there, then the capture check with
// the period scaled by it. Where the ring does not oscillate the point has no clock and no period.
struct SupplyPoint {
  int index = 0;
  double vdd = 0;
  std::string corner;             // the kit's name for the process, supply and design temperature
  std::string role;               // top, floor, step or confirmation
  PointOutcome outcome = PointOutcome::failed;
  double time_scale = 0;          // stage delay over the design point's, exactly 1 at its supply
  double period_s = 0;
  std::string detail;             // the first wrong edge, or why the ring gave no clock
};

struct LowestStudy {
  std::string process;
  CellEntry cell;
  std::vector<std::optional<SearchPoint>> slots;       // as supply_search runs them
  std::vector<std::optional<SupplyPoint>> points;      // by slot
  bool concluded = false;
  LowestResult result;
  std::string failure;            // a job of the search failed or did not run, with its kept deck
};

struct StudyResult {
  liberty::KitHeader header;
  RingResult design_ring;         // the bisection at the design point
  std::vector<CornerStudy> corners;
  engine::GraphRun run;            // the statistics of the run, stage by stage
  std::vector<LowestStudy> lowest;   // each [[lowest]] cell at its process, in the configuration's order
  VLow v_low;                        // from the searches at tt, where any ran
};

// The corner of a searched supply: the process at that supply and the design point's temperature,
// named the kit's way.
Corner supply_corner(const Config& config, const std::string& process, double vdd);

// The point a search ran at a grid index, or null.
const SupplyPoint* point_at(const LowestStudy& study, int index);

// For corner c with supply_of, once the searches it names have run: throws StudyError naming the
// configuration file, the corner, the supply found and the name the corner would carry there,
// where its vdd is not that supply, or where the supply is undefined (V_low, or a cell that fails
// at the top).
void check_corner_supply(const Config& config, const std::vector<LowestStudy>& lowest, std::size_t c);

// The study's method. The P/N ratio and the driver sizes are found once at the
// design point. Every corner runs the ring at that ratio for its stage delay,
// runs the bench with the design point's drivers and, where the cell captured,
// measures its own pin capacitances. check_plan runs first. Each job runs as
// soon as the results it needs exist (engine::run_graph), so one cell's refine
// can run beside another's sweep. A cell that captures at no offset of its sweep
// is a finding and runs nothing more at that corner. When a job fails, every
// runnable job still runs and is cached, and each cell and corner whose figures
// it withholds carries the failure with its kept deck; result.run lists them all.
//
// Each [[lowest]] cell's lowest supply is searched at its process once the cell's gain rounds
// end, by a chain of stage-delay and capture jobs that supply_search plans slot by slot. A job
// that fails in a chain fails that search alone. V_low follows from the searches at tt, and a
// corner with supply_of runs its bench jobs only after the searches it names, which fail them
// when its supply is not the one found.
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

// True when the cell's last gain round put both pins within half the tolerance, the rounds' aim.
bool gain_rounds_met(const CellStudy& cell, const BenchConfig& bench);

// Records one round's measurement. A pin outside half the tolerance is sized again for its
// measured load (next_gain_round) for the next round. Returns true when both pins met the aim, or
// in the last round when both lie within the tolerance itself. Otherwise the last round, number
// bench.gain_rounds, throws BenchError naming each pin that missed and its gain.
bool take_gain_round(CellStudy& cell, const DriverGains& measured, int round, const BenchConfig& bench);

// Each driver's measured gain against the target (design review R1), at the
// design point only, where the drivers are sized. Returns one line per miss.
std::vector<std::string> gain_misses(const StudyResult& study, const Corner& design, double gain, double tolerance);

// The run's exit status: 1 when a job failed, else 3 when gain_misses names a driver, else 0. A
// finding and a gain away from the design point never fail the run.
int run_status(const StudyResult& study, const Config& config);

struct StageCount {
  std::string stage;
  int jobs = 0;
  int model_loads = 0;
  int transients = 0;
  bool at_most = false;
};

// Counted from the configuration and the templates' fixed step counts, without running. The gain
// stage's counts are at most: a cell whose drivers meet the gain ends its rounds there. So are the
// ring's and the stage delays' transients, since their calibration tries stop at the first that
// finds the cycles.
std::vector<StageCount> count_stages(const Config& config);

}  // namespace ns::bench
