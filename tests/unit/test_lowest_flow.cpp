#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "support.hpp"
#include "lowest_support.hpp"
#include "bench/study_flow.hpp"

namespace fs = std::filesystem;
using ns::bench::PointOutcome;

namespace {

// The design point and a corner tied to a searched supply, as a release configuration names them.
ns::Config tied_config(const std::string& supply_of, const std::string& process, double vdd) {
  ns::Config config;
  config.root = NODE_SETTLE_SOURCE_DIR;
  config.design = ns::design_point();
  config.corners = {config.design, {ns::kit_corner_name(process, 25, vdd), process, vdd, 25, supply_of}};
  config.corner_files = {"config/node-settle.toml", "config/node-settle-release.toml"};
  config.has_search = true;
  return config;
}

std::string supply_failure(const ns::Config& config, const std::vector<ns::bench::LowestStudy>& lowest) {
  try {
    ns::bench::check_corner_supply(config, lowest, 1);
  } catch (const std::exception& error) {
    return error.what();
  }
  return "passed";
}

ns::Config own_cells() {
  auto config = ns::load_config(fs::path(NODE_SETTLE_SOURCE_DIR) / "config/node-settle.toml", NODE_SETTLE_SOURCE_DIR);
  std::erase_if(config.cells, [](const ns::CellEntry& cell) { return cell.view != "own"; });
  return config;
}

}  // namespace

// CORNERS AT A SEARCHED SUPPLY

TEST(CornerSupply, VLowCornerAtTheFoundSupplyPasses) {
  const auto config = tied_config("v_low", "ss", 0.74);
  const std::vector lowest{searched(config.search, "tt", "msff", captures_from_volts(0.52)),
                           searched(config.search, "tt", "sdff", captures_from_volts(0.74))};
  EXPECT_EQ(supply_failure(config, lowest), "passed");
}

TEST(CornerSupply, VLowCornerAtAnotherSupplyNamesTheFoundOne) {
  const auto config = tied_config("v_low", "ss", 0.74);
  const std::vector lowest{searched(config.search, "tt", "msff", captures_from_volts(0.52)),
                           searched(config.search, "tt", "sdff", captures_from_volts(0.73))};
  EXPECT_EQ(supply_failure(config, lowest),
            "config/node-settle-release.toml: corner ss_025C_0v74 has supply_of = \"v_low\" and vdd = 0.74, but the search "
            "found 0.73 V, so the corner should be ss_025C_0v73 with vdd = 0.73");
}

TEST(CornerSupply, UndefinedVLowNamesTheCell) {
  const auto config = tied_config("v_low", "tt", 0.74);
  const std::vector lowest{searched(config.search, "tt", "msff", captures_from_volts(0.74)),
                           searched(config.search, "tt", "saff", [](int) { return PointOutcome::failed; })};
  EXPECT_EQ(supply_failure(config, lowest),
            "config/node-settle-release.toml: corner tt_025C_0v74 has supply_of = \"v_low\", but V_low is undefined, since "
            "saff fails to capture at the top of the grid, 1.80 V");
}

TEST(CornerSupply, CellCornerFollowsThatCellsSearchAtItsProcess) {
  const auto config = tied_config("msff", "ss", 0.61);
  const std::vector lowest{searched(config.search, "tt", "msff", captures_from_volts(0.52)),
                           searched(config.search, "ss", "msff", captures_from_volts(0.61))};
  EXPECT_EQ(supply_failure(config, lowest), "passed");
  const std::vector failing{searched(config.search, "ss", "msff", [](int) { return PointOutcome::failed; })};
  EXPECT_EQ(supply_failure(config, failing),
            "config/node-settle-release.toml: corner ss_025C_0v61 has supply_of = \"msff\", but msff fails to capture at ss "
            "and the top of the grid, 1.8 V, so it has no lowest supply");
}

// COUNTS AND CHECKS

TEST(CountStages, LowestStageCountsEverySlotAtMost) {
  auto config = own_cells();
  int jobs = -1, transients = -1, loads = -1;
  bool at_most = false;
  for (const auto& stage : ns::bench::count_stages(config)) {
    if (stage.stage != "lowest") continue;
    jobs = stage.jobs;
    transients = stage.transients;
    loads = stage.model_loads;
    at_most = stage.at_most;
  }
  // 24 slots for the MSFF at tt, and no stage delay at the top, 1.80 V
  EXPECT_EQ(jobs, 24 + 23);
  EXPECT_EQ(transients, 23 * (3 + 1 + 3) + 24);
  EXPECT_EQ(loads, 23 * 4 + 24);
  EXPECT_TRUE(at_most);

  config.lowest.clear();
  for (const auto& stage : ns::bench::count_stages(config)) EXPECT_NE(stage.stage, "lowest");
}

TEST(CheckPlan, SearchedCellsDecksRenderBeforeAnyJob) {
  auto config = own_cells();
  config.search.capture_cycles = 6;
  std::string message = "passed";
  try {
    ns::bench::check_plan(config, ns::liberty::read_kit_header_file(config.header_lib()));
  } catch (const std::exception& error) {
    message = error.what();
  }
  EXPECT_NE(message.find("lowest at corner tt_025C_0v30, cell msff"), std::string::npos) << message;
  EXPECT_NE(message.find("multiple of 4"), std::string::npos) << message;
}

TEST(SupplyCorner, NamedTheKitsWayAtTheDesignTemperature) {
  const auto config = tied_config("v_low", "tt", 0.74);
  const auto corner = ns::bench::supply_corner(config, "ff", 0.3);
  EXPECT_EQ(corner.name, "ff_025C_0v30");
  EXPECT_EQ(corner.process, "ff");
  EXPECT_DOUBLE_EQ(corner.temp, 25);
}
