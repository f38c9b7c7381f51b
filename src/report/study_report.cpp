#include "report/study_report.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <tuple>

#include "report/ranking.hpp"
#include "report/table.hpp"
#include "report/units.hpp"
#include "spice/template.hpp"

namespace ns::report {

namespace {

std::string command_output(const std::string& command) {
  std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen(command.c_str(), "r"), pclose);
  if (!pipe) return {};
  std::string text;
  std::array<char, 256> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe.get())) text += buffer.data();
  while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
  return text;
}

// A held output that moves further than this towards the other rail crosses the logic threshold.
constexpr double held_glitch_limit = 0.5;

std::string ps(double seconds) { return format_fixed(seconds_to_ps(seconds), 1); }
std::string uw(double watts) { return format_fixed(watts_to_uw(watts), 2); }
std::string ff(double farads) { return format_fixed(farads * 1e15, 3); }

// Writes under a temporary name and renames, so a failed run leaves the old file whole.
void write_file(const std::filesystem::path& path, const std::string& text) {
  std::filesystem::create_directories(path.parent_path());
  auto temporary = path;
  temporary += ".tmp";
  {
    std::ofstream out(temporary);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + temporary.string());
  }
  std::filesystem::rename(temporary, path);
}

// The worse edge of each figure, where a cell needs both.
double worse_setup(const bench::BenchFigures& f) { return std::max(f.rise.setup_s, f.fall.setup_s); }

}  // namespace

std::string ranking_section(const bench::CornerStudy& corner) {
  struct Figure {
    std::string name, unit;
    double scale;
    double (*value)(const bench::BenchFigures&);
    int digits;
  };
  const std::vector<Figure> figures{
      {"setup, worse edge", "ps", 1e12, worse_setup, 1},
      {"clock-to-Q, worst", "ps", 1e12, bench::worst_clock_to_output, 1},
      {"power, 100 % activity", "uW", 1e6, [](const bench::BenchFigures& f) { return f.power_w; }, 2},
      {"PDP", "fJ", 1e15, [](const bench::BenchFigures& f) { return f.pdp_j; }, 2},
      {"EDP", "fJ.ns", 1e24, [](const bench::BenchFigures& f) { return f.edp_js; }, 3},
  };

  std::vector<const bench::CellStudy*> ranked;
  std::vector<std::string> left_out;
  for (const auto& cell : corner.cells) {
    if (cell.cell.view == "plain") continue;
    if (cell.captured) ranked.push_back(&cell);
    else left_out.push_back(cell.cell.name);
  }
  if (ranked.empty()) return {};

  Table table({{"figure"}, {"best to worst"}, {"best"}, {"worst"}});
  for (const auto& figure : figures) {
    std::vector<Ranked> entries;
    for (const auto* cell : ranked) entries.push_back({cell->cell.tag, figure.value(cell->figures) * figure.scale});
    const auto ranking = rank_least_first(entries, figure.digits);
    auto names = [](const std::vector<Ranked>& place) {
      std::string text;
      for (const auto& entry : place) text += (text.empty() ? "" : ", ") + entry.name;
      return text;
    };
    table.add_row({figure.name + " (" + figure.unit + ")", order_text(ranking, figure.digits), names(ranking.best()),
                   names(ranking.worst())});
  }

  std::ostringstream md;
  md << "### Ranking\n\n"
     << "Cells are ranked from the least value to the greatest, which is the better end for every figure. "
     << "The kit's flip-flop is ranked by its extracted netlist, and cells go by their tags (";
  for (std::size_t k = 0; k < ranked.size(); ++k)
    md << (k ? ", " : "") << ranked[k]->cell.tag << " is " << ranked[k]->cell.name;
  md << "). Values that print alike are a tie (=). Setup takes the worse of the two data edges, and clock-to-Q "
     << "the worst over both edges and both outputs, so QN counts on the SAFF as it does in PDP and EDP.";
  if (!left_out.empty()) {
    md << " Left out because they did not capture:";
    for (const auto& name : left_out) md << " " << name;
    md << ".";
  }
  md << "\n\n" << table.markdown() << "\n";
  return md.str();
}

RunInfo describe_run(int argc, char** argv, int workers) {
  RunInfo info;
  for (int i = 0; i < argc; ++i) info.command += (i ? " " : "") + std::string(argv[i]);
  info.commit = command_output("git rev-parse --short HEAD 2>/dev/null");
  if (info.commit.empty()) info.commit = "no commit";
  // The reports themselves are rewritten by every run, so they do not count as changes.
  else if (!command_output("git status --porcelain --untracked-files=no -- . ':!reports' 2>/dev/null").empty())
    info.commit += "+changes";
  std::time_t now = std::time(nullptr);
  char stamp[32];
  std::strftime(stamp, sizeof stamp, "%Y-%m-%d %H:%M UTC", std::gmtime(&now));
  info.date = stamp;
  info.cores = std::thread::hardware_concurrency();
  info.workers = workers;
  return info;
}

void write_study_reports(const bench::StudyResult& study, const Config& config, const RunInfo& info,
                         const std::filesystem::path& folder) {
  std::ostringstream md;
  md << "# Study bench\n\n";
  md << "Generated by `node-settle run` from `config/node-settle.toml`, so edits here are lost. "
     << "This run: `" << info.command << "` at commit " << info.commit << ", " << info.date << ", " << info.cores
     << " cores, " << info.workers << " ngspice processes at once. ";
  std::size_t jobs = 0, hits = 0;
  for (const auto& stage : study.run.stages) {
    jobs += stage.jobs;
    hits += stage.cache_hits;
  }
  if (hits == 0) {
    md << "It ran all " << jobs << " of its ngspice jobs.\n\n";
  } else {
    md << "It ran " << jobs - hits << " of its " << jobs << " ngspice jobs and took the other " << hits
       << " from the cache, where earlier runs of the identical decks and model files left them.\n\n";
  }
  md << "The method is the study's (sections 3 and 4): drivers at the ring's P/N ratio sized for an electrical "
     << "gain of " << format_fixed(config.bench.gain, 0) << " by measured input capacitance, "
     << config.bench.load_copies << " load copies on each output (Q, and QN where the cell has it), a " << format_fixed(config.bench.period_ns, 1)
     << " ns clock and 100 % data activity. Setup is the D to CLK offset at the pins at minimum D-Q delay, found by "
     << "a coarse sweep, a golden-section search and two least-squares parabola rounds. "
     << "Times are at the kit header's thresholds (" << format_fixed(study.header.input_threshold_pct_rise, 0)
     << " % of the supply). Power is the unit's supply plus the share of each driver's supply that its pin "
     << "takes of the driver's load, averaged over whole cycles while the D pin changes a quarter period before "
     << "every clock edge.\n";

  Table csv({{"corner"}, {"cell"}, {"tag"}, {"view"}, {"figure"}, {"edge"}, {"value"}, {"unit"}});
  auto csv_row = [&csv](const std::string& corner, const bench::CellStudy& cell, const std::string& figure,
                        const std::string& edge, double value, const std::string& unit) {
    csv.add_row({corner, cell.cell.name, cell.cell.tag, cell.cell.view, figure, edge, spice::format_number(value), unit});
  };

  for (const auto& corner : study.corners) {
    const auto& name = corner.corner.name;
    md << "\n## " << name << "\n\n";

    // P/N RATIO
    md << "### Driver P/N ratio\n\n";
    Table ring({{"Wp/Wn", Align::right}, {"t_rise (ps)", Align::right}, {"t_fall (ps)", Align::right},
                {"stage delay (ps)", Align::right}});
    ring.add_row({format_fixed(corner.ring.ratio, 4), ps(corner.ring.trise_s), ps(corner.ring.tfall_s),
                  ps(corner.ring.stage_delay_s)});
    md << "Five-stage ring, each stage loaded by four inverters, Wp + Wn = "
       << format_fixed(config.ring.total_width_um, 2) << " um, bisected " << config.ring.steps
       << " times on the sign of t_rise - t_fall (" << format_fixed(study.header.slew_lower_threshold_pct_rise, 0)
       << " to " << format_fixed(study.header.slew_upper_threshold_pct_rise, 0) << " %).\n\n"
       << ring.markdown() << "\n";

    // DRIVERS
    md << "### Drivers\n\n";
    Table drivers({{"cell"}, {"view"}, {"pin"}, {"pin (fF)", Align::right}, {"min. inverter (fF)", Align::right},
                   {"scale", Align::right}, {"dummies", Align::right}, {"dummy share", Align::right},
                   {"gain, measured", Align::right}});
    for (const auto& cell : corner.cells) {
      auto add = [&](const std::string& pin, double pin_f, const bench::DriverSize& size, double measured) {
        drivers.add_row({cell.cell.name, cell.cell.view, pin, ff(pin_f), ff(cell.caps.min_inverter_f),
                         format_fixed(size.scale, 3), std::to_string(size.dummies), format_fixed(size.dummy_share, 3),
                         cell.captured ? format_fixed(measured, 3) : "not run"});
        csv_row(name, cell, pin + "_pin_cap", "", pin_f, "F");
        csv_row(name, cell, pin + "_driver_scale", "", size.scale, "");
        csv_row(name, cell, pin + "_driver_dummies", "", size.dummies, "");
        if (cell.captured) csv_row(name, cell, pin + "_driver_gain", "", measured, "");
      };
      add("CLK", cell.caps.clk_f, cell.clk_driver, cell.figures.gain_clk);
      add("D", cell.caps.d_f, cell.d_driver, cell.figures.gain_d);
    }
    md << "Scale multiplies the minimum legal inverter (Wn 0.42 um, Wp " << format_fixed(corner.ring.ratio, 3)
       << " x 0.42 um). Dummies are minimum inverters on the driver's output. The measured gain is the "
       << "charge into the driver's load over the charge into its input, in the bench.\n\n"
       << drivers.markdown() << "\n";

    // TIMING
    md << "### Setup and clock-to-Q\n\n";
    Table timing({{"cell"}, {"view"}, {"data"}, {"setup (ps)", Align::right}, {"clock-to-Q (ps)", Align::right},
                  {"D-Q (ps)", Align::right}});
    for (const auto& cell : corner.cells) {
      if (!cell.captured) continue;
      for (const auto& [edge, figures] : {std::pair{"rise", cell.figures.rise}, std::pair{"fall", cell.figures.fall}}) {
        timing.add_row({cell.cell.name, cell.cell.view, edge, ps(figures.setup_s), ps(figures.tcq_s), ps(figures.tdq_s)});
        csv_row(name, cell, "setup", edge, figures.setup_s, "s");
        csv_row(name, cell, "clock_to_q", edge, figures.tcq_s, "s");
        csv_row(name, cell, "d_to_q", edge, figures.tdq_s, "s");
        csv_row(name, cell, "source_offset", edge, figures.src_offset_s, "s");
      }
    }
    md << timing.markdown() << "\n";

    // QN
    Table complement({{"cell"}, {"view"}, {"data"}, {"clock-to-QN (ps)", Align::right}, {"D-QN (ps)", Align::right}});
    for (const auto& cell : corner.cells) {
      if (!cell.captured || !cell.figures.has_qn) continue;
      for (const auto& [edge, figures] : {std::pair{"rise", cell.figures.rise}, std::pair{"fall", cell.figures.fall}}) {
        complement.add_row({cell.cell.name, cell.cell.view, edge, ps(figures.tcqn_s), ps(figures.tdqn_s)});
        csv_row(name, cell, "clock_to_qn", edge, figures.tcqn_s, "s");
        csv_row(name, cell, "d_to_qn", edge, figures.tdqn_s, "s");
      }
    }
    if (!complement.rows().empty()) {
      md << "QN is measured in the same runs, at the offset where Q's D-Q delay is least. It falls for rising data "
         << "and rises for falling data.\n\n"
         << complement.markdown() << "\n";
    }

    // HELD DATA
    std::vector<std::string> glitches;
    Table held({{"cell"}, {"view"}, {"data"}, {"stored", Align::right}, {"Q extreme (V)", Align::right},
                {"QN extreme (V)", Align::right}, {"moved", Align::right}});
    for (const auto& cell : corner.cells) {
      if (!cell.captured) continue;
      const auto& f = cell.figures;
      for (const auto& [edge, figures, rising] :
           {std::tuple{"rise", f.rise, true}, std::tuple{"fall", f.fall, false}}) {
        const double moved = bench::held_glitch(figures, rising, f.has_qn, corner.corner.vdd);
        held.add_row({cell.cell.name, cell.cell.view, edge, rising ? "1" : "0", format_fixed(figures.held_q_v, 3),
                      f.has_qn ? format_fixed(figures.held_qn_v, 3) : "", format_fixed(moved * 100, 1) + " %"});
        csv_row(name, cell, "held_q_level", edge, figures.held_q_v, "V");
        if (f.has_qn) csv_row(name, cell, "held_qn_level", edge, figures.held_qn_v, "V");
        csv_row(name, cell, "held_moved", edge, moved, "");
        if (moved > held_glitch_limit)
          glitches.push_back(cell.cell.name + " (" + cell.cell.view + "): " + (rising ? "rising" : "falling") +
                             " data at its setup offset (" + ps(figures.setup_s) + " ps) over a stored " +
                             (rising ? "1" : "0") + " moves an output " + format_fixed(moved * 100, 1) +
                             " % of the supply towards the other rail, past half, so the setup figure holds only "
                             "where the stored value differs from the new one.");
      }
    }
    md << "### Held data at the setup offset\n\n"
       << "Each data edge is run again at its setup offset over a stored value equal to the new one: D's pin "
       << "leaves that value a quarter period before the clock edge and comes back at the offset, so every "
       << "output must hold. The table gives each output's level furthest from the value it holds, and how far "
       << "the worse output moved towards the other rail as a share of the supply. A move past half the supply "
       << "is a glitch that a following gate sees, and is listed as a finding.\n\n"
       << held.markdown() << "\n";

    // POWER
    md << "### Power, PDP and EDP\n\n";
    Table power({{"cell"}, {"view"}, {"unit (uW)", Align::right}, {"CLK driver (uW)", Align::right},
                 {"counted", Align::right}, {"D driver (uW)", Align::right}, {"counted", Align::right},
                 {"total (uW)", Align::right}, {"stable data (uW)", Align::right}, {"PDP (fJ)", Align::right},
                 {"EDP (fJ.ns)", Align::right}});
    for (const auto& cell : corner.cells) {
      if (!cell.captured) continue;
      const auto& f = cell.figures;
      const double clk_counted = bench::counted_driver_power(f.power_clk_driver_w, cell.caps.clk_f,
                                                             cell.clk_driver.dummies * cell.caps.min_inverter_f);
      const double d_counted = bench::counted_driver_power(f.power_d_driver_w, cell.caps.d_f,
                                                           cell.d_driver.dummies * cell.caps.min_inverter_f);
      power.add_row({cell.cell.name, cell.cell.view, uw(f.power_unit_w), uw(f.power_clk_driver_w), uw(clk_counted),
                     uw(f.power_d_driver_w), uw(d_counted), uw(f.power_w), uw(f.power_stable_w),
                     format_fixed(joules_to_fj(f.pdp_j), 2), format_fixed(joule_seconds_to_fj_ns(f.edp_js), 3)});
      csv_row(name, cell, "power_unit", "", f.power_unit_w, "W");
      csv_row(name, cell, "power_clk_driver", "", f.power_clk_driver_w, "W");
      csv_row(name, cell, "power_d_driver", "", f.power_d_driver_w, "W");
      csv_row(name, cell, "power", "", f.power_w, "W");
      csv_row(name, cell, "power_stable", "", f.power_stable_w, "W");
      csv_row(name, cell, "pdp", "", f.pdp_j, "J");
      csv_row(name, cell, "edp", "", f.edp_js, "J*s");
    }
    md << "Driver columns give each driver's whole supply power and the share counted for the unit, which is the "
       << "pin's share of the driver's load. Power is at 100 % data activity except in the stable-data column "
       << "(the mean of D held at 0 and at 1). PDP is total power times the worst D-to-output delay over both data edges (and over Q and QN, "
       << "where the cell has both), and EDP is "
       << "PDP times that delay again.\n\n"
       << power.markdown() << "\n";

    // RANKING
    md << ranking_section(corner);

    // FINDINGS
    bool any = false;
    auto finding = [&](const std::string& text) {
      if (!any) md << "### Findings\n\n";
      any = true;
      md << "- " << text << "\n";
    };
    for (const auto& cell : corner.cells) {
      if (!cell.captured) finding(cell.cell.name + " (" + cell.cell.view + ") did not capture: " + cell.finding);
    }
    for (const auto& glitch : glitches) finding(glitch);
    if (any) md << "\n";
  }

  md << "## Checks\n\n"
     << "`signoff run signoff/node-settle.toml` re-runs setup (with a search of its own), clock-to-Q, clock-to-QN, "
     << "driver gains and power of the extracted dfxtp_1 and of each own cell from the plain decks in `benches/`, "
     << "measures every pin capacitance again and checks the ring's balance at the reported ratio. The figures of "
     << "the kit's plain dfxtp_1 netlist are reported beside the extracted ones and are not re-run. PDP, EDP and "
     << "the ranking are checked against hand calculations in the unit tests.\n";

  write_file(folder / "study_bench.md", md.str());
  write_file(folder / "study_bench.csv",
             "# Generated by node-settle run; " + info.commit + ", " + info.date + "\n" + csv.csv());
}

void write_reported_params(const bench::StudyResult& study, const std::filesystem::path& file) {
  std::ostringstream out;
  out << "* Generated by node-settle run for the direct runs in benches/\n";
  for (const auto& corner : study.corners) {
    out << ".param pn_ratio = " << spice::format_number(corner.ring.ratio) << "\n";
    out << ".param ring_trise = " << spice::format_number(corner.ring.trise_s) << "\n";
    out << ".param ring_tfall = " << spice::format_number(corner.ring.tfall_s) << "\n";
    out << ".param ring_stage_delay = " << spice::format_number(corner.ring.stage_delay_s) << "\n";
    bool inverter_written = false;
    for (const auto& cell : corner.cells) {
      if (cell.cell.view == "plain") continue;
      if (!cell.captured) continue;
      const auto& t = cell.cell.tag;
      const auto& f = cell.figures;
      auto param = [&](const std::string& key, double value) {
        out << ".param " << t << "_" << key << " = " << spice::format_number(value) << "\n";
      };
      if (!inverter_written) {
        out << ".param min_inverter_cap = " << spice::format_number(cell.caps.min_inverter_f) << "\n";
        inverter_written = true;
      }
      param("clk_cap", cell.caps.clk_f);
      param("d_cap", cell.caps.d_f);
      param("gain_clk", f.gain_clk);
      param("gain_d", f.gain_d);
      param("clk_drv_scale", cell.clk_driver.scale);
      param("clk_dummies", cell.clk_driver.dummies);
      param("d_drv_scale", cell.d_driver.scale);
      param("d_dummies", cell.d_driver.dummies);
      param("src_off_rise", f.rise.src_offset_s);
      param("src_off_fall", f.fall.src_offset_s);
      param("setup_rise", f.rise.setup_s);
      param("setup_fall", f.fall.setup_s);
      param("tcq_rise", f.rise.tcq_s);
      param("tcq_fall", f.fall.tcq_s);
      param("tdq_rise", f.rise.tdq_s);
      param("tdq_fall", f.fall.tdq_s);
      param("held_q_rise", f.rise.held_q_v);
      param("held_q_fall", f.fall.held_q_v);
      if (f.has_qn) {
        param("tcqn_rise", f.rise.tcqn_s);
        param("tcqn_fall", f.fall.tcqn_s);
        param("tdqn_rise", f.rise.tdqn_s);
        param("tdqn_fall", f.fall.tdqn_s);
        param("held_qn_rise", f.rise.held_qn_v);
        param("held_qn_fall", f.fall.held_qn_v);
      }
      param("power", f.power_w);
      param("power_stable", f.power_stable_w);
    }
  }
  write_file(file, out.str());
}

}  // namespace ns::report
