#include "report/study_compare.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <limits>
#include <map>
#include <sstream>

#include "report/ranking.hpp"
#include "report/table.hpp"

namespace ns::report {

namespace {

std::string fixed(double value, int decimals) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(decimals) << value;
  return text.str();
}

std::string volts(double value) { return fixed(value, 2) + " V"; }

// A period in the unit that keeps it readable, from nanoseconds at 1.8 V to milliseconds near 0.3 V.
std::string period_text(double seconds) {
  if (seconds < 1e-6) return fixed(seconds * 1e9, 3) + " ns";
  if (seconds < 1e-3) return fixed(seconds * 1e6, 3) + " us";
  return fixed(seconds * 1e3, 3) + " ms";
}

void check_point(const PointFigures& point, const std::string& role) {
  const std::string where = role + " point " + point.cell + " at " + point.corner;
  if (!point.measured) throw CompareError(where + " has no figures" + (point.missing.empty() ? "" : ": " + point.missing));
  if (!(point.period_s > 0 && std::isfinite(point.period_s))) throw CompareError(where + ": the period is not positive");
  if (!(point.delay_s > 0 && std::isfinite(point.delay_s))) throw CompareError(where + ": the delay is not positive");
  if (!(point.power_w > 0 && std::isfinite(point.power_w))) throw CompareError(where + ": the power is not positive");
  if (!(point.leak_w >= 0 && std::isfinite(point.leak_w))) throw CompareError(where + ": the leakage is negative");
}

bool is_high(const PointFigures& point) { return std::abs(point.vdd - 1.8) < 1e-9; }

// Ratios near 1 with three decimals; the millionfold ones of a supply near threshold with four
// significant digits.
std::string ratio_text(double ratio) {
  if (!std::isfinite(ratio)) return "none";
  if (std::abs(ratio) < 1000) return fixed(ratio, 3);
  std::ostringstream text;
  text << std::scientific << std::setprecision(3) << ratio;
  return text.str();
}

}  // namespace

PointRatios point_ratios(const PointFigures& high, const PointFigures& low) {
  check_point(high, "the high");
  check_point(low, "the low");
  if (high.cell != low.cell) throw CompareError("the points hold two cells, " + high.cell + " and " + low.cell);
  if (high.process != low.process)
    throw CompareError(high.cell + ": the points lie at two processes, " + high.process + " and " + low.process);

  PointRatios out;
  out.period = low.period_s / high.period_s;
  out.delay = low.delay_s / high.delay_s;
  const double energy_high = high.power_w * high.period_s;
  const double energy_low = low.power_w * low.period_s;
  out.energy = energy_low / energy_high;
  // A static state can draw more than the average over a toggling cycle, so the difference is not
  // always switching energy; such a point has no switching ratio.
  const double switching_high = (high.power_w - high.leak_w) * high.period_s;
  const double switching_low = (low.power_w - low.leak_w) * low.period_s;
  const double nan = std::numeric_limits<double>::quiet_NaN();
  out.switching = switching_high > 0 && switching_low > 0 ? switching_low / switching_high : nan;
  out.energy_delay = out.switching * out.delay;
  out.energy_delay2 = out.energy_delay * out.delay;
  out.leak_share = low.leak_w / low.power_w;
  return out;
}

const std::vector<StudyStatement>& study_statements() {
  static const std::vector<StudyStatement> statements{
      {"delay", "Results of Voltage Scaling",
       "the nominal delay at setup is increased by 125 % in all test units", 2.25},
      {"switching", "Results of Voltage Scaling",
       "the power is reduced to about 33 % of its value at high supply voltage", 0.33},
      {"energy_delay", "Results of Voltage Scaling", "the PDP is slightly better (about 20 %) at low voltage supply", 0.80},
      {"energy_delay", "Abstract", "at low voltage the power-delay product was degraded by about 25 %", 1.25},
      {"energy_delay2", "Abstract", "the energy-delay product was approximately doubled at low voltage", 2.0},
  };
  return statements;
}

bool agrees(double ours, double study) {
  if (!(ours > 0 && study > 0)) return false;
  return ours <= study * agreement_factor && ours >= study / agreement_factor;
}

std::string study_compare_section(const std::vector<PointFigures>& points, const std::string& design, double v_low,
                                  double study_low, const std::vector<SlowLowest>& slow_lowest) {
  std::ostringstream md;
  md << "## Against the study\n\n"
     << "The study keeps a 3 ns clock at 1.8 V and at 1.0 V, so its power ratio is a ratio of energy per cycle. "
     << "Our clock follows the ring's stage delay, so the table gives energy per cycle (power times the period run), "
     << "its switching part (less the leakage power of the static run over the period), and the switching energy "
     << "times the delay and times its square, which stand where the study's PDP and EDP stand at a fixed clock. "
     << "The delay is the worse D-to-output delay at the setup offset, as in the study. Each ratio is the low "
     << "point's over the same cell's at 1.8 V and the same process, and the periods actually run are given beside "
     << "it.\n\n";

  // RATIOS
  Table ratios({{"cell"}, {"process"}, {"supply"}, {"period run"}, {"period ratio", Align::right}, {"D-Q ratio", Align::right}, {"energy ratio", Align::right},
                {"switching ratio", Align::right}, {"leakage share", Align::right}, {"E x D ratio", Align::right}, {"E x D^2 ratio", Align::right}});
  struct Found {
    PointFigures low;
    PointRatios ratios;
  };
  std::vector<Found> found;
  std::vector<std::string> gaps;
  for (const auto& high : points) {
    if (!is_high(high)) continue;
    for (const auto& low : points) {
      if (low.cell != high.cell || low.process != high.process || !(low.vdd < high.vdd)) continue;
      if (!high.measured || !low.measured) {
        const auto& missing = high.measured ? low : high;
        gaps.push_back(high.cell + " from " + high.corner + " to " + low.corner + ": " + missing.corner +
                       " has no figures" + (missing.missing.empty() ? "" : " (" + missing.missing + ")"));
        continue;
      }
      const auto r = point_ratios(high, low);
      found.push_back({low, r});
      ratios.add_row({high.cell, high.process, volts(high.vdd) + " to " + volts(low.vdd),
                      period_text(high.period_s) + " to " + period_text(low.period_s), ratio_text(r.period),
                      ratio_text(r.delay), ratio_text(r.energy), ratio_text(r.switching), fixed(100 * r.leak_share, 1) + " %",
                      ratio_text(r.energy_delay), ratio_text(r.energy_delay2)});
    }
  }
  if (found.empty()) {
    md << "No cell has figures at 1.8 V and at a lower supply of the same process, so no ratio is given.\n\n";
  } else {
    md << ratios.markdown() << "\n";
    if (std::any_of(found.begin(), found.end(), [](const Found& entry) { return !std::isfinite(entry.ratios.switching); }))
      md << "A switching ratio of none marks a point whose static run drew at least the power of the toggling runs, "
         << "so the difference is no measure of switching energy there; such a cell is left out of the study's "
         << "statements on energy.\n\n";
  }
  for (const auto& gap : gaps) md << "- No ratio for " << gap << ".\n";
  if (!gaps.empty()) md << "\n";

  // STATEMENTS
  std::vector<double> supplies{study_low};
  if (v_low > 0 && std::abs(v_low - study_low) > 1e-9) supplies.push_back(v_low);
  Table statements({{"the study"}, {"section"}, {"study's ratio"}, {"supply"}, {"ours at tt"}, {"verdict"}});
  for (const auto& statement : study_statements()) {
    for (const double supply : supplies) {
      std::vector<std::pair<std::string, double>> ours;
      for (const auto& entry : found) {
        if (entry.low.process != "tt" || std::abs(entry.low.vdd - supply) > 1e-9) continue;
        const auto& r = entry.ratios;
        const double value = statement.figure == "delay"          ? r.delay
                             : statement.figure == "switching"    ? r.switching
                             : statement.figure == "energy_delay" ? r.energy_delay
                                                                  : r.energy_delay2;
        if (std::isfinite(value)) ours.push_back({entry.low.cell, value});
      }
      std::string range = "no cell measured";
      std::string verdict = "not compared";
      if (!ours.empty()) {
        const auto [least, most] = std::minmax_element(ours.begin(), ours.end(),
                                                       [](const auto& a, const auto& b) { return a.second < b.second; });
        range = ratio_text(least->second) + " (" + least->first + ") to " + ratio_text(most->second) + " (" + most->first + ")";
        const auto agreeing = std::count_if(ours.begin(), ours.end(), [&](const auto& entry) { return agrees(entry.second, statement.ratio); });
        if (agreeing == static_cast<long>(ours.size()))
          verdict = "agrees for every cell";
        else if (agreeing == 0)
          verdict = "sky130 disagrees for every cell";
        else
          verdict = "sky130 disagrees for " + std::to_string(ours.size() - agreeing) + " of " + std::to_string(ours.size()) + " cells";
      }
      statements.add_row({statement.words, statement.section, ratio_text(statement.ratio), volts(supply), range, verdict});
    }
  }
  md << "The study's statements are for its 0.18 um process from 1.8 V to 1.0 V. A ratio agrees when it lies within a "
     << "factor of " << fixed(agreement_factor, 2) << " of the study's, either way. The study's abstract and its "
     << "section Results of Voltage Scaling give opposite signs for the change of PDP, so both are compared.\n\n"
     << statements.markdown() << "\n";

  // RANKING AT EVERY POINT
  std::map<std::string, std::vector<const PointFigures*>> by_corner;
  for (const auto& point : points)
    if (point.measured) by_corner[point.corner].push_back(&point);
  auto rank = [](const std::vector<const PointFigures*>& cells, int figure) {
    std::vector<Ranked> entries;
    for (const auto* cell : cells) {
      const double energy = cell->power_w * cell->period_s;
      const double value = figure == 0 ? cell->delay_s * 1e12
                           : figure == 1 ? energy * 1e15
                           : figure == 2 ? energy * cell->delay_s * 1e15 * 1e9
                                         : energy * cell->delay_s * cell->delay_s * 1e15 * 1e18;
      entries.push_back({cell->cell, value});
    }
    return rank_least_first(entries, 3);
  };
  const std::vector<std::string> figure_names{"D-Q delay", "energy per cycle", "E x D", "E x D^2"};
  md << "### Ranking at every corner and supply\n\n";
  const auto reference = by_corner.find(design);
  if (reference == by_corner.end() || reference->second.size() < 2) {
    md << "The design point " << design << " has fewer than two cells with figures, so no ranking is compared.\n\n";
  } else {
    md << "Each corner's cells are ranked by D-Q delay, energy per cycle, E x D and E x D^2 (least first, ties at "
       << "three decimals of ps, fJ, fJ.ns and fJ.ns^2) and set against " << design << "'s order. The study finds the "
       << "relative performance of its cells preserved in all parameters and at every corner (sections Results of "
       << "Voltage Scaling and Results of Process Corner Variation).\n\n";
    for (const auto& [corner, cells] : by_corner) {
      if (corner == design) continue;
      std::vector<std::string> lines;
      for (int figure = 0; figure < 4; ++figure) {
        if (cells.size() < 2) break;
        for (const auto& change : order_changes(rank(reference->second, figure), rank(cells, figure)))
          lines.push_back(figure_names[static_cast<std::size_t>(figure)] + ": " +
                          relation_text(change.first, change.after, change.second) + " where " + design + " has " +
                          relation_text(change.first, change.before, change.second));
      }
      md << "- **" << corner << "**: ";
      if (cells.size() < 2)
        md << "fewer than two cells have figures, so the order is not compared.";
      else if (lines.empty())
        md << "the order holds for every figure.";
      else
        md << "the order changes, so sky130 disagrees with the study here.";
      for (const auto& line : lines) md << "\n  - " << line << ".";
      md << "\n";
    }
    md << "\n";
  }

  // FAILURES AT LOW VOLTAGE ON SS
  md << "### Cells that fail at low voltage on ss\n\n"
     << "The study's PowerPC latch starts to fail at low voltage at its slow corner (section Results of Process "
     << "Corner Variation).\n\n";
  std::vector<std::string> failing;
  bool any_low_ss = false;
  for (const auto& point : points) {
    if (point.process != "ss" || is_high(point)) continue;
    any_low_ss = true;
    if (!point.measured)
      failing.push_back(point.cell + " at " + point.corner + (point.missing.empty() ? "" : ": " + point.missing));
  }
  if (!any_low_ss)
    md << "No corner of this run lies at ss below 1.8 V.\n";
  else if (failing.empty())
    md << "Every cell benched at ss below 1.8 V has figures there.\n";
  else
    for (const auto& line : failing) md << "- " << line << "\n";

  // The searches at ss say which cell gives out first as the supply falls.
  if (!slow_lowest.empty()) {
    auto order = slow_lowest;
    std::stable_sort(order.begin(), order.end(), [](const SlowLowest& a, const SlowLowest& b) { return a.vdd > b.vdd; });
    md << "\nThe lowest-supply searches at ss, highest first:";
    for (std::size_t k = 0; k < order.size(); ++k)
      md << (k ? "," : "") << " " << order[k].cell << " " << volts(order[k].vdd) << " (" << order[k].outcome << ")";
    md << ". ";
    if (order.size() > 1 && order[0].vdd > order[1].vdd)
      md << order[0].cell << " gives out first as the supply falls at ss.";
    else
      md << "No single cell gives out first.";
    md << "\n";
  }
  return md.str();
}

}  // namespace ns::report
