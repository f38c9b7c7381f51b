#pragma once

#include <string>
#include <vector>

#include "config.hpp"
#include "spice/inline.hpp"

namespace ns::bench {

// The cell's netlist as text for a deck's {{cells}}. It is written into the deck rather than
// included, so the deck and its cache key do not depend on where the checkout lies, and each
// relative .include or .lib in it is replaced by the text it names, resolved against the
// netlist's own folder. Errors name the netlist; the caller adds the cell and corner.
std::string cell_netlist_text(const Config& config, const CellEntry& cell);

// The corner's models for a deck: the section of the kit's sky130.lib.spice that the corner's
// process names, with its files included directly. Every deck takes its models from here.
std::string corner_models(const Config& config, const Corner& corner);

// The netlist's text as cell_netlist_text gives it, with the outputs of its .subckt line, for the
// bench and sizing decks, which need the kit's port order.
struct CellNetlist {
  std::string text;
  std::vector<std::string> outputs;
  spice::MappedText source;   // the text with the origin of each line, for ngspice's errors
};
CellNetlist read_cell_netlist(const Config& config, const CellEntry& cell);

// The ports of subcircuit `name` in netlist text, with continuation lines joined, as written.
// Throws ConfigError when the text does not define it.
std::vector<std::string> subckt_ports(const std::string& text, const std::string& name);

// The cell's outputs as deck nodes ("q", or "q" and "qn"), read from its .subckt line, which must
// start with the kit's CLK D VGND VNB VPB VPWR. Errors name the netlist and the port.
std::vector<std::string> cell_outputs(const Config& config, const CellEntry& cell);
std::vector<std::string> outputs_of_ports(const std::vector<std::string>& ports);

}  // namespace ns::bench
