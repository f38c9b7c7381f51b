#include "fit/bisect.hpp"

#include "fit/printed.hpp"

#include <cmath>

namespace ns::fit {

namespace {

std::string interval(double lo, double hi) { return "[" + message_number(lo) + ", " + message_number(hi) + "]"; }

void require_finite(double value, const std::string& what) {
  if (!std::isfinite(value)) throw BisectionError(what + " is not a finite number");
}

bool near(double a, double b, double tolerance) { return std::abs(a - b) <= tolerance; }

}  // namespace

Bracket halve(const Bracket& bracket, double x, double value) {
  if (value * bracket.value_lo > 0) return {x, bracket.hi, value};
  return {bracket.lo, x, bracket.value_lo};
}

void require_sign_change(double lo, double hi, double value_lo, double value_hi,
                         const BisectionNames& names) {
  require_finite(value_lo, names.value + " at " + names.variable + " " + message_number(lo));
  require_finite(value_hi, names.value + " at " + names.variable + " " + message_number(hi));
  if (value_lo * value_hi > 0) {
    throw BisectionError("no sign change of " + names.value + " between " + names.variable + " " +
                         message_number(lo) + " and " + message_number(hi));
  }
}

BisectionResult bisect(const std::function<double(double)>& f, double lo, double hi, int steps,
                       const BisectionNames& names) {
  if (!(lo < hi)) throw BisectionError("empty bracket " + interval(lo, hi) + " of " + names.variable);
  if (steps < 0) throw BisectionError("negative step count " + std::to_string(steps));

  const double value_lo = f(lo);
  const double value_hi = f(hi);
  require_sign_change(lo, hi, value_lo, value_hi, names);

  BisectionResult result;
  result.bracket = {lo, hi, value_lo};
  for (int k = 0; k < steps; ++k) {
    const double x = 0.5 * (result.bracket.lo + result.bracket.hi);
    const double value = f(x);
    require_finite(value, names.value + " at " + names.variable + " " + message_number(x));
    result.steps.push_back({result.bracket.lo, result.bracket.hi, x, value});
    result.bracket = halve(result.bracket, x, value);
  }
  result.root = 0.5 * (result.bracket.lo + result.bracket.hi);
  return result;
}

Bracket check_bisection(double lo, double hi, double value_lo, double value_hi,
                        const std::vector<BisectionStep>& steps, int expected_steps,
                        double tolerance, const BisectionNames& names) {
  if (!(lo < hi)) throw BisectionError("empty bracket " + interval(lo, hi) + " of " + names.variable);
  require_sign_change(lo, hi, value_lo, value_hi, names);
  if (static_cast<int>(steps.size()) != expected_steps) {
    throw BisectionError("expected " + std::to_string(expected_steps) + " bisection steps over " +
                         names.variable + ", found " + std::to_string(steps.size()));
  }

  Bracket replay{lo, hi, value_lo};
  for (std::size_t k = 0; k < steps.size(); ++k) {
    const auto& step = steps[k];
    const std::string label = "bisection step " + std::to_string(k + 1) + ": ";
    require_finite(step.lo, label + "lo");
    require_finite(step.hi, label + "hi");
    require_finite(step.x, label + names.variable);
    require_finite(step.value, label + names.value);

    // HALVING
    const double width = step.hi - step.lo;
    const double expected_width = replay.hi - replay.lo;
    if (!near(width, expected_width, 2 * tolerance)) {
      if (k == 0) {
        throw BisectionError(label + "bracket " + interval(step.lo, step.hi) +
                             " is not the starting bracket " + interval(lo, hi));
      }
      throw BisectionError(label + "bracket " + interval(step.lo, step.hi) + " of width " +
                           message_number(width) + " is not half the previous one (" +
                           message_number(2 * expected_width) + ")");
    }

    // KEPT HALF
    if (!near(step.lo, replay.lo, tolerance) || !near(step.hi, replay.hi, tolerance)) {
      if (k == 0) {
        throw BisectionError(label + "bracket " + interval(step.lo, step.hi) +
                             " is not the starting bracket " + interval(lo, hi));
      }
      const auto& previous = steps[k - 1];
      throw BisectionError(label + "bracket " + interval(step.lo, step.hi) + " was kept, but " +
                           names.value + " = " + message_number(previous.value) + " at " + names.variable +
                           " " + message_number(previous.x) + " keeps " + interval(replay.lo, replay.hi));
    }

    // MIDPOINT
    const double mid = 0.5 * (replay.lo + replay.hi);
    if (step.x < step.lo - tolerance || step.x > step.hi + tolerance || !near(step.x, mid, tolerance)) {
      throw BisectionError(label + names.variable + " " + message_number(step.x) +
                           " is not the midpoint of " + interval(step.lo, step.hi));
    }

    replay = halve(replay, mid, step.value);
  }
  return replay;
}

}  // namespace ns::fit
