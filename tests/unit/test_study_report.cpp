#include <gtest/gtest.h>

#include "support.hpp"

#include <fstream>
#include <sstream>

#include "report/study_report.hpp"

using namespace ns;

namespace {

std::string read(const std::filesystem::path& file) {
  std::ifstream in(file);
  EXPECT_TRUE(in) << file;
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

bench::CellStudy saff() {
  bench::CellStudy cell;
  cell.cell = {"node_settle__saff_1", "saff", "cells/node_settle__saff_1.spice", "own"};
  cell.outputs = {"q", "qn"};
  cell.captured = true;
  cell.caps.clk_f = 2.655e-15;
  cell.caps.d_f = 1.954e-15;
  cell.caps.min_inverter_f = 2.350e-15;
  cell.clk_driver = {1.032, 3, 0, 4, 0.726};
  cell.d_driver = {1.208, 4, 0, 4, 0.828};
  auto& f = cell.figures;
  f.has_qn = true;
  f.rise = {0.5e-12, -0.6e-12, 209.2e-12, 208.5e-12, 184.9e-12, 184.2e-12};
  f.fall = {-10e-12, -15.2e-12, 240.7e-12, 225.5e-12, 262.0e-12, 246.8e-12};
  f.gain_clk = 3.996;
  f.gain_d = 3.992;
  f.power_w = 31.92e-6;
  f.power_stable_w = 16.22e-6;
  f.pdp_j = f.power_w * 225.5e-12;
  f.edp_js = f.pdp_j * 225.5e-12;
  return cell;
}

}  // namespace

TEST(StudyReport, QnFiguresOfTheSaffAreReported) {
  TempDir folder("study_report_");
  bench::StudyResult study;
  study.header.input_threshold_pct_rise = 50;
  bench::CornerStudy corner;
  corner.corner = {"tt_025C_1v80", "tt", 1.8, 25};
  corner.ring = {3.8305, 71.7e-12, 71.7e-12, 87.5e-12, {}};
  corner.cells.push_back(saff());
  study.corners.push_back(corner);
  Config config;
  report::RunInfo info{"node-settle run", "abc1234", "2026-12-20 00:00 UTC", 8, 4};

  report::write_study_reports(study, config, info, folder.path);
  const auto markdown = read(folder.path / "study_bench.md");
  EXPECT_NE(markdown.find("clock-to-QN (ps)"), std::string::npos);
  EXPECT_NE(markdown.find("|            184.9 |     184.2 |"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("|            262.0 |     246.8 |"), std::string::npos) << markdown;

  const auto csv = read(folder.path / "study_bench.csv");
  EXPECT_NE(csv.find("tt_025C_1v80,node_settle__saff_1,saff,own,clock_to_qn,rise,1.849"), std::string::npos) << csv;
  EXPECT_NE(csv.find("tt_025C_1v80,node_settle__saff_1,saff,own,d_to_qn,fall,2.468"), std::string::npos) << csv;

  report::write_reported_params(study, folder.path / "reported.spice");
  const auto params = read(folder.path / "reported.spice");
  EXPECT_NE(params.find(".param saff_tcqn_rise = 1.849"), std::string::npos) << params;
  EXPECT_NE(params.find(".param saff_tdqn_fall = 2.468"), std::string::npos) << params;

  // A cell without QN writes neither the table nor the parameters.
  study.corners.front().cells.front().figures.has_qn = false;
  report::write_study_reports(study, config, info, folder.path);
  report::write_reported_params(study, folder.path / "reported.spice");
  EXPECT_EQ(read(folder.path / "study_bench.md").find("clock-to-QN (ps)"), std::string::npos);
  EXPECT_EQ(read(folder.path / "reported.spice").find("tcqn"), std::string::npos);
}

TEST(StudyReport, HeldGlitchPastHalfTheSupplyIsAFinding) {
  TempDir folder("study_report_held_");
  Config config;
  report::RunInfo info{"node-settle run", "abc1234", "2026-12-20 00:00 UTC", 8, 4};
  auto report_with = [&](double q_low_rise, double q_high_fall, double qn_high_rise) {
    bench::StudyResult study;
    bench::CornerStudy corner;
    corner.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    corner.ring = {3.8305, 71.7e-12, 71.7e-12, 87.5e-12, {}};
    auto cell = saff();
    cell.figures.rise.held_q_v = q_low_rise;
    cell.figures.rise.held_qn_v = qn_high_rise;
    cell.figures.fall.held_q_v = q_high_fall;
    cell.figures.fall.held_qn_v = 1.8;
    corner.cells.push_back(cell);
    study.corners.push_back(corner);
    report::write_study_reports(study, config, info, folder.path);
    return read(folder.path / "study_bench.md");
  };

  // Exactly half the supply is no finding, and just past it on Q or on QN is one, for either edge.
  EXPECT_EQ(report_with(0.9, 0.0, 0.0).find("### Findings"), std::string::npos);
  const auto q_dips = report_with(0.89, 0.0, 0.0);
  EXPECT_NE(q_dips.find("rising data at its setup offset (-0.6 ps) over a stored 1 moves an output 50.6 %"),
            std::string::npos) << q_dips;
  EXPECT_NE(report_with(1.8, 0.0, 0.91).find("over a stored 1 moves an output 50.6 %"), std::string::npos);
  EXPECT_NE(report_with(1.8, 0.91, 0.0).find("falling data at its setup offset (-15.2 ps) over a stored 0"),
            std::string::npos);
  EXPECT_NE(q_dips.find("|         0.890 |          0.000 | 50.6 % |"), std::string::npos) << q_dips;
}
