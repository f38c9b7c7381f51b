#include <gtest/gtest.h>

#include "support.hpp"

#include <cstdlib>
#include <filesystem>

#include "bench/netlist.hpp"
#include "bench/study_bench.hpp"
#include "bench/supply_capture.hpp"
#include "bench/supply_search.hpp"
#include "spice/ngspice.hpp"

using namespace ns;

namespace {

Config capture_config() {
  Config config;
  config.root = NODE_SETTLE_SOURCE_DIR;
  const char* pdk_root = std::getenv("PDK_ROOT");
  EXPECT_NE(pdk_root, nullptr) << "PDK_ROOT must be set";
  if (pdk_root) config.pdk_root = pdk_root;
  return config;
}

const CellEntry msff{"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
const CellEntry saff{"node_settle__saff_1", "saff", "cells/node_settle__saff_1.spice", "own"};

// The MSFF's drivers at the design point in the release at 66a3b1c
const bench::DriverSize msff_clk{1.1414267781536565, 4};
const bench::DriverSize msff_d{1.1363130571689963, 3};
constexpr double release_ratio = 3.8305099999999999;

}  // namespace

// PLANNING

TEST(CaptureDeck, DataTakesEachValueAQuarterPeriodBeforeItsEdge) {
  EXPECT_EQ(bench::capture_data_pwl(4),
            "0 {vdd} {t1 + 1*period - period/4 - slew/2} {vdd} {t1 + 1*period - period/4 + slew/2} 0 "
            "{t1 + 3*period - period/4 - slew/2} 0 {t1 + 3*period - period/4 + slew/2} {vdd}");
  EXPECT_EQ(bench::capture_data_pwl(8),
            bench::capture_data_pwl(4) + " {t1 + 5*period - period/4 - slew/2} {vdd} {t1 + 5*period - period/4 + slew/2} 0 "
                                         "{t1 + 7*period - period/4 - slew/2} 0 {t1 + 7*period - period/4 + slew/2} {vdd}");
}

TEST(CaptureDeck, ScalesEveryTimeOfTheBench) {
  auto config = capture_config();
  const Corner corner{"tt_025C_0v30", "tt", 0.3, 25};
  const auto job = bench::plan_capture(config, corner, msff, release_ratio, msff_clk, msff_d, 2.5);
  EXPECT_EQ(job.stage, "capture");
  EXPECT_EQ(job.values.at("period_ns"), "7.5");
  EXPECT_EQ(job.values.at("slew_ps"), "250");
  EXPECT_EQ(job.values.at("step_ps"), "5");
  EXPECT_EQ(job.values.at("max_step_ps"), "12.5");
  EXPECT_EQ(job.values.at("capture_cycles"), "4");
  EXPECT_EQ(job.transients, 1);

  const auto deck = engine::render_deck(job);
  EXPECT_NO_THROW(bench::check_output_loads(deck, msff.name, {"q"}, config.bench.load_copies));
  EXPECT_EQ(*spice::read_directives(deck).records, 4);
  EXPECT_THROW(bench::plan_capture(config, corner, msff, release_ratio, msff_clk, msff_d, 0), bench::BenchError);
  config.search.capture_cycles = 6;
  EXPECT_THROW(bench::plan_capture(config, corner, msff, release_ratio, msff_clk, msff_d, 1), ConfigError);
}

// AGAINST NGSPICE

namespace {

bench::CaptureCheck run_capture(const Corner& corner, double time_scale, const std::filesystem::path& folder) {
  const auto config = capture_config();
  const auto job = bench::plan_capture(config, corner, msff, release_ratio, msff_clk, msff_d, time_scale);
  const auto deck = engine::render_deck(job);
  const auto output = spice::run_ngspice(folder, deck, std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "config/ngspice");
  EXPECT_EQ(output.failure(), "") << output.log;
  const auto records = spice::parse_log(output.log, spice::read_directives(deck));
  return bench::read_capture(records, config.search, corner.vdd, false);
}

}  // namespace

// The period at tt and 0.30 V, 3 ns times the ring's stage delay there over 87.5406 ps at tt and
// 1.8 V: 315.397 us, from the stage-delay run at the release's ratio.
TEST(CaptureDeck, MsffCapturesAtTtAtTheFloorWithTheScaledPeriod) {
  TempDir temp("node_settle_capture_");
  const auto check = run_capture({"tt_025C_0v30", "tt", 0.3, 25}, 315.397e-6 / 87.5406e-12, temp.path);
  EXPECT_TRUE(check.captured) << bench::capture_miss_text(check, 0.3);
}

TEST(CaptureDeck, MsffFailsAtHalfAVoltWithTheDesignPeriod) {
  TempDir temp("node_settle_capture_");
  const auto check = run_capture({"tt_025C_0v50", "tt", 0.5, 25}, 1, temp.path);
  EXPECT_FALSE(check.captured);
}
