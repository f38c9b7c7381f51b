#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice/inline.hpp"
#include "spice/parser.hpp"
#include "spice/template.hpp"

namespace ns::engine {

// One ngspice process: one cell, corner and supply, running one whole search
// or table.
struct Job {
  std::string stage;                       // ring, sizing, sweep, refine, ...
  std::string cell;                        // empty for a job that belongs to no cell
  std::string corner;
  std::filesystem::path template_path;     // a file in decks/
  spice::ValueMap values;
  int transients = 0;                      // fixed by the template and configuration
  std::vector<spice::MappedText> inlined;  // values written into the deck whose lines ngspice's errors can name
};

struct JobResult {
  std::vector<spice::Record> records;
  bool cache_hit = false;
};

struct JobError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

}  // namespace ns::engine
