#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace ns::report {

struct CompareError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One cell's bench figures at one corner, as the comparison with the study reads them.
struct PointFigures {
  std::string cell;          // tag
  std::string corner;        // the kit's name
  std::string process;
  double vdd = 0;
  double period_s = 0;       // the clock period the bench ran
  double delay_s = 0;        // worst D-to-output delay at the setup offset
  double power_w = 0;        // 100 % data activity, drivers' shares counted
  double leak_w = 0;         // both sources held
  bool measured = false;     // false where the cell did not capture or a job failed
  std::string missing;       // why, where not measured
};

// The low point's figures over the high point's, for one cell at one process. Energy per cycle is
// power times the period run; its switching part leaves out leakage over the period.
struct PointRatios {
  double period = 0;
  double delay = 0;
  double energy = 0;          // E = P x T
  double switching = 0;       // (P - P_leak) x T; NaN where the leakage reaches the power
  double energy_delay = 0;    // E x D
  double energy_delay2 = 0;   // E x D^2
  double leak_share = 0;      // P_leak / P at the low point
};

// Throws CompareError when either point is not measured, from another cell or process, or holds a
// period, delay or power that is not positive, or leakage that is negative. Where the leakage at
// either point reaches its power, the switching ratio and the two that use it are NaN.
PointRatios point_ratios(const PointFigures& high, const PointFigures& low);

// One of the study's statements: the ratio it gives from 1.8 V to 1.0 V at a fixed 3 ns clock, and
// where it says so.
struct StudyStatement {
  std::string figure;
  std::string section;
  std::string words;
  double ratio = 0;
};
const std::vector<StudyStatement>& study_statements();

// Our ratio agrees with the study's when it lies within this factor of it, either way.
inline constexpr double agreement_factor = 1.25;
bool agrees(double ours, double study);

// The comparison section: every cell and process with figures at 1.8 V and at a lower supply gives
// a row of ratios; the study's statements follow with our range at each low supply and whether it
// agrees; then the ranking at every point against the design point's, and the cells that do not
// capture at a low supply on ss. `design` names the design point's corner, `v_low` the low-voltage
// point (0 where undefined) and `study_low` the study's own low supply.
// A searched cell's lowest supply at ss, where the study's master-slave latch starts to fail.
struct SlowLowest {
  std::string cell;
  double vdd = 0;
  std::string outcome;   // as the lowest-supply section words it
};

std::string study_compare_section(const std::vector<PointFigures>& points, const std::string& design,
                                  double v_low, double study_low, const std::vector<SlowLowest>& slow_lowest = {});

}  // namespace ns::report
