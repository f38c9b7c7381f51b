#pragma once

#include <cstddef>
#include <stdexcept>
#include <vector>

namespace ns::fit {

struct ParabolaError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct ParabolaPoint {
  double x = 0;
  bool captured = false;
  double y = 0;          // only meaningful when captured
};

struct ParabolaFit {
  std::size_t captured = 0;
  bool fitted = false;          // three or more captured points and a positive curvature
  double vertex = 0;            // clamped to the captured span, or the least captured point when not fitted
  double curvature = 0;         // a in y = a x^2 + b x + c, also when not convex
  double vertex_slack = 0;      // how far the vertex moves when every input moves by its printed rounding
  double curvature_slack = 0;   // the same for the curvature
};

// Least-squares parabola through the captured points. Points that did not
// capture take no part in the fit. Throws ParabolaError when no point captured,
// when a number is not finite or when two points share an offset.
ParabolaFit fit_parabola(const std::vector<ParabolaPoint>& points);

// `count` offsets `spacing` apart, centred on `centre`, in increasing order.
std::vector<double> stencil(double centre, int count, double spacing);

// A round's points and spacing. A round that does not fit moves to its least
// captured point: a least-squares parabola over a wide span, one of whose points
// lies near a capture cliff, puts its vertex far from the least delay.
struct RoundShape {
  int points = 0;
  double spacing = 0;
  bool fits = true;
};

// One round of a deck's search as it was echoed with six significant digits.
struct ParabolaRound {
  std::vector<ParabolaPoint> points;
  double vertex = 0;
  bool fitted = false;
};

// Replays rounds that a deck ran. Round 1 is centred on `start`, each later
// round on the vertex echoed by the round before. Every round must hold its
// shape's points on their stencil, capture at every offset above its least
// captured one, and echo the vertex and fitted flag that fit_parabola gives,
// to within printed rounding, or, for a round that does not fit, its least
// captured point, not fitted. A round with no captured point keeps its
// centre. Where printed rounding leaves the sign of the curvature open,
// either outcome is accepted. Returns the fit of each round and throws
// ParabolaError at the first round that does not follow.
std::vector<ParabolaFit> replay_rounds(double start, const std::vector<RoundShape>& shapes,
                                       const std::vector<ParabolaRound>& rounds);

}  // namespace ns::fit
