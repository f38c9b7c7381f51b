#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "spice/parser.hpp"

using namespace ns::spice;

namespace {

std::string read_case(const std::string& name) {
  std::ifstream in(std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "tests/cases" / name);
  EXPECT_TRUE(in) << name;
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// The cliff log's own directives: tdq and tcq may fail where cap_q is 0.
DeckDirectives cliff_directives(std::optional<int> records = 5) {
  return DeckDirectives{{{"tdq", "cap_q"}, {"tcq", "cap_q"}}, records};
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto position = text.find(from);
  EXPECT_NE(position, std::string::npos) << from;
  if (position != std::string::npos) text.replace(position, from.size(), to);
  return text;
}

std::string parse_failure(const std::string& log, const DeckDirectives& directives) {
  try {
    parse_log(log, directives);
  } catch (const ParseError& error) {
    return error.what();
  }
  return "accepted";
}

}  // namespace

// REAL LOG ACROSS THE CAPTURE CLIFF

TEST(Parser, CliffLogGivesCapturedAndMissedPoints) {
  const auto records = parse_log(read_case("log_capture_cliff.txt"), cliff_directives());
  ASSERT_EQ(records.size(), 5u);
  EXPECT_DOUBLE_EQ(records[0].at("offset"), 8e-11);
  EXPECT_DOUBLE_EQ(records[0].at("tdq"), 4.18529e-10);
  EXPECT_DOUBLE_EQ(records[2].at("tcq"), 3.84366e-10);
  for (int i : {0, 1, 2}) EXPECT_TRUE(records[i].captured("cap_q")) << i;
  for (int i : {3, 4}) {
    EXPECT_FALSE(records[i].captured("cap_q")) << i;
    EXPECT_FALSE(records[i].has("tdq"));
    EXPECT_THROW(records[i].at("tdq"), ParseError);
  }
  EXPECT_THROW(records[0].captured("cap_d"), ParseError);
}

TEST(Parser, UnlistedFailedMeasureFails) {
  const auto log = read_case("log_capture_cliff.txt");
  const auto message = parse_failure(log, DeckDirectives{{{"tdq", "cap_q"}}, 5});
  EXPECT_NE(message.find("'tcq' failed and may not fail"), std::string::npos) << message;
  EXPECT_NE(parse_failure(log, DeckDirectives{}), "accepted");
}

TEST(Parser, ListedMeasureFailingAtCapturedPointFails) {
  const auto log = read_case("log_capture_cliff.txt");
  const auto record = "NS offset=4E-11 tdq= tcq= cap_q=0";

  // empty values while the flag says captured
  EXPECT_NE(parse_failure(replaced(log, record, "NS offset=4E-11 tdq= tcq= cap_q=1"), cliff_directives()),
            "accepted");

  // ngspice reported the measures failed, yet the record says captured
  const auto captured = parse_failure(
      replaced(log, record, "NS offset=4E-11 tdq=4.3E-10 tcq=3.8E-10 cap_q=1"), cliff_directives());
  EXPECT_NE(captured.find("failed at a point where 'cap_q' is not 0"), std::string::npos) << captured;

  // a stale value beside a failed measure
  const auto stale = parse_failure(
      replaced(log, record, "NS offset=4E-11 tdq=4.3E-10 tcq=3.8E-10 cap_q=0"), cliff_directives());
  EXPECT_NE(stale.find("holds a value"), std::string::npos) << stale;

  // a capture flag other than 0 or 1
  EXPECT_NE(parse_failure(replaced(log, record, "NS offset=4E-11 tdq= tcq= cap_q=1.8"), cliff_directives()),
            "accepted");

  // listed, but with a flag the record does not carry
  EXPECT_NE(parse_failure(log, DeckDirectives{{{"tdq", "cap_q"}, {"tcq", "cap_d"}}, 5}), "accepted");
}

TEST(Parser, WrongRecordCountFails) {
  const auto log = read_case("log_capture_cliff.txt");
  EXPECT_NE(parse_failure(log, cliff_directives(4)), "accepted");
  EXPECT_NE(parse_failure(log, cliff_directives(6)), "accepted");
  EXPECT_EQ(parse_log(log, cliff_directives(std::nullopt)).size(), 5u);
}

TEST(Parser, LogWithoutRecordsFails) {
  const auto log = read_case("log_capture_cliff.txt");
  const auto cut = log.substr(0, log.find("\nNS "));
  const auto message = parse_failure(cut, cliff_directives(std::nullopt));
  EXPECT_NE(message.find("no NS records"), std::string::npos) << message;
  EXPECT_NE(parse_failure("", cliff_directives(std::nullopt)), "accepted");
}

TEST(Parser, GarbledRecordFails) {
  const auto log = read_case("log_capture_cliff.txt");
  const auto record = "NS offset=8E-11 tdq=4.18529E-10 tcq=3.38529E-10 cap_q=1";
  for (const auto* garbled : {"NS offset=8E-11 tdq 4.18529E-10 tcq=3.38529E-10 cap_q=1",
                              "NS offset=8E-11 tdq=4.185.29E-10 tcq=3.38529E-10 cap_q=1",
                              "NS offset=8E-11 tdq=nan tcq=3.38529E-10 cap_q=1",
                              "NS offset=8E-11 tdq=4.18529E-10 tdq=3.38529E-10 cap_q=1",
                              "NS offset=8E-11 Tdq=4.18529E-10 tcq=3.38529E-10 cap_q=1",
                              "NS"})
    EXPECT_NE(parse_failure(replaced(log, record, garbled), cliff_directives()), "accepted") << garbled;
}

TEST(Parser, NgspiceStopsAndErrorsFail) {
  const auto log = read_case("log_capture_cliff.txt");
  const auto anchor = "Note: Simulation executed from .control section";
  for (const auto* line : {"doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted",
                           "    Simulation interrupted due to error!",
                           "ERROR: fatal error in ngspice, exit(1)",
                           "Error: measure  tdq_late  trig(TARG) : out of interval",
                           "Error: &tdqq: no such variable.",
                           " meas tran tdq_late trig v(d) val=0.9 rise=1 failed!"})
    EXPECT_NE(parse_failure(replaced(log, anchor, std::string(line) + "\n" + anchor), cliff_directives()),
              "accepted")
        << line;

  EXPECT_NE(parse_failure(read_case("log_unknown_subckt.txt"), DeckDirectives{}), "accepted");
}

// CACHE TEXT

TEST(Parser, RecordsRoundTrip) {
  const auto records = parse_log(read_case("log_capture_cliff.txt"), cliff_directives());
  const auto again = read_records(format_records(records));
  ASSERT_EQ(again.size(), records.size());
  for (std::size_t i = 0; i < records.size(); ++i) EXPECT_EQ(again[i].values, records[i].values) << i;

  Record exact;
  exact.values["offset"] = 1.0 / 3.0 * 1e-10;
  exact.values["tdq"] = std::nullopt;
  EXPECT_EQ(read_records(format_records({exact}))[0].values, exact.values);
}

TEST(Parser, GarbledCachedResultFails) {
  EXPECT_THROW(read_records(""), ParseError);
  EXPECT_THROW(read_records("NS tdq=4.1E-10\nhalf a li"), ParseError);
  EXPECT_THROW(read_records("NS tdq=4.1E-1x\n"), ParseError);
}
