#pragma once

#include <cmath>
#include <functional>
#include <limits>
#include <string>

#include "bench/study_flow.hpp"
#include "bench/supply_search.hpp"

// A finished search as run_study leaves it, for each grid point's outcome given: the slots, and
// a point for each with a period of 3 ns times `scale` at its supply. A point without a clock has
// no period.
inline ns::bench::LowestStudy searched(const ns::SupplySearch& search, const std::string& process, const std::string& tag,
                                       const std::function<ns::bench::PointOutcome(int)>& outcome,
                                       const std::function<double(double)>& scale = [](double vdd) { return std::pow(1.8 / vdd, 6); }) {
  using namespace ns::bench;
  LowestStudy study;
  study.process = process;
  study.cell = {"node_settle__" + tag + "_1", tag, "cells/node_settle__" + tag + "_1.spice", "own"};
  const auto count = static_cast<std::size_t>(search_slots(search));
  study.slots.resize(count);
  study.points.resize(count);
  for (int slot = 0; slot < search_slots(search); ++slot) {
    const auto index = slot_point(search, study.slots, slot);
    if (!index) continue;
    SupplyPoint point;
    point.index = *index;
    point.vdd = grid_volts(search, *index);
    point.corner = process + "_025C_" + std::to_string(point.vdd);
    point.role = slot == 0 ? "top" : slot == 1 ? "floor" : slot <= 1 + search.steps ? "step" : "confirmation";
    point.outcome = outcome(*index);
    point.time_scale = point.outcome == PointOutcome::no_clock ? std::numeric_limits<double>::quiet_NaN() : scale(point.vdd);
    point.period_s = 3e-9 * point.time_scale;
    if (point.outcome == PointOutcome::failed) point.detail = "at edge 2, which should leave 1, Q stayed low";
    if (point.outcome == PointOutcome::no_clock) point.detail = "the ring does not oscillate";
    study.slots[static_cast<std::size_t>(slot)] = SearchPoint{*index, point.outcome};
    study.points[static_cast<std::size_t>(slot)] = point;
  }
  study.result = conclude_search(search, study.slots);
  study.concluded = true;
  return study;
}

inline int grid_index(double volts) { return static_cast<int>(std::lround((volts - 0.30) * 100)); }

inline std::function<ns::bench::PointOutcome(int)> captures_from_volts(double volts) {
  return [volts](int index) {
    return index >= grid_index(volts) ? ns::bench::PointOutcome::captured : ns::bench::PointOutcome::failed;
  };
}
