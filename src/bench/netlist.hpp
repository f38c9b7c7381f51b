#pragma once

#include <string>

#include "config.hpp"

namespace ns::bench {

// The cell's netlist as text for a deck's {{cells}}. It is written into the deck rather than
// included, so the deck and its cache key do not depend on where the checkout lies, and each
// relative .include or .lib in it is replaced by the text it names, resolved against the
// netlist's own folder. Errors name the netlist; the caller adds the cell and corner.
std::string cell_netlist_text(const Config& config, const CellEntry& cell);

}  // namespace ns::bench
