#include "bench/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "spice/inline.hpp"

namespace ns::bench {

namespace {

bool defines(const std::string& text, const std::string& name) {
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string keyword, subcircuit;
    words >> keyword >> subcircuit;
    auto lower = [](std::string word) {
      std::transform(word.begin(), word.end(), word.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
      return word;
    };
    if (lower(keyword) == ".subckt" && lower(subcircuit) == lower(name)) return true;
  }
  return false;
}

}  // namespace

std::string cell_netlist_text(const Config& config, const CellEntry& cell) {
  const auto netlist = config.root / cell.netlist;
  std::ifstream in(netlist);
  if (!in) throw ConfigError("netlist " + netlist.string() + " not found");
  std::stringstream text;
  text << in.rdbuf();

  std::string expanded;
  try {
    expanded = spice::inline_relative_includes(text.str(), netlist);
  } catch (const spice::IncludeError& error) {
    throw ConfigError(error.what());
  }
  if (!defines(expanded, cell.name))
    throw ConfigError("netlist " + netlist.string() + " has no subcircuit " + cell.name);
  return "* " + cell.netlist.string() + "\n" + expanded;
}

}  // namespace ns::bench
