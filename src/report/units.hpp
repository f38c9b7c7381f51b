#pragma once

namespace ns::report {

constexpr double seconds_to_ps(double seconds) { return seconds * 1e12; }
constexpr double watts_to_uw(double watts) { return watts * 1e6; }
constexpr double joules_to_fj(double joules) { return joules * 1e15; }
constexpr double joule_seconds_to_fj_ns(double joule_seconds) { return joule_seconds * 1e24; }

}  // namespace ns::report
