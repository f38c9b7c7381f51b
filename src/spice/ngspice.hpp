#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace ns::spice {

struct RunOutput {
  int exit_code = 0;             // when ngspice exited
  int signal = 0;                // the signal that ended it, 0 when it exited
  std::string log;               // stdout, then stderr
  std::filesystem::path deck;    // the deck as it was run

  // Empty for a clean exit, otherwise "ngspice exited with code 2" or
  // "ngspice was ended by signal 9 (SIGKILL)".
  std::string failure() const;
};

// ngspice's whole environment: the caller's PATH, HOME at the run folder,
// OMP_NUM_THREADS=1 and SPICE_SCRIPTS at the folder of our spinit.
std::vector<std::string> ngspice_environment(const std::filesystem::path& home,
                                             const std::filesystem::path& scripts_dir);

// Empties run_dir, writes deck.sp there and runs "ngspice -b -n" in that
// environment with the deck on stdin. Deck and log pass through descriptors
// this process opened for the child, so the result belongs to this very run.
// ngspice is killed when the thread that started it dies, so a killed run
// leaves no simulator behind.
RunOutput run_ngspice(const std::filesystem::path& run_dir, const std::string& deck_text,
                      const std::filesystem::path& scripts_dir);

// The ngspice executable on PATH, with links resolved. A script in its place
// is refused.
std::filesystem::path ngspice_program();

// What "ngspice -v" prints in that environment, run in scratch_dir.
std::string ngspice_version(const std::filesystem::path& scratch_dir, const std::filesystem::path& scripts_dir);

// "SIGKILL" for 9, "signal 64" where the system has no name.
std::string signal_name(int signal);

}  // namespace ns::spice
