#include <gtest/gtest.h>

#include <cmath>
#include <algorithm>
#include <cstdio>

#include "report/study_compare.hpp"

namespace {

using ns::report::PointFigures;

PointFigures point(const std::string& cell, const std::string& process, double vdd, double period, double delay,
                   double power, double leak) {
  PointFigures out;
  out.cell = cell;
  out.process = process;
  out.vdd = vdd;
  char name[32];
  std::snprintf(name, sizeof name, "%s_025C_%dv%02d", process.c_str(), static_cast<int>(vdd),
                static_cast<int>(std::lround(vdd * 100)) % 100);
  out.corner = name;
  out.period_s = period;
  out.delay_s = delay;
  out.power_w = power;
  out.leak_w = leak;
  out.measured = true;
  return out;
}

}  // namespace

// Hand calculation: energy 30 uW x 3 ns = 90 fJ at 1.8 V and 1 uW x 60 ns = 60 fJ low; switching energy
// 29 uW x 3 ns = 87 fJ and 0.8 uW x 60 ns = 48 fJ, so 48/87 = 0.551724; delay 600/250 = 2.4.
TEST(StudyCompare, RatiosMatchAHandCalculation) {
  const auto high = point("msff", "tt", 1.8, 3e-9, 250e-12, 30e-6, 1e-6);
  const auto low = point("msff", "tt", 0.74, 60e-9, 600e-12, 1e-6, 0.2e-6);
  const auto r = ns::report::point_ratios(high, low);
  EXPECT_NEAR(r.period, 20.0, 1e-12);
  EXPECT_NEAR(r.delay, 2.4, 1e-12);
  EXPECT_NEAR(r.energy, 60.0 / 90.0, 1e-12);
  EXPECT_NEAR(r.switching, 48.0 / 87.0, 1e-12);
  EXPECT_NEAR(r.energy_delay, 48.0 / 87.0 * 2.4, 1e-12);
  EXPECT_NEAR(r.energy_delay2, 48.0 / 87.0 * 2.4 * 2.4, 1e-12);
  EXPECT_NEAR(r.leak_share, 0.2, 1e-12);

  // The points swapped give the reciprocals, so a swapped sense cannot pass as the right one.
  const auto swapped = ns::report::point_ratios(low, high);
  EXPECT_NEAR(swapped.delay, 1 / 2.4, 1e-12);
  EXPECT_NEAR(swapped.switching, 87.0 / 48.0, 1e-12);
}

TEST(StudyCompare, PointsThatCannotBeComparedFail) {
  const auto high = point("msff", "tt", 1.8, 3e-9, 250e-12, 30e-6, 1e-6);
  auto low = point("msff", "tt", 0.74, 60e-9, 600e-12, 1e-6, 0.2e-6);
  auto other_cell = low;
  other_cell.cell = "saff";
  EXPECT_THROW(ns::report::point_ratios(high, other_cell), ns::report::CompareError);
  auto other_process = low;
  other_process.process = "ss";
  EXPECT_THROW(ns::report::point_ratios(high, other_process), ns::report::CompareError);
  auto unmeasured = low;
  unmeasured.measured = false;
  EXPECT_THROW(ns::report::point_ratios(high, unmeasured), ns::report::CompareError);
  EXPECT_THROW(ns::report::point_ratios(unmeasured, high), ns::report::CompareError);
  auto leak_all = low;
  leak_all.leak_w = leak_all.power_w;
  EXPECT_TRUE(std::isnan(ns::report::point_ratios(high, leak_all).switching));
  EXPECT_TRUE(std::isnan(ns::report::point_ratios(leak_all, high).energy_delay2));
  EXPECT_NEAR(ns::report::point_ratios(high, leak_all).delay, 2.4, 1e-12);
  auto negative_leak = low;
  negative_leak.leak_w = -1e-9;
  EXPECT_THROW(ns::report::point_ratios(high, negative_leak), ns::report::CompareError);
  auto no_period = low;
  no_period.period_s = 0;
  EXPECT_THROW(ns::report::point_ratios(high, no_period), ns::report::CompareError);
}

TEST(StudyCompare, AgreementStopsJustPastTheFactor) {
  EXPECT_TRUE(ns::report::agrees(2.25 * 1.25, 2.25));
  EXPECT_FALSE(ns::report::agrees(2.25 * 1.2501, 2.25));
  EXPECT_TRUE(ns::report::agrees(2.25 / 1.25, 2.25));
  EXPECT_FALSE(ns::report::agrees(2.25 / 1.2501, 2.25));
  EXPECT_FALSE(ns::report::agrees(0, 2.25));
}

TEST(StudyCompare, SectionGivesRatiosVerdictsAndRanking) {
  std::vector<PointFigures> points{
      point("msff", "tt", 1.8, 3e-9, 250e-12, 30e-6, 1e-6),   point("msff", "tt", 1.0, 6e-9, 560e-12, 4.5e-6, 0.05e-6),
      point("saff", "tt", 1.8, 3e-9, 240e-12, 32e-6, 1e-6),   point("saff", "tt", 1.0, 6e-9, 500e-12, 5e-6, 0.05e-6),
      point("saff", "ss", 1.8, 3e-9, 300e-12, 31e-6, 1e-6),   point("saff", "ss", 1.0, 9e-9, 900e-12, 3e-6, 0.05e-6)};
  points.back().measured = false;
  points.back().missing = "captured at no offset of the sweep";
  const auto text = ns::report::study_compare_section(points, "tt_025C_1v80", 0, 1.0);
  // msff: delay 560/250 = 2.24, which agrees with the study's 2.25; saff: 500/240 = 2.083.
  EXPECT_NE(text.find("| msff | tt      | 1.80 V to 1.00 V | 3.000 ns to 6.000 ns |"), std::string::npos) << text;
  EXPECT_NE(text.find("2.240"), std::string::npos);
  EXPECT_NE(text.find("2.083 (saff) to 2.240 (msff)"), std::string::npos) << text;
  EXPECT_NE(text.find("agrees for every cell"), std::string::npos);
  // msff's switching energy: 4.45 uW x 6 ns over 29 uW x 3 ns = 0.307; saff's 4.95 x 6 / (31 x 3) = 0.319.
  EXPECT_NE(text.find("0.307 (msff) to 0.319 (saff)"), std::string::npos) << text;
  // Total energy times delay: 90 fJ x 250 ps for msff against 96 fJ x 240 ps for saff at 1.8 V,
  // 27 fJ x 560 ps against 30 fJ x 500 ps at 1.0 V, so the two change places.
  EXPECT_NE(text.find("E x D: saff < msff where tt_025C_1v80 has msff < saff"), std::string::npos) << text;
  EXPECT_EQ(text.find("D-Q delay: "), std::string::npos) << text;
  EXPECT_NE(text.find("saff at ss_025C_1v00: captured at no offset of the sweep"), std::string::npos) << text;
  EXPECT_NE(text.find("No ratio for saff from ss_025C_1v80 to ss_025C_1v00"), std::string::npos) << text;
}

TEST(StudyCompare, ARankingChangeIsNamed) {
  std::vector<PointFigures> points{
      point("msff", "tt", 1.8, 3e-9, 250e-12, 30e-6, 1e-6), point("msff", "tt", 1.0, 6e-9, 450e-12, 4.5e-6, 0.05e-6),
      point("saff", "tt", 1.8, 3e-9, 240e-12, 32e-6, 1e-6), point("saff", "tt", 1.0, 6e-9, 500e-12, 5e-6, 0.05e-6)};
  const auto text = ns::report::study_compare_section(points, "tt_025C_1v80", 0, 1.0);
  EXPECT_NE(text.find("D-Q delay: msff < saff where tt_025C_1v80 has saff < msff"), std::string::npos) << text;
}

TEST(StudyCompare, LargeRatiosKeepFourSignificantDigits) {
  std::vector<PointFigures> points{point("msff", "tt", 1.8, 3e-9, 250e-12, 30e-6, 1e-6),
                                   point("msff", "tt", 0.3, 3e-9 * 3602971.33, 250e-12 * 3611141.17, 1e-9, 0.8e-9)};
  const auto text = ns::report::study_compare_section(points, "tt_025C_1v80", 0.3, 1.0);
  EXPECT_NE(text.find("3.603e+06"), std::string::npos) << text;
  EXPECT_NE(text.find("3.611e+06"), std::string::npos) << text;
}

// The cell with the highest lowest supply at ss gives out first, whichever order the searches come in.
TEST(StudyCompare, CellThatGivesOutFirstAtSsInBothOrders) {
  std::vector<ns::report::SlowLowest> searches{{"saff", 0.35, "clean minimum"}, {"msff", 0.41, "clean minimum"},
                                               {"dfxtp", 0.39, "clean minimum"}};
  for (int order = 0; order < 2; ++order) {
    const auto text = ns::report::study_compare_section({}, "tt_025C_1v80", 0, 1.0, searches);
    EXPECT_NE(text.find("highest first: msff 0.41 V (clean minimum), dfxtp 0.39 V (clean minimum), saff 0.35 V"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("msff gives out first as the supply falls at ss."), std::string::npos) << text;
    std::reverse(searches.begin(), searches.end());
  }
  const auto tied = ns::report::study_compare_section({}, "tt_025C_1v80", 0, 1.0,
                                                      {{"saff", 0.41, "clean minimum"}, {"msff", 0.41, "clean minimum"}});
  EXPECT_NE(tied.find("No single cell gives out first."), std::string::npos) << tied;
}

// Two rows of the release report (reports/release/study_bench.csv, the MSFF at tt_025C_1v80 and
// tt_025C_1v00; the 1.0 V period from its time scale 8.9718116634853846). Hand calculation:
// D-Q 3233.63 ps / 286.433 ps = 11.2893; switching energy (832.685 nW - 15.553 pW) x 26.9154 ns over
// (26.2091 uW - 72.842 pW) x 3 ns = 0.285038; total energy 832.685 nW x 26.9154 ns over
// 26.2091 uW x 3 ns = 0.285042; E x D = 3.21788; E x D^2 = 36.3276; period 8.97181.
TEST(StudyCompare, ReleaseRowsOfTheMsffFrom18To10Volts) {
  const auto high = point("msff", "tt", 1.8, 3e-9, 2.8643299999999999e-10, 2.6209080990024931e-05, 7.2841682271967569e-11);
  const auto low = point("msff", "tt", 1.0, 2.6915434990456158e-08, 3.2336300000000001e-09, 8.3268543367404434e-07,
                         1.5553060151016325e-11);
  const auto r = ns::report::point_ratios(high, low);
  EXPECT_NEAR(r.delay, 11.2893, 1e-4);
  EXPECT_NEAR(r.switching, 0.285038, 1e-6);
  EXPECT_NEAR(r.energy, 0.285042, 1e-6);
  EXPECT_NEAR(r.energy_delay, 3.21788, 1e-5);
  EXPECT_NEAR(r.energy_delay2, 36.3276, 1e-4);
  EXPECT_NEAR(r.period, 8.97181, 1e-5);
}
