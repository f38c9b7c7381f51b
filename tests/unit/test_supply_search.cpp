#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <set>

#include "bench/supply_search.hpp"

using namespace ns;
using bench::LowestKind;
using bench::PointOutcome;

namespace {

SupplySearch grid() { return {}; }   // 0.30 to 1.80 V on 10 mV, 8 steps, confirmations every 100 mV

int index_of(double volts) { return static_cast<int>(std::lround((volts - 0.30) * 100)); }

struct Run {
  bench::LowestResult result;
  std::vector<int> points;              // in the order run
  std::vector<std::optional<bench::SearchPoint>> slots;
};

// Runs the search slot by slot as the flow does, with each grid point's outcome given.
Run search(const SupplySearch& settings, const std::function<PointOutcome(int)>& outcome) {
  Run run;
  run.slots.assign(static_cast<std::size_t>(bench::search_slots(settings)), std::nullopt);
  for (int slot = 0; slot < bench::search_slots(settings); ++slot) {
    const auto index = bench::slot_point(settings, run.slots, slot);
    if (!index) continue;
    run.slots[static_cast<std::size_t>(slot)] = bench::SearchPoint{*index, outcome(*index)};
    run.points.push_back(*index);
  }
  run.result = bench::conclude_search(settings, run.slots);
  return run;
}

std::function<PointOutcome(int)> captures_from(int first) {
  return [first](int index) { return index >= first ? PointOutcome::captured : PointOutcome::failed; };
}

}  // namespace

// GRID

TEST(SupplySearch, GridEndsAndSupplies) {
  const auto settings = grid();
  EXPECT_EQ(bench::grid_top(settings), 150);
  EXPECT_DOUBLE_EQ(bench::grid_volts(settings, 0), 0.30);
  EXPECT_DOUBLE_EQ(bench::grid_volts(settings, 44), 0.74);
  EXPECT_DOUBLE_EQ(bench::grid_volts(settings, 150), 1.80);
  EXPECT_EQ(bench::confirmation_slots(settings), 14);
  EXPECT_EQ(bench::search_slots(settings), 24);
}

// LOWEST SUPPLY

TEST(SupplySearch, CapturesAtVAndFailsTenMillivoltsBelowGivesV) {
  const auto settings = grid();
  for (const double volts : {0.74, 0.31, 1.80, 0.55, 1.79}) {
    const auto run = search(settings, captures_from(index_of(volts)));
    EXPECT_EQ(run.result.kind, LowestKind::clean) << volts;
    EXPECT_DOUBLE_EQ(bench::grid_volts(settings, run.result.found), volts);
    EXPECT_EQ(run.result.below, index_of(volts) - 1) << volts;
    EXPECT_EQ(run.result.below_outcome, PointOutcome::failed) << volts;
    EXPECT_TRUE(run.result.failed_confirmations.empty()) << volts;
    EXPECT_LE(run.points.size(), 2u + 8u + 14u) << volts;
  }
}

TEST(SupplySearch, RunsTheTopThenTheFloorFirst) {
  const auto run = search(grid(), captures_from(index_of(0.74)));
  ASSERT_GE(run.points.size(), 3u);
  EXPECT_EQ(run.points[0], 150);
  EXPECT_EQ(run.points[1], 0);
  EXPECT_EQ(run.points[2], 75);
}

TEST(SupplySearch, ConfirmsEveryHundredMillivoltsUpToTheTop) {
  const auto run = search(grid(), captures_from(index_of(0.74)));
  std::set<int> run_points(run.points.begin(), run.points.end());
  for (double volts = 0.84; volts < 1.80; volts += 0.10) EXPECT_TRUE(run_points.count(index_of(volts))) << volts;
  EXPECT_FALSE(run_points.count(index_of(0.94) + 1));
}

TEST(SupplySearch, CaptureAtTheFloorIsAtOrBelowIt) {
  const auto run = search(grid(), captures_from(0));
  EXPECT_EQ(run.result.kind, LowestKind::at_floor);
  EXPECT_EQ(run.result.found, 0);
  EXPECT_EQ(run.result.below, -1);
  // the top, the floor and every confirmation from 0.40 V to 1.70 V
  EXPECT_EQ(run.points.size(), 2u + 14u);
}

TEST(SupplySearch, FailureAtTheTopStopsTheSearch) {
  const auto run = search(grid(), [](int) { return PointOutcome::failed; });
  EXPECT_EQ(run.result.kind, LowestKind::fails_top);
  EXPECT_EQ(run.result.found, -1);
  EXPECT_EQ(run.points, std::vector<int>{150});
}

TEST(SupplySearch, ConfirmationFailureIsNotClean) {
  // Captures from 0.74 V except at 1.24 V, a confirmation point the bisection never visits.
  const auto run = search(grid(), [](int index) {
    if (index == index_of(1.24)) return PointOutcome::failed;
    return index >= index_of(0.74) ? PointOutcome::captured : PointOutcome::failed;
  });
  EXPECT_EQ(run.result.kind, LowestKind::not_clean);
  EXPECT_EQ(run.result.found, index_of(0.74));
  EXPECT_EQ(run.result.failed_confirmations, std::vector<int>{index_of(1.24)});
}

TEST(SupplySearch, RingStopJustBelowBoundsTheSupply) {
  const auto ring_from = [](int first_clock, int first_capture) {
    return [=](int index) {
      if (index < first_clock) return PointOutcome::no_clock;
      return index >= first_capture ? PointOutcome::captured : PointOutcome::failed;
    };
  };
  const auto bounded = search(grid(), ring_from(index_of(0.36), index_of(0.36)));
  EXPECT_EQ(bounded.result.kind, LowestKind::ring_bound);
  EXPECT_EQ(bounded.result.found, index_of(0.36));
  EXPECT_EQ(bounded.result.below, index_of(0.35));
  EXPECT_EQ(bounded.result.below_outcome, PointOutcome::no_clock);

  // A failure between the ring's stop and the capture makes the minimum clean.
  const auto clean = search(grid(), ring_from(index_of(0.36), index_of(0.41)));
  EXPECT_EQ(clean.result.kind, LowestKind::clean);
  EXPECT_EQ(clean.result.found, index_of(0.41));
}

TEST(SupplySearch, IncompleteOrAlteredSearchFails) {
  const auto settings = grid();
  auto run = search(settings, captures_from(index_of(0.74)));
  auto missing = run.slots;
  missing[5].reset();
  EXPECT_THROW(bench::conclude_search(settings, missing), bench::SearchError);
  auto moved = run.slots;
  moved[3]->index += 1;
  EXPECT_THROW(bench::conclude_search(settings, moved), bench::SearchError);
  auto extra = search(settings, captures_from(0)).slots;
  extra[2] = bench::SearchPoint{75, PointOutcome::captured};
  EXPECT_THROW(bench::conclude_search(settings, extra), bench::SearchError);
}

TEST(SupplySearch, TooFewStepsFail) {
  auto settings = grid();
  settings.steps = 4;
  EXPECT_THROW(search(settings, captures_from(index_of(0.74))), bench::SearchError);
}

// V_LOW

TEST(VLow, GreatestOfFourCellsInBothOrders) {
  const auto settings = grid();
  std::vector<std::pair<std::string, bench::LowestResult>> cells;
  for (const auto& [tag, volts] : std::vector<std::pair<std::string, double>>{{"dfxtp", 0.52}, {"msff", 0.30}, {"sdff", 0.74}, {"saff", 0.61}}) {
    auto result = search(settings, captures_from(index_of(volts))).result;
    cells.push_back({tag, result});
  }
  const auto forward = bench::v_low(settings, cells);
  ASSERT_TRUE(forward.defined) << forward.reason;
  EXPECT_DOUBLE_EQ(bench::grid_volts(settings, forward.index), 0.74);
  EXPECT_EQ(forward.tag, "sdff");
  std::reverse(cells.begin(), cells.end());
  const auto backward = bench::v_low(settings, cells);
  EXPECT_DOUBLE_EQ(bench::grid_volts(settings, backward.index), 0.74);
  EXPECT_EQ(backward.tag, "sdff");
}

TEST(VLow, UndefinedWhenACellFailsAtTheTopOrAConfirmation) {
  const auto settings = grid();
  const auto clean = search(settings, captures_from(index_of(0.52))).result;
  const auto top = search(settings, [](int) { return PointOutcome::failed; }).result;
  const auto not_clean = search(settings, [](int index) {
                           if (index == index_of(1.24)) return PointOutcome::failed;
                           return index >= index_of(0.74) ? PointOutcome::captured : PointOutcome::failed;
                         }).result;
  const auto failing_top = bench::v_low(settings, {{"dfxtp", clean}, {"saff", top}});
  EXPECT_FALSE(failing_top.defined);
  EXPECT_EQ(failing_top.reason, "saff fails to capture at the top of the grid, 1.80 V");
  const auto failing_confirmation = bench::v_low(settings, {{"msff", not_clean}, {"dfxtp", clean}});
  EXPECT_FALSE(failing_confirmation.defined);
  EXPECT_EQ(failing_confirmation.reason, "msff captures at 0.74 V but not at 1.24 V above it");
  EXPECT_FALSE(bench::v_low(settings, {}).defined);
}

TEST(VLow, FloorAndRingBoundCellsCount) {
  const auto settings = grid();
  const auto floor = search(settings, captures_from(0)).result;
  const auto bounded = search(settings, [](int index) {
                         return index < index_of(0.36) ? PointOutcome::no_clock : PointOutcome::captured;
                       }).result;
  const auto both = bench::v_low(settings, {{"msff", floor}, {"sdff", bounded}});
  ASSERT_TRUE(both.defined);
  EXPECT_EQ(both.index, index_of(0.36));
}

// CAPTURE RECORDS

namespace {

SupplySearch four_edges() {
  SupplySearch settings;
  settings.capture_cycles = 4;
  return settings;
}

std::string read_failure(const std::vector<spice::Record>& records, double vdd, bool has_qn) {
  try {
    bench::read_capture(records, four_edges(), vdd, has_qn);
  } catch (const std::exception& error) {
    return error.what();
  }
  return "accepted";
}

}  // namespace

TEST(CaptureRecords, PatternTakesEachValueInAndHoldsIt) {
  EXPECT_EQ(bench::capture_pattern(8), (std::vector<int>{1, 1, 0, 0, 1, 1, 0, 0}));
}

TEST(CaptureRecords, ReadsTheMsffAtTtAndTheGridFloor) {
  const auto check = bench::read_capture(read_records_case("capture_msff_tt_0v30.txt").records, four_edges(), 0.3, false);
  EXPECT_TRUE(check.captured);
  ASSERT_EQ(check.edges.size(), 4u);
  EXPECT_EQ(check.edges[1].edge, 3);
  EXPECT_DOUBLE_EQ(check.edges[2].q_low, 0.00217238);
}

TEST(CaptureRecords, ReadsQnOfTheSaff) {
  const auto records = read_records_case("capture_saff_tt_1v80.txt").records;
  EXPECT_TRUE(bench::read_capture(records, four_edges(), 1.8, true).captured);
  EXPECT_NE(read_failure(records, 1.8, false).find("QN levels for a cell without QN"), std::string::npos);
}

TEST(CaptureRecords, UnscaledPeriodAtHalfAVoltFails) {
  const auto check = bench::read_capture(read_records_case("capture_msff_tt_0v50_unscaled.txt").records, four_edges(), 0.5, false);
  EXPECT_FALSE(check.captured);
  EXPECT_EQ(bench::capture_miss_text(check, 0.5),
            "at edge 2, which should leave 1, Q read -0.001 V where the clock ramp started and lay between -0.002 V and "
            "0.003 V after it, against half the supply, 0.250 V");
}

TEST(CaptureRecords, GarbledOrMissingRecordsFail) {
  const auto good = read_records_case("capture_msff_tt_0v30.txt").records;
  auto expect = [&](const std::string& name, const std::function<void(std::vector<spice::Record>&)>& garble, const std::string& part) {
    auto records = good;
    garble(records);
    const auto message = read_failure(records, 0.3, false);
    EXPECT_NE(message.find(part), std::string::npos) << name << ": " << message;
  };
  expect("a missing record", [](auto& records) { records.pop_back(); }, "expected 4 records");
  expect("an extra record", [](auto& records) { records.push_back(records.back()); }, "expected 4 records");
  expect("edges out of order", [](auto& records) { std::swap(records[1], records[2]); }, "record 2: edge 4, expected 3");
  expect("an expected value off the pattern", [](auto& records) { records[1].values["expected"] = 0.0; },
         "expected value 0, but the pattern gives 1 at edge 3");
  expect("a missing level", [](auto& records) { records[0].values.erase("q_high"); }, "no key 'q_high'");
  expect("an empty level", [](auto& records) { records[0].values["q_low"] = std::nullopt; }, "'q_low' is empty");
  expect("a flag the levels contradict", [](auto& records) { records[2].values["cap"] = 0.0; }, "edge 4 was right");
  expect("a capture the levels contradict", [](auto& records) { records[2].values["q_high"] = 0.2; }, "edge 4 was wrong");
  expect("a flag neither 0 nor 1", [](auto& records) { records[0].values["cap"] = 0.5; }, "not 0 or 1");
  expect("QN on a cell without it", [](auto& records) { records[0].values["qn_old"] = 0.3; }, "QN levels for a cell without QN");
  expect("extremes swapped", [](auto& records) { std::swap(records[3].values["q_low"], records[3].values["q_high"]); },
         "q_low lies above q_high");
}

// A level that printing could have moved across half the supply takes the deck's flag either way.
TEST(CaptureRecords, LevelAtHalfTheSupplyTakesEitherFlag) {
  auto records = read_records_case("capture_msff_tt_0v30.txt").records;
  records[0].values["q_low"] = 0.15;
  records[0].values["cap"] = 0.0;
  EXPECT_EQ(read_failure(records, 0.3, false), "accepted");
  records[0].values["cap"] = 1.0;
  EXPECT_EQ(read_failure(records, 0.3, false), "accepted");
  records[0].values["q_low"] = 0.1499;
  EXPECT_NE(read_failure(records, 0.3, false).find("edge 2 was wrong"), std::string::npos);
}
