#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "config.hpp"
#include "spice/parser.hpp"

namespace ns::bench {

struct SearchError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// GRID
// A supply is an index on the search's grid: index i lies i x grid_mv above low_v, and the top
// index is high_v.
int grid_top(const SupplySearch& search);
double grid_volts(const SupplySearch& search, int index);

// CAPTURE RECORDS
// The data value at each tested edge: after the stored 0, 1, 1, 0, 0 and again, so each value is
// taken in at one edge and held across the next.
std::vector<int> capture_pattern(int edges);

// One tested edge of decks/supply_capture.sp: the value D carried in, Q's level where the edge's
// clock ramp starts (the value it held), and Q's extremes from a quarter period after each clock
// transition to the start of the next (QN's likewise on a cell with QN).
struct EdgeLevels {
  int edge = 0;                   // clock edge, from 2: edge 1 stores 0
  int expected = 0;
  double q_old = 0, q_low = 0, q_high = 0;
  double qn_old = 0, qn_low = 0, qn_high = 0;
  bool correct = false;           // the old value and both extremes on the right side of half the supply
};

struct CaptureCheck {
  bool captured = false;          // every tested edge correct
  bool has_qn = false;
  std::vector<EdgeLevels> edges;
};

// Reads search.capture_cycles records in edge order. Throws SearchError on a missing record or
// field, an edge or expected value out of the pattern, QN levels on a cell without QN or none on
// one with it, or a flag that the levels contradict.
CaptureCheck read_capture(const std::vector<spice::Record>& records, const SupplySearch& search, double vdd, bool has_qn);

// The first wrong edge and its levels, for a finding.
std::string capture_miss_text(const CaptureCheck& check, double vdd);

// SEARCH
enum class PointOutcome { captured, failed, no_clock };

struct SearchPoint {
  int index = 0;
  PointOutcome outcome = PointOutcome::failed;
};

// A search runs in fixed slots, each one point or nothing: slot 0 the top, slot 1 the floor,
// slots 2 to steps + 1 the bisection steps, then one slot for each confirmation that can fit
// under the top.
int search_slots(const SupplySearch& search);
int confirmation_slots(const SupplySearch& search);

// The grid index that a slot runs, given the points of the slots before it, or nothing where the
// slot is not needed: the floor after a top that failed, a step once the bracket is one interval
// wide, a confirmation at or above the top or at a point already run. Throws SearchError when an
// earlier slot that the answer needs has no point.
std::optional<int> slot_point(const SupplySearch& search, const std::vector<std::optional<SearchPoint>>& slots, int slot);

// Outcomes, numbered as reported.spice gives them
enum class LowestKind { clean = 1, at_floor = 2, ring_bound = 3, not_clean = 4, fails_top = 5 };

struct LowestResult {
  LowestKind kind = LowestKind::fails_top;
  int found = -1;                           // the least index that captures with every confirmation run
  int below = -1;                           // found - 1 where the search ran it
  PointOutcome below_outcome = PointOutcome::failed;
  std::vector<int> failed_confirmations;    // indices above found that did not capture
};

// The outcome of a finished search. Every slot must hold the point slot_point gives it, so a
// search that stopped early or ran another point throws SearchError.
LowestResult conclude_search(const SupplySearch& search, const std::vector<std::optional<SearchPoint>>& slots);

// V_LOW
struct VLow {
  bool defined = false;
  int index = -1;
  std::string tag;                // the cell that sets it
  std::string reason;             // why it is undefined
};

// The greatest lowest supply of the cells searched at tt, given by tag. Undefined where a cell
// fails at the top or failed a confirmation, or where no cell is given.
VLow v_low(const SupplySearch& search, const std::vector<std::pair<std::string, LowestResult>>& tt_cells);

std::string kind_text(LowestKind kind);

}  // namespace ns::bench
