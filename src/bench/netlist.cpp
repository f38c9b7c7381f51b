#include "bench/netlist.hpp"

#include "spice/kit.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "spice/inline.hpp"

namespace ns::bench {

namespace {

std::string lower(std::string word) {
  std::transform(word.begin(), word.end(), word.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return word;
}

bool defines(const std::string& text, const std::string& name) {
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string keyword, subcircuit;
    words >> keyword >> subcircuit;
    if (lower(keyword) == ".subckt" && lower(subcircuit) == lower(name)) return true;
  }
  return false;
}

// The netlist as the decks hold it: a comment naming it, then its text with relative includes
// written in.
spice::MappedText deck_text(const Config& config, const CellEntry& cell) {
  const auto netlist = config.root / cell.netlist;
  std::ifstream in(netlist);
  if (!in) throw ConfigError("netlist " + netlist.string() + " not found");
  std::stringstream text;
  text << in.rdbuf();
  spice::MappedText expanded;
  try {
    expanded = spice::expand_includes(text.str(), netlist, false);
  } catch (const spice::IncludeError& error) {
    throw ConfigError(error.what());
  }
  expanded.text = "* " + cell.netlist.string() + "\n" + expanded.text;
  expanded.origins.insert(expanded.origins.begin(), spice::LineOrigin{netlist, 0});
  return expanded;
}

}  // namespace

std::vector<std::string> subckt_ports(const std::string& text, const std::string& name) {
  std::istringstream lines(text);
  std::vector<std::string> ports;
  bool inside = false;
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string first;
    words >> first;
    if (inside) {
      if (first != "+") break;
    } else {
      std::string subcircuit;
      words >> subcircuit;
      if (lower(first) != ".subckt" || lower(subcircuit) != lower(name)) continue;
      inside = true;
    }
    for (std::string word; words >> word;) {
      if (word.find('=') != std::string::npos || lower(word) == "params:") return ports;
      ports.push_back(word);
    }
  }
  if (!inside) throw ConfigError("no subcircuit " + name);
  return ports;
}

std::vector<std::string> outputs_of_ports(const std::vector<std::string>& ports) {
  static const std::vector<std::string> fixed{"clk", "d", "vgnd", "vnb", "vpb", "vpwr"};
  std::string written;
  for (const auto& port : ports) written += (written.empty() ? "" : " ") + port;
  for (std::size_t k = 0; k < fixed.size(); ++k) {
    if (k >= ports.size() || lower(ports[k]) != fixed[k])
      throw ConfigError("ports \"" + written + "\" do not start with the kit's CLK D VGND VNB VPB VPWR");
  }
  std::vector<std::string> outputs;
  for (std::size_t k = fixed.size(); k < ports.size(); ++k) outputs.push_back(lower(ports[k]));
  if (outputs != std::vector<std::string>{"q"} && outputs != std::vector<std::string>{"q", "qn"})
    throw ConfigError("ports \"" + written + "\" end in outputs the bench does not know: it takes Q, or Q and QN");
  return outputs;
}

CellNetlist read_cell_netlist(const Config& config, const CellEntry& cell) {
  CellNetlist read;
  read.source = deck_text(config, cell);
  try {
    read.outputs = outputs_of_ports(subckt_ports(read.source.text, cell.name));
  } catch (const ConfigError& error) {
    throw ConfigError("netlist " + (config.root / cell.netlist).string() + ", subcircuit " + cell.name + ": " + error.what());
  }
  read.text = read.source.text;
  return read;
}

std::vector<std::string> cell_outputs(const Config& config, const CellEntry& cell) {
  return read_cell_netlist(config, cell).outputs;
}

std::string cell_netlist_text(const Config& config, const CellEntry& cell) {
  auto source = deck_text(config, cell);
  if (!defines(source.text, cell.name))
    throw ConfigError("netlist " + (config.root / cell.netlist).string() + " has no subcircuit " + cell.name);
  return source.text;
}

std::string corner_models(const Config& config, const Corner& corner) {
  return spice::section_text(config.model_lib(), corner.process);
}

}  // namespace ns::bench
