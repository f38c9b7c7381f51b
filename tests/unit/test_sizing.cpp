#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <tuple>

#include "bench/sizing.hpp"

using namespace ns;

namespace {

constexpr double fF = 1e-15;


// The net record, then the gross one with 0.1 fF more on every pin.
engine::JobResult caps_record(const std::string& d_rise, const std::string& d_fall) {
  return {spice::read_records("NS d_rise=" + d_rise + " d_fall=" + d_fall +
                              " clk_d0_rise=2E-15 clk_d0_fall=2E-15 clk_d1_rise=2.2E-15 clk_d1_fall=2.2E-15"
                              " inv_rise=2.5E-15 inv_fall=2.5E-15\n"
                              "NS raw=1 d_rise=1.1E-15 d_fall=1.1E-15 clk_d0_rise=2.1E-15 clk_d0_fall=2.1E-15"
                              " clk_d1_rise=2.3E-15 clk_d1_fall=2.3E-15 inv_rise=2.6E-15 inv_fall=2.6E-15"),
          false};
}

}  // namespace

// DRIVER SIZE

TEST(SizeDriver, PinJustBelowGainTimesCminTakesOneDummy) {
  const auto size = bench::size_driver(4 * fF * (1 - 1e-6), 1 * fF, 4);
  EXPECT_EQ(size.dummies, 1);
  EXPECT_NEAR(size.scale, (5 - 4e-6) / 4, 1e-12);
  EXPECT_NEAR(size.gain, 4, 1e-12);
}

TEST(SizeDriver, PinAtOrJustAboveGainTimesCminTakesNone) {
  const auto exact = bench::size_driver(4 * fF, 1 * fF, 4);
  EXPECT_EQ(exact.dummies, 0);
  EXPECT_DOUBLE_EQ(exact.scale, 1);

  const auto above = bench::size_driver(4 * fF * (1 + 1e-6), 1 * fF, 4);
  EXPECT_EQ(above.dummies, 0);
  EXPECT_NEAR(above.scale, 1 + 1e-6, 1e-12);
  EXPECT_DOUBLE_EQ(above.dummy_share, 0);
  EXPECT_NEAR(above.gain, 4, 1e-12);
}

TEST(SizeDriver, LargePinScalesTheDriver) {
  const auto size = bench::size_driver(10 * fF, 1 * fF, 4);
  EXPECT_EQ(size.dummies, 0);
  EXPECT_DOUBLE_EQ(size.scale, 2.5);
  EXPECT_DOUBLE_EQ(size.load_f, 10 * fF);
}

TEST(SizeDriver, SmallPinTakesSeveralDummies) {
  const auto size = bench::size_driver(0.5 * fF, 1 * fF, 4);
  EXPECT_EQ(size.dummies, 4);
  EXPECT_NEAR(size.load_f, 4.5 * fF, 1e-27);
  EXPECT_NEAR(size.scale, 1.125, 1e-12);
  EXPECT_NEAR(size.dummy_share, 4.0 / 4.5, 1e-12);
  EXPECT_NEAR(size.gain, 4, 1e-12);
}

TEST(SizeDriver, PinThatNeedsExactlyThreeDummies) {
  const auto size = bench::size_driver(1.0 * fF, 1.0 * fF, 4);
  EXPECT_EQ(size.dummies, 3);
  EXPECT_DOUBLE_EQ(size.scale, 1);
  EXPECT_NEAR(size.dummy_share, 0.75, 1e-12);
}

TEST(SizeDriver, BadInputsFail) {
  EXPECT_THROW(bench::size_driver(0, 1 * fF, 4), std::invalid_argument);
  EXPECT_THROW(bench::size_driver(1 * fF, -1 * fF, 4), std::invalid_argument);
  EXPECT_THROW(bench::size_driver(1 * fF, 1 * fF, 0), std::invalid_argument);
  EXPECT_THROW(bench::size_driver(std::nan(""), 1 * fF, 4), std::invalid_argument);
}

// GAIN ROUNDS

// A CLK gain of 4.4 on a driver of scale 1.25 with one dummy, Cmin 2 fF: the pin took
// (4.4 x 1.25 - 1) x 2 fF = 9 fF, which needs no dummies and a driver of 9 / (4 x 2) = 1.125.
TEST(GainRound, MeasuredLoadAgainstHandCalculation) {
  const bench::DriverSize clk{1.25, 1, 0, 4.0, 0};
  const bench::DriverSize d{1.1, 2, 0, 4.0, 0};
  EXPECT_NEAR(bench::measured_pin_cap(4.4, clk, 2 * fF), 9 * fF, 1e-27);

  const auto round = bench::next_gain_round(clk, d, 4.4, 4.0, 2 * fF, 4, 0.05);
  EXPECT_FALSE(round.met);
  EXPECT_EQ(round.clk.dummies, 0);
  EXPECT_NEAR(round.clk.scale, 1.125, 1e-12);
  EXPECT_NEAR(round.clk.load_f, 9 * fF, 1e-27);
  EXPECT_DOUBLE_EQ(round.d.scale, 1.1);
  EXPECT_EQ(round.d.dummies, 2);
  EXPECT_EQ(round.misses, std::vector<std::string>{"CLK measured 4.400"});
}

// 5 % of 4 is 0.2: 4.19 and 3.81 meet it, 4.21 and 3.79 miss, whichever pin it is.
TEST(GainRound, PinJustOutsideIsSizedAgainAndPinJustInsideKeepsItsDriver) {
  const bench::DriverSize clk{1.2, 4, 0, 4.0, 0};
  const bench::DriverSize d{1.1, 3, 0, 4.0, 0};
  for (const auto& [inside, outside] : {std::pair{4.19, 4.21}, std::pair{3.81, 3.79}}) {
    auto round = bench::next_gain_round(clk, d, inside, outside, 2 * fF, 4, 0.05);
    EXPECT_FALSE(round.met);
    EXPECT_DOUBLE_EQ(round.clk.scale, clk.scale);
    EXPECT_EQ(round.clk.dummies, clk.dummies);
    EXPECT_NE(round.d.scale, d.scale);
    ASSERT_EQ(round.misses.size(), 1u);
    EXPECT_EQ(round.misses[0].substr(0, 2), "D ");

    round = bench::next_gain_round(clk, d, outside, inside, 2 * fF, 4, 0.05);
    EXPECT_FALSE(round.met);
    EXPECT_NE(round.clk.scale, clk.scale);
    EXPECT_DOUBLE_EQ(round.d.scale, d.scale);
    EXPECT_EQ(round.d.dummies, d.dummies);
    ASSERT_EQ(round.misses.size(), 1u);
    EXPECT_EQ(round.misses[0].substr(0, 4), "CLK ");

    round = bench::next_gain_round(clk, d, inside, inside, 2 * fF, 4, 0.05);
    EXPECT_TRUE(round.met);
    EXPECT_TRUE(round.misses.empty());
  }
}

// The resized driver meets the gain on the load it was sized for.
TEST(GainRound, ResizedDriverHasTheGainOnItsMeasuredLoad) {
  const bench::DriverSize clk{1.0, 2, 0, 4.0, 0};
  for (double measured : {3.5, 4.5}) {
    const auto round = bench::next_gain_round(clk, clk, measured, 4.0, 2 * fF, 4, 0.05);
    const double load = bench::measured_pin_cap(measured, clk, 2 * fF) + round.clk.dummies * 2 * fF;
    EXPECT_NEAR(load / (round.clk.scale * 2 * fF), 4, 1e-12) << measured;
  }
}

TEST(GainRound, BadMeasurementsFail) {
  const bench::DriverSize three{1.0, 3, 0, 4.0, 0};
  // 0.5 x 1 - 3 dummies leaves nothing for the pin.
  EXPECT_THROW(bench::measured_pin_cap(0.5, three, 2 * fF), std::runtime_error);
  EXPECT_THROW(bench::measured_pin_cap(0, three, 2 * fF), std::invalid_argument);
  EXPECT_THROW(bench::measured_pin_cap(std::nan(""), three, 2 * fF), std::invalid_argument);
  EXPECT_THROW(bench::measured_pin_cap(4.4, three, 0), std::invalid_argument);
  EXPECT_FALSE(bench::gain_met(std::nan(""), 4, 0.05));
  for (const auto& [clk, d, pin] : {std::tuple{std::nan(""), 4.0, "CLK driver: "}, std::tuple{4.0, 0.5, "D driver: "}}) {
    try {
      bench::next_gain_round(three, three, clk, d, 2 * fF, 4, 0.05);
      ADD_FAILURE() << "CLK " << clk << " and D " << d << " were sized again";
    } catch (const std::runtime_error& error) {
      EXPECT_EQ(std::string(error.what()).rfind(pin, 0), 0u) << error.what();
    }
  }
}

// POWER SPLIT

TEST(CountedDriverPower, HandCalculation) {
  // 10 uW x 1.0 fF / (1.0 fF + 3.0 fF) = 2.5 uW
  EXPECT_NEAR(bench::counted_driver_power(10e-6, 1.0 * fF, 3.0 * fF), 2.5e-6, 1e-18);
  EXPECT_DOUBLE_EQ(bench::counted_driver_power(10e-6, 1.0 * fF, 0), 10e-6);
  EXPECT_THROW(bench::counted_driver_power(10e-6, 0, 3.0 * fF), std::invalid_argument);
  EXPECT_THROW(bench::counted_driver_power(10e-6, 1.0 * fF, -1 * fF), std::invalid_argument);
}

// INPUT CAPACITANCE

// At 1.8 V dfxtp_1's static currents are tens of fA, which move its pins by 0.01 aF at most.
TEST(InputCap, ReadsTheDfxtpRun) {
  const auto caps = bench::read_input_cap(read_records_case("input_cap_dfxtp_tt_025C_1v80.txt"));
  EXPECT_DOUBLE_EQ(caps.d_f, 0.5 * (1.82699e-15 + 1.82688e-15));
  EXPECT_DOUBLE_EQ(caps.clk_rise_f, 0.5 * (2.03489e-15 + 2.0349e-15));
  EXPECT_DOUBLE_EQ(caps.clk_f, 0.25 * (2.03489e-15 + 2.03463e-15 + 2.0349e-15 + 2.03463e-15));
  EXPECT_DOUBLE_EQ(caps.min_inverter_f, 0.5 * (2.34926e-15 + 2.35088e-15));
  EXPECT_DOUBLE_EQ(caps.d_gross_f, caps.d_f);
  EXPECT_NEAR(caps.clk_gross_f, caps.clk_f, 0.01e-18);
}

TEST(InputCap, RiseAndFallMustAgree) {
  EXPECT_NO_THROW(bench::read_input_cap(caps_record("1.0E-15", "1.0099E-15")));
  EXPECT_THROW(bench::read_input_cap(caps_record("1.0E-15", "1.0101E-15")), std::runtime_error);
  EXPECT_THROW(bench::read_input_cap(caps_record("1.0101E-15", "1.0E-15")), std::runtime_error);
}

// Off the design point's supply the gap is recorded with its size, and the pin takes the mean.
TEST(InputCap, RiseAndFallThatDisagreeAreRecordedWhereNotHeld) {
  const auto inside = bench::read_input_cap(caps_record("1.0E-15", "1.0099E-15"), false);
  EXPECT_TRUE(inside.mismatches.empty());
  for (const auto& [rise, fall] : {std::pair{"1.0E-15", "1.0101E-15"}, std::pair{"1.0101E-15", "1.0E-15"}}) {
    const auto caps = bench::read_input_cap(caps_record(rise, fall), false);
    ASSERT_FALSE(caps.mismatches.empty()) << rise << " " << fall;
    EXPECT_NE(caps.mismatches.front().find("differ by 1.00"), std::string::npos) << caps.mismatches.front();
    EXPECT_DOUBLE_EQ(caps.d_f, 0.5 * (1.0e-15 + 1.0101e-15));
  }
  // A garbled record still fails.
  EXPECT_THROW(bench::read_input_cap(caps_record("-1.0E-15", "-1.0E-15"), false), std::runtime_error);
}

TEST(InputCap, BadRecordsFail) {
  EXPECT_THROW(bench::read_input_cap(caps_record("-1.0E-15", "-1.0E-15")), std::runtime_error);
  auto missing = caps_record("1.0E-15", "1.0E-15");
  missing.records.front().values.erase("inv_fall");
  EXPECT_THROW(bench::read_input_cap(missing), spice::ParseError);
  auto three = caps_record("1.0E-15", "1.0E-15");
  three.records.push_back(three.records.front());
  EXPECT_THROW(bench::read_input_cap(three), std::runtime_error);

  // The gross record must follow the net one, whole and finite.
  const auto good = caps_record("1.0E-15", "1.0E-15");
  const auto caps = bench::read_input_cap(good);
  EXPECT_DOUBLE_EQ(caps.d_f, 1.0e-15);
  EXPECT_DOUBLE_EQ(caps.d_gross_f, 1.1e-15);
  EXPECT_DOUBLE_EQ(caps.clk_gross_f, 2.2e-15);
  EXPECT_DOUBLE_EQ(caps.min_inverter_gross_f, 2.6e-15);
  auto swapped = good;
  std::swap(swapped.records.front(), swapped.records.back());
  EXPECT_THROW(bench::read_input_cap(swapped), std::runtime_error);
  auto net_only = good;
  net_only.records.pop_back();
  EXPECT_THROW(bench::read_input_cap(net_only), std::runtime_error);
  auto no_flag = good;
  no_flag.records.back().values.erase("raw");
  EXPECT_THROW(bench::read_input_cap(no_flag), std::exception);
  auto gross_missing = good;
  gross_missing.records.back().values.erase("clk_d1_fall");
  EXPECT_THROW(bench::read_input_cap(gross_missing), spice::ParseError);
}

// Each pin is a known capacitor with a resistor to half the supply, whose current flips sign with
// the pin's state. Over a 1.5 ns window 0.9 V on 5 Mohm adds 0.9 V / 5 Mohm x 1.4 ns / 1.8 V =
// 0.14 fF to the charge over swing (the ramp's own 100 ps cancels), 7 % of CLK's 2 fF and 4.7 %
// of D's 3 fF. Taken net of each state's current over the part of the window it holds, a pin
// reads its capacitor within 1 %.
TEST(InputCap, ChargeNetOfStaticCurrentIsTheCapacitor) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  TempDir folder("input_cap_leaky_");
  Config config;
  config.root = NODE_SETTLE_SOURCE_DIR;
  config.pdk_root = std::getenv("PDK_ROOT");
  const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
  const CellEntry leaky{"node_settle__leaky_pins_1", "leaky", "tests/cases/leaky_pins.spice", "own"};
  const auto results = engine::run_jobs({bench::plan_input_cap(config, corner, leaky, {}, 3.8305)}, pool_options(folder.path));
  const auto caps = bench::read_input_cap(results.front());
  EXPECT_NEAR(caps.clk_f, 2 * fF, 0.01 * fF);
  EXPECT_NEAR(caps.d_f, 3 * fF, 0.01 * fF);
  EXPECT_LT(std::abs(caps.clk_f / (2 * fF) - 1), 0.01);
  EXPECT_LT(std::abs(caps.d_f / (3 * fF) - 1), 0.01);
  for (const auto value : {caps.clk_rise_f, caps.clk_fall_f})
    EXPECT_LT(std::abs(value / (2 * fF) - 1), 0.01);
  for (const auto value : {caps.d_rise_f, caps.d_fall_f})
    EXPECT_LT(std::abs(value / (3 * fF) - 1), 0.01);

  EXPECT_NEAR(caps.clk_gross_f, 2.14 * fF, 0.01 * fF);
  EXPECT_NEAR(caps.d_gross_f, 3.14 * fF, 0.01 * fF);
  EXPECT_GT(std::abs(caps.clk_gross_f / (2 * fF) - 1), 0.01);
  EXPECT_GT(std::abs(caps.d_gross_f / (3 * fF) - 1), 0.01);
}

TEST(InputCap, PlansTheJob) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT must be set";
  Config config;
  config.root = NODE_SETTLE_SOURCE_DIR;
  config.pdk_root = pdk_root;
  const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
  const CellEntry msff{"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
  const auto job = bench::plan_input_cap(config, corner, msff, {}, 2.5);
  EXPECT_EQ(job.stage, "sizing");
  EXPECT_EQ(job.values.at("cell"), "node_settle__msff_1");
  EXPECT_EQ(job.values.at("ratio"), "2.5");
  EXPECT_EQ(job.transients, 3);
  EXPECT_EQ(job.values.at("period_ns"), "3");
  EXPECT_EQ(bench::plan_input_cap(config, corner, msff, {}, 2.5, 2.0).values.at("slew_ps"), "200");
  EXPECT_THROW(bench::plan_input_cap(config, corner, msff, {}, 2.5, 0), std::invalid_argument);

  EXPECT_THROW(bench::plan_input_cap(config, corner, msff, {}, 0.99), std::invalid_argument);
  const CellEntry missing{"node_settle__missing_1", "missing", "cells/node_settle__missing_1.spice", "own"};
  EXPECT_THROW(bench::plan_input_cap(config, corner, missing, {}, 2.5), ConfigError);
}
