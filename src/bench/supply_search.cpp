#include "bench/supply_search.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "fit/printed.hpp"

namespace ns::bench {

namespace {

std::string volts_text(double volts) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.2f V", volts);
  return buffer;
}

std::string level_text(double volts) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.3f V", volts);
  return buffer;
}

double level(const spice::Record& record, const std::string& key, const std::string& what) {
  const double value = record.at(key);
  if (!std::isfinite(value)) throw SearchError(what + ": " + key + " is not a finite number");
  return value;
}

// A level that printing could have moved across half the supply leaves its side open.
enum class Side { below, above, either };

Side side(double value, double half) {
  if (std::abs(value - half) <= fit::printed_rounding * (std::abs(value) + half)) return Side::either;
  return value > half ? Side::above : Side::below;
}

// Whether the level lies on the side of half the supply that `high` names, or may.
bool may_be(double value, double half, bool high) {
  const auto at = side(value, half);
  return at == Side::either || (at == Side::above) == high;
}

bool surely(double value, double half, bool high) { return side(value, half) == (high ? Side::above : Side::below); }

}  // namespace

std::vector<int> capture_pattern(int edges) {
  std::vector<int> values;
  for (int k = 0; k < edges; ++k) values.push_back(k % 4 < 2 ? 1 : 0);
  return values;
}

// GRID

int grid_top(const SupplySearch& search) {
  return static_cast<int>(std::lround((search.high_v - search.low_v) * 1000 / search.grid_mv));
}

double grid_volts(const SupplySearch& search, int index) {
  // Millivolts are whole, so the supply prints as the grid names it.
  return std::round(search.low_v * 1000 + index * search.grid_mv) / 1000;
}

// CAPTURE RECORDS

CaptureCheck read_capture(const std::vector<spice::Record>& records, const SupplySearch& search, double vdd, bool has_qn) {
  const auto edges = search.capture_cycles;
  if (records.size() != static_cast<std::size_t>(edges))
    throw SearchError("capture check: expected " + std::to_string(edges) + " records, one for each tested edge, found " +
                      std::to_string(records.size()));
  const auto pattern = capture_pattern(edges);
  const double half = vdd / 2;

  CaptureCheck check;
  check.captured = true;
  check.has_qn = has_qn;
  int previous = 0;
  for (int k = 0; k < edges; ++k) {
    const auto& record = records[static_cast<std::size_t>(k)];
    const auto what = "capture check, record " + std::to_string(k + 1);
    EdgeLevels levels;
    levels.edge = k + 2;
    if (record.at("edge") != levels.edge)
      throw SearchError(what + ": edge " + fit::message_number(record.at("edge")) + ", expected " + std::to_string(levels.edge));
    levels.expected = pattern[static_cast<std::size_t>(k)];
    if (record.at("expected") != levels.expected)
      throw SearchError(what + ": expected value " + fit::message_number(record.at("expected")) + ", but the pattern gives " +
                        std::to_string(levels.expected) + " at edge " + std::to_string(levels.edge));
    levels.q_old = level(record, "q_old", what);
    levels.q_low = level(record, "q_low", what);
    levels.q_high = level(record, "q_high", what);
    if (levels.q_low > levels.q_high) throw SearchError(what + ": q_low lies above q_high");

    const bool qn_given = record.values.count("qn_old") || record.values.count("qn_low") || record.values.count("qn_high");
    if (qn_given != has_qn)
      throw SearchError(what + (has_qn ? ": no QN levels for a cell with QN" : ": QN levels for a cell without QN"));
    if (has_qn) {
      levels.qn_old = level(record, "qn_old", what);
      levels.qn_low = level(record, "qn_low", what);
      levels.qn_high = level(record, "qn_high", what);
      if (levels.qn_low > levels.qn_high) throw SearchError(what + ": qn_low lies above qn_high");
    }

    // Q holds the previous value where the clock ramp starts and the new one through both
    // windows; QN the complements.
    const bool one = levels.expected == 1;
    const bool before = previous == 1;
    std::vector<std::pair<double, bool>> tests{{levels.q_old, before}, {one ? levels.q_low : levels.q_high, one}};
    if (has_qn) {
      tests.push_back({levels.qn_old, !before});
      tests.push_back({one ? levels.qn_high : levels.qn_low, !one});
    }
    bool sure = true, possible = true;
    for (const auto& [value, high] : tests) {
      sure = sure && surely(value, half, high);
      possible = possible && may_be(value, half, high);
    }

    const double flag = record.at("cap");
    if (flag != 0 && flag != 1) throw SearchError(what + ": cap is " + fit::message_number(flag) + ", not 0 or 1");
    levels.correct = flag == 1;
    if ((levels.correct && !possible) || (!levels.correct && sure))
      throw SearchError(what + ": cap is " + std::to_string(levels.correct ? 1 : 0) + ", but the levels say edge " +
                        std::to_string(levels.edge) + (levels.correct ? " was wrong" : " was right"));

    check.captured = check.captured && levels.correct;
    check.edges.push_back(levels);
    previous = levels.expected;
  }
  return check;
}

std::string capture_miss_text(const CaptureCheck& check, double vdd) {
  for (const auto& edge : check.edges) {
    if (edge.correct) continue;
    std::string text = "at edge " + std::to_string(edge.edge) + ", which should leave " + std::to_string(edge.expected) + ", Q read " +
                       level_text(edge.q_old) + " where the clock ramp started and lay between " + level_text(edge.q_low) + " and " +
                       level_text(edge.q_high) + " after it";
    if (check.has_qn)
      text += ", and QN " + level_text(edge.qn_old) + " and " + level_text(edge.qn_low) + " to " + level_text(edge.qn_high);
    return text + ", against half the supply, " + level_text(vdd / 2);
  }
  return "every edge was correct";
}

// SEARCH

int confirmation_slots(const SupplySearch& search) {
  const int step = search.confirm_mv / search.grid_mv;
  return (grid_top(search) - 1) / step;
}

int search_slots(const SupplySearch& search) { return 2 + search.steps + confirmation_slots(search); }

namespace {

const SearchPoint& point_at(const std::vector<std::optional<SearchPoint>>& slots, int slot, const char* what) {
  if (static_cast<std::size_t>(slot) >= slots.size() || !slots[static_cast<std::size_t>(slot)])
    throw SearchError(std::string("the search has no point for ") + what + " (slot " + std::to_string(slot) + ")");
  return *slots[static_cast<std::size_t>(slot)];
}

bool has_point(const std::vector<std::optional<SearchPoint>>& slots, int slot) {
  return static_cast<std::size_t>(slot) < slots.size() && slots[static_cast<std::size_t>(slot)].has_value();
}

struct Bracket {
  int lo = 0;                     // fails or has no clock
  int hi = 0;                     // captures
  bool done = false;              // no step is left to run
};

// The bracket after the bisection steps before `slot`, from a floor that failed and a top that captured.
Bracket bracket_before(const SupplySearch& search, const std::vector<std::optional<SearchPoint>>& slots, int slot) {
  Bracket bracket{0, grid_top(search), false};
  for (int step = 2; step < slot; ++step) {
    if (bracket.hi - bracket.lo <= 1) break;
    const auto& point = point_at(slots, step, "a bisection step");
    if (point.outcome == PointOutcome::captured) bracket.hi = point.index;
    else bracket.lo = point.index;
  }
  bracket.done = bracket.hi - bracket.lo <= 1;
  return bracket;
}

// The least index known to capture once the ends and the bisection have run, or nothing when the top fails.
std::optional<int> bisected(const SupplySearch& search, const std::vector<std::optional<SearchPoint>>& slots) {
  if (point_at(slots, 0, "the top").outcome != PointOutcome::captured) return std::nullopt;
  if (point_at(slots, 1, "the floor").outcome == PointOutcome::captured) return 0;
  const auto bracket = bracket_before(search, slots, 2 + search.steps);
  if (!bracket.done)
    throw SearchError(std::to_string(search.steps) + " bisection steps left the bracket " + volts_text(grid_volts(search, bracket.lo)) +
                      " to " + volts_text(grid_volts(search, bracket.hi)) + " wider than one grid step");
  return bracket.hi;
}

}  // namespace

std::optional<int> slot_point(const SupplySearch& search, const std::vector<std::optional<SearchPoint>>& slots, int slot) {
  const int top = grid_top(search);
  if (slot < 0 || slot >= search_slots(search)) throw SearchError("the search has no slot " + std::to_string(slot));
  if (slot == 0) return top;
  const bool top_captured = point_at(slots, 0, "the top").outcome == PointOutcome::captured;
  if (slot == 1) return top_captured ? std::optional(0) : std::nullopt;
  if (!top_captured) return std::nullopt;
  const bool floor_captured = point_at(slots, 1, "the floor").outcome == PointOutcome::captured;

  // BISECTION
  if (slot < 2 + search.steps) {
    if (floor_captured) return std::nullopt;
    const auto bracket = bracket_before(search, slots, slot);
    if (bracket.done) return std::nullopt;
    return bracket.lo + (bracket.hi - bracket.lo) / 2;
  }

  // CONFIRMATIONS
  const int found = *bisected(search, slots);
  const int index = found + (slot - 1 - search.steps) * (search.confirm_mv / search.grid_mv);
  if (index >= top) return std::nullopt;
  for (int earlier = 2; earlier < 2 + search.steps; ++earlier)
    if (has_point(slots, earlier) && slots[static_cast<std::size_t>(earlier)]->index == index) return std::nullopt;
  return index;
}

LowestResult conclude_search(const SupplySearch& search, const std::vector<std::optional<SearchPoint>>& slots) {
  // Every slot must hold what the search would have run there, and nothing else.
  const int count = search_slots(search);
  if (slots.size() > static_cast<std::size_t>(count))
    throw SearchError("the search holds " + std::to_string(slots.size()) + " slots, more than its " + std::to_string(count));
  for (int slot = 0; slot < count; ++slot) {
    const auto expected = slot_point(search, slots, slot);
    const bool present = has_point(slots, slot);
    if (!expected && present)
      throw SearchError("slot " + std::to_string(slot) + " ran " + volts_text(grid_volts(search, slots[static_cast<std::size_t>(slot)]->index)) +
                        ", which the search did not need");
    if (expected && !present)
      throw SearchError("slot " + std::to_string(slot) + " has no point at " + volts_text(grid_volts(search, *expected)));
    if (expected && slots[static_cast<std::size_t>(slot)]->index != *expected)
      throw SearchError("slot " + std::to_string(slot) + " ran " + volts_text(grid_volts(search, slots[static_cast<std::size_t>(slot)]->index)) +
                        ", not " + volts_text(grid_volts(search, *expected)));
  }

  LowestResult result;
  const auto found = bisected(search, slots);
  if (!found) return result;
  result.found = *found;

  // Every point run: the ends, the steps and the confirmations
  std::vector<SearchPoint> points;
  for (const auto& slot : slots)
    if (slot) points.push_back(*slot);
  for (const auto& point : points) {
    if (point.index == result.found - 1) {
      result.below = point.index;
      result.below_outcome = point.outcome;
    }
    if (point.index > result.found && point.outcome != PointOutcome::captured &&
        std::find(result.failed_confirmations.begin(), result.failed_confirmations.end(), point.index) == result.failed_confirmations.end())
      result.failed_confirmations.push_back(point.index);
  }
  std::sort(result.failed_confirmations.begin(), result.failed_confirmations.end());

  if (!result.failed_confirmations.empty()) result.kind = LowestKind::not_clean;
  else if (result.found == 0) result.kind = LowestKind::at_floor;
  else if (result.below >= 0 && result.below_outcome == PointOutcome::no_clock) result.kind = LowestKind::ring_bound;
  else result.kind = LowestKind::clean;
  return result;
}

// V_LOW

VLow v_low(const SupplySearch& search, const std::vector<std::pair<std::string, LowestResult>>& tt_cells) {
  VLow out;
  if (tt_cells.empty()) {
    out.reason = "no cell is searched at tt";
    return out;
  }
  for (const auto& [tag, result] : tt_cells) {
    if (result.kind == LowestKind::fails_top) {
      out.reason = tag + " fails to capture at the top of the grid, " + volts_text(search.high_v);
      return out;
    }
    if (result.kind == LowestKind::not_clean) {
      std::string supplies;
      for (const auto index : result.failed_confirmations)
        supplies += (supplies.empty() ? "" : ", ") + volts_text(grid_volts(search, index));
      out.reason = tag + " captures at " + volts_text(grid_volts(search, result.found)) + " but not at " + supplies + " above it";
      return out;
    }
    if (result.found < 0) throw SearchError("the search of " + tag + " at tt found no supply");
    if (result.found > out.index) {
      out.index = result.found;
      out.tag = tag;
    }
  }
  out.defined = true;
  return out;
}

std::string kind_text(LowestKind kind) {
  switch (kind) {
    case LowestKind::clean: return "clean minimum";
    case LowestKind::at_floor: return "at or below the grid's floor";
    case LowestKind::ring_bound: return "bounded by the ring";
    case LowestKind::not_clean: return "not clean";
    case LowestKind::fails_top: return "fails at the top";
  }
  return "unknown";
}

}  // namespace ns::bench
