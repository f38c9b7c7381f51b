#include "spice/inline.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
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

// The lines between ".lib SECTION" and its ".endl".
std::string section_of(const std::string& text, const std::string& section, const fs::path& file,
                       const std::string& where) {
  std::istringstream lines(text);
  std::string out;
  bool inside = false;
  for (std::string line; std::getline(lines, line);) {
    const auto read = read_include_line(line);
    if (!inside) {
      inside = read && read->kind == IncludeLine::Kind::section_start && read->section == section;
      continue;
    }
    if (read && read->kind == IncludeLine::Kind::section_end) return out;
    out += line + '\n';
  }
  throw IncludeError(where + ": " + file.string() + (inside ? " has no .endl for section " : " has no section ") +
                     section);
}

std::string expand(const std::string& text, const fs::path& source, std::vector<fs::path>& open_files) {
  std::istringstream lines(text);
  std::string out;
  int number = 0;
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
    if (!pulls || fs::path(read->path).is_absolute()) {
      out += line + '\n';
      continue;
    }

    const bool library = read->kind == IncludeLine::Kind::library;
    const auto target = (source.parent_path() / read->path).lexically_normal();
    if (std::find(open_files.begin(), open_files.end(), target) != open_files.end())
      throw IncludeError(where + " includes " + target.string() + ", which is already being included");

    auto body = read_text(target, where);
    if (library) body = section_of(body, read->section, target, where);
    open_files.push_back(target);
    out += "* " + line + '\n' + expand(body, target, open_files);
    if (!out.empty() && out.back() != '\n') out += '\n';
    open_files.pop_back();
  }
  return out;
}

}  // namespace

std::string inline_relative_includes(const std::string& text, const fs::path& source) {
  std::vector<fs::path> open_files{source.lexically_normal()};
  return expand(text, source, open_files);
}

}  // namespace ns::spice
