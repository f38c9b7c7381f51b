#include "bench/netlist_check.hpp"

#include <fstream>
#include <optional>
#include <set>
#include <sstream>
#include <string_view>

#include "spice/statements.hpp"

namespace ns::bench {

namespace fs = std::filesystem;
using spice::lower_case;

namespace {

// ngspice keeps these to the subcircuit they stand in
bool scoped_to_block(const std::string& keyword) {
  return keyword == ".param" || keyword == ".model" || keyword == ".func";
}

const char* const outside_rule = "a cell netlist holds only its .subckt blocks, comments, .include and .lib there";
const char* const inside_rule = "a cell netlist holds only devices, .param, .model and .func there";

void declare(DeclaredParameters& declared, const std::string& subcircuit, const std::string& statement) {
  auto& names = declared[subcircuit];
  for (const auto& assignment : spice::assignments_of(statement)) names.insert(assignment.name);
}

std::string joined(const std::set<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

}  // namespace

// READING

spice::MappedText netlist_lines(const fs::path& netlist) {
  std::ifstream in(netlist, std::ios::binary);
  if (!in) throw ConfigError("netlist " + netlist.string() + " not found");
  std::ostringstream text;
  text << in.rdbuf();
  try {
    return spice::expand_includes(text.str(), netlist, true);
  } catch (const spice::IncludeError& error) {
    throw ConfigError(error.what());
  }
}

DeclaredParameters declared_parameters(const spice::MappedText& text) {
  DeclaredParameters declared;
  std::vector<std::string> open;
  for (const auto& statement : spice::statements_of(text)) {
    const auto keyword = spice::keyword_of(statement.text);
    if (keyword == ".subckt") {
      const auto words = spice::statement_words(statement.text);
      if (words.size() < 2) continue;
      open.push_back(lower_case(words[1]));
      declare(declared, open.back(), statement.text);
    } else if (keyword == ".ends") {
      if (!open.empty()) open.pop_back();
    } else if (keyword == ".param" && !open.empty()) {
      declare(declared, open.back(), statement.text);
    }
  }
  return declared;
}

namespace {

// The file's subcircuits and includes, or those of its library section when one is named.
ModelReader::File scan_models(const std::string& text, const fs::path& file, const std::string& section) {
  using Kind = spice::IncludeLine::Kind;
  ModelReader::File scanned;
  std::vector<std::string> open;
  std::string statement;   // a .subckt line, or a .param line inside one, while its continuations come
  int statement_line = 0;
  bool inside = section.empty();
  bool found = section.empty();

  auto finish = [&] {
    if (statement.empty()) return;
    const auto words = spice::statement_words(statement);
    if (lower_case(words.front()) == ".subckt") {
      if (words.size() < 2)
        throw ConfigError(file.string() + " line " + std::to_string(statement_line) + ": .subckt names no subcircuit");
      open.push_back(lower_case(words[1]));
    }
    declare(scanned.declared, open.back(), statement);
    statement.clear();
  };

  int number = 0;
  for (std::size_t start = 0; start < text.size();) {
    auto end = text.find('\n', start);
    if (end == std::string::npos) end = text.size();
    const std::string_view line(text.data() + start, end - start);
    start = end + 1;
    ++number;

    const auto first = line.find_first_not_of(" \t\r");
    if (first == std::string_view::npos || line[first] == '*') continue;
    if (line[first] == '+') {
      if (!statement.empty()) statement += ' ' + spice::without_comment(std::string(line.substr(first + 1)));
      continue;
    }
    finish();
    if (line[first] != '.') continue;

    std::string dot_line(line.substr(first));
    if (dot_line.back() == '\r') dot_line.pop_back();
    const auto keyword = spice::keyword_of(dot_line);
    if (keyword == ".lib" || keyword == ".endl" || keyword.starts_with(".inc")) {
      std::optional<spice::IncludeLine> read;
      try {
        read = spice::read_include_line(dot_line);
      } catch (const spice::IncludeError& error) {
        throw ConfigError(file.string() + " line " + std::to_string(number) + ": " + error.what());
      }
      if (read->kind == Kind::section_start && !section.empty() && read->section == section) inside = found = true;
      if (read->kind == Kind::section_end && inside && !section.empty()) break;
      if (inside && (read->kind == Kind::include || read->kind == Kind::library))
        scanned.includes.emplace_back((file.parent_path() / read->path).lexically_normal(),
                                      read->kind == Kind::library ? read->section : "");
      continue;
    }
    if (!inside) continue;
    if (keyword == ".subckt" || (keyword == ".param" && !open.empty())) {
      statement = spice::without_comment(dot_line);
      statement_line = number;
    }
    if (keyword == ".ends" && !open.empty()) open.pop_back();
  }
  finish();
  if (!found) throw ConfigError(file.string() + " has no section " + section);
  return scanned;
}

}  // namespace

const ModelReader::File& ModelReader::file(const fs::path& path, const std::string& section) {
  const auto key = std::pair(path, section);
  if (const auto known = files_.find(key); known != files_.end()) return known->second;
  std::ifstream in(path, std::ios::binary);
  if (!in) throw ConfigError("corner models: cannot read model file " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return files_[key] = scan_models(text.str(), path, section);
}

DeclaredParameters ModelReader::subcircuits(const std::string& models_text, const fs::path& lib_spice) {
  DeclaredParameters all;
  std::set<std::pair<fs::path, std::string>> reached;
  auto take = [&](const File& file, auto& self) -> void {
    for (const auto& [name, parameters] : file.declared) all[name].insert(parameters.begin(), parameters.end());
    for (const auto& include : file.includes) {
      if (reached.insert(include).second) self(this->file(include.first, include.second), self);
    }
  };
  const auto top = scan_models(models_text, lib_spice, "");
  take(top, take);
  return all;
}

DeclaredParameters model_subcircuits(const std::string& models_text, const fs::path& lib_spice) {
  return ModelReader().subcircuits(models_text, lib_spice);
}

// STATEMENTS

std::vector<RuleViolation> check_netlist_statements(const spice::MappedText& netlist) {
  std::vector<RuleViolation> violations;
  std::vector<std::pair<std::string, spice::LineOrigin>> open;   // subcircuits, innermost last
  std::optional<spice::LineOrigin> control;

  for (const auto& statement : spice::statements_of(netlist)) {
    const auto words = spice::statement_words(statement.text);
    const auto keyword = lower_case(words.front());
    auto fail = [&](const std::string& device, const std::string& message) {
      violations.push_back({statement.origin.file, statement.origin.line, device, message});
    };
    const std::string place = open.empty() ? "outside any .subckt" : "inside .subckt " + open.back().first;
    const std::string rule = open.empty() ? outside_rule : inside_rule;

    // A control block's lines are commands, not statements, so only its start is named.
    if (control) {
      if (keyword == ".endc") control.reset();
      continue;
    }
    if (keyword == ".subckt" && words.size() < 2) {
      fail("", ".subckt names no subcircuit");
    } else if (keyword == ".subckt") {
      if (!open.empty()) fail("", ".subckt " + words[1] + " " + place + ": " + rule);
      open.emplace_back(lower_case(words[1]), statement.origin);
    } else if (keyword == ".ends") {
      if (open.empty())
        fail("", ".ends outside any .subckt");
      else
        open.pop_back();
    } else if (keyword == ".lib" || keyword == ".endl") {
      fail("", keyword + " " + place + ": a cell netlist holds no library section");
    } else if (keyword.front() == '.') {
      if (open.empty() || !scoped_to_block(keyword)) fail("", keyword + " " + place + ": " + rule);
      if (keyword == ".control") control = statement.origin;
    } else if (keyword.front() == '+') {
      fail("", "continuation line with no statement before it");
    } else if (open.empty()) {
      fail(words.front(), "stands outside any .subckt, where it would join the bench's own circuit");
    }
  }

  for (const auto& [name, origin] : open) violations.push_back({origin.file, origin.line, "", ".subckt " + name + " without .ends"});
  if (control) violations.push_back({control->file, control->line, "", ".control without .endc"});
  return violations;
}

// INSTANCE PARAMETERS

std::vector<RuleViolation> check_instance_parameters(const spice::MappedText& netlist, const DeclaredParameters& models) {
  std::vector<RuleViolation> violations;
  const auto own = declared_parameters(netlist);
  for (const auto& statement : spice::statements_of(netlist)) {
    const auto& text = statement.text;
    if (text.front() != 'x' && text.front() != 'X') continue;
    const auto words = spice::statement_words(text);
    auto fail = [&](const std::string& message) {
      violations.push_back({statement.origin.file, statement.origin.line, words.front(), message});
    };

    // name, nodes and subcircuit come before the first parameter
    const auto assignments = spice::assignments_of(text);
    std::vector<std::string> head;
    for (const auto& word : spice::statement_words(text.substr(0, assignments.empty() ? text.size() : assignments.front().position))) {
      if (lower_case(word) != "params:") head.push_back(word);
    }
    if (head.size() < 2) {
      fail("names no subcircuit");
      continue;
    }
    const auto subcircuit = lower_case(head.back());
    const std::set<std::string>* declared = nullptr;
    if (const auto found = own.find(subcircuit); found != own.end())
      declared = &found->second;
    else if (const auto kit = models.find(subcircuit); kit != models.end())
      declared = &kit->second;
    if (!declared) {
      fail("is an instance of " + subcircuit + ", which neither the netlist nor the corner's models define");
      continue;
    }

    auto known = *declared;
    known.insert("m");
    for (const auto& assignment : assignments) {
      if (known.count(assignment.name) == 0)
        fail("has parameter " + assignment.name + ", which " + subcircuit + " does not declare (it takes " + joined(known) + ")");
    }
  }
  return violations;
}

void check_cell_netlist(const Config& config, const CellEntry& cell, const DeclaredParameters& models) {
  const auto netlist = config.root / cell.netlist;
  const auto lines = netlist_lines(netlist);
  auto violations = check_netlist_statements(lines);
  const auto devices = cell.view == "own" ? check_cell_rules(lines, netlist) : check_instance_parameters(lines, models);
  violations.insert(violations.end(), devices.begin(), devices.end());
  if (!violations.empty()) throw ConfigError(describe_all(violations));
}

std::string describe_all(const std::vector<RuleViolation>& violations) {
  std::string text;
  for (const auto& violation : violations) text += (text.empty() ? "" : "\n  ") + describe(violation);
  return text;
}

}  // namespace ns::bench
