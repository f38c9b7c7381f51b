#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace ns::report {

struct RankError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Ranked {
  std::string name;
  double value = 0;
};

// Places from best (least value) to worst. Values that print alike at the report's count of
// decimals share a place and are reported as a tie.
struct Ranking {
  std::vector<std::vector<Ranked>> places;

  const std::vector<Ranked>& best() const { return places.front(); }
  const std::vector<Ranked>& worst() const { return places.back(); }
};

// Throws RankError on no entries, a value that is not finite, a repeated name or a count of
// decimals outside 0 to 17. The order of the entries given does not matter; tied names keep their order.
Ranking rank_least_first(const std::vector<Ranked>& entries, int decimals);

// "a < b = c < d", the names in their places, each followed by its value at `decimals` when that
// is not negative.
std::string order_text(const Ranking& ranking, int decimals = -1);

// A pair of names whose relation differs between two rankings: '<', '=' or '>' of `first`
// against `second` in each.
struct OrderChange {
  std::string first, second;
  char before = '=', after = '=';
};

// Every pair of names ranked in both whose relation differs, in the order of `before`'s places
// (and of the entries within a place). Names ranked in only one are left out; the relations are
// those of the places, so ties count and the order of tied names does not.
std::vector<OrderChange> order_changes(const Ranking& before, const Ranking& after);

// "saff < sdff" for the relation of a change at one side.
std::string relation_text(const std::string& first, char relation, const std::string& second);

}  // namespace ns::report
