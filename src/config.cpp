#include "config.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <map>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

namespace ns {

namespace {

std::string plain_number(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

// Every key of a table must be known, so a misspelt key is an error and not a silent default.
void check_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
  for (const auto& [key, value] : table) {
    if (!known.count(std::string(key.str()))) {
      throw ConfigError(where + ": unknown key '" + std::string(key.str()) + "'");
    }
  }
}

const toml::table& table_at(const toml::table& table, const std::string& key, const std::string& where) {
  const auto* node = table.get_as<toml::table>(key);
  if (!node) throw ConfigError(where + ": missing table [" + key + "]");
  return *node;
}

std::string string_at(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<std::string>();
  if (!value) throw ConfigError(where + ": missing or non-string key '" + key + "'");
  return *value;
}

double number_at(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<double>();
  if (!value) throw ConfigError(where + ": missing or non-numeric key '" + key + "'");
  return *value;
}

int integer_at(const toml::table& table, const std::string& key, const std::string& where) {
  const auto* node = table.get_as<int64_t>(key);
  if (!node) throw ConfigError(where + ": missing or non-integer key '" + key + "'");
  // A value past int's range would wrap to another setting, 4294967297 to 1.
  const int64_t value = node->get();
  if (value < std::numeric_limits<int>::min() || value > std::numeric_limits<int>::max())
    throw ConfigError(where + ": key '" + key + "' is " + std::to_string(value) + ", out of range");
  return static_cast<int>(value);
}

std::vector<std::string> strings_at(const toml::table& table, const std::string& key, const std::string& where) {
  const auto* array = table.get_as<toml::array>(key);
  if (!array) throw ConfigError(where + ": missing or non-array key '" + key + "'");
  std::vector<std::string> out;
  for (const auto& node : *array) {
    const auto value = node.value<std::string>();
    if (!value || value->empty()) throw ConfigError(where + ": '" + key + "' must hold non-empty strings");
    if (std::find(out.begin(), out.end(), *value) != out.end())
      throw ConfigError(where + ": '" + key + "' names '" + *value + "' twice");
    out.push_back(*value);
  }
  if (out.empty()) throw ConfigError(where + ": '" + key + "' is empty");
  return out;
}

Corner read_corner(const toml::table& table, const std::string& where) {
  check_keys(table, {"name", "process", "vdd", "temp", "supply_of", "cells"}, where);
  Corner corner;
  corner.name = string_at(table, "name", where);
  corner.process = string_at(table, "process", where);
  corner.vdd = number_at(table, "vdd", where);
  corner.temp = number_at(table, "temp", where);
  if (corner.name.empty()) throw ConfigError(where + ": name is empty");
  if (!(corner.vdd > 0 && std::isfinite(corner.vdd)))
    throw ConfigError(where + " " + corner.name + ": vdd must be positive");
  if (!std::isfinite(corner.temp)) throw ConfigError(where + " " + corner.name + ": temp is not a number");
  // The name is the kit's, made from the point, so no figure can be labelled with another corner's name.
  std::string expected;
  try {
    expected = kit_corner_name(corner.process, corner.temp, corner.vdd);
  } catch (const ConfigError& error) {
    throw ConfigError(where + " " + corner.name + ": " + error.what());
  }
  if (corner.name != expected)
    throw ConfigError(where + " " + corner.name + ": the name of process " + corner.process + " at " +
                      plain_number(corner.temp) + " C and " + plain_number(corner.vdd) + " V is " + expected);
  if (table.contains("supply_of")) {
    corner.supply_of = string_at(table, "supply_of", where + " " + corner.name);
    if (corner.supply_of.empty()) throw ConfigError(where + " " + corner.name + ": supply_of is empty");
  }
  if (table.contains("cells")) corner.cells = strings_at(table, "cells", where + " " + corner.name);
  return corner;
}

std::string temperature_warning(const Corner& corner) {
  if (corner.temp >= model_temp_low && corner.temp <= model_temp_high) return "";
  std::ostringstream text;
  text << "corner " << corner.name << " is at " << corner.temp << " C, outside the " << model_temp_low << " to "
       << model_temp_high << " C over which the kit's models are characterised, so its figures are extrapolated";
  return text.str();
}

toml::table parse_table(const std::filesystem::path& file) {
  if (!std::filesystem::is_regular_file(file)) throw ConfigError(file.string() + ": no such configuration file");
  try {
    return toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw ConfigError(file.string() + ": " + std::string(error.description()));
  }
}

bool on_grid(double volts, int grid_mv) {
  const double steps = volts * 1000 / grid_mv;
  return std::abs(steps - std::round(steps)) < 1e-6;
}

// The search's grid, the cells searched at each process, and every corner whose supply the search
// must confirm.
void read_supply_search(const toml::table& doc, const std::filesystem::path& search_file,
                        const std::filesystem::path& lowest_file, Config& config) {
  const std::string where = search_file.filename().string() + " [supply_search]";
  if (doc.contains("supply_search")) {
    const auto& table = table_at(doc, "supply_search", search_file.filename().string());
    check_keys(table, {"low_v", "high_v", "grid_mv", "steps", "confirm_mv", "capture_cycles"}, where);
    auto& search = config.search;
    search.low_v = number_at(table, "low_v", where);
    search.high_v = number_at(table, "high_v", where);
    search.grid_mv = integer_at(table, "grid_mv", where);
    search.steps = integer_at(table, "steps", where);
    search.confirm_mv = integer_at(table, "confirm_mv", where);
    search.capture_cycles = integer_at(table, "capture_cycles", where);
    config.has_search = true;
    if (search.grid_mv < 1) throw ConfigError(where + ": grid_mv must be at least 1");
    if (!(search.low_v > 0 && search.low_v < search.high_v))
      throw ConfigError(where + ": low_v must be positive and below high_v");
    if (!on_grid(search.low_v, search.grid_mv) || !on_grid(search.high_v, search.grid_mv))
      throw ConfigError(where + ": low_v and high_v must lie on the " + std::to_string(search.grid_mv) + " mV grid");
    const long intervals = std::lround((search.high_v - search.low_v) * 1000 / search.grid_mv);
    if (search.steps < 1 || (1L << std::min(search.steps, 30)) < intervals)
      throw ConfigError(where + ": " + std::to_string(search.steps) + " steps cannot narrow " + std::to_string(intervals) +
                        " grid intervals to one");
    if (search.confirm_mv < search.grid_mv || search.confirm_mv % search.grid_mv != 0)
      throw ConfigError(where + ": confirm_mv must be a whole number of grid steps");
    if (search.capture_cycles < 4 || search.capture_cycles % 4 != 0)
      throw ConfigError(where + ": capture_cycles must be a multiple of 4, so each value is both taken and held alike");
  }

  std::set<std::string> tags;
  for (const auto& cell : config.cells) tags.insert(cell.tag);
  if (const auto* entries = doc.get_as<toml::array>("lowest")) {
    const std::string lowest_where = lowest_file.filename().string() + " [[lowest]]";
    if (!config.has_search) throw ConfigError(lowest_where + ": no [supply_search] gives the grid");
    std::set<std::pair<std::string, std::string>> searched;
    for (const auto& node : *entries) {
      const auto* table = node.as_table();
      if (!table) throw ConfigError(lowest_where + " is not a table");
      check_keys(*table, {"process", "cells"}, lowest_where);
      LowestEntry entry;
      entry.process = string_at(*table, "process", lowest_where);
      entry.cells = strings_at(*table, "cells", lowest_where + " " + entry.process);
      try {
        corner_code({"", entry.process, config.search.high_v, 25});
      } catch (const ConfigError&) {
        throw ConfigError(lowest_where + ": unknown process '" + entry.process + "'");
      }
      for (const auto& tag : entry.cells) {
        if (!tags.count(tag)) throw ConfigError(lowest_where + " " + entry.process + ": no [[cell]] has tag '" + tag + "'");
        if (!searched.insert({entry.process, tag}).second)
          throw ConfigError(lowest_where + ": cell '" + tag + "' is searched twice at " + entry.process);
      }
      config.lowest.push_back(entry);
    }
  }

  // Corners tied to a searched supply, and their cells
  auto searched_at = [&](const std::string& process, const std::string& tag) {
    for (const auto& entry : config.lowest)
      if (entry.process == process && std::find(entry.cells.begin(), entry.cells.end(), tag) != entry.cells.end()) return true;
    return false;
  };
  for (std::size_t c = 0; c < config.corners.size(); ++c) {
    const auto& corner = config.corners[c];
    const auto corner_where = config.corner_files[c].filename().string() + " [[corner]] " + corner.name;
    for (const auto& tag : corner.cells)
      if (!tags.count(tag)) throw ConfigError(corner_where + ": cells names no [[cell]] with tag '" + tag + "'");
    if (corner.supply_of.empty()) continue;
    if (same_point(corner, config.design))
      throw ConfigError(corner_where + ": the design point's supply is fixed, so it takes no supply_of");
    if (corner.supply_of == v_low_name) {
      bool any = false;
      for (const auto& entry : config.lowest) any = any || entry.process == "tt";
      if (!any) throw ConfigError(corner_where + ": supply_of is v_low, but no [[lowest]] searches a cell at tt");
    } else if (!tags.count(corner.supply_of)) {
      throw ConfigError(corner_where + ": supply_of must be v_low or a cell's tag, not '" + corner.supply_of + "'");
    } else if (!searched_at(corner.process, corner.supply_of)) {
      throw ConfigError(corner_where + ": supply_of names " + corner.supply_of + ", whose lowest supply at " +
                        corner.process + " no [[lowest]] searches");
    }
  }
}

}  // namespace

bool Config::benches(const Corner& corner, const std::string& tag) const {
  return corner.cells.empty() || std::find(corner.cells.begin(), corner.cells.end(), tag) != corner.cells.end();
}

std::filesystem::path Config::header_lib() const {
  auto family = header.substr(0, header.find("__"));
  return kit_dir() / "libs.ref" / family / "lib" / (header + ".lib");
}

std::filesystem::path Config::model_lib() const {
  return kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice";
}

std::string kit_corner_name(const std::string& process, double temp, double vdd) {
  if (temp != std::round(temp)) throw ConfigError("a corner's temperature must be whole degrees for the kit's name, not " +
                                                  plain_number(temp));
  const double millivolts = vdd * 1000;
  if (std::abs(millivolts - std::round(millivolts / 10) * 10) > 1e-6)
    throw ConfigError("a corner's supply must lie on a 10 mV grid for the kit's name, not " + plain_number(vdd));
  const long hundredths = std::lround(millivolts / 10);
  const long degrees = std::lround(temp);
  char text[64];
  // The kit writes 025C and 100C, and n40C below zero.
  if (degrees < 0)
    std::snprintf(text, sizeof text, "_n%02ldC_%ldv%02ld", -degrees, hundredths / 100, hundredths % 100);
  else
    std::snprintf(text, sizeof text, "_%03ldC_%ldv%02ld", degrees, hundredths / 100, hundredths % 100);
  return process + text;
}

long corner_code(const Corner& corner) {
  static const std::map<std::string, long> digits{{"tt", 1}, {"ff", 2}, {"ss", 3}, {"sf", 4}, {"fs", 5}};
  const auto digit = digits.find(corner.process);
  if (digit == digits.end())
    throw ConfigError("corner " + corner.name + ": process " + corner.process +
                      " has no corner code (tt, ff, ss, sf and fs have one)");
  const long millivolts = std::lround(corner.vdd * 1000);
  const long kelvin = std::lround(corner.temp + 273.15);
  if (millivolts < 0 || millivolts > 9999 || kelvin < 0 || kelvin > 999)
    throw ConfigError("corner " + corner.name + ": supply or temperature outside the corner code's digits");
  return digit->second * 10000000 + millivolts * 1000 + kelvin;
}

Corner design_point() { return {"tt_025C_1v80", "tt", 1.8, 25}; }

bool same_point(const Corner& a, const Corner& b) {
  return a.process == b.process && a.vdd == b.vdd && a.temp == b.temp;
}

Config load_config(const std::filesystem::path& file, const std::filesystem::path& root) {
  Config config;
  config.root = root;
  auto doc = parse_table(file);
  const std::string where = file.filename().string();
  config.files.push_back(file);

  // The file that sets each table, and how many corners the included file names first, so a
  // message about them names the file that holds them.
  std::map<std::string, std::filesystem::path> set_in;
  std::size_t base_corner_count = 0;

  // A file may include one base file, whose keys it adds to: its corners follow the base's, and
  // a key that both set is an error, so no file can quietly override another.
  if (doc.contains("include")) {
    auto included = doc["include"].value<std::string>();
    if (!included || included->empty()) throw ConfigError(where + ": include must name a file");
    std::filesystem::path base_file = *included;
    if (base_file.is_relative()) base_file = root / base_file;
    auto base = parse_table(base_file);
    if (base.contains("include"))
      throw ConfigError(base_file.string() + ": an included file may not include another (from " + where + ")");
    doc.erase("include");
    for (const auto& [key, value] : base) set_in[std::string(key.str())] = base_file;
    if (const auto* corners = base.get_as<toml::array>("corner")) base_corner_count = corners->size();
    for (auto& [key, value] : doc) {
      const std::string name(key.str());
      if ((name == "corner" || name == "lowest") && base.contains(name)) {
        auto* base_entries = base.get_as<toml::array>(name);
        const auto* own = value.as_array();
        if (!base_entries || !own) throw ConfigError(where + ": [[" + name + "]] must be an array of tables");
        for (const auto& entry : *own) base_entries->push_back(entry);
        continue;
      }
      if (base.contains(name))
        throw ConfigError(where + ": '" + name + "' is set both here and in the included " + base_file.string());
      base.insert(name, value);
      set_in[name] = file;
    }
    doc = std::move(base);
    config.files.insert(config.files.begin(), base_file);
  }
  check_keys(doc, {"kit", "corner", "cell", "ring", "bench", "supply_search", "lowest", "report"}, where);
  auto file_of = [&](const std::string& key) {
    const auto found = set_in.find(key);
    return found == set_in.end() ? file : found->second;
  };
  const char* pdk_root = std::getenv("PDK_ROOT");
  if (!pdk_root || !*pdk_root) throw ConfigError("PDK_ROOT is not set");
  config.pdk_root = pdk_root;

  // KIT
  const auto& kit = table_at(doc, "kit", where);
  check_keys(kit, {"pdk", "header"}, where + " [kit]");
  config.pdk = string_at(kit, "pdk", where + " [kit]");
  config.header = string_at(kit, "header", where + " [kit]");
  if (!std::filesystem::is_directory(config.kit_dir())) {
    throw ConfigError(where + " [kit]: no kit '" + config.pdk + "' below " + config.pdk_root.string());
  }

  // CORNERS AND THE DESIGN POINT
  const auto* corners = doc.get_as<toml::array>("corner");
  if (!corners || corners->empty()) throw ConfigError(where + ": no [[corner]]");
  std::set<std::string> corner_names;
  bool design_found = false;
  for (const auto& node : *corners) {
    const auto corner_file = config.corners.size() < base_corner_count ? set_in.at("corner") : file;
    const auto corner_where = corner_file.filename().string();
    const auto* table = node.as_table();
    if (!table) throw ConfigError(corner_where + ": [[corner]] is not a table");
    auto corner = read_corner(*table, corner_where + " [[corner]]");
    if (!corner_names.insert(corner.name).second)
      throw ConfigError(where + ": corner '" + corner.name + "' is named twice");
    for (const auto& earlier : config.corners)
      if (same_point(earlier, corner))
        throw ConfigError(where + ": corners '" + earlier.name + "' and '" + corner.name + "' are the same point");
    if (same_point(corner, design_point())) {
      config.design = corner;
      design_found = true;
    }
    if (auto warning = temperature_warning(corner); !warning.empty()) config.warnings.push_back(warning);
    config.corners.push_back(corner);
    config.corner_files.push_back(corner_file);
  }
  if (!design_found)
    throw ConfigError(where + ": no [[corner]] is the design point (tt, 1.8 V, 25 C), where the P/N ratio and the "
                      "drivers are found and the drivers' gain is held to its target");

  // CELLS
  const auto* cells = doc.get_as<toml::array>("cell");
  if (!cells || cells->empty()) throw ConfigError(where + ": no [[cell]]");
  std::set<std::string> tags;
  for (const auto& node : *cells) {
    const auto* table = node.as_table();
    if (!table) throw ConfigError(where + ": [[cell]] is not a table");
    check_keys(*table, {"name", "tag", "netlist", "view"}, where + " [[cell]]");
    CellEntry cell;
    cell.name = string_at(*table, "name", where + " [[cell]]");
    cell.tag = string_at(*table, "tag", where + " [[cell]]");
    cell.netlist = string_at(*table, "netlist", where + " [[cell]]");
    cell.view = string_at(*table, "view", where + " [[cell]]");
    if (cell.view != "extracted" && cell.view != "plain" && cell.view != "own") {
      throw ConfigError(where + " [[cell]] " + cell.tag + ": view must be extracted, plain or own");
    }
    if (!tags.insert(cell.tag).second) throw ConfigError(where + ": tag '" + cell.tag + "' is used twice");
    config.cells.push_back(cell);
  }

  // RING
  const auto& ring = table_at(doc, "ring", where);
  const std::string ring_where = where + " [ring]";
  check_keys(ring, {"stages", "fanout", "total_width_um", "ratio_low", "ratio_high", "steps", "calibration_tries"}, ring_where);
  config.ring.stages = integer_at(ring, "stages", ring_where);
  config.ring.fanout = integer_at(ring, "fanout", ring_where);
  config.ring.total_width_um = number_at(ring, "total_width_um", ring_where);
  config.ring.ratio_low = number_at(ring, "ratio_low", ring_where);
  config.ring.ratio_high = number_at(ring, "ratio_high", ring_where);
  config.ring.steps = integer_at(ring, "steps", ring_where);
  if (config.ring.ratio_low >= config.ring.ratio_high) throw ConfigError(ring_where + ": ratio_low must be below ratio_high");
  if (ring.contains("calibration_tries")) config.ring.calibration_tries = integer_at(ring, "calibration_tries", ring_where);
  if (config.ring.calibration_tries < 1 || config.ring.calibration_tries > 6)
    throw ConfigError(ring_where + ": calibration_tries must lie between 1 and 6, not " + std::to_string(config.ring.calibration_tries));

  // BENCH
  const auto& bench = table_at(doc, "bench", where);
  const std::string bench_where = file_of("bench").filename().string() + " [bench]";
  check_keys(bench, {"period_ns", "source_slew_ps", "load_copies", "gain", "gain_tolerance", "gain_rounds",
                     "sweep_first_ps", "sweep_last_ps", "sweep_points", "golden_steps", "power_cycles"}, bench_where);
  config.bench.period_ns = number_at(bench, "period_ns", bench_where);
  config.bench.source_slew_ps = number_at(bench, "source_slew_ps", bench_where);
  config.bench.load_copies = integer_at(bench, "load_copies", bench_where);
  config.bench.gain = number_at(bench, "gain", bench_where);
  config.bench.gain_tolerance = number_at(bench, "gain_tolerance", bench_where);
  config.bench.sweep_first_ps = number_at(bench, "sweep_first_ps", bench_where);
  config.bench.sweep_last_ps = number_at(bench, "sweep_last_ps", bench_where);
  config.bench.sweep_points = integer_at(bench, "sweep_points", bench_where);
  config.bench.golden_steps = integer_at(bench, "golden_steps", bench_where);
  config.bench.power_cycles = integer_at(bench, "power_cycles", bench_where);
  if (bench.contains("gain_rounds")) config.bench.gain_rounds = integer_at(bench, "gain_rounds", bench_where);
  if (config.bench.load_copies < 1)
    throw ConfigError(bench_where + ": load_copies must be at least 1, not " + std::to_string(config.bench.load_copies));
  if (config.bench.sweep_points < 3) throw ConfigError(bench_where + ": sweep_points must be at least 3");
  if (!(config.bench.gain > 0)) throw ConfigError(bench_where + ": gain must be positive");
  if (!(config.bench.gain_tolerance > 0 && config.bench.gain_tolerance < 1))
    throw ConfigError(bench_where + ": gain_tolerance must lie between 0 and 1");
  if (config.bench.gain_rounds < 1) throw ConfigError(bench_where + ": gain_rounds must be at least 1");

  // LOWEST SUPPLIES
  read_supply_search(doc, file_of("supply_search"), file_of("lowest"), config);

  // REPORT: reports/ unless the file names another folder, as the release configuration does.
  config.report_folder = "reports";
  if (doc.contains("report")) {
    const auto& report = table_at(doc, "report", where);
    check_keys(report, {"folder"}, where + " [report]");
    config.report_folder = string_at(report, "folder", where + " [report]");
    if (config.report_folder.empty()) throw ConfigError(where + " [report]: folder is empty");
  }

  return config;
}

}  // namespace ns
