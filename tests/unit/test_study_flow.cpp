#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <regex>

#include "support.hpp"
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
