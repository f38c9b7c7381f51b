#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <limits>

#include "fit/parabola.hpp"

using namespace ns;

namespace {

constexpr double ps = 1e-12;
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

double printed(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6G", value);
  return std::strtod(buffer, nullptr);
}

fit::ParabolaPoint point(double x, double y) { return {x, true, y}; }
fit::ParabolaPoint missed(double x) { return {x, false, 0}; }

// D-Q excess in s over offset in s: 0.05 ps per ps^2 around 18 ps, a capture
// cliff at 14 ps and a fixed pattern of up to 0.01 ps of simulator noise.
double excess(double x) {
  const double distance = x / ps - 18;
  const double noise = 0.01 * std::sin(7.3 * x / ps);
  return (0.05 * distance * distance + noise) * ps;
}

fit::ParabolaPoint sample(double x) { return x < 14 * ps ? missed(x) : point(x, excess(x)); }

const std::vector<fit::RoundShape> shapes{{5, 2.5 * ps}, {3, 1.5 * ps}};

// Rounds as a deck runs and echoes them: each around the last vertex, every
// number printed to six digits.
std::vector<fit::ParabolaRound> run_rounds(double start, const std::function<fit::ParabolaPoint(double)>& f) {
  std::vector<fit::ParabolaRound> rounds;
  double centre = start;
  for (const auto& shape : shapes) {
    fit::ParabolaRound round;
    for (const double x : fit::stencil(centre, shape.points, shape.spacing)) round.points.push_back(f(x));
    const auto fit = fit::fit_parabola(round.points);
    for (auto& p : round.points) p = {printed(p.x), p.captured, p.captured ? printed(p.y) : 0};
    round.fitted = fit.fitted;
    round.vertex = printed(fit.vertex);
    rounds.push_back(round);
    centre = fit.vertex;
  }
  return rounds;
}

}  // namespace

// FIT
TEST(Parabola, HandCalculatedVertices) {
  // Through (-1, 3), (0, 1), (1, 2): a = 1.5, b = -0.5, vertex 1/6.
  const auto three = fit::fit_parabola({point(-1, 3), point(0, 1), point(1, 2)});
  EXPECT_TRUE(three.fitted);
  EXPECT_NEAR(three.vertex, 1.0 / 6, 1e-12);
  EXPECT_NEAR(three.curvature, 1.5, 1e-12);

  // Five points on -2..2: b = -0.2 / 10, a = 13.8 / 14, vertex 0.02 / (2a).
  const auto five = fit::fit_parabola({point(-2, 4.1), point(-1, 0.9), point(0, 0.1), point(1, 1.1), point(2, 3.9)});
  EXPECT_NEAR(five.vertex, 0.02 / (2 * 13.8 / 14), 1e-12);
  EXPECT_EQ(five.captured, 5u);
}

TEST(Parabola, NoisyMinimumBesideCliff) {
  std::vector<fit::ParabolaPoint> points;
  for (const double x : fit::stencil(17 * ps, 9, 1 * ps)) points.push_back(sample(x));
  ASSERT_FALSE(points[0].captured);
  const auto fit = fit::fit_parabola(points);
  EXPECT_TRUE(fit.fitted);
  EXPECT_EQ(fit.captured, 8u);
  EXPECT_NEAR(fit.vertex, 18 * ps, 0.1 * ps);
  EXPECT_NEAR(fit.curvature, 0.05 * ps / (ps * ps), 0.005 / ps);
  EXPECT_GT(fit.vertex_slack, 0);
  EXPECT_LT(fit.vertex_slack, 1e-3 * ps);
}

TEST(Parabola, FewerThanThreeCapturedTakesLeastInBothOrders) {
  for (const bool lower_first : {true, false}) {
    const double first = lower_first ? 1.0 : 2.0;
    const double second = lower_first ? 2.0 : 1.0;
    const auto fit = fit::fit_parabola({missed(-1), point(0, first), point(1, second)});
    EXPECT_FALSE(fit.fitted) << lower_first;
    EXPECT_EQ(fit.vertex, lower_first ? 0.0 : 1.0) << lower_first;
  }
  EXPECT_TRUE(fit::fit_parabola({point(-1, 3), point(0, 1), point(1, 2)}).fitted);
  EXPECT_FALSE(fit::fit_parabola({missed(-1), point(0, 1), point(1, 2)}).fitted);
}

TEST(Parabola, CurvatureMustBePositive) {
  // A straight line and a maximum fall back to the least point.
  const auto line = fit::fit_parabola({point(0, 3), point(1, 2), point(2, 1)});
  EXPECT_FALSE(line.fitted);
  EXPECT_EQ(line.vertex, 2.0);
  const auto peak = fit::fit_parabola({point(0, 1), point(1, 2), point(2, 1.5)});
  EXPECT_FALSE(peak.fitted);
  EXPECT_EQ(peak.vertex, 0.0);
  EXPECT_LT(peak.curvature, 0);

  // Just above a straight line: fitted, with the vertex far out and clamped.
  const auto bent = fit::fit_parabola({point(0, 3), point(1, 2 - 1e-9), point(2, 1)});
  EXPECT_TRUE(bent.fitted);
  EXPECT_EQ(bent.vertex, 2.0);
}

TEST(Parabola, VertexStaysWithinCapturedPoints) {
  // The parabola's own vertex lies at 1.1 and at 0.9.
  const auto above = fit::fit_parabola({point(-1, 4.41), point(0, 1.21), point(1, 0.01)});
  EXPECT_EQ(above.vertex, 1.0);
  const auto inside = fit::fit_parabola({point(-1, 3.61), point(0, 0.81), point(1, 0.01)});
  EXPECT_NEAR(inside.vertex, 0.9, 1e-12);

  // A vertex below the cliff is held at the lowest captured point.
  const auto cliff = fit::fit_parabola({missed(-2), point(-1, 0.01), point(0, 1.21), point(1, 4.41)});
  EXPECT_EQ(cliff.vertex, -1.0);
}

TEST(Parabola, GarbledPointsFail) {
  EXPECT_THROW(fit::fit_parabola({}), fit::ParabolaError);
  EXPECT_THROW(fit::fit_parabola({missed(0), missed(1)}), fit::ParabolaError);
  EXPECT_THROW(fit::fit_parabola({point(not_a_number, 1), point(1, 2), point(2, 3)}), fit::ParabolaError);
  EXPECT_THROW(fit::fit_parabola({point(0, not_a_number), point(1, 2), point(2, 3)}), fit::ParabolaError);
  EXPECT_THROW(fit::fit_parabola({point(0, 1), point(1, 2), point(1, 3)}), fit::ParabolaError);
  const std::vector<fit::ParabolaPoint> unread{{0, false, not_a_number}, point(1, 2)};
  EXPECT_NO_THROW(fit::fit_parabola(unread));
}

TEST(Parabola, StencilLimits) {
  const auto offsets = fit::stencil(1.0, 5, 2.5);
  ASSERT_EQ(offsets.size(), 5u);
  EXPECT_EQ(offsets.front(), -4.0);
  EXPECT_EQ(offsets[2], 1.0);
  EXPECT_EQ(offsets.back(), 6.0);
  EXPECT_EQ(fit::stencil(1.0, 1, 2.5).size(), 1u);
  EXPECT_THROW(fit::stencil(1.0, 0, 2.5), fit::ParabolaError);
  EXPECT_THROW(fit::stencil(1.0, 3, 0), fit::ParabolaError);
  EXPECT_THROW(fit::stencil(not_a_number, 3, 1), fit::ParabolaError);
}

// REPLAY
TEST(Parabola, ReplayFollowsPrintedRounds) {
  // Started 3 ps below the minimum, as a golden-section best at a coarse step can be.
  const auto rounds = run_rounds(15 * ps, sample);
  const auto fits = fit::replay_rounds(15 * ps, shapes, rounds);
  ASSERT_EQ(fits.size(), 2u);
  EXPECT_FALSE(rounds[0].points[0].captured);
  EXPECT_TRUE(fits[1].fitted);
  EXPECT_NEAR(rounds.back().vertex, 18 * ps, 0.1 * ps);
}

TEST(Parabola, ReplayVertexWithinPrintedRounding) {
  const auto rounds = run_rounds(17 * ps, sample);
  const auto fit = fit::fit_parabola(rounds[1].points);
  const double limit = fit.vertex_slack + 1e-5 * std::abs(fit.vertex);
  auto moved = rounds;
  moved[1].vertex = fit.vertex + 0.5 * limit;
  EXPECT_NO_THROW(fit::replay_rounds(17 * ps, shapes, moved));
  moved[1].vertex = fit.vertex + 2 * limit;
  EXPECT_THROW(fit::replay_rounds(17 * ps, shapes, moved), fit::ParabolaError);
}

TEST(Parabola, ReplayRejectsAlteredRounds) {
  const auto rounds = run_rounds(17 * ps, sample);
  ASSERT_NO_THROW(fit::replay_rounds(17 * ps, shapes, rounds));

  auto off_stencil = rounds;
  off_stencil[1].points[2].x += 0.01 * ps;
  EXPECT_THROW(fit::replay_rounds(17 * ps, shapes, off_stencil), fit::ParabolaError);

  auto other_centre = rounds;
  EXPECT_THROW(fit::replay_rounds(17.1 * ps, shapes, other_centre), fit::ParabolaError);

  auto unfitted = rounds;
  unfitted[0].fitted = false;
  EXPECT_THROW(fit::replay_rounds(17 * ps, shapes, unfitted), fit::ParabolaError);

  auto short_round = rounds;
  short_round[1].points.pop_back();
  EXPECT_THROW(fit::replay_rounds(17 * ps, shapes, short_round), fit::ParabolaError);

  auto one_round = rounds;
  one_round.pop_back();
  EXPECT_THROW(fit::replay_rounds(17 * ps, shapes, one_round), fit::ParabolaError);

  auto garbled = rounds;
  garbled[0].vertex = not_a_number;
  EXPECT_THROW(fit::replay_rounds(17 * ps, shapes, garbled), fit::ParabolaError);
}

TEST(Parabola, ReplayRequiresCaptureAboveTheCliff) {
  auto rounds = run_rounds(15 * ps, sample);
  ASSERT_TRUE(rounds[0].points[3].captured);
  rounds[0].points[3] = missed(rounds[0].points[3].x);
  EXPECT_THROW(fit::replay_rounds(15 * ps, shapes, rounds), fit::ParabolaError);
}

TEST(Parabola, ReplayOfRoundWithoutCaptureKeepsCentre) {
  auto nothing = [](double x) { return missed(x); };
  const std::vector<fit::RoundShape> one{{3, 1.5 * ps}};
  fit::ParabolaRound round;
  for (const double x : fit::stencil(20 * ps, 3, 1.5 * ps)) round.points.push_back(nothing(printed(x)));
  round.vertex = 20 * ps;
  EXPECT_NO_THROW(fit::replay_rounds(20 * ps, one, {round}));
  round.vertex = 21.5 * ps;
  EXPECT_THROW(fit::replay_rounds(20 * ps, one, {round}), fit::ParabolaError);
}

TEST(Parabola, ReplayOfUnfittedRoundNeedsLeastPoint) {
  const std::vector<fit::RoundShape> one{{3, 1 * ps}};
  fit::ParabolaRound round{{missed(-1 * ps), point(0, 2 * ps), point(1 * ps, 1 * ps)}, 1 * ps, false};
  EXPECT_NO_THROW(fit::replay_rounds(0, one, {round}));
  round.vertex = 0;
  EXPECT_THROW(fit::replay_rounds(0, one, {round}), fit::ParabolaError);
  round.vertex = 1 * ps;
  round.fitted = true;
  EXPECT_THROW(fit::replay_rounds(0, one, {round}), fit::ParabolaError);
}

TEST(Parabola, ReplayOfRoundThatDoesNotFitTakesItsLeastPoint) {
  // Five captured points of a parabola whose vertex lies 0.4 ps from the least point, and the
  // same mirrored, so the least point is on either side of the fitted vertex.
  const std::vector<fit::RoundShape> grid{{5, 1 * ps, false}};
  for (const double side : {1.0, -1.0}) {
    SCOPED_TRACE(side);
    fit::ParabolaRound round;
    for (const double x : fit::stencil(0, 5, 1 * ps)) {
      const double d = x / ps - side * 0.4;
      round.points.push_back(point(x, (2 + d * d) * ps));
    }
    ASSERT_NEAR(fit::fit_parabola(round.points).vertex, side * 0.4 * ps, 1e-6 * ps);
    round.vertex = 0;
    EXPECT_NO_THROW(fit::replay_rounds(0, grid, {round}));
    // The fitted vertex, echoed as fitted or not, is not this round's.
    round.vertex = side * 0.4 * ps;
    EXPECT_THROW(fit::replay_rounds(0, grid, {round}), fit::ParabolaError);
    round.fitted = true;
    EXPECT_THROW(fit::replay_rounds(0, grid, {round}), fit::ParabolaError);
    // The least point echoed as fitted.
    round.vertex = 0;
    EXPECT_THROW(fit::replay_rounds(0, grid, {round}), fit::ParabolaError);
    // A neighbour of the least point.
    round.fitted = false;
    round.vertex = side * 1 * ps;
    EXPECT_THROW(fit::replay_rounds(0, grid, {round}), fit::ParabolaError);
  }
}
