#include <gtest/gtest.h>

#include "bench/study_flow.hpp"

namespace {

ns::bench::StudyResult study_with_gains(double clk, double d) {
  ns::bench::CellStudy cell;
  cell.cell.tag = "msff";
  cell.captured = true;
  cell.figures.gain_clk = clk;
  cell.figures.gain_d = d;
  ns::bench::CornerStudy corner;
  corner.corner.name = "tt_025C_1v80";
  corner.cells.push_back(cell);
  ns::bench::StudyResult study;
  study.corners.push_back(corner);
  return study;
}

}  // namespace

TEST(GainCheck, InsideTheToleranceOnBothSides) {
  EXPECT_TRUE(ns::bench::gain_misses(study_with_gains(3.81, 4.19), 4.0, 0.05).empty());
}

TEST(GainCheck, JustPastEachLimit) {
  EXPECT_EQ(ns::bench::gain_misses(study_with_gains(3.79, 4.0), 4.0, 0.05).size(), 1u);
  EXPECT_EQ(ns::bench::gain_misses(study_with_gains(4.0, 4.21), 4.0, 0.05).size(), 1u);
}

TEST(GainCheck, NamesThePinThatMisses) {
  auto misses = ns::bench::gain_misses(study_with_gains(4.0, 3.0), 4.0, 0.05);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find("msff D driver"), std::string::npos);
  misses = ns::bench::gain_misses(study_with_gains(3.0, 4.0), 4.0, 0.05);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find("msff CLK driver"), std::string::npos);
}

TEST(GainCheck, AnUnmeasuredGainFails) {
  EXPECT_EQ(ns::bench::gain_misses(study_with_gains(0.0, 0.0), 4.0, 0.05).size(), 2u);
}
