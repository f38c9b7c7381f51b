#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace ns::spice {

using ValueMap = std::map<std::string, std::string>;

struct RenderError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Replaces every {{name}} by its value. An unknown or unset placeholder, an
// empty name or an unclosed brace pair throws RenderError naming it.
std::string render(std::string_view text, const ValueMap& values);

// 17 significant digits, so a value survives the round trip through the deck.
std::string format_number(double value);

// A measure that may fail, and the capture flag that must be 0 when it does.
struct MayFail {
  std::string measure;
  std::string capture_key;
};

// Directives in a deck's comment lines:
//   *@ may_fail tdq_r:cap_r tcq_r:cap_r
//   *@ records 24
struct DeckDirectives {
  std::vector<MayFail> may_fail;
  std::optional<int> records;
};

DeckDirectives read_directives(std::string_view deck_text);

}  // namespace ns::spice
