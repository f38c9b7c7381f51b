#include "fit/min_dq.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace ns::fit {

namespace {

std::string ps(double seconds) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g ps", seconds * 1e12);
  return buffer;
}

}  // namespace

SweepBracket choose_bracket(const std::vector<SweepPoint>& points) {
  if (points.size() < 3)
    throw SweepError("the sweep has " + std::to_string(points.size()) + " points, at least 3 are needed");

  // ORDER BY OFFSET
  auto sorted = points;
  for (const auto& point : sorted) {
    if (!std::isfinite(point.offset_s)) throw SweepError("a sweep point has no finite offset");
    if (point.captured && !(std::isfinite(point.tdq_s) && point.tdq_s > 0))
      throw SweepError("the captured point at " + ps(point.offset_s) + " has no positive D-Q delay");
  }
  std::sort(sorted.begin(), sorted.end(),
            [](const SweepPoint& a, const SweepPoint& b) { return a.offset_s < b.offset_s; });
  for (std::size_t i = 1; i < sorted.size(); ++i)
    if (sorted[i].offset_s == sorted[i - 1].offset_s)
      throw SweepError("two sweep points share the offset " + ps(sorted[i].offset_s));

  // LEAST D-Q
  std::size_t best = sorted.size();
  for (std::size_t i = 0; i < sorted.size(); ++i) {
    if (!sorted[i].captured) continue;
    if (best == sorted.size() || sorted[i].tdq_s <= sorted[best].tdq_s) best = i;
  }
  if (best == sorted.size())
    throw NoCapture("does not capture at any data offset from " + ps(sorted.back().offset_s) + " to " +
                    ps(sorted.front().offset_s));
  if (best == sorted.size() - 1)
    throw SweepError("the least D-Q delay is at the earliest data offset, " + ps(sorted[best].offset_s) +
                     "; the sweep must start earlier");
  if (best == 0)
    throw SweepError("the least D-Q delay is at the latest data offset, " + ps(sorted[best].offset_s) +
                     "; the sweep must end later");

  return {sorted[best - 1].offset_s, sorted[best].offset_s, sorted[best + 1].offset_s, sorted[best - 1].captured};
}

}  // namespace ns::fit
