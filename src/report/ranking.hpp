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

// Places from best (least value) to worst. Values that round to the same multiple of
// `resolution`, the step the report prints, share a place and are reported as a tie.
struct Ranking {
  std::vector<std::vector<Ranked>> places;

  const std::vector<Ranked>& best() const { return places.front(); }
  const std::vector<Ranked>& worst() const { return places.back(); }
};

// Throws RankError on no entries, a value that is not finite, a repeated name or a resolution that
// is not positive. The order of the entries given does not matter; tied names keep their order.
Ranking rank_least_first(const std::vector<Ranked>& entries, double resolution);

// "a < b = c < d", the names in their places.
std::string order_text(const Ranking& ranking);

}  // namespace ns::report
