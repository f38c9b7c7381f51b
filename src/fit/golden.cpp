#include "fit/golden.hpp"

#include "fit/printed.hpp"

#include <cmath>
#include <string>

namespace ns::fit {

namespace {

void update_best(GoldenResult& result) {
  const auto& last = result.steps.back();
  if (!std::isfinite(last.score)) return;
  if (!result.found || last.score < result.steps[result.best].score) {
    result.best = result.steps.size() - 1;
    result.found = true;
  }
}

}  // namespace

double golden_ratio() { return (std::sqrt(5.0) - 1.0) / 2.0; }

bool same_printed(double printed, double exact) {
  if (std::isinf(exact) || std::isinf(printed)) return printed == exact;
  return std::abs(printed - exact) <= printed_rounding * std::abs(exact) + 1e-300;
}

bool printed_tie(double a, double b) {
  if (!std::isfinite(a) || !std::isfinite(b)) return false;
  return std::abs(a - b) <= printed_rounding * (std::abs(a) + std::abs(b));
}

// SEARCH STATE
GoldenSearch::GoldenSearch(double low, double high) : low_(low), high_(high) {
  if (!(std::isfinite(low) && std::isfinite(high) && low < high))
    throw GoldenError("golden-section bracket [" + message_number(low) + ", " + message_number(high) + "] is empty");
  const double ratio = golden_ratio();
  c_ = high_ - ratio * (high_ - low_);
  d_ = low_ + ratio * (high_ - low_);
}

GoldenSearch::Candidate GoldenSearch::candidate(Keep keep) const {
  const double ratio = golden_ratio();
  if (keep == Keep::lower) {
    const double high = d_;
    return {low_, high, high - ratio * (high - low_)};
  }
  const double low = c_;
  return {low, high_, low + ratio * (high_ - low)};
}

bool GoldenSearch::scores_tie() const { return printed_tie(score_c_, score_d_); }

void GoldenSearch::shrink(Keep keep) {
  if (!needs_choice()) throw GoldenError("golden-section search shrunk out of turn");
  const auto next = candidate(keep);
  if (keep == Keep::lower) {
    high_ = next.high;
    d_ = c_;
    score_d_ = score_c_;
    c_ = next.probe;
    pending_upper_ = false;
  } else {
    low_ = next.low;
    c_ = d_;
    score_c_ = score_d_;
    d_ = next.probe;
    pending_upper_ = true;
  }
  shrunk_ = true;
}

double GoldenSearch::probe() const {
  if (needs_choice()) throw GoldenError("golden-section search needs a shrink before its next probe");
  return pending_upper_ ? d_ : c_;
}

void GoldenSearch::score(double value) {
  if (needs_choice()) throw GoldenError("golden-section search needs a shrink before its next score");
  if (std::isnan(value)) throw GoldenError("golden-section score is not a number");
  if (pending_upper_)
    score_d_ = value;
  else
    score_c_ = value;
  ++scored_;
  pending_upper_ = scored_ == 1;
  shrunk_ = false;
}

// MINIMISE
GoldenResult golden_minimize(const std::function<double(double)>& f, double low, double high, int steps) {
  if (steps < 2) throw GoldenError("golden-section search needs at least 2 steps, not " + std::to_string(steps));
  GoldenSearch search(low, high);
  GoldenResult result;
  for (int k = 0; k < steps; ++k) {
    if (search.needs_choice()) search.shrink(search.rule());
    const double x = search.probe();
    GoldenStep step{search.low(), search.high(), x, f(x)};
    search.score(step.score);
    result.steps.push_back(step);
    update_best(result);
  }
  return result;
}

// REPLAY
GoldenResult replay_golden(double low, double high, const std::vector<GoldenStep>& echoed) {
  if (echoed.size() < 2)
    throw GoldenError("golden-section record has " + std::to_string(echoed.size()) + " steps, at least 2 are needed");
  GoldenSearch search(low, high);
  GoldenResult result;

  for (std::size_t k = 0; k < echoed.size(); ++k) {
    const auto& seen = echoed[k];
    const auto where = "golden-section step " + std::to_string(k + 1) + ": ";
    auto matches = [&](const GoldenSearch::Candidate& expected) {
      return same_printed(seen.low, expected.low) && same_printed(seen.high, expected.high) &&
             same_printed(seen.probe, expected.probe);
    };

    if (search.needs_choice()) {
      const auto rule = search.rule();
      const auto other = rule == GoldenSearch::Keep::lower ? GoldenSearch::Keep::upper : GoldenSearch::Keep::lower;
      if (matches(search.candidate(rule))) {
        search.shrink(rule);
      } else if (search.scores_tie() && matches(search.candidate(other))) {
        search.shrink(other);
      } else {
        const auto expected = search.candidate(rule);
        throw GoldenError(where + "bracket [" + message_number(seen.low) + ", " + message_number(seen.high) + "] probe " +
                          message_number(seen.probe) + " does not follow; the scores give [" + message_number(expected.low) + ", " +
                          message_number(expected.high) + "] probe " + message_number(expected.probe));
      }
    } else if (!matches({search.low(), search.high(), search.probe()})) {
      throw GoldenError(where + "bracket [" + message_number(seen.low) + ", " + message_number(seen.high) + "] probe " +
                        message_number(seen.probe) + " does not follow; expected [" + message_number(search.low()) + ", " +
                        message_number(search.high()) + "] probe " + message_number(search.probe()));
    }

    if (std::isnan(seen.score)) throw GoldenError(where + "score is not a number");
    GoldenStep step{search.low(), search.high(), search.probe(), seen.score};
    search.score(seen.score);
    result.steps.push_back(step);
    update_best(result);
  }
  return result;
}

}  // namespace ns::fit
