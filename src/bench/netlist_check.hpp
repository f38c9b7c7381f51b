#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "bench/cell_rules.hpp"
#include "config.hpp"
#include "spice/inline.hpp"

namespace ns::bench {

// Every line that ngspice reads for a cell's netlist: its own text with every .include and .lib
// replaced by the text it names, absolute paths as well. Errors name the file and line.
spice::MappedText netlist_lines(const std::filesystem::path& netlist);

// A cell netlist may hold its .subckt blocks, comments, and .include and .lib lines whose text
// follows the same rules. Inside a block it may hold devices, .param, .model and .func, which
// ngspice scopes to the subcircuit. Any other dot line, and a device outside a block, reaches
// the whole bench and is a violation.
std::vector<RuleViolation> check_netlist_statements(const spice::MappedText& netlist);

// The parameters each subcircuit declares on its .subckt line and in the .param lines of its
// body, by subcircuit, all in lower case.
using DeclaredParameters = std::map<std::string, std::set<std::string>>;

DeclaredParameters declared_parameters(const spice::MappedText& text);

// The subcircuits of a corner's model text (corner_models) and of every file it reaches through
// .include and .lib, with each file read once for the reader's life. Only .subckt, .param, .ends
// and include lines are read, so a .model card's many lines cost little. A missing file or
// section throws ConfigError naming it.
class ModelReader {
 public:
  DeclaredParameters subcircuits(const std::string& models_text, const std::filesystem::path& lib_spice);

  struct File {
    DeclaredParameters declared;
    std::vector<std::pair<std::filesystem::path, std::string>> includes;   // file and .lib section, in order
  };

 private:
  const File& file(const std::filesystem::path& path, const std::string& section);
  std::map<std::pair<std::filesystem::path, std::string>, File> files_;
};

DeclaredParameters model_subcircuits(const std::string& models_text, const std::filesystem::path& lib_spice);

// Every subcircuit instance in a kit netlist must name a subcircuit that the netlist or the
// models define, and give only parameters that it declares, or m, ngspice's own multiplier.
// ngspice ignores any other parameter on an instance line without a word.
std::vector<RuleViolation> check_instance_parameters(const spice::MappedText& netlist, const DeclaredParameters& models);

// The statement check on every cell, the rules of cells/README.md on own cells and the instance
// check on kit cells against the models given. Throws ConfigError with every violation.
void check_cell_netlist(const Config& config, const CellEntry& cell, const DeclaredParameters& models);

// Every violation on its own line, after the first.
std::string describe_all(const std::vector<RuleViolation>& violations);

}  // namespace ns::bench
