#include "liberty/kit_header.hpp"

#include <array>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <utility>
#include <vector>

namespace ns::liberty {

namespace {

std::string at_line(int line) { return "Liberty line " + std::to_string(line) + ": "; }

// TOKENIZER

enum class Kind { word, string, punct, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
};

class Tokenizer {
 public:
  explicit Tokenizer(std::string_view text) : text_(text) {}

  Token next() {
    skip_blanks();
    Token token;
    token.line = line_;
    if (position_ >= text_.size()) return token;

    char c = text_[position_];
    if (c == '"') {
      token.kind = Kind::string;
      token.text = read_string();
    } else if (is_punct(c)) {
      token.kind = Kind::punct;
      token.text = std::string(1, c);
      ++position_;
    } else {
      token.kind = Kind::word;
      std::size_t start = position_;
      while (position_ < text_.size() && is_word_char(text_[position_])) ++position_;
      if (position_ == start) {
        throw HeaderError(at_line(line_) + "unexpected character '" + std::string(1, c) + "'");
      }
      token.text = std::string(text_.substr(start, position_ - start));
    }
    return token;
  }

 private:
  static bool is_punct(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
  }

  static bool is_word_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' ||
           c == '+' || c == '!' || c == '[' || c == ']' || c == '$';
  }

  void skip_blanks() {
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == '\n') {
        ++line_;
        ++position_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++position_;
      } else if (c == '\\' && continues_line()) {
        ++position_;
      } else if (text_.substr(position_, 2) == "/*") {
        std::size_t close = text_.find("*/", position_ + 2);
        if (close == std::string_view::npos) {
          throw HeaderError(at_line(line_) + "comment is not closed");
        }
        for (std::size_t i = position_; i < close; ++i) {
          if (text_[i] == '\n') ++line_;
        }
        position_ = close + 2;
      } else {
        return;
      }
    }
  }

  // A backslash ends a line that goes on below (long values() lists)
  bool continues_line() const {
    std::size_t next = text_.find_first_not_of(" \t\r", position_ + 1);
    return next == std::string_view::npos || text_[next] == '\n';
  }

  std::string read_string() {
    int start_line = line_;
    std::string value;
    ++position_;
    while (position_ < text_.size()) {
      char c = text_[position_++];
      if (c == '"') return value;
      if (c == '\n') ++line_;
      if (c == '\\' && position_ < text_.size()) {
        char escaped = text_[position_++];
        if (escaped == '\n') {
          ++line_;
          continue;
        }
        value += escaped;
        continue;
      }
      value += c;
    }
    throw HeaderError(at_line(start_line) + "string is not closed");
  }

  std::string_view text_;
  std::size_t position_ = 0;
  int line_ = 1;
};

// LIBRARY-LEVEL STATEMENTS

struct Statement {
  std::vector<Token> values;   // simple attribute value, or complex attribute arguments
  bool complex = false;
  int line = 0;
  int count = 0;
};

struct Header {
  std::string library;
  std::map<std::string, Statement> attributes;
};

bool is_punct(const Token& token, char c) {
  return token.kind == Kind::punct && token.text.size() == 1 && token.text[0] == c;
}

void expect(Tokenizer& tokens, char c, const std::string& context) {
  Token token = tokens.next();
  if (!is_punct(token, c)) {
    throw HeaderError(at_line(token.line) + "expected '" + std::string(1, c) + "' in " + context);
  }
}

// Arguments between '(' and ')', the opening bracket already taken.
std::vector<Token> read_arguments(Tokenizer& tokens, const std::string& name) {
  std::vector<Token> arguments;
  bool want_value = true;
  while (true) {
    Token token = tokens.next();
    if (token.kind == Kind::end) {
      throw HeaderError(at_line(token.line) + name + "( is not closed");
    }
    if (is_punct(token, ')')) {
      if (want_value && !arguments.empty()) {
        throw HeaderError(at_line(token.line) + name + "( ends with a comma");
      }
      return arguments;
    }
    if (is_punct(token, ',') && !want_value) {
      want_value = true;
      continue;
    }
    if (token.kind == Kind::punct || !want_value) {
      throw HeaderError(at_line(token.line) + "unexpected '" + token.text + "' in " + name + "(");
    }
    arguments.push_back(token);
    want_value = false;
  }
}

void skip_group(Tokenizer& tokens, const std::string& name, int line) {
  int depth = 1;
  while (depth > 0) {
    Token token = tokens.next();
    if (token.kind == Kind::end) {
      throw HeaderError(at_line(line) + "group " + name + " is not closed");
    }
    if (is_punct(token, '{')) ++depth;
    if (is_punct(token, '}')) --depth;
  }
}

void record(Header& header, const std::string& name, Statement statement) {
  Statement& slot = header.attributes[name];
  int count = slot.count;
  slot = std::move(statement);
  slot.count = count + 1;
}

Header parse_header(std::string_view text) {
  Tokenizer tokens(text);
  Header header;

  // library ("name") {
  Token opening = tokens.next();
  if (opening.kind != Kind::word || opening.text != "library") {
    throw HeaderError(at_line(opening.line) + "library group is missing");
  }
  expect(tokens, '(', "library");
  std::vector<Token> name = read_arguments(tokens, "library");
  if (name.size() != 1 || name[0].kind == Kind::punct || name[0].text.empty()) {
    throw HeaderError(at_line(opening.line) + "library name is garbled");
  }
  header.library = name[0].text;
  expect(tokens, '{', "library");

  // Statements up to the first cell group
  while (true) {
    Token token = tokens.next();
    if (token.kind == Kind::end || is_punct(token, '}')) return header;
    if (token.kind != Kind::word) {
      throw HeaderError(at_line(token.line) + "unexpected '" + token.text + "'");
    }

    Token after = tokens.next();
    if (is_punct(after, ':')) {
      Statement statement{.values = {}, .complex = false, .line = token.line, .count = 0};
      while (true) {
        Token value = tokens.next();
        if (is_punct(value, ';')) break;
        if (value.kind == Kind::end || value.kind == Kind::punct) {
          throw HeaderError(at_line(value.line) + token.text + " is not ended by ';'");
        }
        statement.values.push_back(value);
      }
      record(header, token.text, std::move(statement));
      continue;
    }

    if (is_punct(after, '(')) {
      if (token.text == "cell") return header;
      std::vector<Token> arguments = read_arguments(tokens, token.text);
      Token closing = tokens.next();
      if (is_punct(closing, '{')) {
        skip_group(tokens, token.text, token.line);
      } else if (is_punct(closing, ';')) {
        record(header, token.text,
               Statement{.values = std::move(arguments), .complex = true, .line = token.line,
                         .count = 0});
      } else {
        throw HeaderError(at_line(closing.line) + token.text + "(...) is not ended by ';'");
      }
      continue;
    }

    throw HeaderError(at_line(after.line) + "expected ':' or '(' after " + token.text);
  }
}

// VALUES

std::optional<double> parse_number(std::string_view text) {
  double value = 0;
  auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
  if (error != std::errc() || end != text.data() + text.size() || !std::isfinite(value)) {
    return std::nullopt;
  }
  return value;
}

const Statement& find(const Header& header, const std::string& name, bool complex) {
  auto found = header.attributes.find(name);
  if (found == header.attributes.end() || found->second.complex != complex) {
    throw HeaderError("Liberty header: " + name + " is missing");
  }
  if (found->second.count > 1) {
    throw HeaderError(at_line(found->second.line) + name + " is given more than once");
  }
  return found->second;
}

std::string shown(const std::vector<Token>& values) {
  std::string text;
  for (const Token& token : values) {
    if (!text.empty()) text += ' ';
    text += token.kind == Kind::string ? "\"" + token.text + "\"" : token.text;
  }
  return text;
}

[[noreturn]] void garbled(const Statement& statement, const std::string& name,
                          const std::string& reason) {
  throw HeaderError(at_line(statement.line) + name + " is garbled (" + shown(statement.values) +
                    "): " + reason);
}

double number(const Header& header, const std::string& name) {
  const Statement& statement = find(header, name, false);
  if (statement.values.size() != 1 || statement.values[0].kind != Kind::word) {
    garbled(statement, name, "expected one number");
  }
  std::optional<double> value = parse_number(statement.values[0].text);
  if (!value) garbled(statement, name, "not a number");
  return *value;
}

double percent(const Header& header, const std::string& name) {
  double value = number(header, name);
  if (value < 0 || value > 100) {
    garbled(find(header, name, false), name, "outside 0 to 100 %");
  }
  return value;
}

// "1ns", "100ps", "1kohm": a positive number, an SI prefix and the base unit.
double unit(const Header& header, const std::string& name, std::string_view base) {
  static const std::array<std::pair<std::string_view, double>, 8> prefixes{{
      {"", 1.0}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
      {"u", 1e-6}, {"m", 1e-3}, {"k", 1e3}, {"M", 1e6},
  }};

  const Statement& statement = find(header, name, false);
  if (statement.values.size() != 1 || statement.values[0].kind == Kind::punct) {
    garbled(statement, name, "expected one unit string");
  }
  std::string_view text = statement.values[0].text;

  double scale = 0;
  auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), scale);
  if (error != std::errc() || !std::isfinite(scale) || scale <= 0) {
    garbled(statement, name, "no positive number");
  }
  std::string_view rest(end, text.data() + text.size() - end);

  bool has_base = rest.size() >= base.size();
  for (std::size_t i = 0; has_base && i < base.size(); ++i) {
    char got = rest[rest.size() - base.size() + i];
    has_base = std::tolower(static_cast<unsigned char>(got)) ==
               std::tolower(static_cast<unsigned char>(base[i]));
  }
  if (!has_base) garbled(statement, name, "unit is not " + std::string(base));

  std::string_view prefix = rest.substr(0, rest.size() - base.size());
  for (const auto& [symbol, factor] : prefixes) {
    if (prefix == symbol) return scale * factor;
  }
  garbled(statement, name, "unknown prefix '" + std::string(prefix) + "'");
}

double capacitance_unit(const Header& header) {
  const std::string name = "capacitive_load_unit";
  const Statement& statement = find(header, name, true);
  if (statement.values.size() != 2) garbled(statement, name, "expected (number, pf|ff)");

  std::optional<double> scale = parse_number(statement.values[0].text);
  if (statement.values[0].kind != Kind::word || !scale || *scale <= 0) {
    garbled(statement, name, "no positive number");
  }

  std::string symbol = statement.values[1].text;
  for (char& c : symbol) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (symbol == "pf") return *scale * 1e-12;
  if (symbol == "ff") return *scale * 1e-15;
  garbled(statement, name, "unit is not pf or ff");
}

void check_slew_band(const Header& header, double lower, double upper, const std::string& edge) {
  if (lower >= upper) {
    const std::string name = "slew_upper_threshold_pct_" + edge;
    garbled(find(header, name, false), name,
            "not above slew_lower_threshold_pct_" + edge);
  }
}

}  // namespace

// READERS

KitHeader read_kit_header(std::string_view liberty_text) {
  Header header = parse_header(liberty_text);
  KitHeader kit;
  kit.library = header.library;

  kit.time_unit_s = unit(header, "time_unit", "s");
  kit.voltage_unit_v = unit(header, "voltage_unit", "V");
  kit.current_unit_a = unit(header, "current_unit", "A");
  kit.leakage_power_unit_w = unit(header, "leakage_power_unit", "W");
  kit.pulling_resistance_unit_ohm = unit(header, "pulling_resistance_unit", "ohm");
  kit.capacitance_unit_f = capacitance_unit(header);

  kit.input_threshold_pct_rise = percent(header, "input_threshold_pct_rise");
  kit.input_threshold_pct_fall = percent(header, "input_threshold_pct_fall");
  kit.output_threshold_pct_rise = percent(header, "output_threshold_pct_rise");
  kit.output_threshold_pct_fall = percent(header, "output_threshold_pct_fall");
  kit.slew_lower_threshold_pct_rise = percent(header, "slew_lower_threshold_pct_rise");
  kit.slew_lower_threshold_pct_fall = percent(header, "slew_lower_threshold_pct_fall");
  kit.slew_upper_threshold_pct_rise = percent(header, "slew_upper_threshold_pct_rise");
  kit.slew_upper_threshold_pct_fall = percent(header, "slew_upper_threshold_pct_fall");
  check_slew_band(header, kit.slew_lower_threshold_pct_rise, kit.slew_upper_threshold_pct_rise,
                  "rise");
  check_slew_band(header, kit.slew_lower_threshold_pct_fall, kit.slew_upper_threshold_pct_fall,
                  "fall");

  // Liberty allows a derate in (0, 1] only
  kit.slew_derate_from_library = number(header, "slew_derate_from_library");
  if (kit.slew_derate_from_library <= 0 || kit.slew_derate_from_library > 1) {
    const std::string name = "slew_derate_from_library";
    garbled(find(header, name, false), name, "outside (0, 1]");
  }

  kit.nom_voltage = number(header, "nom_voltage");
  if (kit.nom_voltage <= 0) {
    garbled(find(header, "nom_voltage", false), "nom_voltage", "not positive");
  }
  kit.nom_temperature = number(header, "nom_temperature");
  return kit;
}

KitHeader read_kit_header_file(const std::filesystem::path& liberty_file) {
  std::ifstream input(liberty_file, std::ios::binary);
  if (!input) throw HeaderError("cannot read Liberty file " + liberty_file.string());
  std::ostringstream text;
  text << input.rdbuf();

  try {
    return read_kit_header(text.str());
  } catch (const HeaderError& error) {
    throw HeaderError(liberty_file.string() + ": " + error.what());
  }
}

std::filesystem::path kit_liberty_path(const std::filesystem::path& pdk_root,
                                       const std::string& pdk, const std::string& library) {
  namespace fs = std::filesystem;

  if (pdk_root.empty()) throw HeaderError("PDK root is not set ($PDK_ROOT)");
  if (pdk.empty() || !fs::is_directory(pdk_root / pdk / "libs.ref")) {
    throw HeaderError("PDK '" + pdk + "' not found below " + pdk_root.string());
  }

  std::size_t split = library.find("__");
  if (split == std::string::npos || split == 0 || split + 2 == library.size()) {
    throw HeaderError("library '" + library + "' is not named <family>__<corner>");
  }
  std::string family = library.substr(0, split);
  fs::path file = pdk_root / pdk / "libs.ref" / family / "lib" / (library + ".lib");
  if (!fs::is_regular_file(file)) {
    throw HeaderError("library '" + library + "' not found in PDK '" + pdk + "' (" +
                      file.string() + ")");
  }
  return file;
}

}  // namespace ns::liberty
