#include "spice/kit.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace ns::spice {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::vector<std::string> split_words(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream stream(text);
  for (std::string word; stream >> word;) words.push_back(word);
  return words;
}

std::string unquote(const std::string& word) {
  if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
    return word.substr(1, word.size() - 2);
  return word;
}

std::string quote_if_needed(const std::string& path) {
  return path.find_first_of(" \t") == std::string::npos ? path : '"' + path + '"';
}

std::filesystem::path absolute_file(const std::filesystem::path& folder, const std::string& word,
                                    const std::filesystem::path& lib_spice) {
  std::filesystem::path file = unquote(word);
  if (file.is_relative()) file = folder / file;
  file = file.lexically_normal();
  if (!std::filesystem::is_regular_file(file))
    throw std::runtime_error(lib_spice.string() + " names a missing file " + file.string());
  return file;
}

}  // namespace

std::string section_text(const std::filesystem::path& lib_spice, const std::string& section) {
  std::ifstream in(lib_spice);
  if (!in) throw std::runtime_error("cannot read the model library " + lib_spice.string());

  const auto folder = std::filesystem::absolute(lib_spice).parent_path();
  const auto wanted = lower(section);
  std::string text;
  bool inside = false;
  bool closed = false;
  int line_number = 0;

  for (std::string line; std::getline(in, line);) {
    ++line_number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const auto words = split_words(line);
    if (words.empty()) continue;
    const auto keyword = lower(words[0]);

    if (!inside) {
      if (keyword == ".lib" && words.size() == 2 && lower(words[1]) == wanted) inside = true;
      continue;
    }

    if (keyword == ".endl") {
      closed = true;
      break;
    }
    if (keyword[0] == '*') continue;

    if (keyword == ".param") {
      text += line + '\n';
    } else if ((keyword == ".include" || keyword == ".inc") && words.size() == 2) {
      text += ".include " + quote_if_needed(absolute_file(folder, words[1], lib_spice).string()) + '\n';
    } else if (keyword == ".lib" && words.size() == 3) {
      text += ".lib " + quote_if_needed(absolute_file(folder, words[1], lib_spice).string()) + ' ' +
              words[2] + '\n';
    } else {
      throw std::runtime_error(lib_spice.string() + " line " + std::to_string(line_number) +
                               " in section " + section + " is neither .param nor .include");
    }
  }

  if (!inside)
    throw std::runtime_error("the model library " + lib_spice.string() + " has no section " + section);
  if (!closed)
    throw std::runtime_error("section " + section + " of " + lib_spice.string() + " has no .endl");
  return text;
}

std::filesystem::path combined_lib(const std::filesystem::path& pdk_root) {
  const auto file = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";
  if (!std::filesystem::is_regular_file(file))
    throw std::runtime_error("no combined model library at " + file.string());
  return file;
}

}  // namespace ns::spice
