#include "bench/netlist.hpp"

#include <fstream>
#include <sstream>

namespace ns::bench {

std::string cell_netlist_text(const Config& config, const CellEntry& cell) {
  const auto netlist = config.root / cell.netlist;
  std::ifstream in(netlist);
  if (!in) throw ConfigError("netlist of " + cell.tag + " not found: " + netlist.string());
  std::stringstream text;
  text << in.rdbuf();
  if (text.str().find(".subckt " + cell.name) == std::string::npos &&
      text.str().find(".SUBCKT " + cell.name) == std::string::npos) {
    throw ConfigError("netlist of " + cell.tag + " has no subcircuit " + cell.name + ": " + netlist.string());
  }
  return "* " + cell.netlist.string() + "\n" + text.str();
}

}  // namespace ns::bench
