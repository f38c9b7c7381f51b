#pragma once

#include <stdexcept>
#include <vector>

namespace ns::fit {

// A cell that captures at no offset of the sweep. The study records it as a
// finding for that cell and corner.
struct NoCapture : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The sweep does not reach past the minimum, or its points are unusable.
struct SweepError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct SweepPoint {
  double offset_s = 0;     // data source edge before the clock source edge
  bool captured = false;
  double tdq_s = 0;        // D pin to Q, only meaningful when captured
  double q_before_v = 0;   // Q a quarter period before the clock edge under test
  double q_after_v = 0;    // Q where capture is judged, before the clock falls
  bool pins_crossed = true;   // the D and CLK pins crossed their thresholds inside the window
  double clk_peak_v = 0;      // CLK's highest level in the window
  double d_far_v = 0;         // D's level furthest towards its new value in the window
};

// The least captured D-Q point and its two neighbours on the offset axis.
struct SweepBracket {
  double low_s = 0;
  double mid_s = 0;
  double high_s = 0;
  bool low_captured = false;    // false: the capture cliff bounds the bracket
};

// Picks the captured point with the least D-Q delay (the earlier data wins a
// tie) and brackets it by its neighbours. Throws NoCapture when no point
// captures and SweepError when the least point lies at either end of the
// sweep or the points are malformed.
SweepBracket choose_bracket(const std::vector<SweepPoint>& points);

}  // namespace ns::fit
