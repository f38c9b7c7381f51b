#pragma once

#include <filesystem>
#include <string>

namespace ns::spice {

struct RunOutput {
  int exit_code = 0;
  std::string log;               // stdout and stderr together
  std::filesystem::path deck;    // the deck as it was run
};

// Empties run_dir, writes deck.sp there and runs "ngspice -b deck.sp" with
// OMP_NUM_THREADS=1. The run folder belongs to one worker.
RunOutput run_ngspice(const std::filesystem::path& run_dir, const std::string& deck_text);

}  // namespace ns::spice
