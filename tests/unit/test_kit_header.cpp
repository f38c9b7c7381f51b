#include "liberty/kit_header.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <stdexcept>
#include <string>
#include <utility>

using ns::liberty::HeaderError;
using ns::liberty::KitHeader;

namespace {

const std::filesystem::path cases = std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "tests/cases";
const std::string kit_library = "sky130_fd_sc_hd__tt_025C_1v80";

const std::string short_header = R"(library (short) {
    /* nested group { } and a continued list */
    operating_conditions ("typical") {
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    lu_table_template ("vio_3_3_1") {
        index_1("1, 2, \
                 3");
    }
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    cell ("short__dummy_1") { area : 1.0; }
}
)";

// The short header with one line's text swapped
std::string edited(const std::string& from, const std::string& to) {
  std::string text = short_header;
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the short header");
  return text.replace(at, from.size(), to);
}

void expect_header_error(const std::function<void()>& action, const std::string& named) {
  try {
    action();
    ADD_FAILURE() << "no HeaderError, expected one naming " << named;
  } catch (const HeaderError& error) {
    EXPECT_NE(std::string(error.what()).find(named), std::string::npos) << error.what();
  }
}

std::filesystem::path pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr) throw std::runtime_error("PDK_ROOT is not set");
  return root;
}

}  // namespace

TEST(KitHeader, ReadsKitTypicalHeader) {
  KitHeader kit = ns::liberty::read_kit_header_file(
      ns::liberty::kit_liberty_path(pdk_root(), "sky130A", kit_library));

  EXPECT_EQ(kit.library, kit_library);
  EXPECT_DOUBLE_EQ(kit.time_unit_s, 1e-9);
  EXPECT_DOUBLE_EQ(kit.voltage_unit_v, 1.0);
  EXPECT_DOUBLE_EQ(kit.current_unit_a, 1e-3);
  EXPECT_DOUBLE_EQ(kit.capacitance_unit_f, 1e-12);
  EXPECT_DOUBLE_EQ(kit.leakage_power_unit_w, 1e-9);
  EXPECT_DOUBLE_EQ(kit.pulling_resistance_unit_ohm, 1e3);
  EXPECT_DOUBLE_EQ(kit.input_threshold_pct_rise, 50);
  EXPECT_DOUBLE_EQ(kit.input_threshold_pct_fall, 50);
  EXPECT_DOUBLE_EQ(kit.output_threshold_pct_rise, 50);
  EXPECT_DOUBLE_EQ(kit.output_threshold_pct_fall, 50);
  EXPECT_DOUBLE_EQ(kit.slew_lower_threshold_pct_rise, 20);
  EXPECT_DOUBLE_EQ(kit.slew_lower_threshold_pct_fall, 20);
  EXPECT_DOUBLE_EQ(kit.slew_upper_threshold_pct_rise, 80);
  EXPECT_DOUBLE_EQ(kit.slew_upper_threshold_pct_fall, 80);
  EXPECT_DOUBLE_EQ(kit.slew_derate_from_library, 1.0);
  EXPECT_DOUBLE_EQ(kit.nom_voltage, 1.8);
  EXPECT_DOUBLE_EQ(kit.nom_temperature, 25);
}

TEST(KitHeader, ReadsShortHeader) {
  KitHeader kit = ns::liberty::read_kit_header(short_header);
  EXPECT_EQ(kit.library, "short");
  EXPECT_DOUBLE_EQ(kit.time_unit_s, 1e-9);
  EXPECT_DOUBLE_EQ(kit.slew_upper_threshold_pct_fall, 80);
}

TEST(KitHeader, ParsesUnitPrefixes) {
  std::string text = short_header;
  for (auto [from, to] : {std::pair{"\"1ns\"", "\"100ps\""}, {"\"1V\"", "\"1mV\""},
                          {"\"1mA\"", "\"1uA\""}, {"\"1nW\"", "\"1fW\""},
                          {"\"1kohm\"", "\"10ohm\""}, {"\"pf\"", "\"FF\""}}) {
    text.replace(text.find(from), std::string(from).size(), to);
  }
  KitHeader kit = ns::liberty::read_kit_header(text);
  EXPECT_DOUBLE_EQ(kit.time_unit_s, 1e-10);
  EXPECT_DOUBLE_EQ(kit.voltage_unit_v, 1e-3);
  EXPECT_DOUBLE_EQ(kit.current_unit_a, 1e-6);
  EXPECT_DOUBLE_EQ(kit.leakage_power_unit_w, 1e-15);
  EXPECT_DOUBLE_EQ(kit.pulling_resistance_unit_ohm, 10);
  EXPECT_DOUBLE_EQ(kit.capacitance_unit_f, 1e-15);
}

TEST(KitHeader, MissingThresholdFails) {
  std::filesystem::path file = cases / "header_missing_threshold.lib";
  expect_header_error([&] { ns::liberty::read_kit_header_file(file); },
                      "slew_lower_threshold_pct_fall is missing");
}

TEST(KitHeader, GarbledValueFails) {
  std::filesystem::path file = cases / "header_garbled.lib";
  expect_header_error([&] { ns::liberty::read_kit_header_file(file); },
                      "output_threshold_pct_rise is garbled");
}

TEST(KitHeader, UnknownUnitFails) {
  expect_header_error([] { ns::liberty::read_kit_header(edited("\"1ns\"", "\"1xs\"")); },
                      "time_unit");
  expect_header_error([] { ns::liberty::read_kit_header(edited("\"1ns\"", "\"1nA\"")); },
                      "time_unit");
  expect_header_error([] { ns::liberty::read_kit_header(edited("\"1V\"", "\"0V\"")); },
                      "voltage_unit");
  expect_header_error([] { ns::liberty::read_kit_header(edited("\"pf\"", "\"nf\"")); },
                      "capacitive_load_unit");
}

TEST(KitHeader, ValuesJustPastLimitsFail) {
  const std::pair<std::string, std::string> faults[] = {
      {"input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : -0.5"},
      {"input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 100.5"},
      {"slew_lower_threshold_pct_rise : 20.0", "slew_lower_threshold_pct_rise : 80.0"},
      {"slew_upper_threshold_pct_fall : 80.0", "slew_upper_threshold_pct_fall : 19.5"},
      {"slew_derate_from_library : 1.0", "slew_derate_from_library : 0"},
      {"slew_derate_from_library : 1.0", "slew_derate_from_library : 1.001"},
      {"nom_voltage : 1.8", "nom_voltage : 0"},
  };
  const char* named[] = {"input_threshold_pct_rise", "input_threshold_pct_rise",
                         "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                         "slew_derate_from_library", "slew_derate_from_library", "nom_voltage"};
  for (std::size_t i = 0; i < std::size(faults); ++i) {
    std::string text = edited(faults[i].first, faults[i].second);
    expect_header_error([&] { ns::liberty::read_kit_header(text); }, named[i]);
  }

  // the limits themselves are accepted
  KitHeader kit = ns::liberty::read_kit_header(
      edited("input_threshold_pct_fall : 50.0", "input_threshold_pct_fall : 100"));
  EXPECT_DOUBLE_EQ(kit.input_threshold_pct_fall, 100);
  kit = ns::liberty::read_kit_header(
      edited("input_threshold_pct_fall : 50.0", "input_threshold_pct_fall : 0"));
  EXPECT_DOUBLE_EQ(kit.input_threshold_pct_fall, 0);
}

TEST(KitHeader, ReadsOnlyUpToFirstCell) {
  std::string text = edited("    nom_temperature : 25.0;\n", "");
  std::string moved = "area : 1.0; } nom_temperature : 25.0; cell (b) {";
  text.replace(text.find("area : 1.0;"), 11, moved);
  expect_header_error([&] { ns::liberty::read_kit_header(text); }, "nom_temperature");
}

TEST(KitHeader, SyntaxFaultsFail) {
  const std::string faults[][3] = {
      {"/* nested", "/# nested", "Liberty line 2"},
      {"*/", "", "comment is not closed"},
      {"nom_voltage : 1.8;", "nom_voltage : 1.8", "nom_voltage is not ended"},
      {"nom_voltage : 1.8;", "nom_voltage : 1.8; nom_voltage : 1.8;", "nom_voltage is given"},
      {"library (short)", "libary (short)", "library group is missing"},
  };
  for (const auto& [from, to, named] : faults) {
    std::string text = edited(from, to);
    expect_header_error([&] { ns::liberty::read_kit_header(text); }, named);
  }
  expect_header_error([] { ns::liberty::read_kit_header("library (x) { time_unit : \"1ns; }"); },
                      "string is not closed");
}

TEST(KitHeader, UnknownKitOrLibraryFails) {
  expect_header_error([] { ns::liberty::kit_liberty_path(pdk_root(), "nokit", kit_library); },
                      "nokit");
  for (std::string library : {"sky130_fd_sc_hd__tt_025C_9v99", "sky130_fd_sc_hd"}) {
    expect_header_error([&] { ns::liberty::kit_liberty_path(pdk_root(), "sky130A", library); },
                        "library '" + library + "'");
  }
}
