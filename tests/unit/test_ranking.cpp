#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>

#include "report/ranking.hpp"
#include "report/study_report.hpp"

using namespace ns;
using report::rank_least_first;
using report::Ranked;

namespace {

std::vector<std::string> names(const std::vector<Ranked>& place) {
  std::vector<std::string> out;
  for (const auto& entry : place) out.push_back(entry.name);
  return out;
}

bench::CellStudy cell(const std::string& tag, const std::string& view, double setup_rise_ps, double setup_fall_ps,
                      double tcq_ps, double power_uw) {
  bench::CellStudy study;
  study.cell = {"cell_" + tag, tag, "cells/" + tag + ".spice", view};
  study.captured = true;
  study.figures.rise.setup_s = setup_rise_ps * 1e-12;
  study.figures.fall.setup_s = setup_fall_ps * 1e-12;
  study.figures.rise.tcq_s = tcq_ps * 1e-12;
  study.figures.fall.tcq_s = (tcq_ps - 5) * 1e-12;
  study.figures.power_w = power_uw * 1e-6;
  study.figures.pdp_j = power_uw * 1e-6 * 200e-12;
  study.figures.edp_js = study.figures.pdp_j * 200e-12;
  return study;
}

// The text of the table row that starts with `figure`.
std::string row(const std::string& markdown, const std::string& figure) {
  const auto at = markdown.find("| " + figure);
  EXPECT_NE(at, std::string::npos) << figure;
  return markdown.substr(at, markdown.find('\n', at) - at);
}

// The row's cells, trimmed.
std::vector<std::string> cells(const std::string& line) {
  std::vector<std::string> out;
  std::size_t start = line.find('|') + 1;
  for (auto end = line.find('|', start); end != std::string::npos; end = line.find('|', start)) {
    auto text = line.substr(start, end - start);
    text.erase(0, text.find_first_not_of(' '));
    text.erase(text.find_last_not_of(' ') + 1);
    out.push_back(text);
    start = end + 1;
  }
  return out;
}

}  // namespace

TEST(Ranking, UnequalValuesInBothOrders) {
  const std::vector<Ranked> forward{{"msff", 46.8}, {"sdff", -35.7}, {"dfxtp", 140.7}, {"saff", -0.6}};
  auto backward = forward;
  std::reverse(backward.begin(), backward.end());
  for (const auto& entries : {forward, backward}) {
    const auto ranking = rank_least_first(entries, 1);
    ASSERT_EQ(ranking.places.size(), 4u);
    EXPECT_EQ(names(ranking.best()), std::vector<std::string>{"sdff"});
    EXPECT_EQ(names(ranking.worst()), std::vector<std::string>{"dfxtp"});
    EXPECT_EQ(report::order_text(ranking), "sdff < saff < msff < dfxtp");
  }
}

TEST(Ranking, ValuesThatPrintAlikeTie) {
  // 10.04 and 9.96 both print as 10.0; 10.06 prints as 10.1, one step past.
  const auto tie = rank_least_first({{"a", 10.04}, {"b", 9.96}, {"c", 12.0}}, 1);
  ASSERT_EQ(tie.places.size(), 2u);
  EXPECT_EQ(names(tie.best()), (std::vector<std::string>{"a", "b"}));
  EXPECT_EQ(report::order_text(tie), "a = b < c");
  EXPECT_EQ(report::order_text(tie, 2), "a 10.04 = b 9.96 < c 12.00");

  const auto apart = rank_least_first({{"a", 10.06}, {"b", 9.96}}, 1);
  ASSERT_EQ(apart.places.size(), 2u);
  EXPECT_EQ(names(apart.best()), std::vector<std::string>{"b"});
  EXPECT_EQ(names(apart.worst()), std::vector<std::string>{"a"});

  // Halves print as the binary value rounds: 3.65 and 0.25 print as 3.6 and 0.2.
  EXPECT_EQ(report::order_text(rank_least_first({{"saff", 3.65}, {"msff", 3.6}}, 1)), "saff = msff");
  EXPECT_EQ(report::order_text(rank_least_first({{"saff", 0.25}, {"msff", 0.2}}, 1)), "saff = msff");
}

TEST(Ranking, BadEntriesFail) {
  EXPECT_THROW(rank_least_first({}, 1), report::RankError);
  EXPECT_THROW(rank_least_first({{"a", std::nan("")}}, 1), report::RankError);
  EXPECT_THROW(rank_least_first({{"a", std::numeric_limits<double>::infinity()}}, 1), report::RankError);
  EXPECT_THROW(rank_least_first({{"a", 1}, {"a", 2}}, 1), report::RankError);
  EXPECT_THROW(rank_least_first({{"a", 1}}, -1), report::RankError);
  EXPECT_THROW(rank_least_first({{"a", 1}}, 18), report::RankError);
}

TEST(Ranking, SectionTakesTheWorseEdgeAndLeavesOutPlainAndMissedCells) {
  // sdff has the least rising setup but the greatest falling one, so by the worse edge it is last.
  bench::CornerStudy corner;
  corner.cells.push_back(cell("dfxtp", "extracted", 77.4, 140.7, 370.6, 33.98));
  corner.cells.push_back(cell("dfxtp_plain", "plain", -500, -500, 1, 0.01));
  corner.cells.push_back(cell("msff", "own", 21.5, 46.8, 211.6, 26.21));
  corner.cells.push_back(cell("sdff", "own", -35.7, 160.0, 283.0, 30.66));
  auto missed = cell("saff", "own", -90, -90, 100, 1);
  missed.captured = false;
  corner.cells.push_back(missed);

  for (int order = 0; order < 2; ++order) {
    if (order == 1) std::reverse(corner.cells.begin(), corner.cells.end());
    const auto markdown = report::ranking_section(corner);
    const auto setup = cells(row(markdown, "setup, worse edge"));
    ASSERT_EQ(setup.size(), 4u);
    EXPECT_EQ(setup[1], "msff 46.8 < dfxtp 140.7 < sdff 160.0");
    EXPECT_EQ(setup[2], "msff");
    EXPECT_EQ(setup[3], "sdff");
    const auto clock_to_q = cells(row(markdown, "clock-to-Q, worst"));
    EXPECT_EQ(clock_to_q[2], "msff");
    EXPECT_EQ(clock_to_q[3], "dfxtp");
    const auto power = cells(row(markdown, "power, 100 % activity"));
    EXPECT_EQ(power[1], "msff 26.21 < sdff 30.66 < dfxtp 33.98");
    EXPECT_EQ(markdown.find("dfxtp_plain"), std::string::npos);
    EXPECT_NE(markdown.find("Left out because they did not capture: cell_saff."), std::string::npos);
  }
}

TEST(Ranking, QnCountsInClockToQOfACellThatHasIt) {
  // saff's Q is the fastest, but its QN is the slowest output of all.
  bench::CornerStudy corner;
  corner.cells.push_back(cell("msff", "own", 21.5, 46.8, 239.6, 26.21));
  auto saff = cell("saff", "own", -0.6, -15.2, 200.0, 31.92);
  saff.figures.has_qn = true;
  saff.figures.rise.tcqn_s = 184.9e-12;
  saff.figures.fall.tcqn_s = 262.0e-12;
  corner.cells.push_back(saff);
  const auto clock_to_q = cells(row(report::ranking_section(corner), "clock-to-Q, worst"));
  EXPECT_EQ(clock_to_q[1], "msff 239.6 < saff 262.0");

  saff.figures.has_qn = false;
  corner.cells.back() = saff;
  EXPECT_EQ(cells(row(report::ranking_section(corner), "clock-to-Q, worst"))[1], "saff 200.0 < msff 239.6");
}

// ORDER ACROSS CORNERS

namespace {

std::string changes_text(const std::vector<report::OrderChange>& changes) {
  std::string text;
  for (const auto& change : changes)
    text += (text.empty() ? "" : "; ") + report::relation_text(change.first, change.before, change.second) + " -> " +
            report::relation_text(change.first, change.after, change.second);
  return text;
}

}  // namespace

TEST(Ranking, OrderChangesFindSwapsWhicheverOrderTheEntriesCome) {
  const std::vector<Ranked> tt{{"msff", 211.6}, {"saff", 240.7}, {"sdff", 283.0}, {"dfxtp", 370.6}};
  const std::vector<Ranked> ss{{"msff", 320.3}, {"saff", 301.0}, {"sdff", 359.5}, {"dfxtp", 473.6}};
  for (int order = 0; order < 2; ++order) {
    auto before = tt, after = ss;
    if (order == 1) {
      std::reverse(before.begin(), before.end());
      std::reverse(after.begin(), after.end());
    }
    const auto changes = report::order_changes(rank_least_first(before, 1), rank_least_first(after, 1));
    EXPECT_EQ(changes_text(changes), "msff < saff -> saff < msff") << "order " << order;
  }
  EXPECT_TRUE(report::order_changes(rank_least_first(tt, 1), rank_least_first(tt, 1)).empty());
}

TEST(Ranking, ATieIsAChangeAndItsOrderIsNot) {
  // At ff msff and saff print alike, so they tie where tt ranked them apart.
  const auto tt = rank_least_first({{"msff", 211.6}, {"saff", 240.7}, {"sdff", 283.0}}, 1);
  const auto ff = rank_least_first({{"saff", 190.04}, {"msff", 189.96}, {"sdff", 234.0}}, 1);
  EXPECT_EQ(changes_text(report::order_changes(tt, ff)), "msff < saff -> msff = saff");
  EXPECT_EQ(changes_text(report::order_changes(ff, tt)), "saff = msff -> msff < saff");
  // A tie in both, whatever the order of the tied names, is no change.
  const auto ff_other = rank_least_first({{"msff", 189.96}, {"saff", 190.04}, {"sdff", 234.0}}, 1);
  EXPECT_TRUE(report::order_changes(ff, ff_other).empty());
  // One step past the printed resolution is an order again.
  const auto apart = rank_least_first({{"saff", 190.06}, {"msff", 189.96}, {"sdff", 234.0}}, 1);
  EXPECT_EQ(changes_text(report::order_changes(ff, apart)), "saff = msff -> msff < saff");
}

TEST(Ranking, CellsRankedAtOneCornerOnlyAreNotCompared) {
  const auto tt = rank_least_first({{"msff", 1}, {"saff", 2}, {"sdff", 3}}, 1);
  const auto ss = rank_least_first({{"sdff", 1}, {"msff", 2}}, 1);
  EXPECT_EQ(changes_text(report::order_changes(tt, ss)), "msff < sdff -> sdff < msff");
}

TEST(Ranking, CornerSectionSaysWhereTheOrderChanges) {
  bench::StudyResult study;
  const std::vector<Corner> corners{{"tt_025C_1v80", "tt", 1.8, 25}, {"ff_025C_1v80", "ff", 1.8, 25},
                                    {"ss_025C_1v80", "ss", 1.8, 25}};
  for (const auto& point : corners) {
    bench::CornerStudy corner;
    corner.corner = point;
    const bool ss = point.process == "ss";
    corner.cells.push_back(cell("msff", "own", 21.5, 46.8, ss ? 320.3 : 211.6, 26.21));
    corner.cells.push_back(cell("saff", "own", -0.6, -15.2, ss ? 301.0 : 240.7, 31.92));
    auto sdff = cell("sdff", "own", -35.7, -70.2, 283.0, 30.66);
    sdff.captured = point.process != "ff";
    corner.cells.push_back(sdff);
    study.corners.push_back(corner);
  }
  const auto markdown = report::corner_ranking_section(study, corners[0]);
  EXPECT_NE(markdown.find("## Ranking across corners"), std::string::npos);
  EXPECT_NE(markdown.find("- **ff_025C_1v80**: every figure ranks the cells in tt_025C_1v80's order."),
            std::string::npos) << markdown;
  EXPECT_NE(markdown.find("Ranked at only one of the two corners, so not compared: sdff."), std::string::npos)
      << markdown;
  EXPECT_NE(markdown.find("- **ss_025C_1v80**: the order changes from tt_025C_1v80's.\n"
                          "  - clock-to-Q, worst: saff < msff where tt_025C_1v80 has msff < saff."),
            std::string::npos) << markdown;
  // One corner has nothing to compare.
  study.corners.resize(1);
  EXPECT_TRUE(report::corner_ranking_section(study, corners[0]).empty());
}
