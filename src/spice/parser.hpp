#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

#include "spice/template.hpp"

namespace ns::spice {

struct ParseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One "NS key=value ..." line echoed by a deck. An empty value is a measure
// that found nothing.
struct Record {
  std::map<std::string, std::optional<double>> values;

  bool has(const std::string& key) const;                // present and not empty
  double at(const std::string& key) const;               // throws ParseError when absent or empty
  bool captured(const std::string& capture_key) const;   // the flag is exactly 1
};

// Reads the records of an ngspice log. Throws ParseError on a garbled record,
// an error line other than a listed measure's failure, an empty value that is
// not listed or whose capture flag is not 0, or a record count other than the
// expected one.
std::vector<Record> parse_log(std::string_view log, const DeckDirectives& directives);

// The same records written back as text, one line each, for the cache.
std::string format_records(const std::vector<Record>& records);
std::vector<Record> read_records(std::string_view text);

}  // namespace ns::spice
