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
  PinCaps caps;
  DriverSize clk_driver, d_driver;
  bool captured = false;          // false: the cell never captured in the sweep (a finding)
  std::string finding;            // what failed and under which condition
  BenchFigures figures;
};

struct CornerStudy {
  Corner corner;
  RingResult ring;
  std::vector<CellStudy> cells;
};

struct StageTime {
  std::string stage;
  std::size_t jobs = 0;
  std::size_t cache_hits = 0;
  double seconds = 0;
};

struct StudyResult {
  liberty::KitHeader header;
  std::vector<CornerStudy> corners;
  std::vector<StageTime> stage_times;
};

// The study's method, stage by stage: ring, input capacitance, sweep, refine.
StudyResult run_study(const Config& config, const engine::PoolOptions& options);

// Each driver's measured gain against the target (design review R1). Returns one line per miss.
std::vector<std::string> gain_misses(const StudyResult& study, double gain, double tolerance);

struct StageCount {
  std::string stage;
  int jobs = 0;
  int model_loads = 0;
  int transients = 0;
};

// Counted from the configuration and the templates' fixed step counts, without running.
std::vector<StageCount> count_stages(const Config& config);

}  // namespace ns::bench
