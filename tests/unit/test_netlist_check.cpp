#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "support.hpp"
#include "bench/netlist.hpp"
#include "bench/netlist_check.hpp"
#include "spice/error_lines.hpp"
#include "spice/statements.hpp"

namespace fs = std::filesystem;
using namespace ns;

namespace {

const fs::path source_dir = NODE_SETTLE_SOURCE_DIR;

std::vector<bench::RuleViolation> statements_of_file(const fs::path& netlist) {
  return bench::check_netlist_statements(bench::netlist_lines(netlist));
}

// The statement check of a netlist written from text, as one string.
std::string statement_check(const std::string& text) {
  TempDir temp("node_settle_statements_");
  write_file(temp.path / "cell.spice", text);
  const auto violations = statements_of_file(temp.path / "cell.spice");
  return violations.empty() ? "passed" : bench::describe_all(violations);
}

std::string subckt(const std::string& body) {
  return ".subckt node_settle__x_1 CLK D VGND VNB VPB VPWR Q\n" + body + ".ends\n";
}

const Config& project_config() {
  static const auto config = load_config(source_dir / "config/node-settle.toml", source_dir);
  return config;
}

// The subcircuits of the kit's models for one process, read once for the whole test program.
const bench::DeclaredParameters& kit_models(const std::string& process) {
  static std::map<std::string, bench::DeclaredParameters> read;
  if (!read.count(process)) {
    Corner corner{process + "_025C_1v80", process, 1.8, 25};
    read[process] = bench::model_subcircuits(bench::corner_models(project_config(), corner), project_config().model_lib());
  }
  return read.at(process);
}

std::string instance_check(const std::string& text, const std::string& process = "tt") {
  TempDir temp("node_settle_instances_");
  write_file(temp.path / "cell.spice", text);
  const auto violations = bench::check_instance_parameters(bench::netlist_lines(temp.path / "cell.spice"), kit_models(process));
  return violations.empty() ? "passed" : bench::describe_all(violations);
}

const std::string nfet = "X1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15";

}  // namespace

// STATEMENTS OF A CELL NETLIST

TEST(NetlistStatements, OwnCellsAndKitNetlistsPass) {
  for (const auto& file : {source_dir / "cells/node_settle__msff_1.spice", source_dir / "cells/node_settle__sdff_1.spice",
                           source_dir / "cells/node_settle__saff_1.spice",
                           source_dir / "tests/fixtures/kit_sky130_fd_sc_hd__dfxtp_1.spice",
                           source_dir / "tests/fixtures/extracted_sky130_fd_sc_hd__dfxtp_1.spice"}) {
    for (const auto& violation : statements_of_file(file)) ADD_FAILURE() << bench::describe(violation);
  }
}

TEST(NetlistStatements, OptionsAboveTheSubcktFails) {
  const auto violations = statements_of_file(source_dir / "tests/cases/msff_options.spice");
  ASSERT_EQ(violations.size(), 1u);
  EXPECT_EQ(violations.front().line, 1);
  EXPECT_NE(bench::describe(violations.front()).find("msff_options.spice line 1: .options outside any .subckt"),
            std::string::npos)
      << bench::describe(violations.front());
}

// ngspice applies .options, .temp and .global inside a subcircuit to the whole run.
TEST(NetlistStatements, BenchLinesInsideTheBlockFail) {
  for (const std::string line : {".options reltol=0.05", ".option temp=100", ".opt tnom=50", ".optionsfoo reltol=0.05",
                                 ".temp 100", ".global n1", ".ic v(q)=0", ".nodeset v(q)=0", ".tran 1p 1n", ".end",
                                 ".lib tt"}) {
    const auto message = statement_check(subckt(nfet + "\n" + line + "\n"));
    EXPECT_NE(message.find("cell.spice line 3: "), std::string::npos) << line << ": " << message;
    EXPECT_NE(message.find("inside .subckt node_settle__x_1"), std::string::npos) << line << ": " << message;
  }
}

// .param, .model and .func stay with the subcircuit; outside it they reach the bench.
TEST(NetlistStatements, ScopedLinesPassInsideAndFailOutside) {
  for (const std::string line : {".param k=2", ".model dm d is=1e-14", ".func twice(a) {2*a}", "* .options reltol=0.05",
                                 ".PARAM k = {2*3}"}) {
    EXPECT_EQ(statement_check(subckt(line + "\n" + nfet + "\n")), "passed") << line;
    if (line.front() == '*') continue;
    const auto message = statement_check(line + "\n" + subckt(nfet + "\n"));
    EXPECT_NE(message.find("line 1: "), std::string::npos) << line << ": " << message;
    EXPECT_NE(message.find("outside any .subckt"), std::string::npos) << line << ": " << message;
  }
}

TEST(NetlistStatements, DeviceOutsideTheBlockFails) {
  const auto message = statement_check(subckt(nfet + "\n") + "Rx Q 0 1k\n");
  EXPECT_NE(message.find("line 4: Rx stands outside any .subckt"), std::string::npos) << message;
}

TEST(NetlistStatements, ControlBlockIsNamedOnceAndMustEnd) {
  auto message = statement_check(".control\nset temp = 100\nop\n.endc\n" + subckt(nfet + "\n"));
  EXPECT_NE(message.find("line 1: .control outside any .subckt"), std::string::npos) << message;
  EXPECT_EQ(message.find("line 2"), std::string::npos) << message;
  message = statement_check(subckt(nfet + "\n") + ".control\nop\n");
  EXPECT_NE(message.find("line 4: .control without .endc"), std::string::npos) << message;
}

TEST(NetlistStatements, IncludedTextIsCheckedWithItsOwnFileAndLine) {
  TempDir temp("node_settle_statements_");
  write_file(temp.path / "parts/bench.spice", "* shared settings\n.temp 100\n");
  write_file(temp.path / "absolute.spice", "* settings\n\n.options reltol=0.05\n");
  write_file(temp.path / "cell.spice", ".include parts/bench.spice\n.include " + (temp.path / "absolute.spice").string() +
                                           "\n" + subckt(nfet + "\n"));
  const auto message = bench::describe_all(statements_of_file(temp.path / "cell.spice"));
  EXPECT_NE(message.find((temp.path / "parts/bench.spice").string() + " line 2: .temp outside"), std::string::npos) << message;
  EXPECT_NE(message.find((temp.path / "absolute.spice").string() + " line 3: .options outside"), std::string::npos) << message;
}

TEST(NetlistStatements, GarbledBlocksFail) {
  EXPECT_NE(statement_check(nfet + "\n.ends\n").find("line 2: .ends outside any .subckt"), std::string::npos);
  EXPECT_NE(statement_check(".subckt\n" + nfet + "\n.ends\n").find("line 1: .subckt names no subcircuit"), std::string::npos);
  EXPECT_NE(statement_check(".subckt node_settle__x_1 a\n" + nfet + "\n").find("line 1: .subckt node_settle__x_1 without .ends"),
            std::string::npos);
  EXPECT_NE(statement_check("+ w=1\n" + subckt(nfet + "\n")).find("line 1: continuation line"), std::string::npos);
}

TEST(NetlistStatements, MissingNetlistOrIncludeFails) {
  try {
    bench::netlist_lines(source_dir / "tests/cases/no_such_cell.spice");
    ADD_FAILURE() << "a missing netlist was read";
  } catch (const ConfigError& error) {
    EXPECT_NE(std::string(error.what()).find("no_such_cell.spice not found"), std::string::npos) << error.what();
  }
  TempDir temp("node_settle_statements_");
  write_file(temp.path / "cell.spice", "* cell\n.include " + (temp.path / "absent.spice").string() + "\n");
  try {
    bench::netlist_lines(temp.path / "cell.spice");
    ADD_FAILURE() << "a missing include was read";
  } catch (const ConfigError& error) {
    EXPECT_NE(std::string(error.what()).find("cell.spice line 2 names a missing file"), std::string::npos) << error.what();
  }
}

// INSTANCE PARAMETERS OF KIT NETLISTS

TEST(InstanceParameters, KitDevicesDeclareTheirParameters) {
  const auto& models = kit_models("tt");
  for (const char* device : {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"}) {
    ASSERT_EQ(models.count(device), 1u) << device;
    for (const char* name : {"w", "l"}) EXPECT_EQ(models.at(device).count(name), 1u) << device << " " << name;
  }
  for (const char* name : {"mult", "nf", "ad", "as", "pd", "ps", "sa", "sb", "sd"})
    EXPECT_EQ(models.at("sky130_fd_pr__nfet_01v8").count(name), 1u) << name;
  EXPECT_EQ(models.at("sky130_fd_pr__nfet_01v8").count("ww"), 0u);
}

// The reader skips every line but a few; reading every line of every file gives the same.
TEST(InstanceParameters, ReaderAgreesWithTheWholeText) {
  Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
  const auto models = bench::corner_models(project_config(), corner);
  const auto whole = bench::declared_parameters(spice::expand_includes(models, project_config().model_lib(), true));
  EXPECT_GT(whole.size(), 50u);
  EXPECT_EQ(kit_models("tt"), whole);
}

TEST(InstanceParameters, KitAndExtractedNetlistsPassAtEveryReleaseProcess) {
  for (const std::string process : {"tt", "ff", "ss"}) {
    for (const auto& file : {source_dir / "tests/fixtures/kit_sky130_fd_sc_hd__dfxtp_1.spice",
                             source_dir / "tests/fixtures/extracted_sky130_fd_sc_hd__dfxtp_1.spice"}) {
      for (const auto& violation : bench::check_instance_parameters(bench::netlist_lines(file), kit_models(process)))
        ADD_FAILURE() << process << ": " << bench::describe(violation);
    }
  }
}

TEST(InstanceParameters, UnknownParameterOnAKitDeviceFails) {
  const auto violations = bench::check_instance_parameters(
      bench::netlist_lines(source_dir / "tests/cases/kit_dfxtp_foo.spice"), kit_models("tt"));
  ASSERT_EQ(violations.size(), 1u);
  EXPECT_EQ(violations.front().line, 21);
  EXPECT_EQ(violations.front().device, "X19");
  EXPECT_NE(violations.front().message.find("has parameter foo, which sky130_fd_pr__pfet_01v8_hvt does not declare"),
            std::string::npos)
      << violations.front().message;
}

// m is ngspice's own multiplier and needs no declaration; mult is declared by the kit.
TEST(InstanceParameters, JustPastTheKnownNames) {
  EXPECT_EQ(instance_check(subckt(nfet + " m=2 mult=1 nf=1 sa=0\n")), "passed");
  EXPECT_EQ(instance_check(subckt("X1 Q D VGND VNB sky130_fd_pr__nfet_01v8 W = 0.42 L=0.15 AD={0.42*0.29}\n")), "passed");
  EXPECT_NE(instance_check(subckt(nfet + " mm=2\n")).find("line 2: X1 has parameter mm"), std::string::npos);
  EXPECT_NE(instance_check(subckt(nfet + " ww = 0.42\n")).find("line 2: X1 has parameter ww"), std::string::npos);
  EXPECT_NE(instance_check(subckt("X1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42\n+ l=0.15 foo=3\n"))
                .find("line 2: X1 has parameter foo"),
            std::string::npos);
  EXPECT_EQ(instance_check(subckt(nfet + " $ foo=3\n")), "passed");
}

TEST(InstanceParameters, NetlistSubcircuitDeclaresItsOwn) {
  const std::string inner = ".subckt inner a y k=1 params: j=2\n.param h = {k*2}\nR1 a y {k*1k}\n.ends\n";
  EXPECT_EQ(instance_check(inner + subckt("Xi Q D inner k=3 j=1 h=2 m=2\n")), "passed");
  EXPECT_NE(instance_check(inner + subckt("Xi Q D inner g=3\n")).find("line 6: Xi has parameter g, which inner does not declare"),
            std::string::npos);
}

TEST(InstanceParameters, UnknownOrMissingSubcircuitFails) {
  EXPECT_NE(instance_check(subckt("X1 Q D VGND VNB nokit_nfet w=0.42\n")).find("X1 is an instance of nokit_nfet, which neither"),
            std::string::npos);
  EXPECT_NE(instance_check(subckt("X1 w=0.42\n")).find("line 2: X1 names no subcircuit"), std::string::npos);
}

TEST(InstanceParameters, ReaderTakesOnlyTheNamedSection) {
  TempDir temp("node_settle_models_");
  write_file(temp.path / "m.lib", ".lib fast\n.subckt dev_fast d g s b mult=1\n.param w = 1\n+ l = 1\n.ends\n.endl fast\n"
                                  ".lib slow\n.subckt dev_slow d g s b\n.ends\n.endl slow\n");
  const auto models = bench::model_subcircuits(".lib " + (temp.path / "m.lib").string() + " fast\n", temp.path / "top.lib");
  ASSERT_EQ(models.size(), 1u);
  EXPECT_EQ(models.at("dev_fast"), (std::set<std::string>{"mult", "w", "l"}));
  EXPECT_THROW(bench::model_subcircuits(".lib " + (temp.path / "m.lib").string() + " typical\n", temp.path / "top.lib"),
               ConfigError);
}

TEST(InstanceParameters, MissingOrGarbledModelFileFails) {
  EXPECT_THROW(bench::model_subcircuits(".include " + (source_dir / "tests/cases/no_such_models.spice").string() + "\n",
                                        project_config().model_lib()),
               ConfigError);
  TempDir temp("node_settle_models_");
  write_file(temp.path / "garbled.spice", "* models\n.subckt\n.ends\n");
  try {
    bench::model_subcircuits(".include " + (temp.path / "garbled.spice").string() + "\n", temp.path / "top.lib");
    ADD_FAILURE() << "a .subckt without a name was read";
  } catch (const ConfigError& error) {
    EXPECT_NE(std::string(error.what()).find("garbled.spice line 2: .subckt names no subcircuit"), std::string::npos)
        << error.what();
  }
}

// STATEMENTS AND ASSIGNMENTS

TEST(Statements, ContinuationsJoinAndCommentsGo) {
  spice::MappedText text;
  text.text = "* title\nX1 a b\n\n* note\n+ sub w=1 ; l=2\nR1 a b 1k $ m=2\n";
  for (int line = 1; line <= 6; ++line) text.origins.push_back({"f.spice", line});
  const auto statements = spice::statements_of(text);
  ASSERT_EQ(statements.size(), 2u);
  EXPECT_EQ(statements[0].text, "X1 a b sub w=1");
  EXPECT_EQ(statements[0].origin.line, 2);
  EXPECT_EQ(statements[1].text, "R1 a b 1k");
  EXPECT_EQ(statements[1].origin.line, 6);
}

TEST(Statements, AssignmentsSkipExpressions) {
  std::vector<std::string> names;
  for (const auto& assignment : spice::assignments_of("x1 a b sub W = {k==1 ? 2 : 3} l='a<=b' ad={f(x=1)} nf =2"))
    names.push_back(assignment.name);
  EXPECT_EQ(names, (std::vector<std::string>{"w", "l", "ad", "nf"}));
  EXPECT_TRUE(spice::assignments_of("x1 a b = 3").size() == 1u);
  EXPECT_TRUE(spice::assignments_of("= 3").empty());
}

// Lines of a library section keep their numbers in the library file.
TEST(Statements, OriginsFollowIncludesAndSections) {
  TempDir temp("node_settle_origins_");
  write_file(temp.path / "models.lib", "* lib\n.lib fast\nr_fast a 0 1\n.endl fast\n.lib typical\nr_typical a 0 2\n.endl\n");
  write_file(temp.path / "part.spice", "\nr_part a 0 3\n");
  const auto mapped = spice::expand_includes("* top\n.include part.spice\n.lib models.lib typical\nr_top a 0 4\n",
                                             temp.path / "top.spice", false);
  EXPECT_EQ(mapped.text,
            "* top\n* .include part.spice\n\nr_part a 0 3\n* .lib models.lib typical\nr_typical a 0 2\nr_top a 0 4\n");
  ASSERT_EQ(mapped.origins.size(), 7u);
  auto at = [&](int index) {
    return mapped.origins[index].file.filename().string() + ":" + std::to_string(mapped.origins[index].line);
  };
  EXPECT_EQ(at(1), "top.spice:2");
  EXPECT_EQ(at(3), "part.spice:2");
  EXPECT_EQ(at(5), "models.lib:6");
  EXPECT_EQ(at(6), "top.spice:4");
}

// LINES THAT NGSPICE NAMES

namespace {

// A deck of the template's lines around a netlist of cells/x.spice, as the renderer writes it.
struct InlinedDeck {
  std::string deck;
  spice::MappedText netlist;
};

InlinedDeck inlined_deck() {
  InlinedDeck made;
  made.netlist.text = "* cells/x.spice\n.subckt x a y\nXn y a 0 0 nfet w={wq}\n+ l=1\nCw2 a y 1e-15 foo=3\n.ends\n";
  made.netlist.origins = {{"cells/x.spice", 0}, {"cells/x.spice", 1}, {"cells/x.spice", 2},
                          {"cells/x.spice", 3}, {"cells/x.spice", 4}, {"cells/x.spice", 5}};
  made.deck = "* deck\n.include /kit/models.spice\n" + made.netlist.text + "v1 a 0 1\n.end\n";
  return made;
}

std::vector<std::string> named(const std::string& log) {
  const auto made = inlined_deck();
  return spice::inlined_lines_named(log, made.deck, {made.netlist});
}

}  // namespace

TEST(ErrorLines, ExpansionErrorNamesTheNetlistLine) {
  EXPECT_EQ(named("Error: unknown subckt: x1.xn in y 0 0 x1.nfet\n    in line no. 5 from file (null)\n"),
            (std::vector<std::string>{"deck line 5 is cells/x.spice line 2: Xn y a 0 0 nfet w={wq}"}));
}

TEST(ErrorLines, FirstAndLastLineOfTheNetlistOnly) {
  EXPECT_EQ(named("in line no. 4 from file (null)\n").size(), 1u);
  EXPECT_EQ(named("in line no. 8 from file (null)\n"), (std::vector<std::string>{"deck line 8 is cells/x.spice line 5: .ends"}));
  EXPECT_TRUE(named("in line no. 3 from file (null)\n").empty());   // the comment the renderer writes
  EXPECT_TRUE(named("in line no. 9 from file (null)\n").empty());   // the template's
  EXPECT_TRUE(named("in line no. 5 from file /kit/models.spice\n").empty());
}

TEST(ErrorLines, DeviceErrorNeedsItsDevice) {
  EXPECT_EQ(named("Error on line 7 or its substitute:\n  c.x1.cw2 in out 1e-15 foo=3\n  unknown parameter (foo)\n"),
            (std::vector<std::string>{"deck line 7 is cells/x.spice line 4: Cw2 a y 1e-15 foo=3"}));
  EXPECT_TRUE(named("Error on line 7 or its substitute:\n  c.x1.cw29 in out 1e-15 foo=3\n").empty());
  EXPECT_TRUE(named("Error on line 7 or its substitute:\n").empty());
}

TEST(ErrorLines, ExpressionErrorNeedsItsName) {
  EXPECT_EQ(named("Netlist line no. 5:\nUndefined parameter [wq]\nNetlist line no. 5:\n Formula() error.\n"),
            (std::vector<std::string>{"deck line 5 is cells/x.spice line 2: Xn y a 0 0 nfet w={wq}"}));
  EXPECT_TRUE(named("Netlist line no. 5:\nUndefined parameter [wqx]\n").empty());
  EXPECT_TRUE(named("Netlist line no. 5:\n Formula() error.\n").empty());
}

TEST(ErrorLines, GarbledLogsNameNothing) {
  EXPECT_TRUE(named("").empty());
  EXPECT_TRUE(named("in line no. x from file (null)\n").empty());
  EXPECT_TRUE(named("in line no. 0 from file (null)\n").empty());
  EXPECT_TRUE(named("in line no. 99999999999999999999 from file (null)\n").empty());
  EXPECT_TRUE(named("Error on line 123456 or its substitute:\n  xn\n").empty());
  const auto made = inlined_deck();
  EXPECT_TRUE(spice::inlined_lines_named("in line no. 5 from file (null)\n", "* another deck\n" + std::string(80, '\n'),
                                         {made.netlist})
                  .empty());
}
