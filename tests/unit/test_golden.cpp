#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>

#include "fit/golden.hpp"

using namespace ns;

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

double printed(double value) {
  if (std::isinf(value)) return value;
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6G", value);
  return std::strtod(buffer, nullptr);
}

// D-Q delay against offset in ps, with a capture cliff 15 ps below the minimum.
double delay_with_cliff(double offset) {
  if (offset < 65e-12) return infinity;
  const double distance = (offset - 80e-12) / 1e-12;
  return 460e-12 + 0.01e-12 * distance * distance;
}

// The search as a deck echoes it: every number to six digits.
std::vector<fit::GoldenStep> echo(const fit::GoldenResult& result) {
  std::vector<fit::GoldenStep> steps;
  for (const auto& step : result.steps)
    steps.push_back({printed(step.low), printed(step.high), printed(step.probe), printed(step.score)});
  return steps;
}

}  // namespace

TEST(Golden, FindsMinimumBesideCliff) {
  const auto result = fit::golden_minimize(delay_with_cliff, 60e-12, 100e-12, 20);
  ASSERT_TRUE(result.found);
  EXPECT_EQ(result.steps.size(), 20u);
  EXPECT_NEAR(result.steps[result.best].probe, 80e-12, 0.05e-12);
}

TEST(Golden, FirstProbeInsideCliffMovesUp) {
  // c = 0.382 does not capture, so the upper part is kept.
  auto f = [](double x) { return x < 0.4 ? infinity : (x - 0.45) * (x - 0.45); };
  const auto result = fit::golden_minimize(f, 0.0, 1.0, 30);
  ASSERT_TRUE(result.found);
  EXPECT_TRUE(std::isinf(result.steps[0].score));
  EXPECT_GT(result.steps[2].low, 0.38);
  EXPECT_NEAR(result.steps[result.best].probe, 0.45, 1e-5);
}

TEST(Golden, NothingCapturedIsNotFound) {
  const auto result = fit::golden_minimize([](double) { return infinity; }, 0.0, 1.0, 5);
  EXPECT_FALSE(result.found);
  EXPECT_GT(result.steps.back().low, 0.76);
}

TEST(Golden, BracketShrinksByTheRatio) {
  const auto result = fit::golden_minimize([](double x) { return std::abs(x - 0.7); }, 0.0, 1.0, 6);
  const double ratio = fit::golden_ratio();
  EXPECT_NEAR(ratio, 0.6180339887498949, 1e-15);
  for (std::size_t k = 3; k < result.steps.size(); ++k) {
    const double before = result.steps[k - 1].high - result.steps[k - 1].low;
    const double after = result.steps[k].high - result.steps[k].low;
    EXPECT_NEAR(after / before, ratio, 1e-12);
  }
}

TEST(Golden, StepLimits) {
  EXPECT_THROW(fit::golden_minimize(delay_with_cliff, 60e-12, 100e-12, 1), fit::GoldenError);
  EXPECT_NO_THROW(fit::golden_minimize(delay_with_cliff, 60e-12, 100e-12, 2));
  EXPECT_THROW(fit::golden_minimize(delay_with_cliff, 100e-12, 60e-12, 5), fit::GoldenError);
  EXPECT_THROW(fit::golden_minimize(delay_with_cliff, 60e-12, 60e-12, 5), fit::GoldenError);
}

TEST(Golden, ReplayFollowsPrintedSearch) {
  const auto search = fit::golden_minimize(delay_with_cliff, 60e-12, 100e-12, 14);
  const auto replay = fit::replay_golden(60e-12, 100e-12, echo(search));
  ASSERT_EQ(replay.steps.size(), search.steps.size());
  for (std::size_t k = 0; k < replay.steps.size(); ++k) EXPECT_EQ(replay.steps[k].probe, search.steps[k].probe);

  // Printed scores can tie where the exact ones do not, so the replay's best
  // need only tie with the search's.
  EXPECT_TRUE(fit::printed_tie(replay.steps[replay.best].score, search.steps[search.best].score));
}

TEST(Golden, ReplayRejectsOneAlteredStep) {
  const auto search = fit::golden_minimize(delay_with_cliff, 60e-12, 100e-12, 14);

  // The other part of the bracket kept at step 6.
  auto wrong_side = echo(search);
  fit::GoldenSearch state(60e-12, 100e-12);
  for (int k = 0; k < 5; ++k) {
    if (state.needs_choice()) state.shrink(state.rule());
    state.score(search.steps[k].score);
  }
  const auto other = state.rule() == fit::GoldenSearch::Keep::lower ? fit::GoldenSearch::Keep::upper
                                                                      : fit::GoldenSearch::Keep::lower;
  const auto moved = state.candidate(other);
  wrong_side[5].low = printed(moved.low);
  wrong_side[5].high = printed(moved.high);
  wrong_side[5].probe = printed(moved.probe);
  EXPECT_THROW(fit::replay_golden(60e-12, 100e-12, wrong_side), fit::GoldenError);

  // A probe moved by more than the printed rounding.
  auto moved_probe = echo(search);
  moved_probe[8].probe *= 1.0001;
  EXPECT_THROW(fit::replay_golden(60e-12, 100e-12, moved_probe), fit::GoldenError);

}

TEST(Golden, ReplayRejectsScoreAgainstKeptPart) {
  // With the minimum at 78 ps, c scores less than d and the lower part is
  // kept. A record claiming d scored 0 contradicts that.
  auto f = [](double x) { return 460e-12 + 1e10 * (x - 78e-12) * (x - 78e-12); };
  const auto search = fit::golden_minimize(f, 60e-12, 100e-12, 6);
  ASSERT_LT(search.steps[0].score, search.steps[1].score);
  auto steps = echo(search);
  EXPECT_NO_THROW(fit::replay_golden(60e-12, 100e-12, steps));
  steps[1].score = 0;
  EXPECT_THROW(fit::replay_golden(60e-12, 100e-12, steps), fit::GoldenError);
}

TEST(Golden, ReplayAcceptsEitherSideOnPrintedTie) {
  // Scores of c and d that print alike: the deck may keep either part.
  const double low = 0, high = 1;
  fit::GoldenSearch state(low, high);
  const double c = state.probe();
  state.score(1.000001e-9);
  const double d = state.probe();
  state.score(1.000002e-9);
  for (const auto keep : {fit::GoldenSearch::Keep::lower, fit::GoldenSearch::Keep::upper}) {
    const auto next = state.candidate(keep);
    std::vector<fit::GoldenStep> steps{{low, high, printed(c), 1.00000e-9},
                                       {low, high, printed(d), 1.00000e-9},
                                       {printed(next.low), printed(next.high), printed(next.probe), 2e-9}};
    EXPECT_NO_THROW(fit::replay_golden(low, high, steps));
  }

  // Apart by more than the rounding, only the rule's part passes.
  const auto lower = state.candidate(fit::GoldenSearch::Keep::lower);
  std::vector<fit::GoldenStep> steps{{low, high, printed(c), 1.00002e-9},
                                     {low, high, printed(d), 1.00000e-9},
                                     {printed(lower.low), printed(lower.high), printed(lower.probe), 2e-9}};
  EXPECT_THROW(fit::replay_golden(low, high, steps), fit::GoldenError);
}

TEST(Golden, ReplayNeedsTwoSteps) {
  EXPECT_THROW(fit::replay_golden(0, 1, {}), fit::GoldenError);
  EXPECT_THROW(fit::replay_golden(0, 1, {{0, 1, 0.381966, 1}}), fit::GoldenError);
}
