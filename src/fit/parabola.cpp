#include "fit/parabola.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <string>

#include "fit/golden.hpp"
#include "fit/printed.hpp"

namespace ns::fit {

namespace {

double rounding(double value) { return printed_rounding * std::abs(value); }

struct Solution {
  bool fitted = false;
  double vertex = 0;
  double curvature = 0;
};

// The fit without its slack. Offsets are centred and scaled before the solve
// to keep the columns of the design matrix comparable.
Solution solve(const std::vector<ParabolaPoint>& points) {
  std::vector<double> x, y;
  for (const auto& point : points) {
    if (!point.captured) continue;
    x.push_back(point.x);
    y.push_back(point.y);
  }

  // LEAST CAPTURED POINT
  Solution solution;
  std::size_t least = 0;
  for (std::size_t i = 1; i < y.size(); ++i)
    if (y[i] < y[least]) least = i;
  solution.vertex = x[least];
  if (x.size() < 3) return solution;

  // LEAST SQUARES
  const auto [lowest, highest] = std::minmax_element(x.begin(), x.end());
  const double low = *lowest, high = *highest;
  const double middle = 0.5 * (low + high);
  const double half = 0.5 * (high - low);
  Eigen::MatrixXd design(x.size(), 3);
  Eigen::VectorXd values(y.size());
  for (std::size_t i = 0; i < x.size(); ++i) {
    const double u = (x[i] - middle) / half;
    design(i, 0) = 1;
    design(i, 1) = u;
    design(i, 2) = u * u;
    values(i) = y[i];
  }
  const Eigen::Vector3d coefficients = design.colPivHouseholderQr().solve(values);
  solution.curvature = coefficients(2) / (half * half);
  if (!(coefficients(2) > 0)) return solution;

  solution.fitted = true;
  const double vertex = middle - half * coefficients(1) / (2 * coefficients(2));
  solution.vertex = std::clamp(vertex, low, high);
  return solution;
}

void check_points(const std::vector<ParabolaPoint>& points) {
  std::size_t captured = 0;
  for (const auto& point : points) {
    if (!std::isfinite(point.x)) throw ParabolaError("a point has no finite offset");
    if (point.captured && !std::isfinite(point.y))
      throw ParabolaError("the captured point at " + message_number(point.x) + " has no finite value");
    captured += point.captured ? 1 : 0;
  }
  if (captured == 0) throw ParabolaError("no point captured");

  auto offsets = points;
  std::sort(offsets.begin(), offsets.end(), [](const auto& a, const auto& b) { return a.x < b.x; });
  for (std::size_t i = 1; i < offsets.size(); ++i)
    if (offsets[i].x == offsets[i - 1].x) throw ParabolaError("two points share the offset " + message_number(offsets[i].x));
}

bool near(double echoed, double expected, double slack) {
  return std::abs(echoed - expected) <= slack + rounding(echoed) + rounding(expected) +
                                            1e-12 * std::abs(expected) + 1e-300;
}

}  // namespace

// FIT
ParabolaFit fit_parabola(const std::vector<ParabolaPoint>& points) {
  check_points(points);
  const auto base = solve(points);

  ParabolaFit fit;
  for (const auto& point : points) fit.captured += point.captured ? 1 : 0;
  fit.fitted = base.fitted;
  fit.vertex = base.vertex;
  fit.curvature = base.curvature;

  // SLACK
  // Each input is moved by its own printed rounding, one at a time, and the
  // moves of the result are summed.
  auto moved = points;
  auto add = [&](double& input) {
    const double saved = input;
    input += rounding(saved);
    const auto shifted = solve(moved);
    input = saved;
    fit.curvature_slack += std::abs(shifted.curvature - base.curvature);
    if (shifted.fitted == base.fitted) fit.vertex_slack += std::abs(shifted.vertex - base.vertex);
  };
  for (auto& point : moved) {
    if (!point.captured) continue;
    add(point.x);
    add(point.y);
  }
  return fit;
}

std::vector<double> stencil(double centre, int count, double spacing) {
  if (count < 1) throw ParabolaError("a round needs at least one point, not " + std::to_string(count));
  if (!(std::isfinite(spacing) && spacing > 0)) throw ParabolaError("spacing " + message_number(spacing) + " is not positive");
  if (!std::isfinite(centre)) throw ParabolaError("the centre is not finite");
  std::vector<double> offsets;
  for (int j = 0; j < count; ++j) offsets.push_back(centre + (j - 0.5 * (count - 1)) * spacing);
  return offsets;
}

// REPLAY
std::vector<ParabolaFit> replay_rounds(double start, const std::vector<RoundShape>& shapes,
                                       const std::vector<ParabolaRound>& rounds) {
  if (rounds.size() != shapes.size())
    throw ParabolaError(std::to_string(rounds.size()) + " rounds echoed, " + std::to_string(shapes.size()) +
                        " expected");

  std::vector<ParabolaFit> fits;
  double centre = start;
  for (std::size_t k = 0; k < rounds.size(); ++k) {
    const auto& round = rounds[k];
    const auto& shape = shapes[k];
    const auto where = "round " + std::to_string(k + 1) + ": ";
    if (!std::isfinite(round.vertex)) throw ParabolaError(where + "the vertex is not finite");

    // STENCIL
    if (round.points.size() != static_cast<std::size_t>(shape.points))
      throw ParabolaError(where + std::to_string(round.points.size()) + " points echoed, " +
                          std::to_string(shape.points) + " expected");
    const auto offsets = stencil(centre, shape.points, shape.spacing);
    for (std::size_t j = 0; j < offsets.size(); ++j)
      if (!near(round.points[j].x, offsets[j], rounding(centre)))
        throw ParabolaError(where + "point " + std::to_string(j + 1) + " lies at " + message_number(round.points[j].x) +
                            ", not at " + message_number(offsets[j]));

    // CAPTURE
    std::size_t first_captured = round.points.size();
    for (std::size_t j = 0; j < round.points.size(); ++j) {
      if (round.points[j].captured && first_captured == round.points.size()) first_captured = j;
      if (!round.points[j].captured && first_captured < j)
        throw ParabolaError(where + "the point at " + message_number(round.points[j].x) + " did not capture, but the one at " +
                            message_number(round.points[first_captured].x) + ", with later data, did");
    }
    if (first_captured == round.points.size()) {
      if (round.fitted || !near(round.vertex, centre, rounding(centre)))
        throw ParabolaError(where + "no point captured, so the round must keep its centre " + message_number(centre));
      fits.push_back(ParabolaFit{});
      fits.back().vertex = centre;
      centre = round.vertex;
      continue;
    }

    // VERTEX
    auto least_point = [&] {
      double least = round.points[first_captured].y;
      for (const auto& point : round.points)
        if (point.captured) least = std::min(least, point.y);
      bool found = false;
      for (const auto& point : round.points)
        if (point.captured && point.x == round.vertex && (point.y == least || printed_tie(point.y, least)))
          found = true;
      if (!found)
        throw ParabolaError(where + "vertex " + message_number(round.vertex) + " is not the least captured point");
    };
    const auto fit = fit_parabola(round.points);
    if (!shape.fits) {
      if (round.fitted) throw ParabolaError(where + "echoed as fitted, but the round moves to its least captured point");
      least_point();
      ParabolaFit least;
      least.captured = fit.captured;
      least.vertex = round.vertex;
      fits.push_back(least);
      centre = round.vertex;
      continue;
    }
    const bool open = fit.captured >= 3 && std::abs(fit.curvature) <= fit.curvature_slack;
    if (round.fitted && (fit.fitted || open)) {
      const bool inside = round.vertex >= round.points[first_captured].x - rounding(round.vertex) &&
                          round.vertex <= round.points.back().x + rounding(round.vertex);
      if (fit.fitted && !open && !near(round.vertex, fit.vertex, fit.vertex_slack))
        throw ParabolaError(where + "vertex " + message_number(round.vertex) + " is not the fitted " + message_number(fit.vertex));
      if (!inside) throw ParabolaError(where + "vertex " + message_number(round.vertex) + " lies outside the captured points");
    } else if (!round.fitted && (!fit.fitted || open)) {
      least_point();
    } else {
      throw ParabolaError(where + (round.fitted ? "echoed as fitted, but " : "echoed as not fitted, but ") +
                          std::to_string(fit.captured) + " captured points give a curvature of " +
                          message_number(fit.curvature));
    }
    fits.push_back(fit);
    centre = round.vertex;
  }
  return fits;
}

}  // namespace ns::fit
