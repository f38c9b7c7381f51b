#include "bench/cell_rules.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iterator>
#include <map>
#include <optional>
#include <sstream>

#include "bench/sizing.hpp"
#include "fit/printed.hpp"
#include "spice/statements.hpp"

namespace ns::bench {

namespace {

// DEVICE LINES

struct Device {
  std::string name;
  std::string model;
  std::string body;
  std::map<std::string, std::string> parameters;
  int nodes = 0;
};

struct Rule {
  std::string model;
  std::string body;
};

// the two kit devices the own cells may use
const Rule rules[] = {
    {"sky130_fd_pr__nfet_01v8", "vnb"},
    {"sky130_fd_pr__pfet_01v8_hvt", "vpb"},
};

const char* const required_parameters[] = {"w", "l", "ad", "as", "pd", "ps"};

std::optional<double> plain_number(const std::string& text) {
  try {
    std::size_t used = 0;
    const double value = std::stod(text, &used);
    if (used != text.size() || !std::isfinite(value)) return std::nullopt;
    return value;
  } catch (const std::exception&) {
    return std::nullopt;
  }
}

Device read_device(const std::vector<std::string>& words) {
  Device device;
  device.name = words.front();
  std::vector<std::string> positional;
  for (std::size_t i = 1; i < words.size(); ++i) {
    const auto equals = words[i].find('=');
    if (equals == std::string::npos)
      positional.push_back(words[i]);
    else
      device.parameters[spice::lower_case(words[i].substr(0, equals))] = words[i].substr(equals + 1);
  }
  if (!positional.empty()) {
    device.model = spice::lower_case(positional.back());
    device.nodes = static_cast<int>(positional.size()) - 1;
  }
  if (positional.size() >= 5) device.body = spice::lower_case(positional[3]);
  return device;
}

}  // namespace

// DEVICE CHECKS

std::vector<RuleViolation> check_cell_rules(const std::filesystem::path& netlist) {
  std::ifstream in(netlist, std::ios::binary);
  if (!in) return {{netlist, 0, "", "cannot read the netlist"}};
  std::ostringstream text;
  text << in.rdbuf();
  try {
    return check_cell_rules(spice::expand_includes(text.str(), netlist, true), netlist);
  } catch (const spice::IncludeError& error) {
    return {{netlist, 0, "", error.what()}};
  }
}

std::vector<RuleViolation> check_cell_rules(const spice::MappedText& lines, const std::filesystem::path& netlist) {
  std::vector<RuleViolation> violations;
  bool inside = false;
  int devices = 0;
  spice::LineOrigin opened;
  for (const auto& statement : spice::statements_of(lines)) {
    const auto words = spice::statement_words(statement.text);
    const auto keyword = spice::lower_case(words.front());
    auto fail = [&](const std::string& device, const std::string& message) {
      violations.push_back({statement.origin.file, statement.origin.line, device, message});
    };

    if (keyword == ".subckt") {
      if (inside) fail("", "nested .subckt");
      inside = true;
      opened = statement.origin;
      continue;
    }
    if (keyword == ".ends") {
      if (!inside) fail("", ".ends without .subckt");
      inside = false;
      continue;
    }
    if (!inside || keyword.front() == '.') continue;
    if (keyword.front() != 'x') {
      fail(words.front(), "is not an instance of a kit device");
      continue;
    }

    ++devices;
    const auto device = read_device(words);
    const auto rule = std::find_if(std::begin(rules), std::end(rules),
                                   [&](const Rule& candidate) { return candidate.model == device.model; });
    if (device.nodes != 4) {
      fail(device.name, "has " + std::to_string(device.nodes) + " nodes instead of drain, gate, source and body");
      continue;
    }
    if (rule == std::end(rules)) {
      fail(device.name, "uses model " + device.model + ", not sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8_hvt");
    } else if (device.body != rule->body) {
      fail(device.name, "has its body on " + device.body + " instead of " + rule->body);
    }

    // parameters
    std::map<std::string, double> values;
    for (const auto& [key, text] : device.parameters) {
      const auto known = std::find(std::begin(required_parameters), std::end(required_parameters), key);
      if (known == std::end(required_parameters)) {
        fail(device.name, "has parameter " + key + ", which the rules do not allow");
        continue;
      }
      const auto value = plain_number(text);
      if (!value)
        fail(device.name, "has " + key + "=" + text + ", not a plain number in um");
      else
        values[key] = *value;
    }
    bool complete = true;
    for (const char* key : required_parameters) {
      if (device.parameters.count(key) == 0) {
        fail(device.name, std::string("has no ") + key);
        complete = false;
      }
    }
    if (!complete || values.size() != std::size(required_parameters)) continue;

    const double width = values["w"];
    const double area = width * diffusion_extent_um;
    const double perimeter = 2 * (width + diffusion_extent_um);
    auto expect = [&](const std::string& key, double wanted) {
      if (std::abs(values[key] - wanted) > rule_tolerance)
        fail(device.name, "has " + key + "=" + device.parameters.at(key) + " instead of " + fit::message_number(wanted));
    };
    expect("l", cell_length_um);
    if (width < min_width_um - rule_tolerance)
      fail(device.name, "has w=" + device.parameters.at("w") + ", below " + fit::message_number(min_width_um));
    expect("ad", area);
    expect("as", area);
    expect("pd", perimeter);
    expect("ps", perimeter);
  }

  if (inside) violations.push_back({opened.file, opened.line, "", ".subckt without .ends"});
  if (devices == 0) violations.push_back({netlist, 0, "", "holds no device"});
  return violations;
}

std::string describe(const RuleViolation& violation) {
  std::string text = violation.file.string();
  if (violation.line > 0) text += " line " + std::to_string(violation.line);
  text += ": ";
  if (!violation.device.empty()) text += violation.device + ' ';
  return text + violation.message;
}

}  // namespace ns::bench
