#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace ns {

struct ConfigError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Corner {
  std::string name;      // tt_025C_1v80
  std::string process;   // the kit's section: tt, ff, ss
  double vdd = 0;
  double temp = 0;
};

struct CellEntry {
  std::string name;                 // subcircuit name
  std::string tag;                  // short name in parameters and reports
  std::filesystem::path netlist;    // relative to the project root
  std::string view;                 // extracted, plain or own
};

struct RingConfig {
  int stages = 5;
  int fanout = 4;
  double total_width_um = 2.4;
  double ratio_low = 1.0;
  double ratio_high = 4.0;
  int steps = 12;
};

struct BenchConfig {
  double period_ns = 3.0;
  double source_slew_ps = 100;
  int load_copies = 4;
  double gain = 4.0;
  double gain_tolerance = 0.05;
  double sweep_first_ps = 400;
  double sweep_last_ps = -60;
  int sweep_points = 24;
  int golden_steps = 8;
  int power_cycles = 4;
};

struct Config {
  std::filesystem::path root;        // the project root
  std::filesystem::path pdk_root;    // $PDK_ROOT
  std::string pdk = "sky130A";
  std::string header;                // the kit's Liberty whose header we read
  std::vector<Corner> corners;
  std::vector<CellEntry> cells;
  RingConfig ring;
  BenchConfig bench;

  std::filesystem::path kit_dir() const { return pdk_root / pdk; }
  std::filesystem::path header_lib() const;   // the kit's Liberty file named by `header`
};

// Reads the TOML file. A missing key, a wrong type or an unknown key throws
// ConfigError naming it. pdk_root comes from $PDK_ROOT.
Config load_config(const std::filesystem::path& file, const std::filesystem::path& root);

}  // namespace ns
