#include "spice/kit.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/inline.hpp"

namespace ns::spice {

namespace {

std::string quote_if_needed(const std::string& path) {
  return path.find_first_of(" \t") == std::string::npos ? path : '"' + path + '"';
}

std::filesystem::path absolute_file(const std::filesystem::path& folder, const std::string& name,
                                    const std::filesystem::path& lib_spice) {
  std::filesystem::path file = name;
  if (file.is_relative()) file = folder / file;
  file = file.lexically_normal();
  if (!std::filesystem::is_regular_file(file))
    throw std::runtime_error(lib_spice.string() + " names a missing file " + file.string());
  return file;
}

}  // namespace

std::string section_text(const std::filesystem::path& lib_spice, const std::string& section) {
  using Kind = IncludeLine::Kind;
  std::ifstream in(lib_spice);
  if (!in) throw std::runtime_error("cannot read the model library " + lib_spice.string());

  const auto folder = std::filesystem::absolute(lib_spice).parent_path();
  std::string wanted = section;
  std::transform(wanted.begin(), wanted.end(), wanted.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  std::string text;
  bool inside = false;
  bool closed = false;
  int line_number = 0;

  for (std::string line; std::getline(in, line);) {
    ++line_number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const auto where = lib_spice.string() + " line " + std::to_string(line_number);
    std::optional<IncludeLine> read;
    try {
      read = read_include_line(line);
    } catch (const IncludeError& error) {
      throw std::runtime_error(where + ": " + error.what());
    }

    if (!inside) {
      inside = read && read->kind == Kind::section_start && read->section == wanted;
      continue;
    }
    if (read && read->kind == Kind::section_end) {
      closed = true;
      break;
    }

    const auto first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line[first] == '*') continue;
    if (read && read->kind == Kind::include) {
      text += ".include " + quote_if_needed(absolute_file(folder, read->path, lib_spice).string()) + '\n';
    } else if (read && read->kind == Kind::library) {
      text += ".lib " + quote_if_needed(absolute_file(folder, read->path, lib_spice).string()) + ' ' +
              read->section + '\n';
    } else if (line.compare(first, 6, ".param") == 0 || line.compare(first, 6, ".PARAM") == 0) {
      text += line + '\n';
    } else {
      throw std::runtime_error(where + " in section " + section + " is neither .param nor .include");
    }
  }

  if (!inside)
    throw std::runtime_error("the model library " + lib_spice.string() + " has no section " + section);
  if (!closed)
    throw std::runtime_error("section " + section + " of " + lib_spice.string() + " has no .endl");
  return text;
}

}  // namespace ns::spice
