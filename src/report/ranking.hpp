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

}  // namespace ns::report
