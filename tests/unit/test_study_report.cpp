#include <gtest/gtest.h>

#include "support.hpp"

#include <fstream>
#include <sstream>

#include "report/study_report.hpp"
#include "spice/ngspice.hpp"

#include <atomic>
#include <map>
#include <set>
#include <regex>
#include <thread>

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
  f.power_leak_w = 215.34e-12;
  f.pdp_j = f.power_w * 225.5e-12;
  f.edp_js = f.pdp_j * 225.5e-12;
  return cell;
}

// The design point with the ring of the tt run and the SAFF's figures.
bench::CornerStudy saff_corner() {
  bench::CornerStudy corner;
  corner.corner = {"tt_025C_1v80", "tt", 1.8, 25};
  corner.ring = {3.8305, 71.7e-12, 71.7e-12, 87.5e-12, {}};
  corner.cells.push_back(saff());
  return corner;
}

}  // namespace

TEST(StudyReport, LeakageIsReportedBesideThePower) {
  TempDir folder("study_report_leak_");
  bench::StudyResult study;
  study.corners.push_back(saff_corner());
  Config config;
  config.design = study.corners.front().corner;
  report::RunInfo info{"node-settle run", "abc1234", "2026-12-20 00:00 UTC", 8, 4};
  report::write_study_reports(study, config, info, folder.path);
  const auto markdown = read(folder.path / "study_bench.md");
  EXPECT_NE(markdown.find("| stable data (uW) | leakage (pW) | PDP (fJ) |"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("|            16.22 |        215.3 |"), std::string::npos) << markdown;
  EXPECT_NE(read(folder.path / "study_bench.csv").find("tt_025C_1v80,node_settle__saff_1,saff,own,power_leak,,2.1534e-10,W"),
            std::string::npos);
  report::write_reported_params(study, config, folder.path / "reported.spice");
  EXPECT_NE(read(folder.path / "reported.spice").find(".param tt_025C_1v80_saff_power_leak = 2.1534e-10\n"),
            std::string::npos);
}

TEST(StudyReport, QnFiguresOfTheSaffAreReported) {
  TempDir folder("study_report_");
  bench::StudyResult study;
  study.header.input_threshold_pct_rise = 50;
  auto corner = saff_corner();
  study.corners.push_back(corner);
  Config config;
  report::RunInfo info{"node-settle run", "abc1234", "2026-12-20 00:00 UTC", 8, 4};

  report::write_study_reports(study, config, info, folder.path);
  const auto markdown = read(folder.path / "study_bench.md");
  EXPECT_NE(markdown.find("clock-to-QN (ps)"), std::string::npos);
  // The method names the rounds the refine deck runs.
  EXPECT_NE(markdown.find("a golden-section search, then the least of 5 points 5.0 ps apart and a least-squares "
                          "parabola through 5 points 2.5 ps apart, each round around the last round's best offset."),
            std::string::npos)
      << markdown;
  EXPECT_NE(markdown.find("|            184.9 |     184.2 |"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("|            262.0 |     246.8 |"), std::string::npos) << markdown;

  const auto csv = read(folder.path / "study_bench.csv");
  EXPECT_NE(csv.find("tt_025C_1v80,node_settle__saff_1,saff,own,clock_to_qn,rise,1.849"), std::string::npos) << csv;
  EXPECT_NE(csv.find("tt_025C_1v80,node_settle__saff_1,saff,own,d_to_qn,fall,2.468"), std::string::npos) << csv;

  config.design = corner.corner;
  report::write_reported_params(study, config, folder.path / "reported.spice");
  const auto params = read(folder.path / "reported.spice");
  EXPECT_NE(params.find(".param tt_025C_1v80_saff_tcqn_rise = 1.849"), std::string::npos) << params;
  EXPECT_NE(params.find(".param tt_025C_1v80_saff_tdqn_fall = 2.468"), std::string::npos) << params;
  EXPECT_NE(params.find(".param saff_tcqn_rise = {tt_025C_1v80_saff_tcqn_rise}"), std::string::npos) << params;

  // A cell without QN writes neither the table nor the parameters.
  study.corners.front().cells.front().figures.has_qn = false;
  report::write_study_reports(study, config, info, folder.path);
  report::write_reported_params(study, config, folder.path / "reported.spice");
  EXPECT_EQ(read(folder.path / "study_bench.md").find("clock-to-QN (ps)"), std::string::npos);
  EXPECT_EQ(read(folder.path / "reported.spice").find("tcqn"), std::string::npos);
}

// A cell that took one gain round leaves the drivers section as it was, and one that took more
// gets its gains by round.
TEST(StudyReport, GainRoundsOfACellSizedAgainAreReported) {
  TempDir folder("study_report_rounds_");
  Config config;
  config.design = {"tt_025C_1v80", "tt", 1.8, 25};
  report::RunInfo info{"node-settle run", "abc1234", "2026-12-20 00:00 UTC", 8, 4};
  auto drivers_section = [&](const std::vector<std::vector<bench::DriverGains>>& rounds) {
    bench::StudyResult study;
    bench::CornerStudy corner;
    corner.corner = config.design;
    corner.ring = {3.8305, 71.7e-12, 71.7e-12, 87.5e-12, {}};
    for (const auto& cell_rounds : rounds) {
      auto cell = saff();
      cell.cell.tag += std::to_string(corner.cells.size());
      cell.gain_rounds = cell_rounds;
      corner.cells.push_back(cell);
    }
    study.corners.push_back(corner);
    report::write_study_reports(study, config, info, folder.path);
    const auto markdown = read(folder.path / "study_bench.md");
    const auto from = markdown.find("### Drivers");
    return markdown.substr(from, markdown.find("### Setup") - from);
  };

  const auto one = drivers_section({{{3.996, 3.992}}});
  EXPECT_EQ(drivers_section({{}}), one);
  EXPECT_EQ(one.find("round"), std::string::npos) << one;
  EXPECT_EQ(one.substr(one.size() - 3), "|\n\n") << one;

  const auto two = drivers_section({{{3.996, 3.992}}, {{4.331, 3.996}, {4.006, 3.996}}});
  EXPECT_NE(two.find("Gains by round: node_settle__saff_1 (own) CLK 4.331 and D 3.996, then CLK 4.006 and D "
                     "3.996.\n\n"),
            std::string::npos)
      << two;
  EXPECT_EQ(two.find("CLK 3.996 and D 3.992"), std::string::npos) << two;
}

// A gain 5 % and a little off 4 is held to its limit at the design point only. At another supply
// the report gives it and says it has no limit there, and lists no finding or failure for it.
TEST(StudyReport, GainAwayFromTheDesignPointIsReportedWithoutALimit) {
  TempDir folder("study_report_gain_");
  Config config;
  config.design = {"tt_025C_1v80", "tt", 1.8, 25};
  report::RunInfo info{"node-settle run", "abc1234", "2026-12-20 00:00 UTC", 8, 4};
  auto drivers_section = [&](const Corner& where) {
    bench::StudyResult study;
    auto corner = saff_corner();
    corner.corner = where;
    corner.cells.front().figures.gain_clk = 4.2001;
    corner.cells.front().figures.gain_d = 3.7999;
    auto& figures = corner.cells.front().figures;
    figures.rise.held_q_v = figures.fall.held_qn_v = where.vdd;
    study.corners.push_back(corner);
    report::write_study_reports(study, config, info, folder.path);
    const auto markdown = read(folder.path / "study_bench.md");
    EXPECT_EQ(markdown.find("### Findings"), std::string::npos) << markdown;
    EXPECT_EQ(markdown.find("failed"), std::string::npos) << markdown;
    const auto from = markdown.find("### Drivers");
    return markdown.substr(from, markdown.find("### Setup") - from);
  };
  const auto design = drivers_section(config.design);
  EXPECT_NE(design.find("it must lie within 5 % of 4, or the run fails."), std::string::npos) << design;
  const auto low = drivers_section({"tt_025C_0v74", "tt", 0.74, 25});
  EXPECT_NE(low.find("the gain here is measured and reported without a limit"), std::string::npos) << low;
  EXPECT_EQ(low.find("or the run fails"), std::string::npos) << low;
  EXPECT_NE(low.find("|          4.200 |"), std::string::npos) << low;
  EXPECT_NE(low.find("|          3.800 |"), std::string::npos) << low;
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

// REPORTED VALUES AT SEVERAL CORNERS

namespace {

// Corners whose every figure differs: corner k's values are k times the SAFF's, and its time
// scale is 1 at 1.8 V and 100 + k elsewhere.
bench::StudyResult study_at(const std::vector<Corner>& corners) {
  bench::StudyResult study;
  for (std::size_t k = 0; k < corners.size(); ++k) {
    const double factor = static_cast<double>(k + 1);
    bench::CornerStudy corner;
    corner.corner = corners[k];
    corner.time_scale = corners[k].vdd == 1.8 ? 1.0 : 100.0 + factor;
    corner.ring = {3.8305 + 0.1 * k, 71.7e-12 * factor, 71.8e-12 * factor, 87.5e-12 * factor, {}};   // the ratio too, for this test
    auto cell = saff();
    cell.caps.clk_f *= factor;
    cell.caps.d_f *= factor;
    cell.caps.min_inverter_f *= factor;
    cell.clk_driver.scale *= factor;
    cell.clk_driver.dummies = static_cast<int>(k + 1);
    cell.d_driver.scale *= factor;
    cell.d_driver.dummies = static_cast<int>(k + 2);
    for (auto* edge : {&cell.figures.rise, &cell.figures.fall}) {
      for (auto* value : {&edge->src_offset_s, &edge->setup_s, &edge->tcq_s, &edge->tdq_s, &edge->tcqn_s, &edge->tdqn_s})
        *value *= factor;
      edge->held_q_v = 0.01 * factor;
      edge->held_qn_v = 1.8 - 0.01 * factor;
    }
    cell.figures.gain_clk *= factor;
    cell.figures.gain_d *= factor;
    cell.figures.power_w *= factor;
    cell.figures.power_stable_w *= factor;
    cell.figures.power_leak_w *= factor;
    corner.cells.push_back(cell);
    study.corners.push_back(corner);
  }
  return study;
}

bench::StudyResult three_corners() {
  return study_at({{"tt_025C_1v80", "tt", 1.8, 25}, {"ff_025C_1v80", "ff", 1.8, 25}, {"ss_025C_1v80", "ss", 1.8, 25}});
}

// Reads every plain name of `params` in ngspice with the deck's vdd and with corner_code set after
// the deck, as signoff sets a corner's params, and returns the values by name, or the log when the
// run fails. The deck sets vdd after the include, or before it where `vdd_first` is set.
std::map<std::string, double> read_plain_names(const std::filesystem::path& params, const std::string& code,
                                               const std::filesystem::path& folder, std::string& log,
                                               const std::string& vdd = "1.8", bool vdd_first = false) {
  const auto text = read(params);
  std::vector<std::string> names;
  const std::regex plain(R"(^\.param ([a-z_]+) = \{)");
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    std::smatch match;
    if (std::regex_search(line, match, plain) && match[1] != "reported_code") names.push_back(match[1]);
  }
  std::ostringstream deck;
  deck << "reading the reported values\n";
  if (vdd_first) deck << ".param vdd = " << vdd << "\n";
  deck << ".include " << params.string() << "\n";
  if (!vdd_first) deck << ".param vdd = " << vdd << "\n";
  for (const auto& name : names) deck << ".csparam read_" << name << " = {" << name << "}\n";
  deck << "v1 n 0 1\nr1 n 0 1\n.control\nop\n";
  for (const auto& name : names) deck << "echo \"VALUE " << name << " $&read_" << name << "\"\n";
  deck << ".endc\n";
  if (!code.empty()) deck << ".param corner_code = " << code << "\n";
  deck << ".end\n";
  const auto output =
      spice::run_ngspice(folder / "run", deck.str(), std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "config/ngspice");
  log = output.log;
  std::map<std::string, double> values;
  const std::regex value(R"(VALUE ([a-z_]+) (\S+))");
  for (auto it = std::sregex_iterator(log.begin(), log.end(), value); it != std::sregex_iterator(); ++it)
    values[(*it)[1]] = std::stod((*it)[2]);
  return values;
}

}  // namespace

TEST(StudyReport, EachCornerCodeReadsItsOwnCornersValues) {
  TempDir folder("study_report_corners_");
  auto study = three_corners();
  Config config;
  config.design = study.corners.front().corner;
  const auto file = folder.path / "reported.spice";
  report::write_reported_params(study, config, file);
  const auto text = read(file);

  // The value each corner's own name holds, as written.
  std::map<std::string, std::map<std::string, double>> written;
  const std::regex own(R"(^\.param (tt|ff|ss)_025C_1v80_([a-z_]+) = (\S+)$)");
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    std::smatch match;
    if (std::regex_match(line, match, own)) written[std::string(match[1]) + "_025C_1v80"][match[2]] = std::stod(match[3]);
  }
  ASSERT_EQ(written.size(), 3u);
  ASSERT_GT(written["ff_025C_1v80"].size(), 30u);

  for (const auto& [name, code] : std::vector<std::pair<std::string, std::string>>{
           {"tt_025C_1v80", ""}, {"tt_025C_1v80", "11800298"}, {"ff_025C_1v80", "21800298"},
           {"ss_025C_1v80", "31800298"}}) {
    std::string log;
    const auto values = read_plain_names(file, code, folder.path, log);
    ASSERT_EQ(values.size(), written[name].size()) << name << " " << code << "\n" << log;
    for (const auto& [key, value] : written[name]) {
      ASSERT_TRUE(values.count(key)) << key;
      EXPECT_NEAR(values.at(key), value, 1e-5 * std::abs(value)) << name << " " << key;
      // Every other corner's value differs, so a name read from another corner fails here. The
      // time scale is 1 at every 1.8 V corner, and the period with it.
      if (key == "time_scale" || key == "bench_period") continue;
      for (const auto& [other, other_values] : written)
        if (other != name) EXPECT_NE(other_values.at(key), value) << other << " " << key;
    }
  }

  // A code that names no corner here stops the run with its error.
  std::string log;
  const auto values = read_plain_names(file, "21800233", folder.path, log);
  EXPECT_TRUE(values.empty()) << log;
  EXPECT_NE(log.find("Error: no reported corner holds this run's supply of 1.8 V at the process and temperature of "
                     "its corner_code; the reported figures hold tt_025C_1v80 (11800298), ff_025C_1v80 (21800298), "
                     "ss_025C_1v80 (31800298)"),
            std::string::npos)
      << log;
}

// The plain names take the corner of corner_code's process and temperature at the deck's own vdd,
// wherever the deck sets it, so a run at 0.74 V with the design point's code reads tt_025C_0v74,
// and one at 0.75 V, which no corner holds, stops naming its supply.
TEST(StudyReport, TheDecksSupplyPicksTheCorner) {
  TempDir folder("study_report_supply_");
  const std::vector<Corner> corners{{"tt_025C_1v80", "tt", 1.8, 25}, {"tt_025C_0v74", "tt", 0.74, 25},
                                    {"ff_025C_0v74", "ff", 0.74, 25}};
  auto study = study_at(corners);
  Config config;
  config.design = corners.front();
  const auto file = folder.path / "reported.spice";
  report::write_reported_params(study, config, file);
  const auto text = read(file);
  EXPECT_NE(text.find(".param tt_025C_1v80_time_scale = 1\n"), std::string::npos) << text;
  EXPECT_NE(text.find(".param tt_025C_1v80_bench_period = 3.0000000000000004e-09\n"), std::string::npos) << text;
  EXPECT_NE(text.find(".param tt_025C_0v74_time_scale = 102\n"), std::string::npos) << text;

  struct Case {
    std::string code, vdd;
    bool vdd_first;
    std::size_t corner;
  };
  for (const auto& run : std::vector<Case>{{"", "1.8", false, 0},
                                           {"", "0.74", false, 1},
                                           {"", "0.74", true, 1},
                                           {"11800298", "0.74", false, 1},
                                           {"20740298", "0.74", false, 2},
                                           {"21800298", "0.74", true, 2}}) {
    SCOPED_TRACE("corner_code " + run.code + ", vdd " + run.vdd);
    std::string log;
    const auto values = read_plain_names(file, run.code, folder.path, log, run.vdd, run.vdd_first);
    ASSERT_FALSE(values.empty()) << log;
    const double factor = static_cast<double>(run.corner + 1);
    EXPECT_NEAR(values.at("saff_power"), 31.92e-6 * factor, 1e-12);
    EXPECT_NEAR(values.at("pn_ratio"), 3.8305 + 0.1 * static_cast<double>(run.corner), 1e-9);
    const double scale = run.corner == 0 ? 1 : 100 + factor;
    EXPECT_NEAR(values.at("time_scale"), scale, 1e-9);
    EXPECT_NEAR(values.at("bench_period"), 3e-9 * scale, 1e-18);
  }

  for (const auto& [code, vdd] : std::vector<std::pair<std::string, std::string>>{
           {"", "0.75"}, {"20740298", "1.8"}, {"30740298", "0.74"}, {"11800233", "0.74"}}) {
    std::string log;
    const auto values = read_plain_names(file, code, folder.path, log, vdd);
    EXPECT_TRUE(values.empty()) << code << " " << vdd;
    EXPECT_NE(log.find("Error: no reported corner holds this run's supply of " + vdd + " V at the process and "
                       "temperature of its corner_code; the reported figures hold tt_025C_1v80 (11800298), "
                       "tt_025C_0v74 (10740298), ff_025C_0v74 (20740298)"),
              std::string::npos)
        << log;
  }
}

// A cell that a corner's cells list leaves out is said to be left out there, never failed or a
// finding, and a direct run at that corner stops saying so.
TEST(StudyReport, ACellACornerDoesNotBenchIsSaidSo) {
  TempDir folder("study_report_not_benched_");
  const std::vector<Corner> corners{{"tt_025C_1v80", "tt", 1.8, 25}, {"tt_025C_0v74", "tt", 0.74, 25}};
  auto study = study_at(corners);
  for (auto& corner : study.corners) {
    auto msff = corner.cells.front();
    msff.cell = {"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
    msff.outputs = {"q"};
    msff.figures.has_qn = false;
    corner.cells.push_back(msff);
    for (auto& cell : corner.cells) {
      cell.figures.rise.held_q_v = cell.figures.fall.held_qn_v = corner.corner.vdd;
      cell.figures.rise.held_qn_v = cell.figures.fall.held_q_v = 0;
    }
  }
  auto& left_out = study.corners.back().cells.back();
  left_out.benched = false;
  left_out.captured = false;
  left_out.figures = {};
  left_out.caps = {};
  study.design_ring = study.corners.front().ring;
  Config config;
  config.design = corners.front();
  report::RunInfo info{"node-settle run", "abc1234", "2026-12-20 00:00 UTC", 8, 4};
  report::write_study_reports(study, config, info, folder.path);
  const auto markdown = read(folder.path / "study_bench.md");
  const auto low = markdown.substr(markdown.find("## tt_025C_0v74"));
  EXPECT_NE(low.find("The configuration's cells list for this corner leaves out node_settle__msff_1 (own), so the "
                     "bench does not run it here and no figure of it is reported at this corner."),
            std::string::npos)
      << low;
  EXPECT_EQ(low.find("| node_settle__msff_1"), std::string::npos) << low;
  EXPECT_EQ(low.find("failed"), std::string::npos) << low;
  EXPECT_EQ(low.find("did not capture"), std::string::npos) << low;
  EXPECT_EQ(low.find("Findings"), std::string::npos) << low;
  EXPECT_NE(markdown.find("| node_settle__msff_1"), std::string::npos);
  EXPECT_NE(low.find("The stage delay here over the design point's (175.0 ps over 87.5 ps) gives a time scale of "
                     "102.000, so the clock period is 3.0 ns x 102.000 = 306.000 ns"),
            std::string::npos)
      << low;
  EXPECT_EQ(markdown.find("time scale"), markdown.find("time scale", markdown.find("## tt_025C_0v74"))) << markdown;
  const auto csv = read(folder.path / "study_bench.csv");
  EXPECT_NE(csv.find("tt_025C_0v74,node_settle__msff_1,msff,own,status,,not benched,"), std::string::npos) << csv;
  EXPECT_EQ(csv.find("tt_025C_0v74,node_settle__msff_1,msff,own,setup"), std::string::npos) << csv;

  const auto file = folder.path / "reported.spice";
  report::write_reported_params(study, config, file);
  const auto params = read(file);
  EXPECT_NE(params.find("* tt_025C_0v74 does not bench msff, which the configuration's cells list for it leaves out\n"),
            std::string::npos)
      << params;
  EXPECT_EQ(params.find("tt_025C_0v74_msff_"), std::string::npos) << params;
  std::string log;
  EXPECT_NEAR(read_plain_names(file, "", folder.path, log, "1.8").at("msff_power"), 31.92e-6, 1e-12) << log;
  EXPECT_TRUE(read_plain_names(file, "", folder.path, log, "0.74").empty()) << log;
  EXPECT_NE(log.find("Error: tt_025C_0v74 does not bench msff, which its cells list leaves out, so their figures "
                     "there do not exist"),
            std::string::npos)
      << log;
  EXPECT_EQ(log.find("did not capture"), std::string::npos) << log;
}

// Where the ring does not oscillate the corner has no time scale: the report says so, its cells'
// figures are failed, and reported.spice holds no ring figure, time scale or period for it.
TEST(StudyReport, ACornerWhoseRingDoesNotOscillateHasNoClock) {
  TempDir folder("study_report_stopped_");
  auto study = study_at({{"tt_025C_1v80", "tt", 1.8, 25}, {"tt_025C_0v30", "tt", 0.3, 25}});
  study.design_ring = study.corners.front().ring;
  auto& stopped = study.corners.back();
  stopped.ring.oscillates = false;
  stopped.time_scale.reset();
  auto& cell = stopped.cells.front();
  cell.captured = false;
  cell.figures = {};
  cell.caps = {};
  // As run_study leaves it: each cell a finding, the ring's figures withheld, and no failed job.
  cell.finding = "at tt_025C_0v30, the ring does not oscillate, so no clock period follows the logic and the bench did not run";
  stopped.ring_failure = "the ring does not oscillate: no calibration try up to a window of 1 s found its cycles at tt_025C_0v30";
  Config config;
  config.design = study.corners.front().corner;
  report::RunInfo info{"node-settle run", "abc1234", "2026-12-20 00:00 UTC", 8, 4};
  report::write_study_reports(study, config, info, folder.path);
  const auto markdown = read(folder.path / "study_bench.md");
  const auto low = markdown.substr(markdown.find("## tt_025C_0v30"));
  EXPECT_NE(low.find("| 3.9305 | no oscillation | no oscillation |   no oscillation |"), std::string::npos) << low;
  EXPECT_NE(low.find("The ring does not oscillate here, so no clock period follows it and the bench did not run."),
            std::string::npos)
      << low;
  EXPECT_NE(low.find("- The ring has no clock here: the ring does not oscillate"), std::string::npos) << low;
  EXPECT_NE(low.find("- node_settle__saff_1 (own) was not benched: at tt_025C_0v30, the ring does not oscillate"),
            std::string::npos)
      << low;
  EXPECT_EQ(low.find("### Failed jobs"), std::string::npos) << low;

  report::write_reported_params(study, config, folder.path / "reported.spice");
  const auto params = read(folder.path / "reported.spice");
  for (const auto* name : {"tt_025C_0v30_ring_stage_delay", "tt_025C_0v30_time_scale", "tt_025C_0v30_bench_period",
                           "tt_025C_0v30_pn_ratio"})
    EXPECT_EQ(params.find(name), std::string::npos) << name;
  EXPECT_NE(params.find(".param tt_025C_1v80_time_scale = 1\n"), std::string::npos) << params;
}

TEST(StudyReport, CornerCodesOfTheReleaseSignOffMatchTheConfiguration) {
  // Every corner of the release configuration but the design point has its code in the sign-off
  // configuration's [[corner]] params, and the sign-off configuration has no corner beyond them.
  const auto release = load_config("config/node-settle-release.toml", NODE_SETTLE_SOURCE_DIR);
  // The release sign-off includes the CI sample's, which holds V_low at tt.
  const auto signoff = read(std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "signoff/node-settle.toml") +
                       read(std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "signoff/node-settle-release.toml");
  // The ring does not oscillate at ss 0.30 V, and the SDFF does not capture at ff 0.30 V, so the
  // direct runs there would stop on the names those corners lack (design review V3); at tt 1.0 V
  // the SAFF misses two direct runs, so that corner is left out and listed in the configuration.
  const std::set<std::string> left_out{"ff_025C_0v30", "ss_025C_0v30", "tt_025C_1v00"};
  std::map<std::string, std::string> listed;
  const std::regex corner(R"re(\[\[corner\]\]\s*name = "([^"]+)"\s*process = "([a-z]+)"\s*vdd = ([0-9.]+)\s*temp = (-?[0-9.]+)\s*params = \{corner_code = ([0-9]+)\})re");
  for (auto it = std::sregex_iterator(signoff.begin(), signoff.end(), corner); it != std::sregex_iterator(); ++it) {
    const Corner read_back{(*it)[1], (*it)[2], std::stod((*it)[3]), std::stod((*it)[4])};
    EXPECT_EQ(read_back.name, kit_corner_name(read_back.process, read_back.temp, read_back.vdd));
    EXPECT_EQ((*it)[5], std::to_string(corner_code(read_back))) << read_back.name;
    listed[read_back.name] = (*it)[5];
  }
  std::size_t others = 0;
  for (const auto& entry : release.corners) {
    if (same_point(entry, release.design) || left_out.count(entry.name)) continue;
    ++others;
    EXPECT_TRUE(listed.count(entry.name)) << entry.name << " has no corner code in signoff/node-settle-release.toml";
  }
  EXPECT_EQ(listed.size(), others) << "the sign-off configuration has a corner the release configuration lacks";
  // A [[corner]] without its code would read the design point's figures, so none may stand there.
  std::size_t tables = 0;
  for (auto at = signoff.find("[[corner]]"); at != std::string::npos; at = signoff.find("[[corner]]", at + 1)) ++tables;
  EXPECT_EQ(tables, listed.size()) << "a [[corner]] of signoff/node-settle-release.toml has no corner_code";
  EXPECT_EQ(corner_code(release.design), 11800298);
}

TEST(StudyReport, FiguresOfAFailedJobAreMarkedAndNeverWritten) {
  // The MSFF's refine failed after its sizing, so its drivers and pins are known and its figures are
  // the defaults, which must not reach any table or parameter. At the second corner the stage-delay
  // job failed as well.
  TempDir folder("study_report_failed_");
  bench::StudyResult study;
  study.header.input_threshold_pct_rise = 50;
  auto corner = saff_corner();
  auto msff = saff();
  msff.cell = {"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
  msff.outputs = {"q"};
  msff.captured = false;
  msff.figures = {};
  msff.failure = "the refine job of msff at tt_025C_1v80 failed (deck build/failed/1-refine-msff-tt_025C_1v80-7/deck.sp)";
  corner.cells.push_back(msff);
  study.corners.push_back(corner);
  auto slow = corner;
  slow.corner = {"ss_025C_1v80", "ss", 1.8, 25};
  slow.ring_failure = "the delay job at ss_025C_1v80 failed (deck build/failed/1-delay--ss_025C_1v80-3/deck.sp)";
  study.corners.push_back(slow);
  study.run.failures = {"job 7 failed", "job 3 failed"};
  Config config;
  config.design = corner.corner;
  report::RunInfo info{"node-settle run", "abc1234", "2026-12-20 00:00 UTC", 8, 4};

  report::write_study_reports(study, config, info, folder.path);
  const auto markdown = read(folder.path / "study_bench.md");
  EXPECT_NE(markdown.find("2 of its jobs failed."), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("| node_settle__msff_1 | own  | rise |     failed |          failed |   failed |"), std::string::npos)
      << markdown;
  EXPECT_EQ(markdown.find("| node_settle__msff_1 | own  | rise |        0.0 |"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("- node_settle__msff_1 (own): the refine job of msff at tt_025C_1v80 failed (deck "
                          "build/failed/1-refine-msff-tt_025C_1v80-7/deck.sp)."),
            std::string::npos)
      << markdown;
  EXPECT_NE(markdown.find("- The ring's figures: the delay job at ss_025C_1v80 failed"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("| failed |      failed |      failed |           failed |"), std::string::npos) << markdown;

  const auto csv = read(folder.path / "study_bench.csv");
  EXPECT_NE(csv.find("tt_025C_1v80,node_settle__msff_1,msff,own,status,,failed,"), std::string::npos) << csv;
  EXPECT_EQ(csv.find("node_settle__msff_1,msff,own,setup"), std::string::npos) << csv;
  EXPECT_EQ(csv.find("node_settle__msff_1,msff,own,CLK_driver_gain"), std::string::npos) << csv;

  report::write_reported_params(study, config, folder.path / "reported.spice");
  const auto params = read(folder.path / "reported.spice");
  EXPECT_EQ(params.find("msff_"), std::string::npos) << params;
  EXPECT_NE(params.find(".param tt_025C_1v80_pn_ratio = "), std::string::npos) << params;
  EXPECT_EQ(params.find("ss_025C_1v80_pn_ratio"), std::string::npos) << params;
  EXPECT_NE(params.find(".csparam reported_corner_incomplete_2 = {reported_code == 31800298}"), std::string::npos) << params;
  EXPECT_NE(params.find("Error: the reported figures at ss_025C_1v80 lack pn_ratio ring_trise ring_tfall ring_stage_delay, because"),
            std::string::npos)
      << params;
  EXPECT_EQ(params.find("reported_corner_incomplete_1"), std::string::npos) << params;
}

// THE METHOD AND THE STUDY'S SETTINGS

namespace {

report::RunInfo made_up_run() {
  report::RunInfo info;
  info.command = "node-settle run";
  info.commit = "abc1234";
  info.date = "2026-12-20 00:00 UTC";
  info.cores = 8;
  info.workers = 4;
  return info;
}

// The report of one SAFF at the design point under `config`.
std::string report_under(Config config, const std::string& folder_name) {
  TempDir folder(folder_name);
  bench::StudyResult study;
  auto corner = saff_corner();
  study.corners.push_back(corner);
  config.design = corner.corner;
  const auto info = made_up_run();
  report::write_study_reports(study, config, info, folder.path);
  return read(folder.path / "study_bench.md");
}

}  // namespace

TEST(StudyReport, MethodWithTheStudysSettingsIsTheStudys) {
  const auto markdown = report_under(Config{}, "study_report_method_");
  EXPECT_NE(markdown.find("The method is the study's (sections 3 and 4): drivers at the ring's P/N ratio sized for an "
                          "electrical gain of 4 by measured input capacitance, 4 load copies on each output (Q, and QN "
                          "where the cell has it), a 3.0 ns clock and 100 % data activity. Setup is"),
            std::string::npos)
      << markdown;
  EXPECT_NE(markdown.find("Five-stage ring, each stage loaded by four inverters, Wp + Wn = "), std::string::npos);
  EXPECT_NE(markdown.find("it must lie within 5 % of 4, or the run fails."), std::string::npos);
  EXPECT_EQ(markdown.find("departs"), std::string::npos);
}

// Each setting of the study changed alone, on both sides of the study's value where it has two,
// and two at once.
TEST(StudyReport, MethodNamesEachDepartureFromTheStudysSettings) {
  struct Case {
    std::string name;
    void (*change)(Config&);
    std::vector<std::string> expected;
  };
  const std::vector<Case> cases{
      {"gain above", [](Config& c) { c.bench.gain = 4.4; },
       {"in its drivers' electrical gain (4.4, the study's 4). The bench has drivers at the ring's P/N ratio sized for "
        "an electrical gain of 4.4 by",
        "it must lie within 5 % of 4.4, or the run fails."}},
      {"gain below", [](Config& c) { c.bench.gain = 3.96; }, {"in its drivers' electrical gain (3.96, the study's 4)."}},
      {"one load copy", [](Config& c) { c.bench.load_copies = 1; },
       {"in its load copies (1 on each output, the study's 4). The bench has drivers",
        "capacitance, 1 load copy on each output (Q, and QN"}},
      {"five load copies", [](Config& c) { c.bench.load_copies = 5; },
       {"in its load copies (5 on each output, the study's 4).", "capacitance, 5 load copies on each output"}},
      {"shorter period", [](Config& c) { c.bench.period_ns = 2.5; },
       {"in its clock period (2.5 ns, the study's 3 ns).", "a 2.5 ns clock and 100 % data activity."}},
      {"period off the printed digit", [](Config& c) { c.bench.period_ns = 3.04; },
       {"in its clock period (3.04 ns, the study's 3 ns).", "a 3.04 ns clock"}},
      {"ring stages", [](Config& c) { c.ring.stages = 7; },
       {"in its ring's stages (7, the study's 5).", "Seven-stage ring, each stage loaded by four inverters"}},
      {"ring fanout", [](Config& c) { c.ring.fanout = 3; },
       {"in the inverters loading each stage of its ring (3, the study's 4).",
        "Five-stage ring, each stage loaded by three inverters"}},
      {"two at once",
       [](Config& c) {
         c.bench.load_copies = 2;
         c.bench.period_ns = 2.5;
       },
       {"in its load copies (2 on each output, the study's 4) and its clock period (2.5 ns, the study's 3 ns). The "
        "bench has drivers"}},
  };
  for (const auto& test : cases) {
    Config config;
    test.change(config);
    const auto markdown = report_under(config, "study_report_departure_");
    EXPECT_NE(markdown.find("The method departs from the study's (sections 3 and 4) in "), std::string::npos)
        << test.name << "\n" << markdown.substr(0, 2000);
    EXPECT_EQ(markdown.find("The method is the study's"), std::string::npos) << test.name;
    for (const auto& text : test.expected)
      EXPECT_NE(markdown.find(text), std::string::npos) << test.name << ": " << text << "\n" << markdown.substr(0, 2000);
  }
}

// WRITING THE REPORTS, REPORTED.SPICE AND CONFIG AS ONE SET

namespace {

struct OldSet {
  std::filesystem::path reports, reported;
  std::vector<std::filesystem::path> files;
  explicit OldSet(const std::filesystem::path& folder) : reports(folder / "reports"), reported(folder / "study_bench") {
    files = {reports / "study_bench.md", reports / "study_bench.csv", reported / "reported.spice", reported / "config"};
    for (const auto& file : files) write_file(file, "old " + file.filename().string() + "\n");
  }
  void expect_unchanged() const {
    for (const auto& file : files) EXPECT_EQ(read(file), "old " + file.filename().string() + "\n") << file;
    EXPECT_EQ(count_files(reports), 2u) << "a temporary is left in " << reports;
    EXPECT_EQ(count_files(reported), 2u) << "a temporary is left in " << reported;
  }
};

}  // namespace

// A corner whose process has no code cannot be written into reported.spice, the last text of the
// set that can fail, so nothing of the set may change.
TEST(StudyReport, SetWriteLeavesEveryOldFileWhenTheLastTextFailsToRender) {
  TempDir folder("study_report_set_");
  const OldSet old(folder.path);
  auto study = three_corners();
  study.corners.resize(1);
  study.corners.front().corner = {"ll_025C_1v80", "ll", 1.8, 25};
  Config config;
  config.design = study.corners.front().corner;
  const auto info = made_up_run();

  EXPECT_THROW(report::write_run_outputs(study, config, info, {old.reports, old.reported, "config/ll.toml"}),
               std::exception);
  old.expect_unchanged();
}

// The folder of reported.spice is a file, so its temporary cannot be made after the reports'
// temporaries were written.
TEST(StudyReport, SetWriteLeavesEveryOldFileWhenATemporaryCannotBeMade) {
  TempDir folder("study_report_set_folder_");
  OldSet old(folder.path);
  const auto blocked = folder.path / "blocked";
  write_file(blocked, "a file where a folder should be\n");
  old.files.resize(2);
  auto study = three_corners();
  Config config;
  config.design = study.corners.front().corner;
  const auto info = made_up_run();

  EXPECT_THROW(report::write_run_outputs(study, config, info, {old.reports, blocked, "config/node-settle.toml"}),
               std::exception);
  for (const auto& file : old.files) EXPECT_EQ(read(file), "old " + file.filename().string() + "\n") << file;
  EXPECT_EQ(count_files(old.reports), 2u);
  EXPECT_EQ(read(blocked), "a file where a folder should be\n");
}

// With the folder in place the same set is written whole.
TEST(StudyReport, SetWriteReplacesEveryFile) {
  TempDir folder("study_report_set_whole_");
  const OldSet old(folder.path);
  auto study = three_corners();
  Config config;
  config.design = study.corners.front().corner;
  const auto info = made_up_run();
  report::write_run_outputs(study, config, info, {old.reports, old.reported, "config/node-settle.toml"});
  EXPECT_EQ(read(old.reported / "config"), "config/node-settle.toml\n");
  EXPECT_NE(read(old.reported / "reported.spice").find(".param corner_code = 11800298"), std::string::npos);
  EXPECT_NE(read(old.reports / "study_bench.md").find("# Study bench"), std::string::npos);
  EXPECT_NE(read(old.reports / "study_bench.csv").find("# Generated by node-settle run; abc1234"), std::string::npos);
  EXPECT_EQ(count_files(old.reports), 2u);
  EXPECT_EQ(count_files(old.reported), 2u);
}

// A rename that fails after another succeeded cannot be undone, so the error lists what changed.
TEST(StudyReport, SetWriteNamesTheFilesReplacedBeforeAFailedRename) {
  TempDir folder("study_report_set_rename_");
  const auto first = folder.path / "first.txt";
  const auto second = folder.path / "second";
  write_file(first, "old\n");
  std::filesystem::create_directories(second / "inside");
  try {
    report::write_text_files({{first, "new\n"}, {second, "new\n"}});
    ADD_FAILURE() << "a rename onto a folder passed";
  } catch (const std::exception& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("the set is mixed"), std::string::npos) << message;
    EXPECT_NE(message.find(first.string()), std::string::npos) << message;
  }
  EXPECT_EQ(read(first), "new\n");
  EXPECT_EQ(count_files(folder.path), 2u) << "a temporary is left behind";
}

// TEMPORARY NAMES

TEST(StudyReport, WritersOfOnePathGetTheirOwnTemporaries) {
  TempDir folder("study_report_temporary_");
  const auto path = folder.path / "study_bench.md";
  const auto first = report::temporary_path(path);
  const auto second = report::temporary_path(path);
  EXPECT_NE(first, second);
  EXPECT_EQ(first.parent_path(), folder.path);
  EXPECT_NE(first.filename().string().find(std::to_string(::getpid())), std::string::npos) << first;

  // Another writer's temporary, under the one name every writer used to take, is left alone.
  auto other = path;
  other += ".tmp";
  write_file(other, "another run's half-written report\n");
  report::write_text_file(path, "this run's report\n");
  EXPECT_EQ(read(path), "this run's report\n");
  ASSERT_TRUE(std::filesystem::exists(other));
  EXPECT_EQ(read(other), "another run's half-written report\n");
}

TEST(StudyReport, FailedWriteRemovesItsTemporary) {
  TempDir folder("study_report_temporary_failed_");
  const auto path = folder.path / "study_bench.md";
  std::filesystem::create_directories(path / "inside");
  EXPECT_THROW(report::write_text_file(path, "text\n"), std::exception);
  EXPECT_EQ(count_files(folder.path), 1u) << "a temporary is left behind";
}

// Two writers of one file at once: each rename brings a whole text, never one writer's
// temporary taken over by the other.
TEST(StudyReport, TwoWritersOfOneFileEachWriteAWholeText) {
  TempDir folder("study_report_temporary_threads_");
  const auto path = folder.path / "study_bench.md";
  const std::string first_text(20000, 'a'), second_text(30000, 'b');
  std::atomic<int> failures{0};
  auto writer = [&](const std::string& text) {
    for (int k = 0; k < 300; ++k) {
      try {
        report::write_text_file(path, text);
      } catch (const std::exception&) {
        ++failures;
      }
    }
  };
  std::thread first(writer, first_text), second(writer, second_text);
  first.join();
  second.join();
  EXPECT_EQ(failures.load(), 0);
  const auto text = read(path);
  EXPECT_TRUE(text == first_text || text == second_text) << text.size() << " characters";
  EXPECT_EQ(count_files(folder.path), 1u);
}
