#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <regex>

#include "support.hpp"
#include "bench/cell_rules.hpp"
#include "bench/study_flow.hpp"

namespace fs = std::filesystem;

namespace {

const ns::Corner design{"tt_025C_1v80", "tt", 1.8, 25};
const ns::Corner low_supply{"tt_025C_0v70", "tt", 0.7, 25};

ns::bench::StudyResult study_with_gains(double clk, double d, const ns::Corner& corner = design) {
  ns::bench::CellStudy cell;
  cell.cell.tag = "msff";
  cell.captured = true;
  cell.figures.gain_clk = clk;
  cell.figures.gain_d = d;
  ns::bench::CornerStudy study;
  study.corner = corner;
  study.cells.push_back(cell);
  ns::bench::StudyResult result;
  result.corners.push_back(study);
  return result;
}

std::string read_text(const fs::path& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// The project configuration, with one substitution where a pattern is given, loaded from the
// project root.
ns::Config config_with(const std::string& pattern, const std::string& replacement) {
  const auto text = read_text(fs::path(NODE_SETTLE_SOURCE_DIR) / "config/node-settle.toml");
  const auto changed = pattern.empty() ? text : std::regex_replace(text, std::regex(pattern), replacement);
  if (!pattern.empty()) EXPECT_NE(changed, text) << pattern;
  const auto path = fs::temp_directory_path() / ("node_settle_flow_" + std::to_string(::getpid()) + ".toml");
  std::ofstream(path) << changed;
  auto config = ns::load_config(path, NODE_SETTLE_SOURCE_DIR);
  fs::remove(path);
  return config;
}

// The plan check's message, or "passed".
std::string plan_failure(const ns::Config& config) {
  try {
    ns::bench::check_plan(config, ns::liberty::read_kit_header_file(config.header_lib()));
    return "passed";
  } catch (const std::exception& error) {
    return error.what();
  }
}

// dfxtp_1's netlists are written by make netlists, so the checks keep the own cells alone.
ns::Config own_cells_only(const std::string& pattern = "", const std::string& replacement = "") {
  auto config = config_with(pattern, replacement);
  std::erase_if(config.cells, [](const ns::CellEntry& cell) { return cell.view != "own"; });
  // Without the sample's V_low corner, which names the kit's cell as well.
  for (std::size_t c = config.corners.size(); c-- > 0;) {
    if (config.corners[c].supply_of.empty()) continue;
    config.corners.erase(config.corners.begin() + static_cast<long>(c));
    config.corner_files.erase(config.corner_files.begin() + static_cast<long>(c));
  }
  return config;
}

}  // namespace

// GAIN CHECK

TEST(GainCheck, InsideTheToleranceOnBothSides) {
  EXPECT_TRUE(ns::bench::gain_misses(study_with_gains(3.81, 4.19), design, 4.0, 0.05).empty());
}

TEST(GainCheck, JustPastEachLimit) {
  EXPECT_EQ(ns::bench::gain_misses(study_with_gains(3.79, 4.0), design, 4.0, 0.05).size(), 1u);
  EXPECT_EQ(ns::bench::gain_misses(study_with_gains(4.0, 4.21), design, 4.0, 0.05).size(), 1u);
}

TEST(GainCheck, NamesThePinThatMisses) {
  auto misses = ns::bench::gain_misses(study_with_gains(4.0, 3.0), design, 4.0, 0.05);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find("msff D driver"), std::string::npos);
  misses = ns::bench::gain_misses(study_with_gains(3.0, 4.0), design, 4.0, 0.05);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find("msff CLK driver"), std::string::npos);
}

TEST(GainCheck, AnUnmeasuredGainFails) {
  EXPECT_EQ(ns::bench::gain_misses(study_with_gains(0.0, 0.0), design, 4.0, 0.05).size(), 2u);
}

// The drivers are sized at the design point, so a gain elsewhere is reported and never fails the run.
TEST(GainCheck, OnlyAtTheDesignPoint) {
  EXPECT_TRUE(ns::bench::gain_misses(study_with_gains(4.27, 3.5, low_supply), design, 4.0, 0.05).empty());
  auto both = study_with_gains(4.0, 3.0);
  both.corners.push_back(study_with_gains(4.27, 3.5, low_supply).corners.front());
  EXPECT_EQ(ns::bench::gain_misses(both, design, 4.0, 0.05).size(), 1u);
}

// A gain just past 5 % fails the run at tt 1.8 V, and the same gain at another supply or process is
// reported and passes; a failed job fails the run first.
TEST(GainCheck, JustPastTheToleranceFailsOnlyAtTheDesignPoint) {
  ns::Config config;
  config.design = design;
  const ns::Corner ff{"ff_025C_1v80", "ff", 1.8, 25};
  const ns::Corner v_low{"tt_025C_0v74", "tt", 0.74, 25};
  for (const double gain : {4.2001, 3.7999}) {
    EXPECT_EQ(ns::bench::run_status(study_with_gains(gain, 4.0), config), 3) << gain;
    EXPECT_EQ(ns::bench::run_status(study_with_gains(4.0, gain), config), 3) << gain;
    for (const auto* corner : {&ff, &v_low}) {
      EXPECT_EQ(ns::bench::run_status(study_with_gains(gain, gain, *corner), config), 0) << corner->name;
      EXPECT_TRUE(ns::bench::gain_misses(study_with_gains(gain, gain, *corner), design, 4.0, 0.05).empty());
    }
  }
  EXPECT_EQ(ns::bench::run_status(study_with_gains(4.19, 3.81), config), 0);
  auto failed = study_with_gains(4.0, 4.0, v_low);
  failed.run.failures.push_back("job 3 failed");
  EXPECT_EQ(ns::bench::run_status(failed, config), 1);
  failed.corners.push_back(study_with_gains(4.3, 4.0).corners.front());
  EXPECT_EQ(ns::bench::run_status(failed, config), 1);
}

// GAIN ROUNDS

namespace {

constexpr double fF = 1e-15;

// A cell at the design point with Cmin 2 fF, a CLK driver of scale 1.25 with one dummy and a D
// driver of scale 1.1 with two.
ns::bench::CellStudy sized_cell() {
  ns::bench::CellStudy cell;
  cell.cell.tag = "msff";
  cell.caps.min_inverter_f = 2 * fF;
  cell.clk_driver = {1.25, 1, 0, 4.0, 0};
  cell.d_driver = {1.1, 2, 0, 4.0, 0};
  return cell;
}

std::string last_round_failure(const ns::bench::DriverGains& measured, int round, const ns::BenchConfig& bench) {
  auto cell = sized_cell();
  try {
    ns::bench::take_gain_round(cell, measured, round, bench);
  } catch (const ns::bench::BenchError& error) {
    EXPECT_EQ(cell.gain_rounds.size(), 1u);
    return error.what();
  }
  return "passed";
}

}  // namespace

// Round 1 measures CLK at 4.4: its load was (4.4 x 1.25 - 1) x 2 fF = 9 fF, so round 2 runs a
// driver of 1.125 without dummies, and D keeps its driver. Round 2 meets the gain and ends them.
TEST(GainStage, ARoundResizesThePinThatMissedUntilBothMeet) {
  const ns::BenchConfig bench;
  auto cell = sized_cell();
  EXPECT_FALSE(ns::bench::gain_rounds_met(cell, bench));
  EXPECT_FALSE(ns::bench::take_gain_round(cell, {4.4, 4.0}, 1, bench));
  EXPECT_FALSE(ns::bench::gain_rounds_met(cell, bench));
  EXPECT_NEAR(cell.clk_driver.scale, 1.125, 1e-12);
  EXPECT_EQ(cell.clk_driver.dummies, 0);
  EXPECT_DOUBLE_EQ(cell.d_driver.scale, 1.1);
  EXPECT_EQ(cell.d_driver.dummies, 2);

  EXPECT_TRUE(ns::bench::take_gain_round(cell, {4.01, 3.99}, 2, bench));
  EXPECT_TRUE(ns::bench::gain_rounds_met(cell, bench));
  EXPECT_NEAR(cell.clk_driver.scale, 1.125, 1e-12);
  ASSERT_EQ(cell.gain_rounds.size(), 2u);
  EXPECT_DOUBLE_EQ(cell.gain_rounds[0].clk, 4.4);
  EXPECT_DOUBLE_EQ(cell.gain_rounds[1].d, 3.99);
}

// The rounds aim at half of the 5 % tolerance: 4.09 ends them, 4.11 is sized again while rounds
// remain, and in the last round 4.19 stands with its driver while 4.21 fails. Both pins, both orders.
TEST(GainStage, RoundsAimAtHalfTheToleranceAndTheLastRoundHoldsTheLimit) {
  const ns::BenchConfig bench;
  for (const bool clk_first : {true, false}) {
    auto gains = [clk_first](double tested, double other) {
      return clk_first ? ns::bench::DriverGains{tested, other} : ns::bench::DriverGains{other, tested};
    };
    const auto& pin = [clk_first](const ns::bench::CellStudy& cell) -> const ns::bench::DriverSize& {
      return clk_first ? cell.clk_driver : cell.d_driver;
    };

    auto inside = sized_cell();
    EXPECT_TRUE(ns::bench::take_gain_round(inside, gains(4.09, 3.95), 1, bench));
    EXPECT_TRUE(ns::bench::gain_rounds_met(inside, bench));

    auto outside = sized_cell();
    const double scale = pin(outside).scale;
    EXPECT_FALSE(ns::bench::take_gain_round(outside, gains(4.11, 3.95), 1, bench));
    EXPECT_FALSE(ns::bench::gain_rounds_met(outside, bench));
    EXPECT_NE(pin(outside).scale, scale);

    auto last = sized_cell();
    EXPECT_TRUE(ns::bench::take_gain_round(last, gains(4.19, 4.0), bench.gain_rounds, bench));
    EXPECT_DOUBLE_EQ(pin(last).scale, scale);
    auto failing = sized_cell();
    EXPECT_THROW(ns::bench::take_gain_round(failing, gains(4.21, 4.0), bench.gain_rounds, bench), ns::bench::BenchError);
  }
}

TEST(GainStage, AMissInTheLastRoundNamesEachPinAndItsGain) {
  ns::BenchConfig bench;
  bench.gain_rounds = 1;
  auto message = last_round_failure({4.4, 4.0}, 1, bench);
  EXPECT_NE(message.find("after 1 round(s)"), std::string::npos) << message;
  EXPECT_NE(message.find("CLK measured 4.400"), std::string::npos) << message;
  EXPECT_EQ(message.find("D measured"), std::string::npos) << message;

  message = last_round_failure({4.0, 3.7}, 1, bench);
  EXPECT_NE(message.find("D measured 3.700"), std::string::npos) << message;
  EXPECT_EQ(message.find("CLK measured"), std::string::npos) << message;

  message = last_round_failure({4.4, 3.7}, 1, bench);
  EXPECT_NE(message.find("CLK measured 4.400 and D measured 3.700"), std::string::npos) << message;

  // One round short of the limit sizes again, and a round that meets the gain never fails.
  bench.gain_rounds = 2;
  EXPECT_EQ(last_round_failure({4.4, 3.7}, 1, bench), "passed");
  EXPECT_NE(last_round_failure({4.4, 3.7}, 2, bench).find("after 2 round(s)"), std::string::npos);
  EXPECT_EQ(last_round_failure({4.19, 3.81}, 2, bench), "passed");
}

// The heavy-clock case cell at the design point's ratio through the sizing deck and the gain
// rounds: its CLK pin takes about six times dfxtp_1's, as the sizing deck measured it, and the
// bench measures its CLK driver more than 5 % off 4 until the second round. Three transients.
TEST(GainStage, HeavyClockCellReachesTheGainInTheSecondRound) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  TempDir temp("node_settle_heavy_");
  const auto options = pool_options(temp.path);
  const auto config = ns::load_config(fs::path(NODE_SETTLE_SOURCE_DIR) / "tests/cases/heavy_clock.toml",
                                      NODE_SETTLE_SOURCE_DIR);
  const auto header = ns::liberty::read_kit_header_file(config.header_lib());
  ASSERT_EQ(config.bench.gain_rounds, 3);
  ns::bench::CellStudy cell;
  cell.cell = config.cells.front();
  for (const auto& violation : ns::bench::check_cell_rules(config.root / cell.cell.netlist))
    ADD_FAILURE() << ns::bench::describe(violation);
  const double ratio = 3.8305;

  const auto sizing = ns::engine::run_jobs({ns::bench::plan_input_cap(config, design, cell.cell, header, ratio)}, options);
  cell.caps = ns::bench::read_input_cap(sizing.front());
  const auto dfxtp = ns::bench::read_input_cap(read_records_case("input_cap_dfxtp_tt_025C_1v80.txt"));
  EXPECT_NEAR(cell.caps.clk_f / dfxtp.clk_f, 6, 0.5);
  cell.clk_driver = ns::bench::size_driver(cell.caps.clk_f, cell.caps.min_inverter_f, config.bench.gain);
  cell.d_driver = ns::bench::size_driver(cell.caps.d_f, cell.caps.min_inverter_f, config.bench.gain);

  int round = 0;
  while (!ns::bench::gain_rounds_met(cell, config.bench)) {
    ++round;
    const auto job = ns::bench::plan_driver_gain(config, design, cell.cell, header, ratio, cell.clk_driver, cell.d_driver);
    ns::bench::take_gain_round(cell, ns::bench::read_driver_gain(ns::engine::run_jobs({job}, options).front()), round,
                               config.bench);
  }
  ASSERT_EQ(cell.gain_rounds.size(), 2u);
  EXPECT_GT(cell.gain_rounds[0].clk, 4.2);
  EXPECT_NEAR(cell.gain_rounds[0].d, 4, 0.2);
  EXPECT_NEAR(cell.gain_rounds[1].clk, 4, 0.2);
  EXPECT_NEAR(cell.gain_rounds[1].d, 4, 0.2);
  EXPECT_GT(cell.clk_driver.scale, 1.05 * ns::bench::size_driver(cell.caps.clk_f, cell.caps.min_inverter_f, 4).scale);
}

// With one round allowed, the heavy-clock cell fails in the gain stage naming cell, pin and gain,
// and its sweep and refine do not run. The ring is cut to one step around the design ratio, so
// the test runs seven transients.
TEST(GainStage, ACellPastItsRoundsFailsNamingCellPinAndGain) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  TempDir temp("node_settle_rounds_");
  auto text = read_text(fs::path(NODE_SETTLE_SOURCE_DIR) / "tests/cases/heavy_clock.toml");
  for (const auto& [pattern, replacement] : std::vector<std::pair<std::string, std::string>>{
           {"ratio_low = 1.0", "ratio_low = 3.80"},
           {"ratio_high = 4.5", "ratio_high = 3.86"},
           {"steps = 12", "steps = 1"},
           {"gain_tolerance = 0.05", "gain_tolerance = 0.05\ngain_rounds = 1"}}) {
    const auto changed = std::regex_replace(text, std::regex(pattern), replacement);
    EXPECT_NE(changed, text) << pattern;
    text = changed;
  }
  write_file(temp.path / "heavy_clock.toml", text);
  const auto config = ns::load_config(temp.path / "heavy_clock.toml", NODE_SETTLE_SOURCE_DIR);
  ASSERT_EQ(config.bench.gain_rounds, 1);

  std::string failures;
  try {
    const auto study = ns::bench::run_study(config, pool_options(temp.path / "pool", 2));
    for (const auto& failure : study.run.failures) failures += failure + "\n";
    for (const auto& item : study.run.not_run) failures += "not run: " + item + "\n";
  } catch (const ns::bench::StudyError& error) {
    failures = error.what();
  }
  EXPECT_TRUE(std::regex_search(failures, std::regex("gain at corner tt_025C_1v80, cell heavy_clock: .*after 1 round\\(s\\)"
                                                     ".*: CLK measured 4\\.3[0-9]{2}(\n|$)")))
      << failures;
  EXPECT_NE(failures.find("stage sweep, cell heavy_clock"), std::string::npos) << failures;
  EXPECT_NE(failures.find("stage refine, cell heavy_clock"), std::string::npos) << failures;
}

// CHECKS BEFORE THE FIRST JOB

TEST(CheckPlan, TheProjectConfigurationPasses) {
  EXPECT_EQ(plan_failure(own_cells_only()), "passed");
}

TEST(CheckPlan, NegativePeriodFailsBeforeAnyJob) {
  const auto config = own_cells_only("period_ns = 3.0", "period_ns = -3");
  EXPECT_NE(plan_failure(config).find("period_ns must be positive"), std::string::npos) << plan_failure(config);

  TempDir temp("node_settle_flow_");
  const auto options = pool_options(temp.path);
  EXPECT_THROW(ns::bench::run_study(config, options), std::exception);
  EXPECT_FALSE(fs::exists(options.work_root));
  EXPECT_FALSE(fs::exists(options.failed_root));
  EXPECT_FALSE(fs::exists(options.cache_dir));
}

TEST(CheckPlan, MissingNetlistNamesTheCellBeforeAnyJob) {
  auto config = own_cells_only();
  config.cells.front().netlist = "cells/node_settle__absent_1.spice";
  const auto message = plan_failure(config);
  EXPECT_NE(message.find("cell msff"), std::string::npos) << message;
  EXPECT_NE(message.find("node_settle__absent_1.spice"), std::string::npos) << message;
  EXPECT_NE(message.find("corner tt_025C_1v80"), std::string::npos) << message;

  TempDir temp("node_settle_flow_");
  const auto options = pool_options(temp.path);
  EXPECT_THROW(ns::bench::run_study(config, options), std::exception);
  EXPECT_FALSE(fs::exists(options.cache_dir));
}

TEST(CheckPlan, PortsOutOfTheKitsOrderNameTheCellBeforeAnyJob) {
  auto config = own_cells_only();
  config.cells.back().name = "node_settle__swapped_1";
  config.cells.back().tag = "swapped";
  config.cells.back().netlist = "tests/cases/ports_swapped.spice";
  const auto message = plan_failure(config);
  EXPECT_NE(message.find("cell swapped"), std::string::npos) << message;
  EXPECT_NE(message.find("ports_swapped.spice"), std::string::npos) << message;
  EXPECT_NE(message.find("do not start with the kit's CLK D VGND VNB VPB VPWR"), std::string::npos) << message;
}

TEST(CheckPlan, SweepBeyondTheQuarterPeriodFails) {
  const auto message = plan_failure(own_cells_only("sweep_first_ps = 400", "sweep_first_ps = 700"));
  EXPECT_NE(message.find("quarter period"), std::string::npos) << message;
}

TEST(CheckPlan, UnknownProcessSectionNamesTheCorner) {
  auto config = own_cells_only();
  auto corner = config.corners.front();
  corner.name = "nokit_025C_1v80";
  corner.process = "nokit";
  config.corners.push_back(corner);
  const auto message = plan_failure(config);
  EXPECT_NE(message.find("corner nokit_025C_1v80"), std::string::npos) << message;
  EXPECT_NE(message.find("no section nokit"), std::string::npos) << message;
}

// COUNTS

TEST(CountStages, RingLoadsTheModelsAtEveryReset) {
  const auto config = own_cells_only();
  const auto counts = ns::bench::count_stages(config);
  ASSERT_EQ(counts.front().stage, "ring");
  EXPECT_EQ(counts.front().jobs, 1);
  EXPECT_EQ(counts.front().model_loads, 1 + config.ring.steps + 3);
  for (const auto& stage : counts) {
    if (stage.stage == "delay" || stage.stage == "caps") EXPECT_EQ(stage.jobs, 0) << stage.stage;
  }
}

TEST(CountStages, OtherCornerRunsTheRingAtTheRatio) {
  auto config = own_cells_only();
  config.corners.push_back(low_supply);
  int delay_jobs = -1, delay_loads = -1, caps_jobs = -1, ring_jobs = -1, sweep_jobs = -1;
  for (const auto& stage : ns::bench::count_stages(config)) {
    if (stage.stage == "ring") ring_jobs = stage.jobs;
    if (stage.stage == "delay") delay_jobs = stage.jobs, delay_loads = stage.model_loads;
    if (stage.stage == "caps") caps_jobs = stage.jobs;
    if (stage.stage == "sweep") sweep_jobs = stage.jobs;
  }
  EXPECT_EQ(ring_jobs, 1);
  EXPECT_EQ(delay_jobs, 1);
  EXPECT_EQ(delay_loads, 4);
  EXPECT_EQ(caps_jobs, 3);
  EXPECT_EQ(sweep_jobs, 6);
}

// A corner's cells list limits the bench there: the low-supply corner runs the MSFF alone, while
// sizing and gain rounds at the design point serve every cell.
TEST(CountStages, ACornersCellsListLimitsItsJobs) {
  auto config = own_cells_only();
  auto low = low_supply;
  low.cells = {"msff"};
  config.corners.push_back(low);
  std::map<std::string, int> jobs;
  for (const auto& stage : ns::bench::count_stages(config)) jobs[stage.stage] = stage.jobs;
  EXPECT_EQ(jobs["sizing"], 3);
  EXPECT_EQ(jobs["delay"], 1);
  EXPECT_EQ(jobs["caps"], 1);
  EXPECT_EQ(jobs["sweep"], 4);
  EXPECT_EQ(jobs["refine"], 4);

  config.corners.front().cells = {"saff", "sdff"};
  jobs.clear();
  for (const auto& stage : ns::bench::count_stages(config)) jobs[stage.stage] = stage.jobs;
  EXPECT_EQ(jobs["sizing"], 3);
  EXPECT_EQ(jobs["caps"], 1);
  EXPECT_EQ(jobs["sweep"], 3);
}

TEST(CountStages, GainStageCountsAtMostEveryRoundOfEveryCell) {
  auto config = own_cells_only();
  for (const int rounds : {1, 3}) {
    config.bench.gain_rounds = rounds;
    int gain_jobs = -1, gain_transients = -1;
    bool at_most = false;
    for (const auto& stage : ns::bench::count_stages(config)) {
      EXPECT_EQ(stage.at_most, stage.stage == "gain" || stage.stage == "ring" || stage.stage == "delay" || stage.stage == "lowest")
          << stage.stage;
      if (stage.stage != "gain") continue;
      gain_jobs = stage.jobs;
      gain_transients = stage.transients;
      at_most = stage.at_most;
    }
    EXPECT_EQ(gain_jobs, 3 * rounds);
    EXPECT_EQ(gain_transients, 4 * 3 * rounds);   // the toggling run and three static runs
    EXPECT_TRUE(at_most);
  }
}

TEST(CheckPlan, NoGainRoundFailsBeforeAnyJob) {
  auto config = own_cells_only();
  config.bench.gain_rounds = 0;
  const auto message = plan_failure(config);
  EXPECT_NE(message.find("gain at corner tt_025C_1v80"), std::string::npos) << message;
  EXPECT_NE(message.find("gain_rounds must be at least 1"), std::string::npos) << message;
}

// Every reset reloads the circuit with its models, so a template counted as one load a job may
// hold none. The ring's count is held to ngspice's log in the ring tests.
TEST(CountStages, OnlyTheRingTemplateResets) {
  std::vector<std::string> resetting;
  for (const auto& entry : fs::directory_iterator(fs::path(NODE_SETTLE_SOURCE_DIR) / "decks")) {
    std::istringstream lines(read_text(entry.path()));
    for (std::string line; std::getline(lines, line);) {
      std::istringstream words(line);
      std::string first;
      words >> first;
      if (first == "reset") {
        resetting.push_back(entry.path().filename().string());
        break;
      }
    }
  }
  EXPECT_EQ(resetting, std::vector<std::string>{"ring_oscillator.sp"});
}

// The kit has an ll section, so every deck renders, but reported.spice has no code for it.
TEST(CheckPlan, ProcessWithoutACornerCodeFailsBeforeAnyJob) {
  const auto config = own_cells_only("\\[ring\\]", "[[corner]]\nname = \"ll_025C_1v80\"\nprocess = \"ll\"\n"
                                                   "vdd = 1.8\ntemp = 25\n\n[ring]");
  const auto message = plan_failure(config);
  ASSERT_NE(message.find("corner ll_025C_1v80: process ll has no corner code"), std::string::npos) << message;
  EXPECT_NE(message.find("node_settle_flow_" + std::to_string(::getpid()) + ".toml"), std::string::npos) << message;

  TempDir temp("node_settle_flow_");
  const auto options = pool_options(temp.path);
  EXPECT_THROW(ns::bench::run_study(config, options), std::exception);
  EXPECT_FALSE(fs::exists(options.work_root));
  EXPECT_FALSE(fs::exists(options.cache_dir));
}

// A corner of an included file is named with that file.
TEST(CheckPlan, CornerWithoutACodeNamesTheFileThatHoldsIt) {
  const auto text = read_text(fs::path(NODE_SETTLE_SOURCE_DIR) / "config/node-settle.toml") +
                    "\n[[corner]]\nname = \"ll_025C_1v80\"\nprocess = \"ll\"\nvdd = 1.8\ntemp = 25\n";
  TempDir temp("node_settle_flow_include_");
  const auto base = temp.path / "base.toml";
  const auto top = temp.path / "top.toml";
  std::ofstream(base) << text;
  std::ofstream(top) << "include = \"" << base.string() << "\"\n\n[[corner]]\nname = \"ff_025C_1v80\"\n"
                     << "process = \"ff\"\nvdd = 1.8\ntemp = 25\n";
  auto config = ns::load_config(top, NODE_SETTLE_SOURCE_DIR);
  std::erase_if(config.cells, [](const ns::CellEntry& cell) { return cell.view != "own"; });
  const auto message = plan_failure(config);
  ASSERT_NE(message.find("process ll has no corner code"), std::string::npos) << message;
  EXPECT_NE(message.find(base.string()), std::string::npos) << message;
}
