#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>

#include "bench/netlist.hpp"
#include "bench/study_bench.hpp"
#include "bench/study_flow.hpp"
#include "engine/pool.hpp"
#include "fit/golden.hpp"
#include "fit/parabola.hpp"
#include "spice/template.hpp"

using namespace ns;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double uW = 1e-6;
constexpr double infinity = std::numeric_limits<double>::infinity();

std::string printed(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6G", value);
  return buffer;
}


Config bench_config() {
  Config config;
  config.root = NODE_SETTLE_SOURCE_DIR;
  const char* pdk_root = std::getenv("PDK_ROOT");
  if (pdk_root) config.pdk_root = pdk_root;
  return config;
}

// One fF pins and minimum inverter, three dummies on each driver, so a quarter
// of each driver's power is counted.
const bench::PinCaps unit_caps{1 * fF, 1 * fF, 1 * fF};
const bench::DriverSize three_dummies{1.0, 3, 4 * fF, 4.0, 0.75};

// D-Q delay in s against offset, with a capture cliff, around a minimum.
std::function<double(double)> delay(double minimum_ps, double at_ps, double cliff_ps) {
  return [=](double offset) {
    if (offset < cliff_ps * ps) return infinity;
    const double distance = offset / ps - at_ps;
    return (minimum_ps + 0.01 * distance * distance) * ps;
  };
}

// Parabola rounds as the deck runs them from a golden-section best: offsets
// and delays relative to that best, each round around the last vertex.
struct Rounds {
  std::vector<std::vector<fit::ParabolaPoint>> points;
  std::vector<fit::ParabolaFit> fits;
};

Rounds run_rounds(const std::function<double(double)>& f, const fit::GoldenStep& best, double time_scale = 1) {
  Rounds rounds;
  double centre = 0;
  for (const auto& shape : bench::parabola_rounds) {
    std::vector<fit::ParabolaPoint> points;
    for (const double shift : fit::stencil(centre, shape.points, shape.spacing * time_scale)) {
      const double value = f(best.probe + shift);
      points.push_back({shift, !std::isinf(value), std::isinf(value) ? 0 : value - best.score});
    }
    auto fit = fit::fit_parabola(points);
    if (!shape.fits) {
      // The least captured point, not fitted.
      fit.fitted = false;
      double least = infinity;
      for (const auto& point : points)
        if (point.captured && point.y < least) {
          least = point.y;
          fit.vertex = point.x;
        }
    }
    rounds.fits.push_back(fit);
    rounds.points.push_back(points);
    centre = rounds.fits.back().vertex;
  }
  return rounds;
}

// A refine log as the deck echoes it, for two synthetic edges. The golden section of falling
// data sees golden_fall where one is given, as the deck's coarser step limit sees another curve
// than its rounds do.
std::string refine_text(int steps, const std::function<double(double)>& rise,
                        const std::function<double(double)>& fall,
                        const std::function<double(double)>& golden_fall = {}, double time_scale = 1) {
  const auto r = fit::golden_minimize(rise, 60 * ps, 100 * ps, steps);
  const auto f = fit::golden_minimize(golden_fall ? golden_fall : fall, 60 * ps, 100 * ps, steps);
  auto score = [](double value) { return std::isinf(value) ? std::string() : printed(value); };
  auto cap = [](double value) { return std::isinf(value) ? std::string("0") : std::string("1"); };

  std::string text;
  for (int k = 0; k < steps; ++k) {
    const auto& a = r.steps[k];
    const auto& b = f.steps[k];
    text += "NS step=" + std::to_string(k + 1) + " low_r=" + printed(a.low) + " high_r=" + printed(a.high) +
            " off_r=" + printed(a.probe) + " tdq_r=" + score(a.score) + " cap_r=" + cap(a.score) +
            " low_f=" + printed(b.low) + " high_f=" + printed(b.high) + " off_f=" + printed(b.probe) +
            " tdq_f=" + score(b.score) + " cap_f=" + cap(b.score) + "\n";
  }

  const auto& best_r = r.steps[r.best];
  const auto& best_f = f.steps[f.best];
  const auto rounds_r = run_rounds(rise, best_r, time_scale);
  const auto rounds_f = run_rounds(fall, best_f, time_scale);
  auto excess = [](const fit::ParabolaPoint& p) { return p.captured ? printed(p.y) : std::string(); };
  for (std::size_t k = 0; k < bench::parabola_rounds.size(); ++k) {
    const auto round = std::to_string(k + 1);
    for (std::size_t j = 0; j < rounds_r.points[k].size(); ++j) {
      const auto& a = rounds_r.points[k][j];
      const auto& b = rounds_f.points[k][j];
      text += "NS point=" + std::to_string(j) + " round=" + round + " shift_r=" + printed(a.x) + " excess_r=" +
              excess(a) + " cap_r=" + (a.captured ? "1" : "0") + " shift_f=" + printed(b.x) + " excess_f=" +
              excess(b) + " cap_f=" + (b.captured ? "1" : "0") + "\n";
    }
    const auto& a = rounds_r.fits[k];
    const auto& b = rounds_f.fits[k];
    text += "NS round=" + round + " vertex_r=" + printed(a.vertex) + " fitted_r=" + (a.fitted ? "1" : "0") +
            " vertex_f=" + printed(b.vertex) + " fitted_f=" + (b.fitted ? "1" : "0") + "\n";
  }

  const double shift_r = rounds_r.fits.back().vertex;
  const double shift_f = rounds_f.fits.back().vertex;
  const double off_r = best_r.probe + shift_r;
  const double off_f = best_f.probe + shift_f;
  text += "NS final=1 best_step_r=" + std::to_string(r.best + 1) + " off_r=" + printed(off_r) + " shift_r=" +
          printed(shift_r) + " setup_r=" + printed(off_r) + " tdq_r=" + printed(rise(off_r)) + " tcq_r=" +
          printed(rise(off_r) - off_r) + " cap_r=1 best_step_f=" + std::to_string(f.best + 1) + " off_f=" +
          printed(off_f) + " shift_f=" + printed(shift_f) + " setup_f=" + printed(off_f) + " tdq_f=" +
          printed(fall(off_f)) + " tcq_f=" + printed(fall(off_f) - off_f) + " cap_f=1\n";
  text += "NS held=1 q_low_r=1.79 q_high_f=0.012\n";
  text += "NS power=0 activity=1 p_unit=3E-05 p_clk=8E-06 p_d=4E-06 p_load=1E-04 p_dummy=4E-06 q_clk_in=-3E-15"
          " q_clk_load=1.2E-14 q_d_in=-2.9E-15 q_d_load=1.16E-14\n";
  text += "NS power=1 activity=0 d_held=0 p_unit=1.4E-05 p_clk=8E-06 p_d=2E-12 p_load=5E-05 p_dummy=3E-06\n";
  text += "NS power=2 activity=0 d_held=1 p_unit=1.5E-05 p_clk=8E-06 p_d=-2E-12 p_load=6E-05 p_dummy=3E-06\n";
  text += "NS leak=1 p_unit=2E-10 p_clk=4E-11 p_d=8E-11 p_load=8E-10 p_dummy=1E-11\n";
  text += "NS gains=1 d_in_before=1E-12 d_load_before=2E-12 d_in_after=1E-12 d_load_after=-2E-12 clk_in_before=1E-12"
          " clk_load_before=-2E-12 clk_in_after=1E-12 clk_load_after=2E-12 q_high=1.79 q_took=1 gain_clk=4.1 gain_d=3.9\n";
  return text;
}

const Corner tt_corner{"tt_025C_1v80", "tt", 1.8, 25};

// A header whose delay thresholds are all at half the supply.
liberty::KitHeader half_thresholds() {
  liberty::KitHeader header;
  header.input_threshold_pct_rise = header.input_threshold_pct_fall = 50;
  header.output_threshold_pct_rise = header.output_threshold_pct_fall = 50;
  return header;
}

engine::JobResult records(const std::string& text) { return {spice::read_records(text), false}; }

// The evaluation record of a refine log with QN's delays added (rising data gives QN's fall), and
// the held-data record with QN's levels.
std::string with_qn(std::string text, const std::string& fields,
                    const std::string& held_fields = " qn_high_r=0.021 qn_low_f=1.77") {
  const auto held = text.find("\nNS power=0");
  EXPECT_NE(held, std::string::npos);
  text.insert(held, held_fields);
  const auto at = text.find(" cap_f=1\nNS held=1");
  EXPECT_NE(at, std::string::npos);
  return text.insert(at + 8, fields);
}
const std::string qn_fields = " tdqn_r=2.5E-10 tcqn_r=1.7E-10 tdqn_f=2.9E-10 tcqn_f=2.1E-10";

std::string without(std::string text, const std::string& token) {
  const auto at = text.find(token);
  EXPECT_NE(at, std::string::npos) << token;
  return text.erase(at, token.size());
}

// The text with one value replaced in the first line that starts with `line`.
std::string with_value(std::string text, const std::string& line, const std::string& key, const std::string& value) {
  const auto start = text.find(line);
  EXPECT_NE(start, std::string::npos) << line;
  const auto at = text.find(" " + key + "=", start) + key.size() + 2;
  const auto end = text.find_first_of(" \n", at);
  return text.replace(at, end - at, value);
}

}  // namespace

// PRODUCTS AGAINST A HAND CALCULATION
TEST(StudyBench, PdpAndEdpAgainstHandCalculation) {
  // 100 uW x 400 ps = 40 fJ, and 40 fJ x 400 ps = 16 fJ.ns.
  EXPECT_NEAR(bench::pdp(100 * uW, 400 * ps), 40e-15, 1e-27);
  EXPECT_NEAR(bench::edp(100 * uW, 400 * ps), 16e-24, 1e-36);
}

// REFINE
TEST(StudyBench, RefineReadsSearchEvaluationAndPower) {
  Config config = bench_config();
  const auto text = refine_text(config.bench.golden_steps, delay(460, 80, 65), delay(500, 82, 70));
  const auto figures = bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies);

  EXPECT_NEAR(figures.rise.src_offset_s, 80 * ps, 0.2 * ps);
  EXPECT_NEAR(figures.fall.src_offset_s, 82 * ps, 0.2 * ps);
  EXPECT_NEAR(figures.rise.tdq_s, 460 * ps, 0.01 * ps);
  EXPECT_NEAR(figures.fall.tdq_s, 500 * ps, 0.01 * ps);

  // 30 uW + 8 uW / 4 + 4 uW / 4; stable 14 + 2 and 15 + 2.
  EXPECT_NEAR(figures.power_w, 33 * uW, 1e-12);
  EXPECT_NEAR(figures.power_stable_d0_w, 16 * uW, 1e-12);
  EXPECT_NEAR(figures.power_stable_d1_w, 17 * uW, 1e-12);
  EXPECT_NEAR(figures.power_stable_w, 16.5 * uW, 1e-12);
  EXPECT_NEAR(figures.power_clk_driver_w, 8 * uW, 1e-12);
  EXPECT_NEAR(figures.power_load_w, 100 * uW, 1e-12);
  EXPECT_EQ(figures.steps.size(), static_cast<std::size_t>(config.bench.golden_steps + 19));
  EXPECT_DOUBLE_EQ(figures.gain_clk, 4.1);
  EXPECT_DOUBLE_EQ(figures.gain_d, 3.9);

  // Leakage splits as power does: 200 pW + 40 pW / 4 + 80 pW / 4.
  EXPECT_NEAR(figures.power_leak_w, 230e-12, 1e-20);
  EXPECT_NEAR(figures.power_leak_unit_w, 200e-12, 1e-20);
}

TEST(StudyBench, WorseEdgeInBothOrders) {
  Config config = bench_config();
  for (const bool rise_worse : {true, false}) {
    const double rise = rise_worse ? 520 : 460;
    const double fall = rise_worse ? 460 : 520;
    const auto text = refine_text(config.bench.golden_steps, delay(rise, 80, 65), delay(fall, 80, 65));
    const auto figures = bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies);
    EXPECT_NEAR(figures.pdp_j, 33 * uW * 520 * ps, 1e-20) << rise_worse;
    EXPECT_NEAR(figures.edp_js, 33 * uW * 520 * ps * 520 * ps, 1e-31) << rise_worse;
  }
}

TEST(StudyBench, RefineWithMissingKeyFails) {
  Config config = bench_config();
  const auto text = refine_text(config.bench.golden_steps, delay(460, 80, 65), delay(500, 82, 70));
  for (const std::string token : {" p_load=1E-04", " gain_d=3.9", " best_step_f=", " d_held=1", " leak=1", " p_unit=2E-10",
                                   " gains=1", " q_took=1"}) {
    EXPECT_ANY_THROW(
        bench::read_refine(records(without(text, token)), config, unit_caps, three_dummies, three_dummies))
        << token;
  }
}

TEST(StudyBench, RefineRecordCountMustMatch) {
  Config config = bench_config();
  const auto text = refine_text(config.bench.golden_steps, delay(460, 80, 65), delay(500, 82, 70));
  EXPECT_NO_THROW(bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies));
  config.bench.golden_steps += 1;
  EXPECT_THROW(bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies),
               bench::BenchError);
}

TEST(StudyBench, RefineEvaluationMustCapture) {
  Config config = bench_config();
  auto text = refine_text(config.bench.golden_steps, delay(460, 80, 65), delay(500, 82, 70));
  const auto at = text.find(" cap_f=1\nNS held=1");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 8, " cap_f=0");
  EXPECT_THROW(bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies),
               bench::BenchError);
}

TEST(StudyBench, RefineReadsQnOfACellThatHasIt) {
  Config config = bench_config();
  const auto text = refine_text(config.bench.golden_steps, delay(460, 80, 65), delay(500, 82, 70));
  const auto figures =
      bench::read_refine(records(with_qn(text, qn_fields)), config, unit_caps, three_dummies, three_dummies, true);
  EXPECT_TRUE(figures.has_qn);
  EXPECT_NEAR(figures.rise.tdqn_s, 250 * ps, 1e-18);
  EXPECT_NEAR(figures.rise.tcqn_s, 170 * ps, 1e-18);
  EXPECT_NEAR(figures.fall.tdqn_s, 290 * ps, 1e-18);
  EXPECT_NEAR(figures.fall.tcqn_s, 210 * ps, 1e-18);
  EXPECT_NEAR(figures.rise.tdq_s, 460 * ps, 0.01 * ps);
  EXPECT_DOUBLE_EQ(figures.rise.held_q_v, 1.79);
  EXPECT_DOUBLE_EQ(figures.fall.held_q_v, 0.012);
  EXPECT_DOUBLE_EQ(figures.rise.held_qn_v, 0.021);
  EXPECT_DOUBLE_EQ(figures.fall.held_qn_v, 1.77);

  // QN's delays are required of a cell with QN and refused from one without.
  EXPECT_THROW(bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies, true),
               std::exception);
  const auto one_missing = with_qn(text, " tdqn_r=2.5E-10 tcqn_r=1.7E-10 tdqn_f=2.9E-10");
  EXPECT_THROW(bench::read_refine(records(one_missing), config, unit_caps, three_dummies, three_dummies, true),
               std::exception);
  EXPECT_THROW(bench::read_refine(records(with_qn(text, qn_fields)), config, unit_caps, three_dummies, three_dummies),
               bench::BenchError);
  EXPECT_FALSE(bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies).has_qn);
  const auto no_held_qn = with_qn(text, qn_fields, "");
  EXPECT_THROW(bench::read_refine(records(no_held_qn), config, unit_caps, three_dummies, three_dummies, true),
               std::exception);
}

// HELD DATA
TEST(StudyBench, HeldGlitchIsTheWorseOutputsShareOfTheSupply) {
  // Rising data over a stored 1: Q dips to 1.62 V of 1.8 V (10 %), QN rises to 0.36 V (20 %).
  bench::EdgeFigures rise;
  rise.held_q_v = 1.62;
  rise.held_qn_v = 0.36;
  EXPECT_NEAR(bench::held_glitch(rise, true, true, 1.8), 0.2, 1e-12);
  EXPECT_NEAR(bench::held_glitch(rise, true, false, 1.8), 0.1, 1e-12);
  rise.held_q_v = 0.9;
  EXPECT_NEAR(bench::held_glitch(rise, true, true, 1.8), 0.5, 1e-12);

  // Falling data over a stored 0: Q rises to 0.18 V (10 %), QN falls to 1.26 V (30 %).
  bench::EdgeFigures fall;
  fall.held_q_v = 0.18;
  fall.held_qn_v = 1.26;
  EXPECT_NEAR(bench::held_glitch(fall, false, true, 1.8), 0.3, 1e-12);
  EXPECT_NEAR(bench::held_glitch(fall, false, false, 1.8), 0.1, 1e-12);
}

TEST(StudyBench, PdpTakesTheSlowerOfQAndQn) {
  // D-Q is 460 and 500 ps. QN's falling-data delay of 530 ps is the worst, and then one of 290 ps is not.
  Config config = bench_config();
  const auto text = refine_text(config.bench.golden_steps, delay(460, 80, 65), delay(500, 82, 70));
  const auto slow_qn = with_qn(text, " tdqn_r=2.5E-10 tcqn_r=1.7E-10 tdqn_f=5.3E-10 tcqn_f=2.1E-10");
  const auto slow = bench::read_refine(records(slow_qn), config, unit_caps, three_dummies, three_dummies, true);
  EXPECT_NEAR(slow.pdp_j, 33 * uW * 530 * ps, 1e-20);
  EXPECT_NEAR(slow.edp_js, 33 * uW * 530 * ps * 530 * ps, 1e-31);
  EXPECT_NEAR(bench::worst_clock_to_output(slow), std::max(slow.rise.tcq_s, slow.fall.tcq_s), 1e-18);

  const auto fast = bench::read_refine(records(with_qn(text, qn_fields)), config, unit_caps, three_dummies, three_dummies, true);
  EXPECT_NEAR(fast.pdp_j, 33 * uW * fast.fall.tdq_s, 1e-20);
  EXPECT_NEAR(fast.fall.tdq_s, 500 * ps, 0.01 * ps);
}

TEST(StudyBench, RefineRoundsMustFollowTheirPoints) {
  Config config = bench_config();
  const auto text = refine_text(config.bench.golden_steps, delay(460, 80, 65), delay(500, 82, 70));
  ASSERT_NO_THROW(bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies));

  // A vertex 0.1 ps away from the fit of its round.
  const auto round2_result = config.bench.golden_steps + bench::parabola_rounds[0].points + 1 + bench::parabola_rounds[1].points;
  const auto round = records(text).records.at(static_cast<std::size_t>(round2_result));
  ASSERT_EQ(round.at("round"), 2);
  const auto moved = with_value(text, "NS round=2 ", "vertex_r", printed(round.at("vertex_r") + 0.1 * ps));
  EXPECT_THROW(bench::read_refine(records(moved), config, unit_caps, three_dummies, three_dummies),
               bench::BenchError);

  // The evaluation away from the last vertex, and a fitted flag that is not 0 or 1.
  const auto elsewhere = with_value(text, "NS final=1 ", "shift_f", "1E-12");
  EXPECT_THROW(bench::read_refine(records(elsewhere), config, unit_caps, three_dummies, three_dummies),
               bench::BenchError);
  const auto flag = with_value(text, "NS round=1 ", "fitted_f", "2");
  EXPECT_THROW(bench::read_refine(records(flag), config, unit_caps, three_dummies, three_dummies),
               bench::BenchError);

  // Point records out of order.
  const auto order = with_value(text, "NS point=1 round=1 ", "point", "2");
  EXPECT_THROW(bench::read_refine(records(order), config, unit_caps, three_dummies, three_dummies),
               bench::BenchError);
}

// The rounds reach 15 ps from the golden-section best: 10 ps in round 1 and 5 ps in round 2.
// A least D-Q delay 15.5 ps from it, on either side, leaves the last vertex at the end of its
// round, which gives no setup; one 14.5 ps from it is found.
TEST(StudyBench, RefineLastVertexAtTheEndOfItsRoundGivesNoSetup) {
  Config config = bench_config();
  const int steps = config.bench.golden_steps;
  for (const double centre : {75.0, 85.0}) {
    const auto golden_fall = delay(500, centre, 40);
    const auto search = fit::golden_minimize(golden_fall, 60 * ps, 100 * ps, steps);
    const double best = search.steps[search.best].probe / ps;
    for (const double side : {-1.0, 1.0}) {
      SCOPED_TRACE("golden minimum " + std::to_string(centre) + " ps, side " + std::to_string(side));
      const auto inside = refine_text(steps, delay(460, 80, 65), delay(500, best + side * 14.5, 40), golden_fall);
      const auto figures = bench::read_refine(records(inside), config, unit_caps, three_dummies, three_dummies);
      EXPECT_NEAR(figures.fall.src_offset_s, (best + side * 14.5) * ps, 0.05 * ps);

      const auto beyond = refine_text(steps, delay(460, 80, 65), delay(500, best + side * 15.5, 40), golden_fall);
      try {
        bench::read_refine(records(beyond), config, unit_caps, three_dummies, three_dummies);
        ADD_FAILURE() << "a last vertex at the end of its round gave a setup";
      } catch (const bench::BenchError& error) {
        EXPECT_NE(std::string(error.what()).find("falling data: the last parabola round ends at its outermost point"),
                  std::string::npos)
            << error.what();
      }
    }
  }
}

TEST(StudyBench, RefineFromRealRun) {
  // The MSFF at tt, 1.8 V through the refine deck, with the ratio, pin capacitances and drivers
  // of the tt run, brackets around its offsets of least D-Q delay and three golden-section steps.
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  TempDir folder("refine_real_");
  Config config = bench_config();
  config.bench.golden_steps = 3;
  const CellEntry msff{"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
  const bench::PinCaps caps{1.32944 * fF, 3.63142 * fF, 2.350 * fF};
  const bench::DriverSize clk{1.1414, 4, 0, 4.0, 0.876};
  const bench::DriverSize d{1.1363, 3, 0, 4.0, 0.660};
  const fit::SweepBracket bracket{0, 25 * ps, 50 * ps, true};
  const auto job = bench::plan_refine(config, tt_corner, msff, half_thresholds(), 3.8305, clk, d, bracket, bracket);
  // The same unit and loads at their operating point, for its leakage
  const auto op = case_job("leak_op.sp", {{"models", bench::corner_models(config, tt_corner)},
                                          {"cells", bench::cell_netlist_text(config, msff)},
                                          {"cell", msff.name},
                                          {"temp", "25"},
                                          {"vdd", "1.8"}});
  const auto results = engine::run_jobs({job, op}, pool_options(folder.path, 2));
  const auto figures = bench::read_refine(results.front(), config, caps, clk, d);

  for (const auto* edge : {&figures.rise, &figures.fall}) {
    EXPECT_GT(edge->src_offset_s, -5 * ps);
    EXPECT_LT(edge->src_offset_s, 55 * ps);
    EXPECT_GT(edge->tdq_s, edge->tcq_s);
  }
  EXPECT_NEAR(figures.gain_clk, 4.0, 0.2);
  EXPECT_NEAR(figures.gain_d, 4.0, 0.2);
  EXPECT_GT(figures.power_w, figures.power_unit_w);

  // The MSFF holds a repeated value without a glitch: within 10 % of the rail it holds.
  EXPECT_LT(bench::held_glitch(figures.rise, true, false, 1.8), 0.1);
  EXPECT_LT(bench::held_glitch(figures.fall, false, false, 1.8), 0.1);
  EXPECT_GT(figures.rise.held_q_v, 1.6);
  EXPECT_LT(figures.fall.held_q_v, 0.2);

  // The static run's unit leakage is the operating point's within 1 %, and the total adds the
  // drivers' counted shares.
  const auto& point = results.back().records.front();
  EXPECT_LT(point.at("q"), 0.01);
  EXPECT_GT(figures.power_leak_unit_w, 0);
  EXPECT_NEAR(figures.power_leak_unit_w / point.at("p_unit"), 1, 0.01)
      << figures.power_leak_unit_w << " W against " << point.at("p_unit") << " W";
  EXPECT_GT(figures.power_leak_w, figures.power_leak_unit_w);
  EXPECT_LT(figures.power_leak_w, 1e-3 * figures.power_w);
}

// SWEEP
// Both recordings are the tt sweeps of a run of the configuration's 24 points from 400 ps to
// -150 ps, 23.9 ps apart, with Q's levels in every record.
TEST(StudyBench, SweepFromRealRunBracketsCliff) {
  const auto sweep = bench::read_sweep(read_records_case("study_sweep_dfxtp.txt"));
  ASSERT_EQ(sweep.rise.size(), 24u);
  const auto rise = fit::choose_bracket(sweep.rise);
  const auto fall = fit::choose_bracket(sweep.fall);
  EXPECT_NEAR(rise.mid_s, 89.1304 * ps, 1e-16);
  EXPECT_NEAR(fall.mid_s, 136.957 * ps, 1e-16);
  EXPECT_NEAR(rise.low_s, 65.2174 * ps, 1e-16);
  EXPECT_NEAR(rise.high_s, 113.043 * ps, 1e-16);
  EXPECT_FALSE(sweep.rise.back().captured);
  EXPECT_LT(sweep.rise.back().q_after_v, 0.9);    // Q kept the stored 0
  EXPECT_GT(sweep.fall.back().q_after_v, 0.9);    // and the stored 1
}

TEST(StudyBench, SweepFromRealRunBoundedByCliff) {
  // The MSFF's falling data captures at 41.3 ps and not at 17.4 ps.
  const auto sweep = bench::read_sweep(read_records_case("study_sweep_msff.txt"));
  const auto fall = fit::choose_bracket(sweep.fall);
  EXPECT_NEAR(fall.low_s, 17.3913 * ps, 1e-16);
  EXPECT_NEAR(fall.mid_s, 41.3043 * ps, 1e-16);
  EXPECT_NEAR(fall.high_s, 65.2174 * ps, 1e-16);
  EXPECT_FALSE(fall.low_captured);
}

TEST(StudyBench, SweepWithMissingKeyFails) {
  const std::string good =
      "NS point=0 off=1E-10 setup_r=1E-10 tdq_r=4.7E-10 tcq_r=3.7E-10 cap_r=1 pins_r=1 clk_peak_r=1.8 d_far_r=1.8 "
      "q0_r=0.01 q1_r=1.79 setup_f=1.3E-10 tdq_f=4.9E-10 tcq_f=3.6E-10 cap_f=1 pins_f=1 clk_peak_f=1.8 d_far_f=0 "
      "q0_f=1.79 q1_f=0.02\n"
      "NS point=1 off=4E-11 setup_r=4E-11 tdq_r= tcq_r= cap_r=0 pins_r=1 clk_peak_r=1.8 d_far_r=1.8 q0_r=0.01 "
      "q1_r=0.03 setup_f= tdq_f= tcq_f= cap_f=0 pins_f=0 clk_peak_f=1.8 d_far_f=1.2 q0_f=1.79 q1_f=1.78\n";
  const auto sweep = bench::read_sweep(records(good));
  EXPECT_TRUE(sweep.rise[0].captured);
  EXPECT_FALSE(sweep.fall[1].captured);
  EXPECT_DOUBLE_EQ(sweep.rise[1].q_after_v, 0.03);
  EXPECT_DOUBLE_EQ(sweep.fall[0].q_before_v, 1.79);
  EXPECT_TRUE(sweep.fall[0].pins_crossed);
  EXPECT_FALSE(sweep.fall[1].pins_crossed);
  EXPECT_DOUBLE_EQ(sweep.fall[1].d_far_v, 1.2);
  EXPECT_ANY_THROW(bench::read_sweep(records(without(good, " clk_peak_r=1.8"))));
  EXPECT_ANY_THROW(bench::read_sweep(records(without(good, " d_far_f=0"))));
  EXPECT_ANY_THROW(bench::read_sweep(records(without(good, " pins_r=1"))));
  EXPECT_ANY_THROW(bench::read_sweep(records(std::string(good).replace(good.find("pins_f=0"), 8, "pins_f=2"))));
  EXPECT_ANY_THROW(bench::read_sweep(records(without(good, " off=1E-10"))));
  EXPECT_ANY_THROW(bench::read_sweep(records(without(good, " cap_f=1"))));
  EXPECT_ANY_THROW(bench::read_sweep(records(without(good, " q1_r=0.03"))));
  EXPECT_ANY_THROW(bench::read_sweep(records(without(good, " q0_f=1.79 q1_f=0.02"))));
  EXPECT_ANY_THROW(bench::read_sweep(records(without(good, "point=1 "))));
  EXPECT_THROW(bench::read_sweep(engine::JobResult{}), bench::BenchError);
}

// DECKS
TEST(StudyBench, DummyAndLoadLines) {
  EXPECT_EQ(bench::dummy_lines("clk", "clk", 0), "* no clk dummies");
  EXPECT_EQ(bench::dummy_lines("d", "d", 2),
            "xdummy_d1 d dummy_d1 vpwr_dummy 0 drive_inv s=1\nxdummy_d2 d dummy_d2 vpwr_dummy 0 drive_inv s=1");
  EXPECT_EQ(bench::load_lines("cell_x", {"q"}, 1), "xq_load1 clk_load q 0 0 vpwr_load vpwr_load q_load1_q cell_x");
  EXPECT_EQ(bench::load_lines("cell_y", {"q", "qn"}, 1),
            "xq_load1 clk_load q 0 0 vpwr_load vpwr_load q_load1_q q_load1_qn cell_y\n"
            "xqn_load1 clk_load qn 0 0 vpwr_load vpwr_load qn_load1_q qn_load1_qn cell_y");
  EXPECT_EQ(bench::unit_line("cell_y", {"q", "qn"}), "xunit clk d 0 0 vpwr_unit vpwr_unit q qn cell_y");
  EXPECT_THROW(bench::dummy_lines("d", "d", -1), bench::BenchError);
}

TEST(StudyBench, TemplatesRenderWithTheirRecordCounts) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  Config config = bench_config();
  const Corner corner = tt_corner;
  const CellEntry cell{"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
  const auto header = half_thresholds();

  const auto sweep = bench::plan_sweep(config, corner, cell, header, 2.0, three_dummies, three_dummies);
  const auto sweep_deck = engine::render_job(sweep);
  EXPECT_EQ(spice::read_directives(sweep_deck).records, config.bench.sweep_points);
  EXPECT_EQ(spice::read_directives(sweep_deck).may_fail.size(), 8u);
  EXPECT_EQ(sweep.transients, config.bench.sweep_points);

  const fit::SweepBracket bracket{60 * ps, 80 * ps, 100 * ps, true};
  const auto refine = bench::plan_refine(config, corner, cell, header, 2.0, three_dummies, three_dummies, bracket,
                                         bracket);
  const auto refine_deck = engine::render_job(refine);
  EXPECT_EQ(spice::read_directives(refine_deck).records, config.bench.golden_steps + 19);
  EXPECT_EQ(refine.transients, config.bench.golden_steps + 18);
  EXPECT_EQ(refine.values.at("round1_points"), "5");
  EXPECT_EQ(refine.values.at("round1_spacing_ps"), "5");
  EXPECT_EQ(refine.values.at("round2_spacing_ps"), "2.5");
  EXPECT_NE(refine_deck.find("xdummy_clk3 clk"), std::string::npos);

  // Bracket ends go out at six digits, so the deck's echo returns them exactly.
  const fit::SweepBracket fine{60.0000004 * ps, 80 * ps, 100 * ps, true};
  const auto rounded = bench::plan_refine(config, corner, cell, header, 2.0, three_dummies, three_dummies, fine, fine);
  EXPECT_EQ(rounded.values.at("bracket_low_r"), spice::format_number(6e-11));
  const fit::SweepBracket collapsed{80.0000001 * ps, 80.0000002 * ps, 100 * ps, true};
  EXPECT_THROW(bench::plan_refine(config, corner, cell, header, 2.0, three_dummies, three_dummies, collapsed, fine),
               bench::BenchError);
}

// DRIVER GAIN DECK

namespace {

std::string stripped(const std::string& line) {
  const auto first = line.find_first_not_of(" \t");
  return first == std::string::npos ? "" : line.substr(first);
}

// The lines of a rendered deck before .control that describe the circuit: no comments, no blank
// lines, no .param or .csparam, and none of the listed sources.
std::vector<std::string> circuit_lines(const std::string& deck, const std::vector<std::string>& sources_left_out) {
  std::vector<std::string> lines;
  std::istringstream text(deck);
  for (std::string line; std::getline(text, line);) {
    line = stripped(line);
    if (line.starts_with(".control")) break;
    if (line.empty() || line[0] == '*' || line.starts_with(".param") || line.starts_with(".csparam")) continue;
    bool left_out = false;
    for (const auto& source : sources_left_out) left_out = left_out || line.starts_with(source + " ");
    if (!left_out) lines.push_back(line);
  }
  return lines;
}

std::string line_starting(const std::string& deck, const std::string& start) {
  std::istringstream text(deck);
  for (std::string line; std::getline(text, line);)
    if (stripped(line).starts_with(start)) return stripped(line);
  return "";
}

}  // namespace

// The gain deck is the refine deck's circuit, with the toggling data of its first power run set
// on the source line, and measures the gains with the refine deck's windows, step settings and
// formulas.
TEST(DriverGain, DeckHoldsTheRefineDecksCircuitAndMeasures) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  Config config = bench_config();
  const CellEntry cell{"node_settle__saff_1", "saff", "cells/node_settle__saff_1.spice", "own"};
  const bench::DriverSize d{1.2, 4, 0, 4.0, 0};
  const fit::SweepBracket bracket{60 * ps, 80 * ps, 100 * ps, true};
  const auto refine = engine::render_deck(
      bench::plan_refine(config, tt_corner, cell, half_thresholds(), 3.8305, three_dummies, d, bracket, bracket));
  const auto gain =
      engine::render_deck(bench::plan_driver_gain(config, tt_corner, cell, half_thresholds(), 3.8305, three_dummies, d));

  const auto circuit = circuit_lines(gain, {"vdata", "vtoggle"});
  EXPECT_EQ(circuit, circuit_lines(refine, {"vdata", "vtoggle"}));
  EXPECT_GT(circuit.size(), 40u);
  EXPECT_NE(std::find(circuit.begin(), circuit.end(), "xqn_load4 clk_load qn 0 0 vpwr_load vpwr_load qn_load4_q "
                                                      "qn_load4_qn node_settle__saff_1"),
            circuit.end());
  EXPECT_EQ(line_starting(gain, "vdata "), "vdata d_src d_toggle DC 0");
  auto toggle = line_starting(refine, "vtoggle ");
  ASSERT_NE(toggle.find("PULSE(0 0 "), std::string::npos) << toggle;
  toggle.replace(toggle.find("PULSE(0 0 "), 10, "PULSE({vdd} 0 ");
  EXPECT_EQ(line_starting(gain, "vtoggle "), toggle);
  // the power run's toggle vector, as the refine deck sets it
  for (const auto* entry : {"let toggle[0] = vdd_v", "let toggle[1] = 0", "let toggle[2] = t2_v - period_v/4 - slew_v/2",
                            "let toggle[5] = period_v - slew_v", "let toggle[6] = 2*period_v"})
    EXPECT_NE(refine.find(entry), std::string::npos) << entry;

  int measures = 0;
  std::istringstream lines(gain);
  for (std::string line; std::getline(lines, line);) {
    line = stripped(line);
    if (!(line.starts_with("meas ") || line.starts_with("let gain_") || line.starts_with("let d_gain") ||
          line.starts_with("let clk_gain") || line.starts_with("alter ") || line.starts_with("let clock[") ||
          line.starts_with("let static_") || line.starts_with("let d_before") || line.starts_with("let clk_after")))
      continue;
    ++measures;
    EXPECT_NE(refine.find(line), std::string::npos) << line;
  }
  // Four charges, two windows with their edges, the pins' crossings that split them, the parts on
  // either side and two gains, and three static runs with their stimuli, stretches and nine measures
  EXPECT_EQ(measures, 68);
  EXPECT_EQ(line_starting(gain, "tran "), "tran 2p $&stop 0 5p");
  EXPECT_NE(refine.find("tran 2p $&power_stop 0 5p"), std::string::npos);
}

TEST(DriverGain, PlansTheJob) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  Config config = bench_config();
  const CellEntry cell{"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
  const bench::DriverSize clk{1.35, 0, 0, 4.0, 0};
  const auto job = bench::plan_driver_gain(config, tt_corner, cell, half_thresholds(), 3.8305, clk, three_dummies);
  EXPECT_EQ(job.stage, "gain");
  EXPECT_EQ(job.transients, 4);
  EXPECT_EQ(job.template_path.filename(), "driver_gain.sp");
  EXPECT_EQ(job.values.at("clk_scale"), "1.3500000000000001");
  EXPECT_EQ(job.values.at("clk_dummy_lines"), "* no clk dummies");
  EXPECT_EQ(spice::read_directives(engine::render_job(job)).records, 1);
  // ngspice's errors in the gain deck name the netlist's own lines, as in the other bench decks.
  ASSERT_EQ(job.inlined.size(), 1u);
  EXPECT_FALSE(job.inlined.front().origins.empty());
  EXPECT_EQ(job.inlined.front().origins.front().file.filename(), "node_settle__msff_1.spice");

  config.bench.gain_rounds = 0;
  EXPECT_THROW(bench::plan_driver_gain(config, tt_corner, cell, half_thresholds(), 3.8305, clk, three_dummies),
               ConfigError);
}

// Pins of 2 fF (CLK) and 3 fF (D) with 5 Mohm to half the supply draw 0.9 V / 5 Mohm = 0.18 uA,
// in and out with the state. A pin lags its source's midpoint by its driver's delay t, about 25 ps
// here, in which the old state's current still flows, so the gain windows (P/8 of the old state,
// then P/4 of the new for CLK and P/8 for D) take 0.18 uA x (P/8 - 2t) = 0.06 fC more into CLK's
// 3.6 fC of load, 1.4 % of its gain, and 0.18 uA x 2t = 0.01 fC less into D's 5.4 fC. Taken out,
// the gains are those of the same pins without the resistors within 1 %, both short by 2t's share.
TEST(DriverGain, StaticCurrentIsTakenOutOfEachCharge) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  TempDir folder("driver_gain_leaky_");
  Config config = bench_config();
  const CellEntry leaky{"node_settle__leaky_pins_1", "leaky", "tests/cases/leaky_pins.spice", "own"};
  const CellEntry tight{"node_settle__tight_pins_1", "tight", "tests/cases/leaky_pins.spice", "own"};
  const bench::DriverSize driver{1.0, 0, 0, 4.0, 0};
  const auto header = half_thresholds();
  const auto results = engine::run_jobs({bench::plan_driver_gain(config, tt_corner, leaky, header, 3.8305, driver, driver),
                                         bench::plan_driver_gain(config, tt_corner, tight, header, 3.8305, driver, driver)},
                                        pool_options(folder.path, 2));
  const auto& record = results[0].records.front();
  EXPECT_NEAR(record.at("clk_load_after"), 0.18e-6, 0.0002e-6);
  EXPECT_NEAR(record.at("d_load_after"), 0.18e-6, 0.0002e-6);
  EXPECT_NEAR(record.at("clk_load_before"), -0.18e-6, 0.0002e-6);
  EXPECT_NEAR(record.at("d_load_before"), -0.18e-6, 0.0002e-6);

  const auto with_leak = bench::read_driver_gain(results[0]);
  const auto without = bench::read_driver_gain(results[1]);
  EXPECT_NEAR(with_leak.clk / without.clk, 1, 0.01);
  EXPECT_NEAR(with_leak.d / without.d, 1, 0.01);

  const double gross_clk = -record.at("q_clk_load") / record.at("q_clk_in");
  EXPECT_NEAR(gross_clk / without.clk, 1.014, 0.003);
  EXPECT_GT(gross_clk / without.clk, 1.01);
}

TEST(DriverGain, ReadsBothGains) {
  const auto gains = bench::read_driver_gain(records(
      "NS q_clk_in=-5.28338E-15 q_clk_load=2.28812E-14 q_d_in=-5.07289E-15 q_d_load=2.02731E-14 q_high=1.79 q_took=1 "
      "gain_clk=4.33078 gain_d=3.99635"));
  EXPECT_DOUBLE_EQ(gains.clk, 4.33078);
  EXPECT_DOUBLE_EQ(gains.d, 3.99635);
}

TEST(DriverGain, BadRecordsFail) {
  EXPECT_THROW(bench::read_driver_gain(records("NS q_high=1.79 q_took=1 gain_clk=4.3")), spice::ParseError);
  EXPECT_THROW(bench::read_driver_gain(records("NS q_high=1.79 q_took=1 gain_clk=4.3 gain_d=")), spice::ParseError);
  EXPECT_THROW(bench::read_driver_gain(records("NS q_high=1.79 q_took=1 gain_clk=-4.3 gain_d=4")), bench::BenchError);
  EXPECT_THROW(bench::read_driver_gain(records("NS q_high=1.79 q_took=1 gain_clk=4.3 gain_d=0")), bench::BenchError);
  EXPECT_THROW(bench::read_driver_gain(records("NS q_high=1.79 q_took=1 gain_clk=4 gain_d=4\n"
                                               "NS q_high=1.79 q_took=1 gain_clk=4 gain_d=4")),
               bench::BenchError);
  EXPECT_THROW(bench::read_driver_gain(engine::JobResult{}), bench::BenchError);

  // Q left below half the supply in the static run of its later state, and a garbled or missing flag
  EXPECT_THROW(bench::read_driver_gain(records("NS gain_clk=4 gain_d=4")), spice::ParseError);
  try {
    bench::read_driver_gain(records("NS q_high=0.61 q_took=0 gain_clk=4 gain_d=4"));
    ADD_FAILURE() << "a static run that left Q at 0 gave gains";
  } catch (const bench::BenchError& error) {
    EXPECT_NE(std::string(error.what()).find("left Q at 0.61 V, below half the supply"), std::string::npos) << error.what();
  }
  EXPECT_THROW(bench::read_driver_gain(records("NS q_high=1.79 q_took=0.5 gain_clk=4 gain_d=4")), bench::BenchError);
}

// THE SDFF'S WINDOW
TEST(StudyBench, SdffDataAfterTheWindowComesBackNotCaptured) {
  // Rising data 120 ps after the clock finds the shut-off NAND already closed, while data 20 ps
  // after it still falls inside the window. Ratio and drivers as the tt run sized them.
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  TempDir folder("sdff_window_");
  Config config = bench_config();
  config.bench.sweep_first_ps = 30;
  config.bench.sweep_last_ps = -120;
  config.bench.sweep_points = 4;
  const Corner corner = tt_corner;
  const CellEntry sdff{"node_settle__sdff_1", "sdff", "cells/node_settle__sdff_1.spice", "own"};
  const auto header = half_thresholds();
  const bench::DriverSize clk{1.032, 2, 0, 4.0, 0.485};
  const bench::DriverSize d{1.069, 4, 0, 4.0, 0.936};

  const auto results =
      engine::run_jobs({bench::plan_sweep(config, corner, sdff, header, 3.8305, clk, d)}, pool_options(folder.path));
  const auto sweep = bench::read_sweep(results.front());
  ASSERT_EQ(sweep.rise.size(), 4u);
  EXPECT_NEAR(sweep.rise[1].offset_s, -20 * ps, 1e-18);
  EXPECT_TRUE(sweep.rise[1].captured);
  EXPECT_GT(sweep.rise[1].tdq_s, 0);
  EXPECT_NEAR(sweep.rise.back().offset_s, -120 * ps, 1e-18);
  EXPECT_FALSE(sweep.rise.back().captured);
  EXPECT_FALSE(results.front().records.back().has("tdq_r"));
  EXPECT_TRUE(sweep.fall[1].captured);

  // A point past the window bounds the bracket rather than entering it.
  EXPECT_FALSE(fit::choose_bracket(sweep.rise).low_captured);
}

// OUTPUTS AND THEIR LOADS
TEST(StudyBench, OutputsComeFromTheSubcircuitLine) {
  Config config = bench_config();
  const CellEntry saff{"node_settle__saff_1", "saff", "cells/node_settle__saff_1.spice", "own"};
  const CellEntry msff{"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
  EXPECT_EQ(bench::cell_outputs(config, saff), (std::vector<std::string>{"q", "qn"}));
  EXPECT_EQ(bench::cell_outputs(config, msff), std::vector<std::string>{"q"});

  const std::string continued = "* two lines\n.SUBCKT cell_z CLK D VGND\n+ VNB VPB VPWR Q QN params: w=1\nx1 a b c\n.ends\n";
  EXPECT_EQ(bench::subckt_ports(continued, "cell_z"),
            (std::vector<std::string>{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "QN"}));
  EXPECT_THROW(bench::subckt_ports(continued, "cell_w"), ConfigError);

  using Ports = std::vector<std::string>;
  EXPECT_THROW(bench::outputs_of_ports(Ports{"D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q"}), ConfigError);
  EXPECT_THROW(bench::outputs_of_ports(Ports{"CLK", "D", "VGND", "VNB", "VPB", "VPWR"}), ConfigError);
  EXPECT_THROW(bench::outputs_of_ports(Ports{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "QB"}), ConfigError);
  EXPECT_THROW(bench::outputs_of_ports(Ports{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "QN", "Q"}), ConfigError);
  EXPECT_THROW(bench::outputs_of_ports(Ports{"CLK", "D", "VGND", "VNB", "VPB"}), ConfigError);
}

TEST(StudyBench, EveryOutputCarriesItsLoadCopies) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  Config config = bench_config();
  const Corner corner = tt_corner;
  const CellEntry saff{"node_settle__saff_1", "saff", "cells/node_settle__saff_1.spice", "own"};
  liberty::KitHeader header;
  const fit::SweepBracket bracket{60 * ps, 80 * ps, 100 * ps, true};
  const std::vector<std::string> outputs{"q", "qn"};

  const auto refine = engine::render_job(
      bench::plan_refine(config, corner, saff, header, 2.0, three_dummies, three_dummies, bracket, bracket));
  const auto sweep =
      engine::render_job(bench::plan_sweep(config, corner, saff, header, 2.0, three_dummies, three_dummies));
  EXPECT_NO_THROW(bench::check_output_loads(refine, saff.name, outputs, config.bench.load_copies));
  EXPECT_NO_THROW(bench::check_output_loads(sweep, saff.name, outputs, config.bench.load_copies));
  EXPECT_NE(refine.find("save clk d q qn "), std::string::npos);
  EXPECT_NE(refine.find("let has_qn = 1"), std::string::npos);

  // The same deck without QN's copies, with one copy short, and with a unit that leaves QN out.
  auto drop_lines = [](const std::string& deck, const std::string& start, int count) {
    std::string text = deck;
    for (int k = 0; k < count; ++k) {
      const auto at = text.find("\n" + start);
      if (at == std::string::npos) break;
      text.erase(at, text.find('\n', at + 1) - at);
    }
    return text;
  };
  const auto no_qn_load = drop_lines(refine, "xqn_load", 4);
  try {
    bench::check_output_loads(no_qn_load, saff.name, outputs, config.bench.load_copies);
    ADD_FAILURE() << "a bench without QN's load passed";
  } catch (const bench::BenchError& error) {
    EXPECT_NE(std::string(error.what()).find("output QN of the unit (node qn) drives 0 load copies, not 4"),
              std::string::npos)
        << error.what();
  }
  EXPECT_THROW(bench::check_output_loads(drop_lines(refine, "xqn_load", 1), saff.name, outputs, 4), bench::BenchError);
  EXPECT_THROW(bench::check_output_loads(drop_lines(refine, "xq_load", 1), saff.name, outputs, 4), bench::BenchError);
  EXPECT_THROW(bench::check_output_loads(refine, saff.name, outputs, 5), bench::BenchError);
  std::string short_unit = refine;
  const auto unit = short_unit.find("xunit clk d 0 0 vpwr_unit vpwr_unit q qn ");
  ASSERT_NE(unit, std::string::npos);
  short_unit.erase(unit + 38, 3);
  EXPECT_THROW(bench::check_output_loads(short_unit, saff.name, outputs, 4), bench::BenchError);
  EXPECT_THROW(bench::check_output_loads(drop_lines(refine, "xunit", 1), saff.name, outputs, 4), bench::BenchError);

  // Outputs swapped on the unit, copies on the unit's clock or supply, and a copy whose own output
  // is shorted onto QN.
  auto replaced = [](std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    return text.replace(at, from.size(), to);
  };
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"vpwr_unit vpwr_unit q qn ", "vpwr_unit vpwr_unit qn q "},
           {"xq_load2 clk_load q", "xq_load2 clk q"},
           {"xqn_load3 clk_load qn 0 0 vpwr_load vpwr_load", "xqn_load3 clk_load qn 0 0 vpwr_unit vpwr_unit"},
           {"xq_load4 clk_load q 0 0 vpwr_load vpwr_load q_load4_q q_load4_qn",
            "xq_load4 clk_load q 0 0 vpwr_load vpwr_load q_load4_q qn"}}) {
    EXPECT_THROW(bench::check_output_loads(replaced(refine, from, to), saff.name, outputs, 4), bench::BenchError)
        << to;
  }
}

TEST(StudyBench, PlanLimits) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  const Corner corner = tt_corner;
  const CellEntry cell{"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
  const liberty::KitHeader header;
  const fit::SweepBracket bracket{60 * ps, 80 * ps, 100 * ps, true};
  auto sweep = [&](const Config& config) {
    return bench::plan_sweep(config, corner, cell, header, 2.0, three_dummies, three_dummies);
  };
  auto refine = [&](const Config& config) {
    return bench::plan_refine(config, corner, cell, header, 2.0, three_dummies, three_dummies, bracket, bracket);
  };

  Config config = bench_config();
  config.bench.sweep_points = 3;
  EXPECT_NO_THROW(sweep(config));
  config.bench.sweep_points = 2;
  EXPECT_THROW(sweep(config), ConfigError);

  config = bench_config();
  config.bench.sweep_first_ps = 650;
  EXPECT_NO_THROW(sweep(config));
  config.bench.sweep_first_ps = 651;
  EXPECT_THROW(sweep(config), ConfigError);

  config = bench_config();
  config.bench.power_cycles = 2;
  EXPECT_NO_THROW(refine(config));
  config.bench.power_cycles = 3;
  EXPECT_THROW(refine(config), ConfigError);
  config.bench.power_cycles = 4;
  config.bench.golden_steps = 2;
  EXPECT_NO_THROW(refine(config));
  config.bench.golden_steps = 1;
  EXPECT_THROW(refine(config), ConfigError);

  config = bench_config();
  EXPECT_NO_THROW(bench::plan_sweep(config, corner, cell, header, 1.0, three_dummies, three_dummies));
  EXPECT_THROW(bench::plan_sweep(config, corner, cell, header, 0.99, three_dummies, three_dummies),
               bench::BenchError);
  const CellEntry missing{"nocell", "nocell", "cells/nocell.spice", "own"};
  EXPECT_THROW(bench::plan_sweep(config, corner, missing, header, 2.0, three_dummies, three_dummies), ConfigError);
}

// NO CAPTURE

namespace {

fit::SweepPoint missed(double offset_ps, double before, double after) {
  fit::SweepPoint point;
  point.offset_s = offset_ps * 1e-12;
  point.q_before_v = before;
  point.q_after_v = after;
  return point;
}

}  // namespace

TEST(StudyBench, NoCaptureNamesTheEdgeAndWhatQDidInEitherOrder) {
  std::vector<fit::SweepPoint> points{missed(400, 0.01, 0.02), missed(100, 0.02, 0.31), missed(-150, 0.03, 0.05)};
  for (int order = 0; order < 2; ++order) {
    const auto text = bench::no_capture_text(points, true, 1.8, 0.9, 0.9);
    EXPECT_NE(text.find("rising data captured at no offset from 400 to -150 ps"), std::string::npos) << text;
    EXPECT_NE(text.find("Q read 0.01 V a quarter period before the clock edge and 0.02 V after it"), std::string::npos)
        << text;
    EXPECT_NE(text.find("between 0.02 and 0.31 V"), std::string::npos) << text;
    EXPECT_NE(text.find("kept the stored 0"), std::string::npos) << text;
    std::reverse(points.begin(), points.end());
  }
}

TEST(StudyBench, NoCaptureWithUndrivenPinsBlamesTheBench) {
  // At 0.5 V with the 1.8 V period the drivers barely move the pins. One point whose pins did cross
  // makes it the cell's finding again. Levels are given in either order of the points.
  auto undriven = [](double offset_ps, double clk_peak, double d_far) {
    auto point = missed(offset_ps, 0.0, 0.001);
    point.pins_crossed = false;
    point.clk_peak_v = clk_peak;
    point.d_far_v = d_far;
    return point;
  };
  std::vector<fit::SweepPoint> points{undriven(400, 0.0012, 0.0046), undriven(-150, 0.0008, 0.0031)};
  for (int order = 0; order < 2; ++order) {
    const auto text = bench::no_capture_text(points, true, 0.5, 0.25, 0.25);
    EXPECT_NE(text.find("CLK reached at most 0.001 V against 0.250 V, and D reached at most 0.005 V"), std::string::npos)
        << text;
    EXPECT_NE(text.find("the cell was not driven at this supply and period"), std::string::npos) << text;
    EXPECT_EQ(text.find("kept the stored"), std::string::npos) << text;
    std::reverse(points.begin(), points.end());
  }
  const auto falling = bench::no_capture_text({undriven(400, 0.001, 0.49), undriven(0, 0.001, 0.46)}, false, 0.5, 0.25, 0.25);
  EXPECT_NE(falling.find("D fell only to 0.460 V"), std::string::npos) << falling;

  points.push_back(missed(100, 0.0, 0.001));
  const auto text = bench::no_capture_text(points, true, 0.5, 0.25, 0.25);
  EXPECT_NE(text.find("kept the stored 0"), std::string::npos) << text;
  EXPECT_NE(text.find("at 2 of the 3 offsets the D or CLK pin did not cross"), std::string::npos) << text;
}

TEST(StudyBench, NoCaptureJustPastHalfIsNotAKeptValue) {
  // Falling data over a stored 1: Q at 0.89 V after the edge lies just past half of 1.8 V.
  const std::vector<fit::SweepPoint> kept{missed(200, 1.79, 0.91), missed(0, 1.79, 1.78)};
  EXPECT_NE(bench::no_capture_text(kept, false, 1.8, 0.9, 0.9).find("kept the stored 1"), std::string::npos);
  const std::vector<fit::SweepPoint> moved{missed(200, 1.79, 0.89), missed(0, 1.79, 1.78)};
  const auto text = bench::no_capture_text(moved, false, 1.8, 0.9, 0.9);
  EXPECT_EQ(text.find("kept the stored"), std::string::npos) << text;
  EXPECT_NE(text.find("another condition of capture"), std::string::npos) << text;
  EXPECT_THROW(bench::no_capture_text({}, true, 1.8, 0.9, 0.9), bench::BenchError);
}

// TIME SCALE

namespace {

double number(const engine::Job& job, const std::string& key) { return std::stod(job.values.at(key)); }

// The numbers on a line of a rendered deck after `start`, on the first line that starts with it
// or on a later one.
std::vector<double> numbers_after(const std::string& deck, const std::string& start, int later = 0) {
  std::istringstream lines(deck);
  for (std::string line; std::getline(lines, line);) {
    const auto first = line.find_first_not_of(' ');
    if (first == std::string::npos || line.compare(first, start.size(), start) != 0) continue;
    if (later-- > 0) continue;
    std::istringstream words(line.substr(first + start.size()));
    std::vector<double> values;
    for (std::string word; words >> word;)
      if (word[0] != '$') values.push_back(std::stod(word));
    return values;
  }
  ADD_FAILURE() << "no line starts with " << start;
  return {};
}

bench::RingResult ring_with_delay(double stage_delay_s) {
  bench::RingResult ring;
  ring.ratio = 3.8305;
  ring.stage_delay_s = stage_delay_s;
  return ring;
}

}  // namespace

// The ring's stage delay is 87.5 ps at the design point and 20.8 ns at tt 0.74 V, so every time
// axis of the 0.74 V bench is 20.8 ns / 87.5 ps = 237.714 times the design point's: a clock of
// 3 ns x 237.714 = 713.143 ns, a source slew of 23.771 ns, a sweep from (750 - 100) ps x 237.714
// = 154.514 ns to -150 ps x 237.714 = -35.657 ns, parabola spacings of 1188.57 and 594.286 ps,
// and step limits of 4.7543 ns (20 ps), 1.1886 ns (5 ps) and 2.3771 ns (10 ps).
TEST(TimeScale, ScaledDecksAgainstAHandCalculation) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  Config config = bench_config();
  config.design = design_point();
  config.bench.sweep_last_ps = -150;
  const Corner low{"tt_025C_0v74", "tt", 0.74, 25};
  const double scale = bench::bench_time_scale(config, low, ring_with_delay(87.5 * ps), ring_with_delay(20.8e-9));
  EXPECT_NEAR(scale, 237.714286, 1e-6);

  const CellEntry cell{"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
  const auto header = half_thresholds();
  const auto sweep = bench::plan_sweep(config, low, cell, header, 3.8305, three_dummies, three_dummies, scale);
  EXPECT_NEAR(number(sweep, "period_ns"), 713.142857, 1e-6);
  EXPECT_NEAR(number(sweep, "slew_ps"), 23771.4286, 1e-4);
  EXPECT_NEAR(number(sweep, "sweep_first_ps"), 154514.286, 1e-3);
  EXPECT_NEAR(number(sweep, "sweep_last_ps"), -35657.1429, 1e-4);
  const auto sweep_deck = engine::render_deck(sweep);
  const auto sweep_steps = numbers_after(sweep_deck, "tran ");
  ASSERT_EQ(sweep_steps.size(), 3u);
  EXPECT_NEAR(sweep_steps[0], 0.475428571e-9, 1e-18);
  EXPECT_NEAR(sweep_steps[2], 4.75428571e-9, 1e-17);
  EXPECT_NEAR(numbers_after(sweep_deck, "let stop = sample_f + ").at(0), 4.75428571e-9, 1e-17);

  const fit::SweepBracket bracket{10e-9, 20e-9, 30e-9, true};
  const auto refine = bench::plan_refine(config, low, cell, header, 3.8305, three_dummies, three_dummies, bracket,
                                         bracket, scale);
  EXPECT_NEAR(number(refine, "round1_spacing_ps"), 1188.57143, 1e-5);
  EXPECT_NEAR(number(refine, "round2_spacing_ps"), 594.285714, 1e-6);
  const auto refine_deck = engine::render_deck(refine);
  EXPECT_EQ(numbers_after(refine_deck, "let step_limit = ").at(0), 0);
  EXPECT_NEAR(numbers_after(refine_deck, "let step_limit = ", 1).at(0), 2.37714286e-9, 1e-17);
  EXPECT_NEAR(numbers_after(refine_deck, "let step_limit = ", 2).at(0), 1.18857143e-9, 1e-17);
  EXPECT_NEAR(numbers_after(refine_deck, "tran ").at(2), 4.75428571e-9, 1e-17);
  const auto gain = engine::render_deck(
      bench::plan_driver_gain(config, low, cell, header, 3.8305, three_dummies, three_dummies, scale));
  EXPECT_NEAR(numbers_after(gain, "tran ").at(2), 1.18857143e-9, 1e-17);

  const auto caps = bench::plan_input_cap(config, low, cell, header, 3.8305, scale);
  EXPECT_NEAR(number(caps, "period_ns"), 713.142857, 1e-6);
  EXPECT_NEAR(number(caps, "slew_ps"), 23771.4286, 1e-4);
}

// At the design point's supply the scale is exactly 1 at any process, whatever the two stage
// delays, and every fixed time of the decks keeps the text it has always had.
TEST(TimeScale, DesignSupplyKeepsTheDecksText) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  Config config = bench_config();
  config.design = design_point();
  config.bench.sweep_last_ps = -150;
  const Corner ff{"ff_025C_1v80", "ff", 1.8, 25};
  EXPECT_EQ(bench::bench_time_scale(config, ff, ring_with_delay(87.5 * ps), ring_with_delay(61.3 * ps)), 1.0);
  auto stopped = ring_with_delay(0);
  stopped.oscillates = false;
  EXPECT_EQ(bench::bench_time_scale(config, ff, ring_with_delay(87.5 * ps), stopped), 1.0);

  const CellEntry cell{"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"};
  const fit::SweepBracket bracket{60 * ps, 80 * ps, 100 * ps, true};
  const auto sweep = engine::render_deck(bench::plan_sweep(config, ff, cell, half_thresholds(), 3.8305, three_dummies,
                                                           three_dummies, 1.0));
  const auto refine = engine::render_deck(bench::plan_refine(config, ff, cell, half_thresholds(), 3.8305, three_dummies,
                                                             three_dummies, bracket, bracket, 1.0));
  const auto gain = engine::render_deck(bench::plan_driver_gain(config, ff, cell, half_thresholds(), 3.8305,
                                                                three_dummies, three_dummies, 1.0));
  for (const auto* line : {"  tran 2p $&stop 0 20p\n", "let stop = sample_f + 20e-12\n", ".param period = 3n\n",
                           ".param slew = 100p\n"})
    EXPECT_NE(sweep.find(line), std::string::npos) << line;
  EXPECT_NE(sweep.find("let offset = (400 + point*(-150 - 400)/(24 - 1))*1e-12"), std::string::npos);
  for (const auto* line : {"    let step_limit = 10e-12\n", "    let step_limit = 5e-12\n", "tran 2p $&stop 0 5p\n",
                           "  tran 2p $&power_stop 0 5p\n", "let power_stop = power_to + 20e-12\n",
                           "    let spacing = 5*1e-12\n", "    let spacing = 2.5*1e-12\n"})
    EXPECT_NE(refine.find(line), std::string::npos) << line;
  EXPECT_NE(gain.find("\ntran 2p $&stop 0 5p\n"), std::string::npos);
}

TEST(TimeScale, ACornerWhoseRingDoesNotOscillateHasNoScale) {
  Config config = bench_config();
  config.design = design_point();
  const Corner low{"ss_025C_0v30", "ss", 0.30, 25};
  auto stopped = ring_with_delay(0);
  stopped.oscillates = false;
  try {
    bench::bench_time_scale(config, low, ring_with_delay(87.5 * ps), stopped);
    ADD_FAILURE() << "a ring that does not oscillate gave a time scale";
  } catch (const bench::BenchError& error) {
    EXPECT_EQ(std::string(error.what()), "the ring does not oscillate at ss_025C_0v30, so no clock period follows it");
  }

  // Stage delays that give no ratio fail, on either side.
  const double nan = std::numeric_limits<double>::quiet_NaN();
  for (const auto& [design, own] : std::vector<std::pair<double, double>>{{87.5 * ps, 0}, {0, 1e-9}, {87.5 * ps, nan}})
    EXPECT_THROW(bench::bench_time_scale(config, low, ring_with_delay(design), ring_with_delay(own)), bench::BenchError);
  EXPECT_THROW(bench::plan_input_cap(config, low, {"node_settle__msff_1", "msff", "cells/node_settle__msff_1.spice", "own"},
                                     {}, 3.8305, -1),
               std::invalid_argument);
}

// A refine log whose rounds ran at twice the spacings reads back at a scale of 2, and its points
// lie off the stencil of the unscaled rounds.
TEST(TimeScale, RefineReplaysTheScaledRounds) {
  Config config = bench_config();
  const auto text = refine_text(config.bench.golden_steps, delay(460, 80, 65), delay(500, 82, 60), {}, 2.0);
  const auto figures = bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies, false, 2.0);
  EXPECT_NEAR(figures.fall.src_offset_s, 82 * ps, 0.2 * ps);
  EXPECT_THROW(bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies, false, 1.0),
               bench::BenchError);
  EXPECT_THROW(bench::read_refine(records(text), config, unit_caps, three_dummies, three_dummies, false, 0),
               bench::BenchError);
}

// SWEEP REACH

// Away from the design point's supply the sweep starts a quarter period less the source slew
// before the clock edge: (3000 / 4 - 100) ps x 2 = 1300 ps at a scale of 2, to -150 ps x 2.
TEST(SweepReach, ScaledSweepStartsAtTheWindowsEdge) {
  BenchConfig bench;
  bench.sweep_first_ps = 400;
  bench.sweep_last_ps = -150;
  EXPECT_EQ(bench::sweep_ends(bench, 1.0), std::make_pair(400.0, -150.0));
  const auto [first, last] = bench::sweep_ends(bench, 2.0);
  EXPECT_DOUBLE_EQ(first, 1300);
  EXPECT_DOUBLE_EQ(last, -300);
  bench.sweep_first_ps = -150;
  bench.sweep_last_ps = 400;
  EXPECT_EQ(bench::sweep_ends(bench, 2.0), std::make_pair(-300.0, 1300.0));
  EXPECT_THROW(bench::sweep_ends(bench, 0), bench::BenchError);
}

// An ideal flop whose data passes 350 ps of RC captures only with data about 450 ps ahead of the
// clock. The 1.8 V bench's sweep, which starts 400 ps ahead, finds no capture, while the same sweep
// at a scale just off 1 starts 650 ps ahead and captures there.
TEST(SweepReach, LateDataCapturesInTheScaledSweep) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
  TempDir folder("sweep_reach_");
  Config config = bench_config();
  config.bench.sweep_points = 6;
  const CellEntry late{"node_settle__late_data_1", "late", "tests/cases/late_data_ff.spice", "own"};
  const auto header = half_thresholds();
  const bench::DriverSize driver{1.0, 3, 0, 4.0, 0};
  const auto results = engine::run_jobs({bench::plan_sweep(config, tt_corner, late, header, 3.8305, driver, driver, 1.0),
                                         bench::plan_sweep(config, tt_corner, late, header, 3.8305, driver, driver, 1.001)},
                                        pool_options(folder.path, 2));
  const auto plain = bench::read_sweep(results[0]);
  const auto scaled = bench::read_sweep(results[1]);
  for (const auto* points : {&plain.rise, &plain.fall})
    EXPECT_TRUE(std::none_of(points->begin(), points->end(), [](const auto& point) { return point.captured; }));
  EXPECT_NEAR(plain.rise.front().offset_s, 400 * ps, 1e-18);
  EXPECT_NEAR(scaled.rise.front().offset_s, 650.65 * ps, 1e-18);
  for (const auto* points : {&scaled.rise, &scaled.fall}) {
    EXPECT_TRUE(points->front().captured);
    EXPECT_FALSE(points->back().captured);
    EXPECT_NO_THROW(fit::choose_bracket(*points));
  }
}
