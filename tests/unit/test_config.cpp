#include <gtest/gtest.h>

#include <tuple>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include "config.hpp"
#include "spice/kit.hpp"
#include "support.hpp"

namespace {

std::string read_text(const std::filesystem::path& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::filesystem::path write_variant(const std::string& name, const std::string& text) {
  auto path = std::filesystem::temp_directory_path() / ("node_settle_config_" + name + ".toml");
  std::ofstream(path) << text;
  return path;
}

const std::string kConfig = read_text("config/node-settle.toml");

}  // namespace

TEST(Config, ReadsTheProjectConfiguration) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  auto config = ns::load_config("config/node-settle.toml", ".");
  ASSERT_EQ(config.corners.size(), 2u);
  EXPECT_EQ(config.corners[0].process, "tt");
  EXPECT_DOUBLE_EQ(config.corners[0].vdd, 1.8);
  EXPECT_EQ(config.corners[1].name, "tt_025C_0v30");
  EXPECT_EQ(config.corners[1].supply_of, "v_low");
  EXPECT_EQ(config.corners[1].cells, (std::vector<std::string>{"dfxtp", "msff", "sdff", "saff"}));
  EXPECT_EQ(config.cells.size(), 5u);
  EXPECT_EQ(config.ring.stages, 5);
  EXPECT_DOUBLE_EQ(config.bench.period_ns, 3.0);
  EXPECT_TRUE(std::filesystem::exists(config.header_lib()));
}

TEST(Config, UnknownKeyFails) {
  auto path = write_variant("unknown", std::regex_replace(kConfig, std::regex("\\[ring\\]\n"), "[ring]\nstagez = 5\n"));
  EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError);
}

TEST(Config, MissingKeyFails) {
  auto path = write_variant("missing", std::regex_replace(kConfig, std::regex("golden_steps = [0-9]+"), ""));
  EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError);
}

TEST(Config, WrongTypeFails) {
  auto path = write_variant("type", std::regex_replace(kConfig, std::regex("steps = 12"), "steps = \"12\""));
  EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError);
}

TEST(Config, UnknownKitFails) {
  auto path = write_variant("nokit", std::regex_replace(kConfig, std::regex("pdk = \"sky130A\""), "pdk = \"nokit\""));
  EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError);
}

TEST(Config, GarbledFileFails) {
  auto path = write_variant("garbled", "[kit\npdk = ");
  EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError);
}

TEST(Config, ReadsTheDesignPoint) {
  auto config = ns::load_config("config/node-settle.toml", ".");
  EXPECT_EQ(config.design.name, "tt_025C_1v80");
  EXPECT_EQ(config.design.process, "tt");
  EXPECT_DOUBLE_EQ(config.design.vdd, 1.8);
  EXPECT_DOUBLE_EQ(config.design.temp, 25);
  EXPECT_TRUE(ns::same_point(config.design, config.corners.front()));
  EXPECT_TRUE(config.warnings.empty());
}

TEST(Config, CornersWithoutTheDesignPointFail) {
  auto path = write_variant("nodesign", std::regex_replace(kConfig, std::regex("vdd = 1.8\n"), "vdd = 1.62\n"));
  EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError);
}

TEST(Config, CornerNamedTwiceFails) {
  auto path = write_variant("twice", kConfig + "\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"ff\"\nvdd = 1.8\ntemp = 25\n");
  EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError);
}

// A second corner at the design point would run every job twice; its name cannot be the kit's either.
TEST(Config, TwoCornersAtOnePointFail) {
  auto path = write_variant("same", kConfig + "\n[[corner]]\nname = \"typical\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n");
  EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError);
}

// A corner's name is the kit's, made from its point, so a figure cannot carry another corner's name.
TEST(Config, CornerNameMustBeTheKits) {
  for (const auto& [name, process, vdd, temp] :
       {std::tuple{"typical", "tt", "1.8", "25"}, std::tuple{"ff_025C_1v80", "ss", "1.8", "25"},
        std::tuple{"ss_025C_1v80", "ss", "1.8", "27"}, std::tuple{"ss_025C_1v80", "ss", "1.81", "25"},
        std::tuple{"ss_025C_1v80", "ss", "1.805", "25"}, std::tuple{"ss_025C_1v80", "ss", "1.8", "25.5"}}) {
    const std::string corner = std::string("\n[[corner]]\nname = \"") + name + "\"\nprocess = \"" + process +
                               "\"\nvdd = " + vdd + "\ntemp = " + temp + "\n";
    auto path = write_variant("misnamed", kConfig + corner);
    try {
      ns::load_config(path, ".");
      ADD_FAILURE() << "accepted " << name << " for " << process << " " << vdd << " V " << temp << " C";
    } catch (const ns::ConfigError& error) {
      EXPECT_NE(std::string(error.what()).find(name), std::string::npos) << error.what();
    }
  }
}

TEST(Config, KitCornerNames) {
  EXPECT_EQ(ns::kit_corner_name("tt", 25, 1.8), "tt_025C_1v80");
  EXPECT_EQ(ns::kit_corner_name("ss", -40, 1.44), "ss_n40C_1v44");
  EXPECT_EQ(ns::kit_corner_name("ff", 100, 1.95), "ff_100C_1v95");
  EXPECT_EQ(ns::kit_corner_name("tt", 25, 0.74), "tt_025C_0v74");
  EXPECT_EQ(ns::kit_corner_name("tt", 25, 0.3), "tt_025C_0v30");
  EXPECT_THROW(ns::kit_corner_name("tt", 25, 0.745), ns::ConfigError);
  EXPECT_THROW(ns::kit_corner_name("tt", 24.9, 1.8), ns::ConfigError);
}

TEST(Config, ReleaseIncludesTheSampleAndAddsCorners) {
  const auto sample = ns::load_config("config/node-settle.toml", ".");
  const auto release = ns::load_config("config/node-settle-release.toml", ".");
  EXPECT_EQ(release.files.size(), 2u);
  EXPECT_EQ(release.cells.size(), sample.cells.size());
  std::vector<std::string> names;
  for (const auto& corner : release.corners) names.push_back(corner.name);
  EXPECT_EQ(names, (std::vector<std::string>{"tt_025C_1v80", "tt_025C_0v30", "ff_025C_1v80", "ss_025C_1v80",
                                             "ff_025C_0v30", "ss_025C_0v30", "tt_025C_1v00"}));
  // Every study cell is searched at tt, ff and ss, the MSFF at tt by the sample.
  ASSERT_EQ(release.lowest.size(), 4u);
  EXPECT_EQ(release.lowest[0].cells, std::vector<std::string>{"msff"});
  EXPECT_EQ(release.report_folder, "reports/release");
  EXPECT_EQ(sample.report_folder, "reports");
}

TEST(Config, IncludedKeysCannotBeSetTwice) {
  const auto base = write_variant("base", kConfig);
  for (const auto& extra : {std::string("[ring]\nsteps = 3\n"), std::string("[[cell]]\nname = \"x\"\n")}) {
    auto path = write_variant("twice_set", "include = \"" + base.string() + "\"\n" + extra);
    EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError) << extra;
  }
  auto nested = write_variant("nested", "include = \"" + base.string() + "\"\n");
  auto top = write_variant("top", "include = \"" + nested.string() + "\"\n");
  EXPECT_THROW(ns::load_config(top, "."), ns::ConfigError);
  auto missing = write_variant("missing_base", "include = \"config/absent.toml\"\n");
  EXPECT_THROW(ns::load_config(missing, "."), ns::ConfigError);
}

// BAD SETTINGS

TEST(Config, SettingsOutOfRangeFail) {
  for (const auto& [pattern, replacement] : std::vector<std::pair<std::string, std::string>>{
           {"gain = 4.0", "gain = 0"}, {"gain_tolerance = 0.05", "gain_tolerance = 1.0"},
           {"gain_tolerance = 0.05", "gain_tolerance = 0"}, {"vdd = 1.8", "vdd = -1.8"}}) {
    auto path = write_variant("range", std::regex_replace(kConfig, std::regex(pattern), replacement));
    EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError) << replacement;
  }
}

// The gain stage's round count may be left out, and is then 3.
TEST(Config, GainRoundsDefaultsToThreeAndTakesAnIntegerOfAtLeastOne) {
  EXPECT_EQ(ns::load_config(write_variant("rounds_default", kConfig), ".").bench.gain_rounds, 3);
  auto with_rounds = [](const std::string& value) {
    return write_variant("rounds", std::regex_replace(kConfig, std::regex("gain_tolerance = 0.05"),
                                                      "gain_tolerance = 0.05\ngain_rounds = " + value));
  };
  EXPECT_EQ(ns::load_config(with_rounds("1"), ".").bench.gain_rounds, 1);
  EXPECT_EQ(ns::load_config(with_rounds("5"), ".").bench.gain_rounds, 5);
  for (const std::string value : {"0", "-2", "2.5", "\"3\""}) {
    try {
      ns::load_config(with_rounds(value), ".");
      ADD_FAILURE() << "gain_rounds = " << value << " was accepted";
    } catch (const ns::ConfigError& error) {
      EXPECT_NE(std::string(error.what()).find("[bench]"), std::string::npos) << error.what();
      EXPECT_NE(std::string(error.what()).find("gain_rounds"), std::string::npos) << error.what();
      EXPECT_EQ(std::string(error.what()).find("unknown key"), std::string::npos) << error.what();
    }
  }
}

// TEMPERATURE

namespace {

std::vector<std::string> warnings_at(double temp) {
  std::ostringstream corner;
  corner << "\n[[corner]]\nname = \"" << ns::kit_corner_name("tt", temp, 1.8) << "\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = "
         << temp << "\n";
  auto path = write_variant("temp", kConfig + corner.str());
  return ns::load_config(path, ".").warnings;
}

}  // namespace

TEST(Config, TemperatureOutsideTheModelsWarns) {
  EXPECT_TRUE(warnings_at(-40).empty());
  EXPECT_TRUE(warnings_at(125).empty());
  // Corners lie on whole degrees, so one degree past each limit is the nearest case.
  for (double temp : {-41.0, 126.0, 150.0}) {
    const auto warnings = warnings_at(temp);
    ASSERT_EQ(warnings.size(), 1u) << temp;
    EXPECT_NE(warnings[0].find("corner " + ns::kit_corner_name("tt", temp, 1.8)), std::string::npos) << warnings[0];
    EXPECT_NE(warnings[0].find("-40 to 125 C"), std::string::npos) << warnings[0];
  }
}

// KIT

// A second kit made of links to the first: header and models both come from the kit named.
TEST(Config, HeaderAndModelsComeFromTheNamedKit) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk_root, nullptr);
  const auto kit = std::filesystem::path(pdk_root) / "sky130A";
  const auto root = std::filesystem::temp_directory_path() / ("node_settle_twin_" + std::to_string(::getpid()));
  std::filesystem::remove_all(root);
  std::filesystem::create_directories(root / "twin");
  std::filesystem::create_directory_symlink(kit / "libs.ref", root / "twin" / "libs.ref");
  ScopedEnv pdk("PDK_ROOT", root.string());

  auto path = write_variant("twin", std::regex_replace(kConfig, std::regex("pdk = \"sky130A\""), "pdk = \"twin\""));
  auto config = ns::load_config(path, ".");
  const auto twin = (root / "twin").string();
  EXPECT_TRUE(config.header_lib().string().starts_with(twin)) << config.header_lib();
  EXPECT_TRUE(config.model_lib().string().starts_with(twin)) << config.model_lib();

  // The twin has no models yet, so a model section cannot be read from it.
  EXPECT_THROW(ns::spice::section_text(config.model_lib(), "tt"), std::runtime_error);

  std::filesystem::create_directory_symlink(kit / "libs.tech", root / "twin" / "libs.tech");
  const auto models = ns::spice::section_text(config.model_lib(), "tt");
  std::istringstream lines(models);
  int includes = 0;
  for (std::string line; std::getline(lines, line);) {
    if (!line.starts_with(".include ")) continue;
    ++includes;
    EXPECT_TRUE(line.substr(9).starts_with(twin)) << line;
  }
  EXPECT_GT(includes, 0);
  std::filesystem::remove_all(root);
}

// LOAD COPIES

namespace {

// The loader's message for the project configuration with load_copies set to `value`, or "passed".
// Each test names its own file, because ctest runs the tests of this file at once.
std::string load_copies_failure(const std::string& name, const std::string& value) {
  auto path = write_variant(name, std::regex_replace(kConfig, std::regex("load_copies = 4"), "load_copies = " + value));
  try {
    const auto config = ns::load_config(path, ".");
    return "passed with " + std::to_string(config.bench.load_copies);
  } catch (const ns::ConfigError& error) {
    return error.what();
  }
}

}  // namespace

TEST(Config, LoadCopiesBelowOneFail) {
  for (const std::string value : {"0", "-1"}) {
    const auto message = load_copies_failure("copies_below_one", value);
    EXPECT_NE(message.find("node_settle_config_copies_below_one.toml [bench]: load_copies must be at least 1, not " + value),
              std::string::npos)
        << message;
  }
  EXPECT_EQ(load_copies_failure("copies_below_one", "1"), "passed with 1");
}

// A value past int's range once wrapped: 4294967296 became 0 and 4294967297 became 1.
TEST(Config, GarbledLoadCopiesFail) {
  for (const std::string value : {"\"four\"", "4.0", "4294967296", "4294967297", "-4294967295"}) {
    const auto message = load_copies_failure("copies_garbled", value);
    EXPECT_NE(message.find("node_settle_config_copies_garbled.toml [bench]"), std::string::npos) << value << ": " << message;
    EXPECT_NE(message.find("load_copies"), std::string::npos) << value << ": " << message;
  }
}

// A setting of the included file is named with that file, not with the one that includes it.
TEST(Config, BenchSettingOfAnIncludedFileNamesThatFile) {
  const auto base =
      write_variant("included_base", std::regex_replace(kConfig, std::regex("load_copies = 4"), "load_copies = 0"));
  const auto top = write_variant("including", "include = \"" + base.string() + "\"\n\n[report]\nfolder = \"elsewhere\"\n");
  try {
    ns::load_config(top, ".");
    ADD_FAILURE() << "load_copies = 0 in an included file passed";
  } catch (const ns::ConfigError& error) {
    EXPECT_NE(std::string(error.what()).find("node_settle_config_included_base.toml [bench]: load_copies"),
              std::string::npos)
        << error.what();
  }
}

TEST(Config, EachCornerKeepsTheFileThatNamesIt) {
  const auto base = write_variant("corner_base", kConfig);
  const auto top = write_variant(
      "corner_top", "include = \"" + base.string() + "\"\n\n[[corner]]\nname = \"ff_025C_1v80\"\nprocess = \"ff\"\n"
                    "vdd = 1.8\ntemp = 25\n");
  const auto config = ns::load_config(top, ".");
  ASSERT_EQ(config.corner_files.size(), 3u);
  EXPECT_EQ(config.corner_files[0], base);
  EXPECT_EQ(config.corner_files[1], base);
  EXPECT_EQ(config.corner_files[2], top);
}

// SUPPLY SEARCH

TEST(Config, ReadsTheSupplySearch) {
  auto config = ns::load_config("config/node-settle.toml", ".");
  ASSERT_TRUE(config.has_search);
  EXPECT_DOUBLE_EQ(config.search.low_v, 0.30);
  EXPECT_DOUBLE_EQ(config.search.high_v, 1.80);
  EXPECT_EQ(config.search.steps, 8);
  ASSERT_EQ(config.lowest.size(), 1u);
  EXPECT_EQ(config.lowest[0].process, "tt");
  EXPECT_EQ(config.lowest[0].cells, std::vector<std::string>{"msff"});
  EXPECT_EQ(config.ring.calibration_tries, 3);
}

TEST(Config, SearchStepsMustNarrowTheGridToOneInterval) {
  // 150 intervals of 10 mV need 8 halvings; 7 leave two intervals.
  auto seven = write_variant("steps7", std::regex_replace(kConfig, std::regex("\nsteps = 8"), "\nsteps = 7"));
  EXPECT_THROW(ns::load_config(seven, "."), ns::ConfigError);
  auto nine = write_variant("steps9", std::regex_replace(kConfig, std::regex("\nsteps = 8"), "\nsteps = 9"));
  EXPECT_EQ(ns::load_config(nine, ".").search.steps, 9);
}

TEST(Config, SearchSettingsOffTheGridFail) {
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"low_v = 0.30", "low_v = 0.305"},
           {"confirm_mv = 100", "confirm_mv = 105"},
           {"capture_cycles = 4", "capture_cycles = 6"},
           {"capture_cycles = 4", "capture_cycles = 0"},
           {"high_v = 1.80", "high_v = 0.30"},
           {"grid_mv = 10", "grid_mv = 0"}}) {
    auto path = write_variant("search_bad", std::regex_replace(kConfig, std::regex(from), to));
    EXPECT_THROW(ns::load_config(path, "."), ns::ConfigError) << to;
  }
}

TEST(Config, LowestEntriesNameKnownCellsAndProcesses) {
  auto unknown_tag = write_variant("lowest_tag", std::regex_replace(kConfig, std::regex("cells = \\[\"msff\"\\]"), "cells = [\"mssf\"]"));
  EXPECT_THROW(ns::load_config(unknown_tag, "."), ns::ConfigError);
  auto unknown_process = write_variant("lowest_process", std::regex_replace(kConfig, std::regex("\\[\\[lowest\\]\\]\nprocess = \"tt\""), "[[lowest]]\nprocess = \"xx\""));
  EXPECT_THROW(ns::load_config(unknown_process, "."), ns::ConfigError);
  auto twice = write_variant("lowest_twice", kConfig + "\n[[lowest]]\nprocess = \"tt\"\ncells = [\"msff\"]\n");
  EXPECT_THROW(ns::load_config(twice, "."), ns::ConfigError);
  auto no_grid = write_variant("lowest_no_grid", std::regex_replace(kConfig, std::regex("\\[supply_search\\][^\\[]*"), ""));
  EXPECT_THROW(ns::load_config(no_grid, "."), ns::ConfigError);
}

TEST(Config, SupplyOfNeedsASearchAtItsProcess) {
  const std::string corner = "\n[[corner]]\nname = \"ss_025C_0v90\"\nprocess = \"ss\"\nvdd = 0.9\ntemp = 25\n";
  auto unsearched = write_variant("supply_of_ss", kConfig + corner + "supply_of = \"msff\"\n");
  EXPECT_THROW(ns::load_config(unsearched, "."), ns::ConfigError);
  auto v_low = write_variant("supply_of_vlow", kConfig + corner + "supply_of = \"v_low\"\n");
  EXPECT_EQ(ns::load_config(v_low, ".").corners.back().supply_of, "v_low");
  auto other = write_variant("supply_of_other", kConfig + corner + "supply_of = \"v_high\"\n");
  EXPECT_THROW(ns::load_config(other, "."), ns::ConfigError);
  auto no_tt = write_variant("supply_of_no_tt", std::regex_replace(kConfig + corner + "supply_of = \"v_low\"\n",
                                                                  std::regex("\\[\\[lowest\\]\\]\nprocess = \"tt\""), "[[lowest]]\nprocess = \"ff\""));
  EXPECT_THROW(ns::load_config(no_tt, "."), ns::ConfigError);
}

TEST(Config, CornerCellsNameKnownTags) {
  const std::string corner = "\n[[corner]]\nname = \"tt_025C_0v90\"\nprocess = \"tt\"\nvdd = 0.9\ntemp = 25\n";
  auto known = write_variant("corner_cells", kConfig + corner + "cells = [\"msff\"]\n");
  const auto config = ns::load_config(known, ".");
  EXPECT_TRUE(config.benches(config.corners.back(), "msff"));
  EXPECT_FALSE(config.benches(config.corners.back(), "saff"));
  EXPECT_TRUE(config.benches(config.corners.front(), "saff"));
  auto unknown = write_variant("corner_cells_bad", kConfig + corner + "cells = [\"msf\"]\n");
  EXPECT_THROW(ns::load_config(unknown, "."), ns::ConfigError);
  auto empty = write_variant("corner_cells_empty", kConfig + corner + "cells = []\n");
  EXPECT_THROW(ns::load_config(empty, "."), ns::ConfigError);
}

TEST(Config, CalibrationTriesStayInRange) {
  auto zero = write_variant("tries0", std::regex_replace(kConfig, std::regex("steps = 12"), "steps = 12\ncalibration_tries = 0"));
  EXPECT_THROW(ns::load_config(zero, "."), ns::ConfigError);
  auto seven = write_variant("tries7", std::regex_replace(kConfig, std::regex("steps = 12"), "steps = 12\ncalibration_tries = 7"));
  EXPECT_THROW(ns::load_config(seven, "."), ns::ConfigError);
  auto six = write_variant("tries6", std::regex_replace(kConfig, std::regex("steps = 12"), "steps = 12\ncalibration_tries = 6"));
  EXPECT_EQ(ns::load_config(six, ".").ring.calibration_tries, 6);
}
