#pragma once

#include <cstddef>
#include <functional>
#include <limits>
#include <stdexcept>
#include <vector>

namespace ns::fit {

struct GoldenError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// (sqrt(5) - 1) / 2, computed as the decks compute it.
double golden_ratio();

// Golden-section search for a minimum over [low, high]. Step 1 scores the
// lower probe c, step 2 the upper probe d, and every later step first drops
// the part of the bracket beyond the worse probe and then scores one new
// probe. A point that did not capture scores +inf. When c does not score
// strictly less than d, the upper part is kept, so ties move the search away
// from the capture cliff.
class GoldenSearch {
 public:
  enum class Keep { lower, upper };

  GoldenSearch(double low, double high);

  bool needs_choice() const { return scored_ >= 2 && !shrunk_; }
  Keep rule() const { return score_c_ < score_d_ ? Keep::lower : Keep::upper; }
  bool scores_tie() const;   // c and d agree to within printed rounding
  void shrink(Keep keep);

  double low() const { return low_; }
  double high() const { return high_; }
  double probe() const;
  void score(double value);
  int scored() const { return scored_; }

  // The bracket and probe that shrink(keep) would give, without changing state.
  struct Candidate {
    double low, high, probe;
  };
  Candidate candidate(Keep keep) const;

 private:
  double low_, high_, c_, d_;
  double score_c_ = std::numeric_limits<double>::infinity();
  double score_d_ = std::numeric_limits<double>::infinity();
  bool pending_upper_ = false;
  bool shrunk_ = false;
  int scored_ = 0;
};

// One scored point: the bracket it was probed in, the probe and its score.
struct GoldenStep {
  double low = 0;
  double high = 0;
  double probe = 0;
  double score = 0;      // +inf when the point did not capture
};

struct GoldenResult {
  std::vector<GoldenStep> steps;
  std::size_t best = 0;  // the first step with the least finite score
  bool found = false;    // false when no step scored a finite value
};

// Minimises f over [low, high] in exactly `steps` scored points (at least 2).
GoldenResult golden_minimize(const std::function<double(double)>& f, double low, double high, int steps);

// Replays a search that a deck ran and echoed with six significant digits.
// Brackets and probes must match the replay to within that rounding, and the
// kept part must be the one the scores give; scores that agree to within the
// rounding are a tie and either part is accepted, whichever the record shows.
// The result carries the replay's exact probes, not the printed ones, and
// throws GoldenError at the first step that does not follow.
GoldenResult replay_golden(double low, double high, const std::vector<GoldenStep>& echoed);

// Six significant digits, as ngspice prints $& values. Two scores tie when
// both are finite and agree to within that rounding.
bool same_printed(double printed, double exact);
bool printed_tie(double a, double b);

}  // namespace ns::fit
