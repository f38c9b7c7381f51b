#pragma once

#include <string>
#include <vector>

#include "spice/inline.hpp"

namespace ns::spice {

// The lines of a deck that ngspice's log names and that lie in a text written into the deck,
// each as "deck line 36 is FILE line 8: TEXT", in the order the log names them. ngspice numbers
// the lines of a deck read on stdin as they stand in it, a statement by its first line, and names
// them in three forms:
//   "in line no. 36 from file (null)"         a subcircuit that cannot be expanded
//   "Error on line 36 or its substitute:"      a device, with its expanded line below
//   "Netlist line no. 36:"                    an expression, with the undefined name below
// The last two name no file and number a line of an included file in other ways, so their line
// is taken only when the deck's line holds the device or the name that ngspice prints below.
std::vector<std::string> inlined_lines_named(const std::string& log, const std::string& deck,
                                             const std::vector<MappedText>& inlined);

}  // namespace ns::spice
