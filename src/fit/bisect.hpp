#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace ns::fit {

struct BisectionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Names used in error messages, e.g. "t_rise - t_fall" over "ratio".
struct BisectionNames {
  std::string value = "f(x)";
  std::string variable = "x";
};

struct Bracket {
  double lo = 0;
  double hi = 0;
  double value_lo = 0;   // the function at lo; its sign decides which half is kept
};

// One evaluation: the bracket it was made in, the point and the value there.
struct BisectionStep {
  double lo = 0;
  double hi = 0;
  double x = 0;
  double value = 0;
};

// The half of the bracket that still holds a sign change after evaluating its
// midpoint. A value with the sign of value_lo moves lo up; any other moves hi down.
Bracket halve(const Bracket& bracket, double x, double value);

// Throws BisectionError unless value_lo and value_hi differ in sign (a zero end counts).
void require_sign_change(double lo, double hi, double value_lo, double value_hi,
                         const BisectionNames& names);

struct BisectionResult {
  Bracket bracket;                    // after the last step
  double root = 0;                    // the midpoint of that bracket
  std::vector<BisectionStep> steps;
};

// Bisects f over [lo, hi] for exactly `steps` halvings.
BisectionResult bisect(const std::function<double(double)>& f, double lo, double hi, int steps,
                       const BisectionNames& names = {});

// Replays a recorded bisection from its start and throws BisectionError at the
// first step that does not follow: a missing or extra step, a bracket that is
// not half the previous one, a point off its bracket's midpoint, or a kept half
// that the previous sign does not give. Recorded numbers may differ from the
// replay by `tolerance`, to allow for printed digits. Returns the bracket after
// the last step.
Bracket check_bisection(double lo, double hi, double value_lo, double value_hi,
                        const std::vector<BisectionStep>& steps, int expected_steps,
                        double tolerance, const BisectionNames& names = {});

}  // namespace ns::fit
