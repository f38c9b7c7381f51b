#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "support.hpp"
#include "bench/cell_rules.hpp"
#include "bench/sizing.hpp"
#include "bench/study_flow.hpp"

namespace fs = std::filesystem;
using namespace ns;

namespace {

const fs::path source_dir = NODE_SETTLE_SOURCE_DIR;

// The project configuration with its own cells, the MSFF's netlist replaced by the case given.
Config msff_from(const std::string& netlist) {
  auto config = load_config(source_dir / "config/node-settle.toml", source_dir);
  std::erase_if(config.cells, [](const CellEntry& cell) { return cell.view != "own"; });
  for (auto& cell : config.cells) {
    if (cell.tag == "msff") cell.netlist = netlist;
  }
  return config;
}

std::string plan_failure(const Config& config) {
  try {
    bench::check_plan(config, liberty::read_kit_header_file(config.header_lib()));
    return "passed";
  } catch (const std::exception& error) {
    return error.what();
  }
}

void expect_named(const std::string& message, const std::vector<std::string>& fragments) {
  for (const auto& fragment : fragments) EXPECT_NE(message.find(fragment), std::string::npos) << fragment << "\n" << message;
}

}  // namespace

// CELL NETLISTS CHECKED BEFORE THE FIRST JOB

// ww=0.64 leaves the clock inverter's PMOS at the model's default width.
TEST(NetlistPlan, MistypedWidthOnAnOwnCellFails) {
  expect_named(plan_failure(msff_from("tests/cases/msff_ww.spice")),
               {"corner tt_025C_1v80", "cell msff", "msff_ww.spice line 8: Xclk_inv_p has parameter ww"});
}

TEST(NetlistPlan, UnknownParameterOnAnOwnCellFails) {
  expect_named(plan_failure(msff_from("tests/cases/msff_foo.spice")),
               {"cell msff", "msff_foo.spice line 39: Xout_n has parameter foo"});
}

TEST(NetlistPlan, OptionsAboveTheSubcktFails) {
  expect_named(plan_failure(msff_from("tests/cases/msff_options.spice")),
               {"cell msff", "msff_options.spice line 1: .options outside any .subckt"});
}

// The kit's plain and extracted dfxtp_1 pass, and one undeclared parameter on one device fails.
TEST(NetlistPlan, UnknownParameterOnAKitCellFails) {
  auto config = msff_from("cells/node_settle__msff_1.spice");
  config.cells.push_back({"sky130_fd_sc_hd__dfxtp_1", "dfxtp", "tests/fixtures/extracted_sky130_fd_sc_hd__dfxtp_1.spice", "extracted"});
  config.cells.push_back({"sky130_fd_sc_hd__dfxtp_1", "dfxtp_plain", "tests/fixtures/kit_sky130_fd_sc_hd__dfxtp_1.spice", "plain"});
  EXPECT_EQ(plan_failure(config), "passed");
  config.cells.back().netlist = "tests/cases/kit_dfxtp_foo.spice";
  expect_named(plan_failure(config),
               {"corner tt_025C_1v80", "cell dfxtp_plain",
                "kit_dfxtp_foo.spice line 21: X19 has parameter foo, which sky130_fd_pr__pfet_01v8_hvt does not declare"});
}

// The statement check reads included text too, so an included part of an own cell is bound by
// the device rules as well.
TEST(NetlistPlan, IncludedPartOfAnOwnCellFollowsTheRules) {
  TempDir temp("node_settle_rules_");
  write_file(temp.path / "parts/output.spice",
             "* output stage\nXout_n Q slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88\n");
  write_file(temp.path / "cell.spice",
             ".subckt node_settle__x_1 CLK D VGND VNB VPB VPWR Q\n.include parts/output.spice\n.ends\n");
  const auto violations = bench::check_cell_rules(temp.path / "cell.spice");
  ASSERT_EQ(violations.size(), 1u);
  EXPECT_EQ(violations.front().file, temp.path / "parts/output.spice");
  EXPECT_EQ(violations.front().line, 2);
  EXPECT_NE(bench::describe(violations.front()).find("Xout_n has l=0.18 instead of 0.15"), std::string::npos)
      << bench::describe(violations.front());
}

// NGSPICE'S LINE NUMBERS

namespace {

// The failure message of the sizing job of `cell`, whose netlist must not run.
std::string sizing_failure(const CellEntry& cell) {
  const auto config = msff_from("cells/node_settle__msff_1.spice");
  const auto job = bench::plan_input_cap(config, config.design, cell, liberty::read_kit_header_file(config.header_lib()), 2.0);
  TempDir temp("node_settle_errors_");
  try {
    engine::run_jobs({job}, pool_options(temp.path));
  } catch (const engine::JobError& error) {
    return error.what();
  }
  ADD_FAILURE() << "a netlist with a missing node ran";
  return "";
}

}  // namespace

// ngspice names the deck's line ("line no. N from file (null)"); the message names the netlist's.
TEST(NetlistErrors, MissingNodeNamesTheNetlistLine) {
  const CellEntry cell{"node_settle__msff_1", "msff", "tests/cases/msff_missing_node.spice", "own"};
  expect_named(sizing_failure(cell), {"from file (null)", (source_dir / "tests/cases/msff_missing_node.spice").string() +
                                                              " line 8: Xclk_inv_p clkb CLK VPWR sky130_fd_pr__pfet_01v8_hvt"});
}

// The kit check does not count nodes, so a kit netlist's missing node is found by ngspice.
TEST(NetlistErrors, MissingNodeOnAKitCellNamesTheNetlistLine) {
  const CellEntry cell{"sky130_fd_sc_hd__dfxtp_1", "dfxtp_plain", "tests/cases/kit_dfxtp_missing_node.spice", "plain"};
  expect_named(sizing_failure(cell), {(source_dir / "tests/cases/kit_dfxtp_missing_node.spice").string() +
                                      " line 21: X19 a_27_47# CLK VPWR sky130_fd_pr__pfet_01v8_hvt"});
}
