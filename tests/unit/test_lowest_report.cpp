#include <gtest/gtest.h>

#include "support.hpp"
#include "lowest_support.hpp"

#include "report/study_report.hpp"

using namespace ns;
using bench::PointOutcome;

namespace {

bench::CornerStudy design_corner() {
  bench::CornerStudy corner;
  corner.corner = design_point();
  corner.ring.ratio = 3.8305;
  corner.ring.stage_delay_s = 87.5e-12;
  return corner;
}

// The MSFF at tt at the grid's floor, the SDFF at tt with a clean minimum at 0.74 V, and the SAFF
// at ss bounded by the ring's stop at 0.35 V.
bench::StudyResult searched_study(const SupplySearch& search) {
  bench::StudyResult study;
  study.corners.push_back(design_corner());
  study.lowest.push_back(searched(search, "tt", "msff", captures_from_volts(0.30)));
  study.lowest.push_back(searched(search, "tt", "sdff", captures_from_volts(0.74)));
  study.lowest.push_back(searched(search, "ss", "saff", [](int index) {
    return index <= grid_index(0.35) ? PointOutcome::no_clock : PointOutcome::captured;
  }));
  std::vector<std::pair<std::string, bench::LowestResult>> tt;
  for (const auto& item : study.lowest)
    if (item.process == "tt") tt.push_back({item.cell.tag, item.result});
  study.v_low = bench::v_low(search, tt);
  return study;
}

}  // namespace

TEST(LowestReport, ReportedNamesOfEachSearch) {
  Config config;
  const auto study = searched_study(config.search);
  const auto params = report::lowest_supply_params(study);
  EXPECT_NE(params.find(".param tt_msff_lowest_kind = 2\n.param tt_msff_lowest_v = 0.29999999999999999\n"), std::string::npos) << params;
  EXPECT_EQ(params.find("tt_msff_below_v"), std::string::npos) << params;

  // 3 ns x (1.8 / 0.74)^6 at the found supply and x (1.8 / 0.73)^6 below it
  EXPECT_NE(params.find(".param tt_sdff_lowest_kind = 1\n.param tt_sdff_lowest_v = 0.73999999999999999\n"
                        ".param tt_sdff_lowest_period = " + spice::format_number(3e-9 * std::pow(1.8 / 0.74, 6)) + "\n"
                        ".param tt_sdff_below_v = 0.72999999999999998\n"
                        ".param tt_sdff_below_period = " + spice::format_number(3e-9 * std::pow(1.8 / 0.73, 6)) + "\n"),
            std::string::npos)
      << params;

  // The ring stops below, so that point has no period.
  EXPECT_NE(params.find(".param ss_saff_lowest_kind = 3\n.param ss_saff_lowest_v = 0.35999999999999999\n"), std::string::npos) << params;
  EXPECT_NE(params.find(".param ss_saff_below_v = 0.34999999999999998\n"), std::string::npos) << params;
  EXPECT_EQ(params.find("ss_saff_below_period"), std::string::npos) << params;
}

TEST(LowestReport, FailedSearchHasNoNamesAndIsMarkedFailed) {
  Config config;
  auto study = searched_study(config.search);
  study.lowest[1].concluded = false;
  study.lowest[1].failure = "the capture job of sdff at tt_025C_0v74 failed (deck build/failed/x/deck.sp)";
  EXPECT_EQ(report::lowest_supply_params(study).find("tt_sdff"), std::string::npos);
  const auto section = report::lowest_supply_section(study, config);
  const auto row = section.substr(section.find("| tt      | node_settle__sdff_1"));
  EXPECT_NE(row.substr(0, row.find('\n')).find("failed"), std::string::npos) << section;
  EXPECT_NE(section.find("- sdff at tt: the capture job of sdff at tt_025C_0v74 failed (deck build/failed/x/deck.sp)."),
            std::string::npos)
      << section;
}

TEST(LowestReport, SectionGivesEachSupplyPeriodOutcomeAndVLow) {
  Config config;
  const auto study = searched_study(config.search);
  const auto section = report::lowest_supply_section(study, config);
  EXPECT_NE(section.find("## Lowest supply"), std::string::npos);
  EXPECT_NE(section.find("V_low, the greatest lowest supply at tt, is 0.74 V, set by sdff."), std::string::npos) << section;
  EXPECT_NE(section.find("msff at tt captures at the grid's floor, so its lowest supply is at or below 0.30 V."), std::string::npos)
      << section;
  EXPECT_NE(section.find("saff at ss captures at 0.36 V, and the ring stops at 0.35 V (the ring does not oscillate), so its lowest "
                         "supply is at or below 0.36 V."),
            std::string::npos)
      << section;
  auto row = section.substr(section.find("| tt      | node_settle__sdff_1"));
  row = row.substr(0, row.find('\n'));
  for (const auto* part : {" 0.74 |", " 621 ns |", " 0.73 |", " 674 ns |", " clean minimum ", " 19 |"})
    EXPECT_NE(row.find(part), std::string::npos) << part << "\n" << row;
  EXPECT_NE(section.find("0.30 V (floor, 140 us, captured)"), std::string::npos) << section;
  EXPECT_NE(section.find("0.35 V (step, no clock)"), std::string::npos) << section;
}

TEST(LowestReport, ConfirmationFailureAndTopFailureAreFindings) {
  Config config;
  bench::StudyResult study;
  study.corners.push_back(design_corner());
  study.lowest.push_back(searched(config.search, "tt", "msff", [](int index) {
    if (index == grid_index(1.24)) return PointOutcome::failed;
    return index >= grid_index(0.74) ? PointOutcome::captured : PointOutcome::failed;
  }));
  study.lowest.push_back(searched(config.search, "ff", "saff", [](int) { return PointOutcome::failed; }));
  study.v_low = bench::v_low(config.search, {{"msff", study.lowest[0].result}});
  const auto section = report::lowest_supply_section(study, config);
  EXPECT_NE(section.find("msff at tt captures at 0.74 V but fails above it at 1.24 V, at edge 2, which should leave 1, Q stayed "
                         "low, so 0.74 V is not a clean minimum."),
            std::string::npos)
      << section;
  EXPECT_NE(section.find("saff at ff fails to capture at the top of the grid, 1.80 V: at edge 2"), std::string::npos) << section;
  EXPECT_NE(section.find("V_low is undefined, since msff captures at 0.74 V but not at 1.24 V above it."), std::string::npos)
      << section;
  EXPECT_NE(report::lowest_supply_params(study).find(".param ff_saff_lowest_kind = 5\n"), std::string::npos);
  EXPECT_EQ(report::lowest_supply_params(study).find("ff_saff_lowest_v"), std::string::npos);
}

TEST(LowestReport, NoSearchWritesNothing) {
  Config config;
  bench::StudyResult study;
  study.corners.push_back(design_corner());
  EXPECT_EQ(report::lowest_supply_section(study, config), "");
  EXPECT_EQ(report::lowest_supply_params(study), "");
}
