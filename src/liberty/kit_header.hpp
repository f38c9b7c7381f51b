#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <string_view>

namespace ns::liberty {

struct HeaderError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Library-level attributes of the kit's Liberty that our decks and writers
// follow. Percentages are kept as written (50 means 50 %).
struct KitHeader {
  std::string library;                 // sky130_fd_sc_hd__tt_025C_1v80
  double time_unit_s = 0;              // "1ns" -> 1e-9
  double voltage_unit_v = 0;
  double current_unit_a = 0;
  double capacitance_unit_f = 0;       // capacitive_load_unit(1, pf) -> 1e-12
  double leakage_power_unit_w = 0;
  double pulling_resistance_unit_ohm = 0;
  double input_threshold_pct_rise = 0;
  double input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0;
  double output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0;
  double slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0;
  double slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;
  double nom_voltage = 0;
  double nom_temperature = 0;
};

// Reads the header from Liberty text, up to the first cell group. A missing
// or garbled attribute throws HeaderError naming it.
KitHeader read_kit_header(std::string_view liberty_text);
KitHeader read_kit_header_file(const std::filesystem::path& liberty_file);

// The kit's Liberty file for a library name such as
// sky130_fd_sc_hd__tt_025C_1v80, below <pdk_root>/<pdk>/libs.ref. An unknown
// kit or library throws HeaderError.
std::filesystem::path kit_liberty_path(const std::filesystem::path& pdk_root,
                                       const std::string& pdk, const std::string& library);

}  // namespace ns::liberty
