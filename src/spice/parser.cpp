#include "spice/parser.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>

namespace ns::spice {

// RECORD

bool Record::has(const std::string& key) const {
  const auto value = values.find(key);
  return value != values.end() && value->second.has_value();
}

double Record::at(const std::string& key) const {
  const auto value = values.find(key);
  if (value == values.end()) throw ParseError("record has no key '" + key + "'");
  if (!value->second) throw ParseError("record value '" + key + "' is empty");
  return *value->second;
}

bool Record::captured(const std::string& capture_key) const {
  const double flag = at(capture_key);
  if (flag != 0.0 && flag != 1.0)
    throw ParseError("capture flag '" + capture_key + "' is neither 0 nor 1");
  return flag == 1.0;
}

namespace {

// LINE HELPERS

std::vector<std::string_view> split_lines(std::string_view text) {
  std::vector<std::string_view> lines;
  std::size_t start = 0;
  while (start < text.size()) {
    auto end = text.find('\n', start);
    if (end == std::string_view::npos) end = text.size();
    auto line = text.substr(start, end - start);
    if (!line.empty() && line.back() == '\r') line.remove_suffix(1);
    lines.push_back(line);
    start = end + 1;
  }
  return lines;
}

std::vector<std::string> split_words(std::string_view text) {
  std::vector<std::string> words;
  std::istringstream stream{std::string(text)};
  for (std::string word; stream >> word;) words.push_back(word);
  return words;
}

std::string lower(std::string_view text) {
  std::string out(text);
  std::transform(out.begin(), out.end(), out.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return out;
}

bool contains(std::string_view text, std::string_view part) {
  return text.find(part) != std::string_view::npos;
}

bool is_record_line(std::string_view line) {
  return line == "NS" || line.starts_with("NS ") || line.starts_with("NS\t");
}

bool valid_key(std::string_view key) {
  if (key.empty() || !(key[0] >= 'a' && key[0] <= 'z')) return false;
  return std::all_of(key.begin(), key.end(), [](char c) {
    return (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_';
  });
}

std::optional<double> read_number(std::string_view text) {
  if (text.empty() || text.find_first_not_of("0123456789+-.eE") != std::string_view::npos)
    return std::nullopt;
  const std::string copy(text);
  char* end = nullptr;
  const double value = std::strtod(copy.c_str(), &end);
  if (end != copy.c_str() + copy.size() || !std::isfinite(value)) return std::nullopt;
  return value;
}

Record read_record(std::string_view line, int line_number) {
  const auto where = " (log line " + std::to_string(line_number) + ")";
  const auto words = split_words(line.substr(2));
  if (words.empty()) throw ParseError("record with no values" + where);

  Record record;
  for (const auto& word : words) {
    const auto equals = word.find('=');
    if (equals == std::string::npos) throw ParseError("token '" + word + "' has no '='" + where);
    const auto key = word.substr(0, equals);
    const auto text = word.substr(equals + 1);
    if (!valid_key(key)) throw ParseError("bad key '" + key + "'" + where);
    if (record.values.count(key)) throw ParseError("key '" + key + "' appears twice" + where);

    std::optional<double> value;
    if (!text.empty()) {
      value = read_number(text);
      if (!value) throw ParseError("'" + key + "' has a bad number '" + text + "'" + where);
    }
    record.values.emplace(key, value);
  }
  return record;
}

const MayFail* listed(const DeckDirectives& directives, std::string_view measure) {
  for (const auto& entry : directives.may_fail)
    if (entry.measure == measure) return &entry;
  return nullptr;
}

// ngspice prints for a failed measure "Error: measure  NAME  trig(TARG) : ..."
// and, when an echo reads the missing vector, "Error: &NAME: no such variable."
bool is_listed_failure_error(std::string_view line, const DeckDirectives& directives) {
  const auto words = split_words(line);
  if (words.size() >= 3 && words[0] == "Error:" && words[1] == "measure")
    return listed(directives, words[2]) != nullptr;
  if (words.size() == 5 && words[0] == "Error:" && words[1].size() > 2 && words[1][0] == '&' &&
      words[1].back() == ':' && words[2] == "no" && words[3] == "such" && words[4] == "variable.")
    return listed(directives, words[1].substr(1, words[1].size() - 2)) != nullptr;
  return false;
}

// " meas tran NAME ... failed!" names the measure right after the analysis.
std::optional<std::string> failed_measure(std::string_view line) {
  const auto words = split_words(line);
  if (words.empty() || words.back() != "failed!") return std::nullopt;
  if (const auto command = lower(words[0]); command != "meas" && command != "measure") return std::nullopt;
  if (words.size() < 4) return std::string();
  return words[2];
}

}  // namespace

// PARSE

std::vector<Record> parse_log(std::string_view log, const DeckDirectives& directives) {
  std::vector<Record> records;
  std::set<std::string> failed_since_record;
  int line_number = 0;

  for (const auto line : split_lines(log)) {
    ++line_number;
    const auto where = " (log line " + std::to_string(line_number) + ")";

    if (is_record_line(line)) {
      auto record = read_record(line, line_number);

      for (const auto& [key, value] : record.values) {
        if (key.starts_with("cap_") && (!value || (*value != 0.0 && *value != 1.0)))
          throw ParseError("capture flag '" + key + "' is not 0 or 1" + where);
        if (value) continue;
        const auto* entry = listed(directives, key);
        if (!entry) throw ParseError("measure '" + key + "' is empty and may not fail" + where);
        const auto flag = record.values.find(entry->capture_key);
        if (flag == record.values.end() || !flag->second || *flag->second != 0.0)
          throw ParseError("measure '" + key + "' is empty but '" + entry->capture_key +
                           "' does not say the point missed capture" + where);
      }

      // A "failed!" line shares stdout with the records, so it belongs to the
      // record that follows it. The matching "Error:" lines come on stderr,
      // which lands after stdout in the log, so they are only checked by name.
      for (const auto& measure : failed_since_record) {
        const auto* entry = listed(directives, measure);
        const auto flag = record.values.find(entry->capture_key);
        if (flag == record.values.end() || !flag->second || *flag->second != 0.0)
          throw ParseError("measure '" + measure + "' failed at a point where '" +
                           entry->capture_key + "' is not 0" + where);
        const auto value = record.values.find(measure);
        if (value != record.values.end() && value->second)
          throw ParseError("measure '" + measure + "' failed but the record holds a value" + where);
      }
      failed_since_record.clear();
      records.push_back(std::move(record));
      continue;
    }

    if (const auto measure = failed_measure(line)) {
      if (measure->empty()) throw ParseError("unreadable measure failure" + where);
      if (!listed(directives, *measure))
        throw ParseError("measure '" + *measure + "' failed and may not fail" + where);
      failed_since_record.insert(*measure);
      continue;
    }

    const auto folded = lower(line);
    if (contains(folded, "simulation interrupted") || contains(folded, "aborted") ||
        contains(folded, "fatal"))
      throw ParseError("ngspice stopped: " + std::string(line) + where);
    if (contains(folded, "can't find the initialization file"))
      throw ParseError("ngspice ran without its start-up file: " + std::string(line) + where);
    if (contains(folded, "error") && !is_listed_failure_error(line, directives))
      throw ParseError("ngspice error: " + std::string(line) + where);
  }

  if (!failed_since_record.empty())
    throw ParseError("measure '" + *failed_since_record.begin() + "' failed after the last record");
  if (records.empty()) throw ParseError("the log holds no NS records");
  if (directives.records && static_cast<int>(records.size()) != *directives.records)
    throw ParseError("expected " + std::to_string(*directives.records) + " records, found " +
                     std::to_string(records.size()));
  return records;
}

// CACHE TEXT

std::string format_records(const std::vector<Record>& records) {
  std::string text;
  for (const auto& record : records) {
    text += "NS";
    for (const auto& [key, value] : record.values) {
      text += ' ' + key + '=';
      if (!value) continue;
      char buffer[40];
      std::snprintf(buffer, sizeof buffer, "%.17g", *value);
      text += buffer;
    }
    text += '\n';
  }
  return text;
}

std::vector<Record> read_records(std::string_view text) {
  std::vector<Record> records;
  int line_number = 0;
  for (const auto line : split_lines(text)) {
    ++line_number;
    if (line.empty()) continue;
    if (!is_record_line(line))
      throw ParseError("cached result line " + std::to_string(line_number) + " is not a record");
    records.push_back(read_record(line, line_number));
  }
  if (records.empty()) throw ParseError("cached result holds no records");
  return records;
}

}  // namespace ns::spice
