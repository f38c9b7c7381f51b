#include "spice/template.hpp"

#include <charconv>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace ns::spice {

namespace {

bool is_name_char(char c) {
  return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
}

std::string_view trim(std::string_view text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string_view::npos) return {};
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

int line_number(std::string_view text, std::size_t position) {
  int line = 1;
  for (std::size_t i = 0; i < position && i < text.size(); ++i)
    if (text[i] == '\n') ++line;
  return line;
}

std::vector<std::string> split_words(std::string_view text) {
  std::vector<std::string> words;
  std::istringstream stream{std::string(text)};
  for (std::string word; stream >> word;) words.push_back(word);
  return words;
}

}  // namespace

std::string render(std::string_view text, const ValueMap& values) {
  std::string out;
  out.reserve(text.size());
  std::size_t position = 0;

  while (position < text.size()) {
    auto open = text.find("{{", position);
    if (open == std::string_view::npos) {
      out.append(text.substr(position));
      break;
    }

    // Take the last two of a run of braces, so "{{{vdd}}*0.5}" keeps the
    // ngspice expression brace in front of the placeholder.
    while (open + 2 < text.size() && text[open + 2] == '{') ++open;
    out.append(text.substr(position, open - position));

    const auto close = text.find("}}", open + 2);
    const auto newline = text.find('\n', open + 2);
    if (close == std::string_view::npos || (newline != std::string_view::npos && newline < close))
      throw RenderError("unclosed {{ on line " + std::to_string(line_number(text, open)));

    const auto name = trim(text.substr(open + 2, close - open - 2));
    if (name.empty())
      throw RenderError("empty placeholder on line " + std::to_string(line_number(text, open)));
    for (char c : name)
      if (!is_name_char(c))
        throw RenderError("bad placeholder {{" + std::string(name) + "}} on line " +
                          std::to_string(line_number(text, open)));

    const auto value = values.find(std::string(name));
    if (value == values.end())
      throw RenderError("placeholder {{" + std::string(name) + "}} has no value (line " +
                        std::to_string(line_number(text, open)) + ")");
    out.append(value->second);
    position = close + 2;
  }
  return out;
}

std::string format_number(double value) {
  if (!std::isfinite(value)) throw RenderError("cannot write a non-finite number into a deck");
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

DeckDirectives read_directives(std::string_view deck_text) {
  DeckDirectives directives;
  std::size_t start = 0;
  int line = 0;

  while (start <= deck_text.size()) {
    auto end = deck_text.find('\n', start);
    if (end == std::string_view::npos) end = deck_text.size();
    const auto text = trim(deck_text.substr(start, end - start));
    start = end + 1;
    ++line;
    if (!text.starts_with("*@")) continue;

    const auto words = split_words(text.substr(2));
    const auto where = " (deck line " + std::to_string(line) + ")";
    if (words.empty()) throw RenderError("empty directive" + where);

    if (words[0] == "may_fail") {
      if (words.size() < 2) throw RenderError("may_fail lists no measure" + where);
      for (std::size_t i = 1; i < words.size(); ++i) {
        const auto colon = words[i].find(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == words[i].size() ||
            words[i].find(':', colon + 1) != std::string::npos)
          throw RenderError("may_fail entry '" + words[i] + "' is not MEASURE:CAPTURE_FLAG" + where);
        directives.may_fail.push_back({words[i].substr(0, colon), words[i].substr(colon + 1)});
      }
    } else if (words[0] == "records") {
      if (words.size() != 2) throw RenderError("records takes one count" + where);
      if (directives.records) throw RenderError("second records directive" + where);
      int count = -1;
      const auto& word = words[1];
      const auto [end_of_number, error] = std::from_chars(word.data(), word.data() + word.size(), count);
      if (error != std::errc() || end_of_number != word.data() + word.size() || count < 1)
        throw RenderError("records count '" + word + "' is not a positive integer" + where);
      directives.records = count;
    } else {
      throw RenderError("unknown directive '" + words[0] + "'" + where);
    }
  }
  return directives;
}

}  // namespace ns::spice
