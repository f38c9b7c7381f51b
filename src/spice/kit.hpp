#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace ns::spice {

// The lines of one section of the kit's combined sky130.lib.spice, with every
// .include made absolute. Including these directly loads in about 1 s where
// .lib ... SECTION takes 7 to 10 s.
std::string section_text(const std::filesystem::path& lib_spice, const std::string& section);

}  // namespace ns::spice
