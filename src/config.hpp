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
  std::string supply_of{};          // "v_low" or a cell's tag: the search must find this supply
  std::vector<std::string> cells{}; // tags benched here; empty for every cell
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
  int calibration_tries = 3;      // the calibration window grows tenfold after each try that finds no cycle
};

struct BenchConfig {
  double period_ns = 3.0;
  double source_slew_ps = 100;
  int load_copies = 4;
  double gain = 4.0;
  double gain_tolerance = 0.05;
  int gain_rounds = 3;            // gain measurements at the design point, at most
  double sweep_first_ps = 400;
  double sweep_last_ps = -60;
  int sweep_points = 24;
  int golden_steps = 8;
  int power_cycles = 4;
};

// Each searched cell's lowest supply at one process, on a grid between low_v and high_v.
struct SupplySearch {
  double low_v = 0.30;
  double high_v = 1.80;
  int grid_mv = 10;
  int steps = 8;                  // bisection steps at most, after both ends
  int confirm_mv = 100;           // confirmation runs above the found supply
  int capture_cycles = 4;         // tested clock edges: data rises, holds 1, falls, holds 0, and again
};

struct LowestEntry {
  std::string process;
  std::vector<std::string> cells;   // tags
};

// The kit's models are characterised over this range; outside it figures are extrapolated.
constexpr double model_temp_low = -40;
constexpr double model_temp_high = 125;

struct Config {
  std::filesystem::path root;        // the project root
  std::filesystem::path pdk_root;    // $PDK_ROOT
  std::string pdk = "sky130A";
  std::string header;                // the kit's Liberty whose header we read
  Corner design;                     // the corner at the design point
  std::vector<Corner> corners;
  std::vector<std::filesystem::path> corner_files;   // the TOML file that names each corner
  std::vector<CellEntry> cells;
  RingConfig ring;
  BenchConfig bench;
  bool has_search = false;           // [supply_search] is set
  SupplySearch search;
  std::vector<LowestEntry> lowest;   // the cells whose lowest supply is searched, by process
  std::filesystem::path report_folder;   // relative to the project root
  std::vector<std::filesystem::path> files;   // the TOML files read, an included base first
  std::vector<std::string> warnings;   // printed before any job runs

  std::filesystem::path kit_dir() const { return pdk_root / pdk; }
  std::filesystem::path header_lib() const;   // the kit's Liberty file named by `header`
  std::filesystem::path model_lib() const;    // the same kit's combined sky130.lib.spice

  // Whether the corner benches the cell: its cells list names the tag, or it has none.
  bool benches(const Corner& corner, const std::string& tag) const;
};

// Reads the TOML file and the one base file it may include. A corner not named the
// kit's way (kit_corner_name) is an error. A missing key, a wrong type, an unknown key, a value
// out of its range, two corners at one point or no corner at the design point
// throws ConfigError naming it. pdk_root comes from $PDK_ROOT. A corner whose
// temperature lies outside the models' range gets a warning.
Config load_config(const std::filesystem::path& file, const std::filesystem::path& root);

// The kit's name of a corner: process, temperature and supply, as tt_025C_1v80 or
// ss_n40C_0v74. A temperature off whole degrees or a supply off the 10 mV grid throws ConfigError.
std::string kit_corner_name(const std::string& process, double temp, double vdd);

// A number for the corner that a deck can compare: the process's digit (tt 1, ff 2, ss 3, sf 4,
// fs 5), then the supply in millivolts, then the temperature in kelvin, as 21800298 for
// ff_025C_1v80. The direct runs' sign-off configuration names its corners by it. An unknown
// process, or a supply or temperature outside the code's digits, throws ConfigError.
long corner_code(const Corner& corner);

// The value that supply_of names for V_low, the greatest lowest supply at tt of the searched cells.
inline constexpr const char* v_low_name = "v_low";

// The study's design point, where the P/N ratio and the drivers are found:
// tt, 1.8 V and 25 C. The corners must include it.
Corner design_point();

// Two corners are the same point when process, supply and temperature agree.
bool same_point(const Corner& a, const Corner& b);

}  // namespace ns
