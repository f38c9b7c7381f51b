#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include "bench/ring.hpp"
#include "engine/pool.hpp"
#include "spice/ngspice.hpp"
#include "fit/bisect.hpp"

using namespace ns;

namespace {

Config ring_config(double ratio_low, double ratio_high) {
  Config config;
  config.root = NODE_SETTLE_SOURCE_DIR;
  config.ring.ratio_low = ratio_low;
  config.ring.ratio_high = ratio_high;
  return config;
}

std::string printed(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.5E", value);
  return buffer;
}

// Records as the deck prints them, for rise and fall times given in ps as
// functions of the ratio. The deck keeps halving whatever the signs.
engine::JobResult synthetic(const Config& config, const std::function<double(double)>& trise_ps,
                            const std::function<double(double)>& tfall_ps) {
  const auto& ring = config.ring;
  std::string text;
  auto record = [&](int step, double lo, double hi, double ratio) {
    const double trise = trise_ps(ratio) * 1e-12;
    const double tfall = tfall_ps(ratio) * 1e-12;
    text += "NS step=" + std::to_string(step) + " lo=" + printed(lo) + " hi=" + printed(hi) + " ratio=" +
            printed(ratio) + " trise=" + printed(trise) + " tfall=" + printed(tfall) + " skew=" +
            printed(trise - tfall) + " period=" + printed(10 * (trise + tfall)) + "\n";
    return trise - tfall;
  };
  fit::Bracket bracket{ring.ratio_low, ring.ratio_high, 0};
  bracket.value_lo = record(0, bracket.lo, bracket.hi, bracket.lo);
  record(0, bracket.lo, bracket.hi, bracket.hi);
  for (int step = 1; step <= ring.steps; ++step) {
    const double mid = 0.5 * (bracket.lo + bracket.hi);
    bracket = fit::halve(bracket, mid, record(step, bracket.lo, bracket.hi, mid));
  }
  record(ring.steps + 1, bracket.lo, bracket.hi, 0.5 * (bracket.lo + bracket.hi));
  return {spice::read_records(text), false};
}

std::string ring_failure(const engine::JobResult& result, const Config& config) {
  try {
    bench::read_ring(result, config);
  } catch (const std::exception& error) {
    return error.what();
  }
  return "accepted";
}

liberty::KitHeader hd_thresholds() {
  liberty::KitHeader header;
  header.slew_lower_threshold_pct_rise = 20;
  header.slew_upper_threshold_pct_rise = 80;
  header.slew_lower_threshold_pct_fall = 20;
  header.slew_upper_threshold_pct_fall = 80;
  return header;
}

}  // namespace

// RECORDS OF A REAL RUN

TEST(Ring, ReadsTheTtRun) {
  const auto ring = bench::read_ring(read_records_case("ring_tt_025C_1v80.txt"), ring_config(1.0, 4.0));
  EXPECT_DOUBLE_EQ(ring.ratio, 3.83118);
  EXPECT_DOUBLE_EQ(ring.trise_s, 7.174e-11);
  EXPECT_DOUBLE_EQ(ring.stage_delay_s, 8.75439e-10 / 10);
  EXPECT_EQ(ring.steps.size(), 15u);
}

TEST(Ring, RejectsAnAlteredStep) {
  auto result = read_records_case("ring_tt_025C_1v80.txt");
  auto& step = result.records[6].values;   // step 5 keeps the other half of step 4
  const auto& previous = result.records[5].values;
  const double width = *step["hi"] - *step["lo"];
  const double shift = *step["lo"] == *previous.at("lo") ? width : -width;
  step["lo"] = *step["lo"] + shift;
  step["hi"] = *step["hi"] + shift;
  step["ratio"] = *step["ratio"] + shift;
  const auto message = ring_failure(result, ring_config(1.0, 4.0));
  EXPECT_NE(message.find("bisection step 5"), std::string::npos) << message;
  EXPECT_NE(message.find("was kept"), std::string::npos) << message;
}

TEST(Ring, RejectsAMissingRecord) {
  auto result = read_records_case("ring_tt_025C_1v80.txt");
  result.records.erase(result.records.begin() + 8);
  EXPECT_NE(ring_failure(result, ring_config(1.0, 4.0)).find("expected 15 records"), std::string::npos);
}

TEST(Ring, RejectsAMissingKey) {
  auto result = read_records_case("ring_tt_025C_1v80.txt");
  result.records.back().values.erase("period");
  EXPECT_THROW(bench::read_ring(result, ring_config(1.0, 4.0)), spice::ParseError);
}

TEST(Ring, RejectsAnotherBracket) {
  const auto message = ring_failure(read_records_case("ring_tt_025C_1v80.txt"), ring_config(1.0, 4.5));
  EXPECT_NE(message.find("high end"), std::string::npos) << message;
}

// SYNTHETIC RECORDS

TEST(Ring, FindsTheBalanceInBothDirections) {
  const auto config = ring_config(1.0, 4.0);
  const auto falling = bench::read_ring(synthetic(config, [](double r) { return 130 - 20 * r; },
                                                  [](double r) { return 50 + 10 * r; }),
                                        config);
  const auto rising = bench::read_ring(synthetic(config, [](double r) { return 50 + 10 * r; },
                                                 [](double r) { return 130 - 20 * r; }),
                                       config);
  EXPECT_NEAR(falling.ratio, 8.0 / 3, 3.0 / 4096);
  EXPECT_NEAR(rising.ratio, 8.0 / 3, 3.0 / 4096);
}

TEST(Ring, NoSignChangeFailsClearly) {
  const auto config = ring_config(1.0, 4.0);
  const auto result = synthetic(config, [](double r) { return 130 - 10 * r; },
                                [](double r) { return 50 + 5 * r; });
  EXPECT_EQ(ring_failure(result, config), "no sign change of t_rise - t_fall between ratio 1 and 4");
}

// PLANNING

TEST(Ring, InstancesCloseTheLoop) {
  const auto lines = bench::ring_instances(5, 4);
  EXPECT_EQ(std::count(lines.begin(), lines.end(), '\n'), 14);
  EXPECT_EQ(lines.substr(0, lines.find('\n')), "xs1 s5 s1 0 vpwr ring_inverter");
  EXPECT_NE(lines.find("xd5 s5 d5 0 vpwr ring_inverter m=3\n"), std::string::npos);
  EXPECT_NE(lines.find("xl5 d5 l5 0 vpwr ring_inverter m=12"), std::string::npos);
  EXPECT_EQ(bench::ring_instances(3, 1), "xs1 s3 s1 0 vpwr ring_inverter\nxs2 s1 s2 0 vpwr ring_inverter\n"
                                         "xs3 s2 s3 0 vpwr ring_inverter");
}

TEST(Ring, RejectsABracketBelowMinimumWidth) {
  const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
  EXPECT_THROW(bench::plan_ring(ring_config(1.0, 4.8), corner, hd_thresholds()), ConfigError);   // Wn 0.414
  EXPECT_THROW(bench::plan_ring(ring_config(0.2, 4.0), corner, hd_thresholds()), ConfigError);   // Wp 0.400
  EXPECT_THROW(bench::plan_ring(ring_config(4.0, 1.0), corner, hd_thresholds()), ConfigError);
  auto even = ring_config(1.0, 4.0);
  even.ring.stages = 4;
  EXPECT_THROW(bench::plan_ring(even, corner, hd_thresholds()), ConfigError);
}

TEST(Ring, PlansTheJob) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT must be set";
  auto config = ring_config(0.22, 4.7);   // Wp 0.433 and Wn 0.421
  config.pdk_root = pdk_root;
  const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
  const auto job = bench::plan_ring(config, corner, hd_thresholds());
  EXPECT_EQ(job.stage, "ring");
  EXPECT_EQ(job.values.at("records"), "15");
  EXPECT_EQ(job.values.at("rise_upper_pct"), "80");
  EXPECT_EQ(job.transients, 16);
  EXPECT_EQ(bench::ring_transients(config), 16);
  EXPECT_TRUE(std::filesystem::is_regular_file(job.template_path));
}

// FIXED RATIO

TEST(StageDelay, ReadsThreeRecordsAtTheRatio) {
  auto config = ring_config(3.5, 3.5);
  config.ring.steps = 0;
  const auto result = synthetic(config, [](double r) { return 100 + r; }, [](double r) { return 90 + r; });
  const auto ring = bench::read_stage_delay(result, ring_config(1.0, 4.0), 3.5);
  EXPECT_DOUBLE_EQ(ring.ratio, 3.5);
  EXPECT_NEAR(ring.stage_delay_s, 10 * (103.5 + 93.5) * 1e-12 / 10, 1e-17);

  EXPECT_NE(ring_failure(result, ring_config(1.0, 4.0)), "accepted");
  EXPECT_THROW(bench::read_stage_delay(result, ring_config(1.0, 4.0), 3.6), fit::BisectionError);
  auto short_result = result;
  short_result.records.pop_back();
  EXPECT_THROW(bench::read_stage_delay(short_result, ring_config(1.0, 4.0), 3.5), fit::BisectionError);
}

TEST(StageDelay, PlansAtOneRatio) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT must be set";
  auto config = ring_config(1.0, 4.0);
  config.pdk_root = pdk_root;
  const Corner corner{"tt_025C_0v90", "tt", 0.9, 25};
  const auto job = bench::plan_stage_delay(config, corner, hd_thresholds(), 3.8);
  EXPECT_EQ(job.values.at("ratio_low"), job.values.at("ratio_high"));
  EXPECT_EQ(job.values.at("records"), "3");
  EXPECT_EQ(job.transients, 4);
  EXPECT_THROW(bench::plan_stage_delay(config, corner, hd_thresholds(), 4.8), ConfigError);
}

// AGAINST NGSPICE

namespace {

Config kit_ring_config() {
  auto config = ring_config(1.0, 4.5);
  const char* pdk_root = std::getenv("PDK_ROOT");
  EXPECT_NE(pdk_root, nullptr) << "PDK_ROOT must be set";
  config.pdk_root = pdk_root ? pdk_root : "";
  return config;
}

// ngspice prints "Circuit:" at the first load and again after each "Reset re-loads circuit".
int circuit_loads(const std::string& log) {
  int loads = 0;
  std::istringstream lines(log);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind("Circuit:", 0) == 0) ++loads;
  return loads;
}

spice::RunOutput run_deck(const engine::Job& job, const std::filesystem::path& folder) {
  return spice::run_ngspice(folder, engine::render_deck(job), std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "config/ngspice");
}

}  // namespace

TEST(Ring, ModelLoadCountMatchesTheLog) {
  TempDir temp("node_settle_ring_");
  auto config = kit_ring_config();
  config.ring.steps = 1;
  const Corner design{"tt_025C_1v80", "tt", 1.8, 25};
  const auto output = run_deck(bench::plan_ring(config, design, hd_thresholds()), temp.path);
  ASSERT_EQ(output.failure(), "");
  EXPECT_EQ(circuit_loads(output.log), bench::ring_model_loads(config));
  EXPECT_EQ(bench::ring_model_loads(config), 5);
}

// The ratio is not bisected below 1.8 V, where the ring cannot balance within the kit's
// minimum width. The ring runs there at the design point's ratio for its stage delay.
TEST(StageDelay, RunsAtTheRatioBelowOneVolt) {
  TempDir temp("node_settle_ring_");
  const auto config = kit_ring_config();
  const double ratio = 3.8305;
  double faster = 0;
  for (const double vdd : {1.8, 1.0, 0.7, 0.5}) {
    const Corner corner{"tt_025C_" + std::to_string(vdd), "tt", vdd, 25};
    const auto job = bench::plan_stage_delay(config, corner, hd_thresholds(), ratio);
    const auto output = run_deck(job, temp.path);
    ASSERT_EQ(output.failure(), "") << corner.name << "\n" << output.log;
    EXPECT_EQ(circuit_loads(output.log), bench::stage_delay_model_loads(config)) << corner.name;
    const auto records = spice::parse_log(output.log, spice::read_directives(engine::render_deck(job)));
    const auto ring = bench::read_stage_delay({records, false}, config, ratio);
    EXPECT_GT(ring.stage_delay_s, faster) << corner.name;
    faster = ring.stage_delay_s;
  }
}
