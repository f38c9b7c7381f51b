#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "support.hpp"
#include "bench/netlist.hpp"

namespace fs = std::filesystem;

namespace {

void write(const fs::path& file, const std::string& text) {
  fs::create_directories(file.parent_path());
  std::ofstream(file, std::ios::binary) << text;
}

// The netlist text of cell "x" at cells/sub/x.spice below the folder, or the error.
std::string netlist_or_error(const fs::path& root, const std::string& name = "node_settle__x_1") {
  ns::Config config;
  config.root = root;
  const ns::CellEntry cell{name, "x", "cells/sub/x.spice", "own"};
  try {
    return ns::bench::cell_netlist_text(config, cell);
  } catch (const ns::ConfigError& error) {
    return std::string("error: ") + error.what();
  }
}

}  // namespace

// The deck runs in another folder, so relative paths resolve against the netlist's own folder.
TEST(Netlist, RelativeIncludesAreWrittenIn) {
  TempDir temp("node_settle_netlist_");
  write(temp.path / "shared.spice", "* absolute part\n");
  write(temp.path / "cells/sub/x.spice",
        ".include parts/inner.spice\n.LIB \"../models.lib\" typical\n.include " + (temp.path / "shared.spice").string() +
            "\n.subckt node_settle__x_1 a y\nxi a y inner\n.ends\n");
  write(temp.path / "cells/sub/parts/inner.spice", ".subckt inner a y\n.inc deeper.spice\n.ends\n");
  write(temp.path / "cells/sub/parts/deeper.spice", "r1 a y 1k\n");
  write(temp.path / "cells/models.lib", ".lib fast\nr_fast a 0 1\n.endl fast\n.lib typical\nr_typical a 0 2\n.endl typical\n");

  const auto text = netlist_or_error(temp.path);
  EXPECT_NE(text.find(".subckt inner a y\n"), std::string::npos) << text;
  EXPECT_NE(text.find("r1 a y 1k\n"), std::string::npos) << text;
  EXPECT_NE(text.find("r_typical a 0 2\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("r_fast"), std::string::npos) << text;
  EXPECT_NE(text.find("\n.include " + (temp.path / "shared.spice").string() + "\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("\n.include parts"), std::string::npos) << text;
  EXPECT_EQ(text.find("\n.inc deeper"), std::string::npos) << text;
}

TEST(Netlist, MissingRelativeIncludeNamesFileAndLine) {
  TempDir temp("node_settle_netlist_");
  write(temp.path / "cells/sub/x.spice", "* cell\n.include absent.spice\n.subckt node_settle__x_1 a y\n.ends\n");
  const auto message = netlist_or_error(temp.path);
  EXPECT_NE(message.find("x.spice line 2"), std::string::npos) << message;
  EXPECT_NE(message.find((temp.path / "cells/sub/absent.spice").string()), std::string::npos) << message;
}

TEST(Netlist, MissingSectionFails) {
  TempDir temp("node_settle_netlist_");
  write(temp.path / "cells/sub/x.spice", ".lib models.lib slow\n.subckt node_settle__x_1 a y\n.ends\n");
  write(temp.path / "cells/sub/models.lib", ".lib typical\nr1 a 0 1\n.endl typical\n");
  EXPECT_NE(netlist_or_error(temp.path).find("has no section slow"), std::string::npos);
}

TEST(Netlist, IncludeCycleFails) {
  TempDir temp("node_settle_netlist_");
  write(temp.path / "cells/sub/x.spice", ".include a.spice\n.subckt node_settle__x_1 a y\n.ends\n");
  write(temp.path / "cells/sub/a.spice", ".include b.spice\n");
  write(temp.path / "cells/sub/b.spice", ".include a.spice\n");
  EXPECT_NE(netlist_or_error(temp.path).find("already being included"), std::string::npos);
}

TEST(Netlist, SubcircuitMustBeThere) {
  TempDir temp("node_settle_netlist_");
  write(temp.path / "cells/sub/x.spice", ".SUBCKT\tNODE_SETTLE__X_1 a y\n.ends\n");
  EXPECT_EQ(netlist_or_error(temp.path).find("error"), std::string::npos);
  EXPECT_NE(netlist_or_error(temp.path, "node_settle__x").find("has no subcircuit node_settle__x"), std::string::npos);
  EXPECT_NE(netlist_or_error(temp.path / "nowhere").find("not found"), std::string::npos);
}
