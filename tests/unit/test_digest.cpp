#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>
#include <tuple>

#include "built_sources.hpp"
#include "config.hpp"
#include "engine/digest.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace ns::engine;

namespace {

void append(const fs::path& file, const std::string& text) {
  std::ofstream(file, std::ios::binary | std::ios::app) << text;
}

const std::string base_config = R"(
[kit]
pdk = "sky130A"
header = "sky130_fd_sc_hd__tt_025C_1v80"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[ring]
stages = 5
fanout = 4
total_width_um = 2.4
ratio_low = 1.0
ratio_high = 4.5
steps = 12

[bench]
period_ns = 3.0
source_slew_ps = 100
load_copies = 4
gain = 4.0
gain_tolerance = 0.05
sweep_first_ps = 400
sweep_last_ps = -150
sweep_points = 24
golden_steps = 8
power_cycles = 4
)";

const std::string own_config = R"(include = "config/base.toml"

[[cell]]
name = "node_settle__own_1"
tag = "own"
netlist = "cells/node_settle__own_1.spice"
view = "own"
)";

// A project and a kit beside it. The kit's tt section includes top.spice, which includes nested.spice.
struct Tree {
  TempDir temp{"node_settle_digest_"};
  fs::path project = temp.path / "project";
  fs::path pdk = temp.path / "pdk";
  fs::path combined = pdk / "sky130A/libs.tech/combined";

  Tree() {
    // PROJECT
    write_file(project / "config/base.toml", base_config);
    write_file(project / "config/node-settle.toml", own_config);
    fs::create_directories(project / "config/ngspice");
    fs::copy_file(fs::path(NODE_SETTLE_SOURCE_DIR) / "config/ngspice/spinit", project / "config/ngspice/spinit");
    write_file(project / "decks/ring_oscillator.sp", "* ring\n*@ records 1\n.end\n");
    write_file(project / "decks/extra/input_cap.sp", "* input cap\n*@ records 1\n.end\n");
    write_file(project / "cells/node_settle__own_1.spice", ".subckt node_settle__own_1 CLK D Q VGND VPWR\n.ends\n");
    write_file(project / "src/main.cpp", "int main() { return 0; }\n");
    write_file(project / "src/engine/flow.cpp", "int flow() { return 1; }\n");
    write_file(project / "CMakeLists.txt", "project(node_settle)\n");
    write_file(project / "Makefile", "build:\n");
    write_file(project / "reports/study_bench.md", "# Study bench\n");
    write_file(project / "build/study_bench/reported.spice", ".param own_setup = 1\n");

    // KIT
    write_file(combined / "sky130.lib.spice", "* combined\n.lib tt\n.param mc_mm_switch=0\n.include models/top.spice\n.endl tt\n");
    write_file(combined / "models/top.spice", "* top\n.include nested.spice\n");
    write_file(combined / "models/nested.spice", ".model nch nmos level=1 vto=0.45\n");
    write_file(pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "library (hd) { }\n");

    // The templates and sources are those git tracks.
    const auto command = "git -C '" + project.string() + "' init -q && git -C '" + project.string() + "' add -A";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("git init failed in " + project.string());
  }

  ns::Config config(const fs::path& root) const {
    ScopedEnv kit("PDK_ROOT", pdk.string());
    return ns::load_config(root / "config/node-settle.toml", root);
  }
  std::string digest(const fs::path& root) const { return input_digest(config(root)); }
  std::string digest() const { return digest(project); }
};

}  // namespace

TEST(Digest, SameTwice) {
  Tree tree;
  const auto first = tree.digest();
  EXPECT_TRUE(std::regex_match(first, std::regex("[0-9a-f]{64}"))) << first;
  EXPECT_EQ(tree.digest(), first);
}

TEST(Digest, ListsEveryInputOnce) {
  Tree tree;
  const auto inputs = digest_inputs(tree.config(tree.project));
  auto has = [&](const std::string& role, const std::string& path) {
    return std::count_if(inputs.begin(), inputs.end(),
                         [&](const DigestInput& input) { return input.role == role && input.path == path; }) == 1;
  };
  EXPECT_TRUE(has("config", "config/base.toml"));
  EXPECT_TRUE(has("config", "config/node-settle.toml"));
  EXPECT_TRUE(has("deck", "decks/extra/input_cap.sp"));
  EXPECT_TRUE(has("netlist", "cells/node_settle__own_1.spice"));
  EXPECT_TRUE(has("source", "src/engine/flow.cpp"));
  EXPECT_TRUE(has("source", "CMakeLists.txt"));
  EXPECT_TRUE(has("models", (tree.combined / "sky130.lib.spice").string()));
  EXPECT_TRUE(has("model", (tree.combined / "models/nested.spice").string()));
  EXPECT_TRUE(has("setup", "ngspice"));
  for (const auto& input : inputs) EXPECT_FALSE(input.path.starts_with("reports/")) << input.path;
  EXPECT_TRUE(std::is_sorted(inputs.begin(), inputs.end(), [](const auto& a, const auto& b) {
    return std::tie(a.role, a.path) < std::tie(b.role, b.path);
  }));
}

TEST(Digest, EveryInputChangesIt) {
  Tree tree;
  for (const auto& file : {tree.project / "cells/node_settle__own_1.spice", tree.project / "decks/ring_oscillator.sp",
                           tree.project / "decks/extra/input_cap.sp", tree.project / "src/engine/flow.cpp",
                           tree.project / "config/base.toml", tree.project / "config/node-settle.toml",
                           tree.project / "Makefile", tree.combined / "models/nested.spice"}) {
    SCOPED_TRACE(file.string());
    const auto before = tree.digest();
    const auto extension = file.extension();
    append(file, extension == ".toml" || file.filename() == "Makefile" ? "# changed\n" : extension == ".cpp" ? "// changed\n" : "* changed\n");
    EXPECT_NE(tree.digest(), before);
  }
}

TEST(Digest, ReportsAndBuildOutputsDoNotChangeIt) {
  Tree tree;
  const auto before = tree.digest();
  append(tree.project / "reports/study_bench.md", "A later run.\n");
  write_file(tree.project / "reports/release/study_bench.md", "# Study bench\n");
  append(tree.project / "build/study_bench/reported.spice", ".param own_hold = 2\n");
  EXPECT_EQ(tree.digest(), before);
}

TEST(Digest, FilesGitDoesNotTrackLeaveIt) {
  // What patch leaves beside a source (design review F7) is in no clean clone.
  Tree tree;
  const auto before = tree.digest();
  write_file(tree.project / "src/engine/flow.cpp.orig", "int flow() { return 2; }\n");
  write_file(tree.project / "decks/ring_oscillator.sp.rej", "* rejected hunk\n");
  EXPECT_EQ(tree.digest(), before);
  // Tracked, it counts.
  ASSERT_EQ(std::system(("git -C '" + tree.project.string() + "' add -f src/engine/flow.cpp.orig").c_str()), 0);
  EXPECT_NE(tree.digest(), before);
}

TEST(Digest, OutsideAGitCheckoutItFails) {
  Tree tree;
  fs::remove_all(tree.project / ".git");
  EXPECT_THROW(tree.digest(), DigestError);
}

TEST(Digest, CopyInAnotherFolderGivesTheSameDigest) {
  Tree tree;
  const auto before = tree.digest();
  const auto copy = tree.temp.path / "elsewhere" / "clone";
  fs::create_directories(copy.parent_path());
  fs::copy(tree.project, copy, fs::copy_options::recursive);
  EXPECT_EQ(tree.digest(copy), before);
}

TEST(Digest, MissingNetlistThrowsNamingIt) {
  Tree tree;
  fs::remove(tree.project / "cells/node_settle__own_1.spice");
  try {
    tree.digest();
    FAIL() << "no error";
  } catch (const DigestError& error) {
    const std::string text = error.what();
    EXPECT_NE(text.find("cell netlist cells/node_settle__own_1.spice"), std::string::npos) << text;
    EXPECT_NE(text.find("missing"), std::string::npos) << text;
  }
}

TEST(Digest, MissingNestedModelFileThrowsNamingIt) {
  Tree tree;
  fs::remove(tree.combined / "models/nested.spice");
  try {
    tree.digest();
    FAIL() << "no error";
  } catch (const DigestError& error) {
    const std::string text = error.what();
    EXPECT_NE(text.find("model file"), std::string::npos) << text;
    EXPECT_NE(text.find((tree.combined / "models/nested.spice").string()), std::string::npos) << text;
  }
}

TEST(Digest, FramingSeparatesPathFromRole) {
  const std::string sha(64, 'a');
  EXPECT_NE(input_digest({{"deck", "a b", sha}}), input_digest({{"deck", "a", sha}, {"deck", "b", sha}}));
  EXPECT_NE(input_digest({{"deck", "a", sha}}), input_digest({{"source", "a", sha}}));
}

// BUILT SOURCES

TEST(Digest, ThisBinaryWasBuiltFromTheTreesSources) {
  // cmake/source_digest.cmake and sources_digest frame the sources alike, so a fresh build agrees.
  const auto config = ns::load_config(fs::path(NODE_SETTLE_SOURCE_DIR) / "config/node-settle.toml", NODE_SETTLE_SOURCE_DIR);
  EXPECT_EQ(sources_digest(digest_inputs(config)), NODE_SETTLE_BUILT_SOURCES);
}

TEST(Digest, SourcesDigestFollowsSourcesAlone) {
  Tree tree;
  const auto before = sources_digest(digest_inputs(tree.config(tree.project)));
  append(tree.project / "decks/ring_oscillator.sp", "* changed\n");
  append(tree.project / "config/base.toml", "# changed\n");
  EXPECT_EQ(sources_digest(digest_inputs(tree.config(tree.project))), before);
  for (const auto& file : {tree.project / "src/engine/flow.cpp", tree.project / "Makefile", tree.project / "CMakeLists.txt"}) {
    const auto now = sources_digest(digest_inputs(tree.config(tree.project)));
    append(file, "# changed\n");
    EXPECT_NE(sources_digest(digest_inputs(tree.config(tree.project))), now) << file;
  }
}
