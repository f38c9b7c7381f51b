#pragma once

#include <string>

#include "config.hpp"

namespace ns::bench {

// The cell's netlist as text for a deck's {{cells}}. It is written into the deck rather than
// included, so the deck and its cache key do not depend on where the checkout lies.
std::string cell_netlist_text(const Config& config, const CellEntry& cell);

}  // namespace ns::bench
