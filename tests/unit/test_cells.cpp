#include <gtest/gtest.h>

#include <filesystem>
#include <set>
#include <string>

#include "bench/cell_rules.hpp"

namespace fs = std::filesystem;
using namespace ns;

namespace {

const fs::path source_dir = NODE_SETTLE_SOURCE_DIR;

// The case must break exactly one rule, on `device` at `line`.
void expect_one_violation(const std::string& name, const std::string& device, int line,
                          const std::string& fragment) {
  const auto violations = bench::check_cell_rules(source_dir / "tests/cases" / name);
  ASSERT_EQ(violations.size(), 1u) << name;
  const auto& violation = violations.front();
  EXPECT_EQ(violation.device, device) << bench::describe(violation);
  EXPECT_EQ(violation.line, line) << bench::describe(violation);
  EXPECT_NE(violation.message.find(fragment), std::string::npos) << bench::describe(violation);
  EXPECT_NE(bench::describe(violation).find(name), std::string::npos);
}

}  // namespace

// OWN CELLS

TEST(CellRules, OwnCellsPass) {
  std::set<std::string> checked;
  for (const auto& entry : fs::directory_iterator(source_dir / "cells")) {
    if (entry.path().extension() != ".spice") continue;
    checked.insert(entry.path().filename().string());
    for (const auto& violation : bench::check_cell_rules(entry.path()))
      ADD_FAILURE() << bench::describe(violation);
  }
  for (const char* cell : {"node_settle__msff_1.spice", "node_settle__sdff_1.spice", "node_settle__saff_1.spice"})
    EXPECT_EQ(checked.count(cell), 1u) << cell;
}

// ONE FAULT EACH

TEST(CellRules, WrongDrainPerimeterFails) {
  expect_one_violation("rules_wrong_pd.spice", "Xinv_p", 3, "pd=1.84 instead of 1.86");
}

TEST(CellRules, WidthJustBelowMinimumFails) {
  expect_one_violation("rules_narrow.spice", "Xinv_n", 2, "w=0.41, below 0.42");
}

TEST(CellRules, LongChannelFails) {
  expect_one_violation("rules_long.spice", "Xinv_n", 2, "l=0.18 instead of 0.15");
}

TEST(CellRules, PlainThresholdPfetFails) {
  expect_one_violation("rules_plain_pfet.spice", "Xinv_p", 3, "sky130_fd_pr__pfet_01v8,");
}

TEST(CellRules, NfetBodyOnPmosBiasFails) {
  expect_one_violation("rules_nfet_body.spice", "Xinv_n", 2, "body on vpb instead of vnb");
}

TEST(CellRules, MissingFileFails) {
  const auto missing = source_dir / "tests/cases/no_such_cell.spice";
  const auto violations = bench::check_cell_rules(missing);
  ASSERT_EQ(violations.size(), 1u);
  EXPECT_EQ(violations.front().line, 0);
  EXPECT_TRUE(violations.front().device.empty());
  EXPECT_NE(bench::describe(violations.front()).find("no_such_cell.spice"), std::string::npos);
}
