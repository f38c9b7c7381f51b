#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include "config.hpp"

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
  ASSERT_EQ(config.corners.size(), 1u);
  EXPECT_EQ(config.corners[0].process, "tt");
  EXPECT_DOUBLE_EQ(config.corners[0].vdd, 1.8);
  EXPECT_EQ(config.cells.size(), 3u);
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
