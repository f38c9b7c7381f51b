#include "spice/error_lines.hpp"

#include <algorithm>
#include <cctype>
#include <regex>
#include <set>
#include <sstream>

#include "spice/statements.hpp"

namespace ns::spice {

namespace {

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

// The first word of a line, in lower case.
std::string first_word(const std::string& line) {
  std::istringstream words(line);
  std::string word;
  words >> word;
  return lower_case(word);
}

// "c.x1.cw2" is the device cw2 inside instance x1.
bool names_device(const std::string& expanded, const std::string& device) {
  if (device.empty()) return false;
  return expanded == device || (expanded.size() > device.size() && expanded.ends_with("." + device));
}

// The name as a whole word of the line, in any case.
bool holds_word(const std::string& line, const std::string& name) {
  const auto text = lower_case(line);
  const auto word = lower_case(name);
  auto part_of_name = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };
  for (auto at = text.find(word); !word.empty() && at != std::string::npos; at = text.find(word, at + 1)) {
    const bool starts = at == 0 || !part_of_name(text[at - 1]);
    const bool ends = at + word.size() == text.size() || !part_of_name(text[at + word.size()]);
    if (starts && ends) return true;
  }
  return false;
}

// 0 for a number no deck reaches
int line_number(const std::string& digits) {
  if (digits.size() > 9) return 0;
  return std::stoi(digits);
}

}  // namespace

std::vector<std::string> inlined_lines_named(const std::string& log, const std::string& deck,
                                             const std::vector<MappedText>& inlined) {
  static const std::regex expansion(R"(in line no\. (\d+) from file \(null\))");
  static const std::regex device(R"(^Error on line (\d+) or its substitute:)");
  static const std::regex expression(R"(^Netlist line no\. (\d+):)");
  static const std::regex undefined(R"(Undefined parameter \[([^\]]+)\])");

  const auto deck_lines = lines_of(deck);
  const auto log_lines = lines_of(log);

  // The deck's line holding the first line of each text, counted from 1.
  std::vector<int> first_lines;
  for (const auto& text : inlined) {
    std::size_t at = deck.find(text.text);
    while (at != std::string::npos && at > 0 && deck[at - 1] != '\n') at = deck.find(text.text, at + 1);
    first_lines.push_back(at == std::string::npos || text.text.empty()
                              ? 0
                              : 1 + static_cast<int>(std::count(deck.begin(), deck.begin() + at, '\n')));
  }

  std::vector<std::string> named;
  std::set<int> seen;
  for (std::size_t k = 0; k < log_lines.size(); ++k) {
    const auto& line = log_lines[k];
    const auto below = k + 1 < log_lines.size() ? log_lines[k + 1] : std::string();
    std::smatch match;
    if (!std::regex_search(line, match, expansion) && !std::regex_search(line, match, device) &&
        !std::regex_search(line, match, expression))
      continue;
    const int number = line_number(match[1]);
    if (number < 1 || number > static_cast<int>(deck_lines.size()) || seen.count(number)) continue;
    const auto& deck_line = deck_lines[number - 1];

    std::smatch name;
    if (std::regex_search(line, device) && !names_device(first_word(below), first_word(deck_line))) continue;
    if (std::regex_search(line, expression) &&
        (!std::regex_search(below, name, undefined) || !holds_word(deck_line, name[1].str())))
      continue;
    seen.insert(number);

    for (std::size_t t = 0; t < inlined.size(); ++t) {
      const int index = number - first_lines[t];
      if (first_lines[t] == 0 || index < 0 || index >= static_cast<int>(inlined[t].origins.size())) continue;
      const auto& origin = inlined[t].origins[index];
      if (origin.line <= 0) continue;
      const auto start = deck_line.find_first_not_of(" \t");
      named.push_back("deck line " + std::to_string(number) + " is " + origin.file.string() + " line " +
                      std::to_string(origin.line) + ": " + (start == std::string::npos ? "" : deck_line.substr(start)));
      break;
    }
  }
  return named;
}

}  // namespace ns::spice
