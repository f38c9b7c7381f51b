#include "spice/inline.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <tuple>
#include <utility>
#include <vector>

namespace ns::spice {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// Words of a dot line, where a quoted path may hold blanks.
std::vector<std::string> words_of(const std::string& line) {
  std::vector<std::string> words;
  std::size_t i = 0;
  while (i < line.size()) {
    while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
    if (i >= line.size()) break;
    if (line[i] == '"' || line[i] == '\'') {
      const char quote = line[i];
      const auto close = line.find(quote, i + 1);
      const auto end = close == std::string::npos ? line.size() : close;
      words.push_back(line.substr(i + 1, end - i - 1));
      i = end + 1;
    } else {
      const auto start = i;
      while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i]))) ++i;
      words.push_back(line.substr(start, i - start));
    }
  }
  return words;
}

}  // namespace

std::optional<IncludeLine> read_include_line(const std::string& line) {
  const auto start = line.find_first_not_of(" \t");
  if (start == std::string::npos || line[start] != '.') return std::nullopt;
  const auto words = words_of(line.substr(start));
  const auto keyword = lower(words[0]);

  IncludeLine read;
  if (keyword.starts_with(".inc")) {
    if (words.size() < 2 || words[1].empty()) throw IncludeError("'" + line + "' names no file");
    read.kind = IncludeLine::Kind::include;
    read.path = words[1];
    return read;
  }
  if (keyword == ".lib") {
    if (words.size() < 2) throw IncludeError("'" + line + "' names neither a file nor a section");
    const bool comment = words.size() >= 3 && (words[2].starts_with(";") || words[2].starts_with("$"));
    if (words.size() == 2 || comment) {
      read.kind = IncludeLine::Kind::section_start;
      read.section = lower(words[1]);
    } else {
      read.kind = IncludeLine::Kind::library;
      read.path = words[1];
      read.section = lower(words[2]);
    }
    return read;
  }
  if (keyword == ".endl") {
    read.kind = IncludeLine::Kind::section_end;
    return read;
  }
  return std::nullopt;
}

namespace {

std::string read_text(const fs::path& file, const std::string& where) {
  std::ifstream in(file, std::ios::binary);
  if (!in) throw IncludeError(where + " names a missing file " + file.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// The lines between ".lib SECTION" and its ".endl", and the number of the first of them.
std::pair<std::string, int> section_of(const std::string& text, const std::string& section, const fs::path& file,
                                       const std::string& where) {
  std::istringstream lines(text);
  std::string out;
  bool inside = false;
  int number = 0, first = 0;
  for (std::string line; std::getline(lines, line);) {
    ++number;
    const auto read = read_include_line(line);
    if (!inside) {
      inside = read && read->kind == IncludeLine::Kind::section_start && read->section == section;
      first = number + 1;
      continue;
    }
    if (read && read->kind == IncludeLine::Kind::section_end) return {out, first};
    out += line + '\n';
  }
  throw IncludeError(where + ": " + file.string() + (inside ? " has no .endl for section " : " has no section ") +
                     section);
}

void expand(const std::string& text, const fs::path& source, int first_line, bool absolute_too,
            std::vector<fs::path>& open_files, MappedText& out) {
  std::istringstream lines(text);
  int number = first_line - 1;
  for (std::string line; std::getline(lines, line);) {
    ++number;
    const auto where = source.string() + " line " + std::to_string(number);
    std::optional<IncludeLine> read;
    try {
      read = read_include_line(line);
    } catch (const IncludeError& error) {
      throw IncludeError(where + ": " + error.what());
    }
    const bool pulls = read && (read->kind == IncludeLine::Kind::include || read->kind == IncludeLine::Kind::library);
    if (!pulls || (fs::path(read->path).is_absolute() && !absolute_too)) {
      out.text += line + '\n';
      out.origins.push_back({source, number});
      continue;
    }

    const bool library = read->kind == IncludeLine::Kind::library;
    const auto target = (source.parent_path() / read->path).lexically_normal();
    if (std::find(open_files.begin(), open_files.end(), target) != open_files.end())
      throw IncludeError(where + " includes " + target.string() + ", which is already being included");

    auto body = read_text(target, where);
    int first_line = 1;
    if (library) std::tie(body, first_line) = section_of(body, read->section, target, where);
    open_files.push_back(target);
    out.text += "* " + line + '\n';
    out.origins.push_back({source, number});
    expand(body, target, first_line, absolute_too, open_files, out);
    open_files.pop_back();
  }
}

}  // namespace

MappedText expand_includes(const std::string& text, const fs::path& source, bool absolute_too) {
  std::vector<fs::path> open_files{source.lexically_normal()};
  MappedText out;
  expand(text, source, 1, absolute_too, open_files, out);
  return out;
}

std::string inline_relative_includes(const std::string& text, const fs::path& source) {
  return expand_includes(text, source, false).text;
}

}  // namespace ns::spice
