#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "fit/bisect.hpp"

using namespace ns::fit;

namespace {

// Six significant digits, as a deck prints through $&.
double printed(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.5e", value);
  return std::strtod(buffer, nullptr);
}

// A bisection of a falling skew over [1, 4], exact and as the ring prints it.
std::vector<BisectionStep> exact(int steps) {
  return bisect([](double x) { return 2.6 - x; }, 1.0, 4.0, steps).steps;
}

std::vector<BisectionStep> recorded(int steps) {
  auto run = exact(steps);
  for (auto& step : run) step = {printed(step.lo), printed(step.hi), printed(step.x), printed(step.value)};
  return run;
}

std::string check_failure(const std::vector<BisectionStep>& steps, int expected, double value_lo = 1.6,
                          double value_hi = -1.4) {
  try {
    check_bisection(1.0, 4.0, value_lo, value_hi, steps, expected, 4e-5, {"t_rise - t_fall", "ratio"});
  } catch (const BisectionError& error) {
    return error.what();
  }
  return "accepted";
}

}  // namespace

// ROOT FINDER

TEST(Bisect, FindsRisingAndFallingRoots) {
  auto rising = bisect([](double x) { return x - 2.6; }, 1.0, 4.0, 30);
  auto falling = bisect([](double x) { return 2.6 - x; }, 1.0, 4.0, 30);
  EXPECT_NEAR(rising.root, 2.6, 3.0 / (1 << 30));
  EXPECT_NEAR(falling.root, 2.6, 3.0 / (1 << 30));
  EXPECT_EQ(rising.steps.size(), 30u);
}

TEST(Bisect, ZeroAtAnEndConvergesThere) {
  EXPECT_NEAR(bisect([](double x) { return x - 1.0; }, 1.0, 4.0, 20).root, 1.0, 1e-5);
  EXPECT_NEAR(bisect([](double x) { return x - 4.0; }, 1.0, 4.0, 20).root, 4.0, 1e-5);
}

TEST(Bisect, NoSignChangeFailsClearly) {
  try {
    bisect([](double x) { return x + 1.0; }, 1.0, 4.0, 10, {"t_rise - t_fall", "ratio"});
    FAIL() << "a bracket without a sign change was accepted";
  } catch (const BisectionError& error) {
    EXPECT_STREQ(error.what(), "no sign change of t_rise - t_fall between ratio 1 and 4");
  }
  EXPECT_THROW(bisect([](double x) { return -x; }, 1.0, 4.0, 10), BisectionError);
}

TEST(Bisect, EmptyBracketAndNanFail) {
  EXPECT_THROW(bisect([](double x) { return x - 2; }, 4.0, 1.0, 10), BisectionError);
  EXPECT_THROW(bisect([](double) { return std::nan(""); }, 1.0, 4.0, 10), BisectionError);
}

// REPLAY CHECK

TEST(CheckBisection, AcceptsAPrintedSequence) {
  const auto bracket = check_bisection(1.0, 4.0, 1.6, -1.4, recorded(12), 12, 4e-5);
  EXPECT_NEAR(0.5 * (bracket.lo + bracket.hi), 2.6, 3.0 / 4096);
}

TEST(CheckBisection, NoSignChangeBetweenTheEnds) {
  EXPECT_EQ(check_failure(recorded(12), 12, 1.6, 0.4), "no sign change of t_rise - t_fall between ratio 1 and 4");
  EXPECT_EQ(check_failure(recorded(12), 12, -1.6, -0.4), "no sign change of t_rise - t_fall between ratio 1 and 4");
}

TEST(CheckBisection, RejectsTheWrongHalfKept) {
  auto steps = recorded(12);
  // Step 3 keeps the other half of step 2's bracket; later steps follow it.
  const double width = steps[2].hi - steps[2].lo;
  const bool kept_lower = std::abs(steps[2].lo - steps[1].lo) < 1e-9;
  for (std::size_t k = 2; k < steps.size(); ++k) {
    const double shift = kept_lower ? width : -width;
    steps[k].lo += shift;
    steps[k].hi += shift;
    steps[k].x += shift;
  }
  const auto message = check_failure(steps, 12);
  EXPECT_NE(message.find("bisection step 3"), std::string::npos) << message;
  EXPECT_NE(message.find("was kept"), std::string::npos) << message;
}

TEST(CheckBisection, RejectsAMissingStep) {
  auto steps = recorded(12);
  steps.erase(steps.begin() + 5);
  EXPECT_NE(check_failure(steps, 12).find("expected 12 bisection steps"), std::string::npos);
  const auto message = check_failure(steps, 11);
  EXPECT_NE(message.find("bisection step 6"), std::string::npos) << message;
  EXPECT_NE(message.find("not half"), std::string::npos) << message;
}

TEST(CheckBisection, RejectsAnExtraStep) {
  EXPECT_NE(check_failure(recorded(13), 12).find("found 13"), std::string::npos);
}

TEST(CheckBisection, RejectsAPointOffTheMidpoint) {
  auto steps = recorded(12);
  steps[4].x += 1e-4;
  EXPECT_NE(check_failure(steps, 12).find("not the midpoint"), std::string::npos);
}

TEST(CheckBisection, ToleranceLimit) {
  auto steps = exact(12);
  steps[7].x += 3.9e-5;
  EXPECT_EQ(check_failure(steps, 12), "accepted");
  steps[7].x += 0.2e-5;
  EXPECT_NE(check_failure(steps, 12), "accepted");
}

TEST(CheckBisection, RejectsAWrongStart) {
  auto steps = recorded(12);
  steps[0].hi = 4.5;
  steps[0].x = 2.75;
  EXPECT_NE(check_failure(steps, 12).find("starting bracket"), std::string::npos);
}
