#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "spice/kit.hpp"

namespace fs = std::filesystem;
using namespace ns::spice;

namespace {

fs::path pdk_root() {
  const char* value = std::getenv("PDK_ROOT");
  if (!value || !*value) ADD_FAILURE() << "PDK_ROOT is not set";
  return value ? fs::path(value) : fs::path();
}

fs::path combined_lib() { return pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"; }

}  // namespace

TEST(Kit, TypicalSectionIncludesThirteenFiles) {
  const auto lib = combined_lib();
  const auto text = section_text(lib, "tt");

  int includes = 0, params = 0;
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    if (line.starts_with(".include ")) {
      ++includes;
      const fs::path file = line.substr(9);
      EXPECT_TRUE(file.is_absolute()) << line;
      EXPECT_TRUE(fs::is_regular_file(file)) << line;
    } else if (line.starts_with(".param ")) {
      ++params;
    } else {
      ADD_FAILURE() << "unexpected line: " << line;
    }
  }
  EXPECT_EQ(includes, 13);
  EXPECT_EQ(params, 5);
  EXPECT_NE(text.find("continuous/parameters_fet_tt.spice"), std::string::npos);
  EXPECT_NE(text.find(".param MC_PR_SWITCH=0"), std::string::npos);
}

TEST(Kit, UnknownSectionFails) {
  EXPECT_THROW(section_text(combined_lib(), "nokit"), std::runtime_error);
}

TEST(Kit, MissingLibraryFails) {
  EXPECT_THROW(section_text(fs::temp_directory_path() / "nokit" / "sky130.lib.spice", "tt"),
               std::runtime_error);
}

TEST(Kit, SectionNamingMissingFileFails) {
  const auto folder = fs::temp_directory_path() / "node_settle_kit_missing";
  fs::create_directories(folder);
  const auto lib = folder / "sky130.lib.spice";
  {
    std::ofstream out(lib);
    out << ".lib tt\n.param corner_factor=1\n.include continuous/absent.spice\n.endl tt\n";
  }
  EXPECT_THROW(section_text(lib, "tt"), std::runtime_error);
  fs::remove_all(folder);
}
