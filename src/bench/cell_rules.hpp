#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "spice/inline.hpp"

namespace ns::bench {

constexpr double cell_length_um = 0.15;
constexpr double diffusion_extent_um = 0.29;   // past the gate, on each side
constexpr double rule_tolerance = 1e-6;

struct RuleViolation {
  std::filesystem::path file;
  int line = 0;         // 0 when the whole file fails
  std::string device;   // empty when no device is at fault
  std::string message;
};

// Checks every device of every subcircuit in an own cell's netlist, and in the files its .include
// and .lib lines name, against the rules of cells/README.md. A file that cannot be read, or holds
// no device, is one violation.
std::vector<RuleViolation> check_cell_rules(const std::filesystem::path& netlist);
std::vector<RuleViolation> check_cell_rules(const spice::MappedText& lines, const std::filesystem::path& netlist);

std::string describe(const RuleViolation& violation);

}  // namespace ns::bench
