#include "spice/statements.hpp"

#include <algorithm>
#include <cctype>
#include <sstream>

namespace ns::spice {

namespace {

bool blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

bool name_character(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.'; }

}  // namespace

std::string without_comment(const std::string& line) {
  int depth = 0;
  char quote = 0;
  for (std::size_t i = 0; i < line.size(); ++i) {
    const char c = line[i];
    if (quote) {
      if (c == quote) quote = 0;
      continue;
    }
    if (c == '\'' || c == '"') {
      quote = c;
    } else if (c == '{') {
      ++depth;
    } else if (c == '}') {
      depth = std::max(0, depth - 1);
    } else if (depth == 0) {
      const bool after_blank = i == 0 || blank(line[i - 1]);
      if (c == ';' || (c == '$' && after_blank) || (c == '/' && after_blank && i + 1 < line.size() && line[i + 1] == '/'))
        return line.substr(0, i);
    }
  }
  return line;
}

std::string lower_case(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::vector<Statement> statements_of(const MappedText& text) {
  std::vector<Statement> statements;
  std::istringstream lines(text.text);
  std::size_t index = 0;
  for (std::string line; std::getline(lines, line); ++index) {
    const auto origin = index < text.origins.size() ? text.origins[index] : LineOrigin{};
    const auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos || line[first] == '*') continue;
    auto kept = without_comment(line.substr(first));
    while (!kept.empty() && blank(kept.back())) kept.pop_back();
    if (kept.empty()) continue;
    if (kept.front() == '+' && !statements.empty()) {
      const auto rest = kept.find_first_not_of(" \t", 1);
      if (rest != std::string::npos) statements.back().text += ' ' + kept.substr(rest);
      continue;
    }
    statements.push_back({origin, kept});
  }
  return statements;
}

std::vector<Assignment> assignments_of(const std::string& statement) {
  std::vector<Assignment> found;
  int depth = 0;
  char quote = 0;
  for (std::size_t i = 0; i < statement.size(); ++i) {
    const char c = statement[i];
    if (quote) {
      if (c == quote) quote = 0;
      continue;
    }
    if (c == '\'' || c == '"') {
      quote = c;
      continue;
    }
    if (c == '{' || c == '(') ++depth;
    if (c == '}' || c == ')') depth = std::max(0, depth - 1);
    if (c != '=' || depth > 0) continue;
    if (i + 1 < statement.size() && statement[i + 1] == '=') {
      ++i;
      continue;
    }

    // the name ends at the last character before the =, blanks aside
    std::size_t end = i;
    while (end > 0 && blank(statement[end - 1])) --end;
    if (end > 0 && std::string_view("<>!=").find(statement[end - 1]) != std::string_view::npos) continue;
    std::size_t start = end;
    while (start > 0 && name_character(statement[start - 1])) --start;
    if (start == end) continue;
    found.push_back({lower_case(statement.substr(start, end - start)), start});
  }
  return found;
}

std::vector<std::string> statement_words(const std::string& statement) {
  std::istringstream words(statement);
  std::vector<std::string> result;
  for (std::string word; words >> word;) result.push_back(word);
  return result;
}

std::string keyword_of(const std::string& statement) {
  const auto words = statement_words(statement);
  return words.empty() ? "" : lower_case(words.front());
}

}  // namespace ns::spice
