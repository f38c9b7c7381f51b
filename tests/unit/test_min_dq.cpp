#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>

#include "fit/min_dq.hpp"

using namespace ns;

namespace {

constexpr double ps = 1e-12;

fit::SweepPoint point(double offset_ps, double tdq_ps) { return {offset_ps * ps, true, tdq_ps * ps}; }
fit::SweepPoint missed(double offset_ps) { return {offset_ps * ps, false, 0}; }

}  // namespace

TEST(MinDq, CaptureCliffBoundsTheBracket) {
  // Swept from early to late data, as the deck runs it.
  const std::vector<fit::SweepPoint> points{point(160, 540), point(140, 520), point(120, 500), point(100, 470),
                                            point(80, 458),  missed(60),      missed(40)};
  const auto bracket = fit::choose_bracket(points);
  EXPECT_DOUBLE_EQ(bracket.low_s, 60 * ps);
  EXPECT_DOUBLE_EQ(bracket.mid_s, 80 * ps);
  EXPECT_DOUBLE_EQ(bracket.high_s, 100 * ps);
  EXPECT_FALSE(bracket.low_captured);
}

TEST(MinDq, CapturedNeighboursBracketTheLeast) {
  const std::vector<fit::SweepPoint> points{point(120, 500), point(100, 466), point(80, 460), point(60, 480),
                                            missed(40)};
  const auto bracket = fit::choose_bracket(points);
  EXPECT_DOUBLE_EQ(bracket.low_s, 60 * ps);
  EXPECT_DOUBLE_EQ(bracket.high_s, 100 * ps);
  EXPECT_TRUE(bracket.low_captured);
}

TEST(MinDq, TwoUnequalMinimaInBothOrders) {
  for (const bool lower_first : {true, false}) {
    const double early = lower_first ? 450 : 470;
    const double late = lower_first ? 470 : 450;
    std::vector<fit::SweepPoint> points{point(240, 520), point(220, 500), point(200, early), point(180, 500),
                                        point(160, 520), point(120, 490), point(100, 480),   point(80, late),
                                        point(60, 490),  missed(40)};
    for (const bool reversed : {false, true}) {
      if (reversed) std::reverse(points.begin(), points.end());
      const auto bracket = fit::choose_bracket(points);
      EXPECT_DOUBLE_EQ(bracket.mid_s, (lower_first ? 200 : 80) * ps) << lower_first << reversed;
      EXPECT_DOUBLE_EQ(bracket.low_s, (lower_first ? 180 : 60) * ps);
      EXPECT_DOUBLE_EQ(bracket.high_s, (lower_first ? 220 : 100) * ps);
    }
  }
}

TEST(MinDq, NoCapturedPointIsAFinding) {
  const std::vector<fit::SweepPoint> points{missed(400), missed(200), missed(0), missed(-60)};
  EXPECT_THROW(fit::choose_bracket(points), fit::NoCapture);
}

TEST(MinDq, OneCapturedPointInsideIsBracketed) {
  const std::vector<fit::SweepPoint> points{missed(120), point(100, 480), missed(80)};
  const auto bracket = fit::choose_bracket(points);
  EXPECT_DOUBLE_EQ(bracket.low_s, 80 * ps);
  EXPECT_DOUBLE_EQ(bracket.high_s, 120 * ps);
}

TEST(MinDq, LeastAtEitherEndIsTooNarrow) {
  // Least at the earliest data, then at the latest.
  EXPECT_THROW(fit::choose_bracket({point(120, 450), point(100, 460), point(80, 470), missed(60)}), fit::SweepError);
  EXPECT_THROW(fit::choose_bracket({point(120, 480), point(100, 470), point(80, 460)}), fit::SweepError);
}

TEST(MinDq, MalformedSweepFails) {
  EXPECT_THROW(fit::choose_bracket({point(100, 470), point(80, 460)}), fit::SweepError);
  EXPECT_THROW(fit::choose_bracket({point(100, 470), point(80, std::nan("")), point(60, 480)}), fit::SweepError);
  EXPECT_THROW(fit::choose_bracket({point(100, 470), point(100, 460), point(60, 480)}), fit::SweepError);
  EXPECT_THROW(fit::choose_bracket({point(120, 470), point(std::numeric_limits<double>::infinity(), 460),
                                    point(60, 480)}),
               fit::SweepError);
}
