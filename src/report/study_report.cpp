#include "report/study_report.hpp"

#include "report/study_compare.hpp"

#include <fcntl.h>
#include <unistd.h>

#include <algorithm>
#include <array>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <fstream>
#include <map>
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
std::string pw(double watts) { return format_fixed(watts * 1e12, 1); }
std::string ff(double farads) { return format_fixed(farads * 1e15, 3); }

// A setting at `digits` decimals, or with every digit it has where those would show another value.
std::string setting(double value, int digits) {
  const auto fixed = format_fixed(value, digits);
  if (std::abs(std::strtod(fixed.c_str(), nullptr) - value) <= 1e-9 * std::abs(value)) return fixed;
  char text[32];
  const auto end = std::to_chars(text, text + sizeof text, value).ptr;
  return std::string(text, end);
}

// Counts up to ten as words, as the ring's sentence has always read.
std::string count_word(int count) {
  static const std::array<const char*, 11> words{"zero", "one", "two",   "three", "four", "five",
                                                 "six",  "seven", "eight", "nine",  "ten"};
  return count >= 0 && count <= 10 ? words[static_cast<std::size_t>(count)] : std::to_string(count);
}

// THE STUDY'S SETTINGS
// Sections 3 and 4 of the study: gain-4 drivers, four load copies, a 3 ns clock at 1.8 V and 1.0 V,
// and a five-stage ring with four inverters on each stage.
constexpr double study_gain = 4;
constexpr int study_load_copies = 4;
constexpr double study_period_ns = 3;
constexpr int study_ring_stages = 5;
constexpr int study_ring_fanout = 4;

std::string joined(const std::vector<std::string>& items) {
  std::string text;
  for (std::size_t k = 0; k < items.size(); ++k)
    text += (k == 0 ? "" : k + 1 == items.size() ? " and " : ", ") + items[k];
  return text;
}

// The settings of `config` that differ from the study's, each with both values.
std::vector<std::string> method_departures(const Config& config) {
  std::vector<std::string> departures;
  const auto& bench = config.bench;
  if (bench.gain != study_gain)
    departures.push_back("its drivers' electrical gain (" + setting(bench.gain, 0) + ", the study's " +
                         setting(study_gain, 0) + ")");
  if (bench.load_copies != study_load_copies)
    departures.push_back("its load copies (" + std::to_string(bench.load_copies) + " on each output, the study's " +
                         std::to_string(study_load_copies) + ")");
  if (bench.period_ns != study_period_ns)
    departures.push_back("its clock period (" + setting(bench.period_ns, 1) + " ns, the study's " +
                         setting(study_period_ns, 0) + " ns)");
  if (config.ring.stages != study_ring_stages)
    departures.push_back("its ring's stages (" + std::to_string(config.ring.stages) + ", the study's " +
                         std::to_string(study_ring_stages) + ")");
  if (config.ring.fanout != study_ring_fanout)
    departures.push_back("the inverters loading each stage of its ring (" + std::to_string(config.ring.fanout) +
                         ", the study's " + std::to_string(study_ring_fanout) + ")");
  return departures;
}

}  // namespace

std::string method_text(const Config& config) {
  const auto& bench = config.bench;
  const auto departures = method_departures(config);
  std::ostringstream text;
  if (departures.empty())
    text << "The method is the study's (sections 3 and 4): drivers";
  else
    text << "The method departs from the study's (sections 3 and 4) in " << joined(departures)
         << ". The bench has drivers";
  text << " at the ring's P/N ratio sized for an electrical gain of " << setting(bench.gain, 0)
       << " by measured input capacitance, " << bench.load_copies << " load "
       << (bench.load_copies == 1 ? "copy" : "copies") << " on each output (Q, and QN where the cell has it), a "
       << setting(bench.period_ns, 1) << " ns clock and 100 % data activity.";
  return text.str();
}

std::filesystem::path temporary_path(const std::filesystem::path& path) {
  static std::atomic<unsigned long> serial{0};
  char host[256] = "host";
  ::gethostname(host, sizeof host - 1);
  auto temporary = path;
  temporary += ".tmp." + std::string(host) + "." + std::to_string(::getpid()) + "." + std::to_string(serial++);
  return temporary;
}

namespace {

// Writes `text` to a new file at `temporary`. O_EXCL keeps it from taking over a file that
// another writer left or is writing.
void write_new_file(const std::filesystem::path& temporary, const std::string& text) {
  const int file = ::open(temporary.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0666);
  if (file < 0) throw std::runtime_error("cannot create " + temporary.string() + ": " + std::strerror(errno));
  std::size_t written = 0;
  int code = 0;
  while (written < text.size()) {
    const auto count = ::write(file, text.data() + written, text.size() - written);
    if (count < 0 && errno == EINTR) continue;
    if (count <= 0) {
      code = count < 0 ? errno : EIO;
      break;
    }
    written += static_cast<std::size_t>(count);
  }
  if (::close(file) != 0 && code == 0) code = errno;
  if (code != 0) {
    std::error_code ignored;
    std::filesystem::remove(temporary, ignored);
    throw std::runtime_error("cannot write " + temporary.string() + ": " + std::strerror(code));
  }
}

}  // namespace

void write_text_file(const std::filesystem::path& path, const std::string& text) {
  write_text_files({{path, text}});
}

// A failure before the first rename removes every temporary and leaves each old file as it was.
// The renames themselves are one at a time: each file is replaced whole, but a rename that fails
// after others succeeded leaves the set mixed, and the error says which files are new.
void write_text_files(const std::vector<OutputFile>& files) {
  std::vector<std::filesystem::path> temporaries;
  auto remove_temporaries = [&temporaries] {
    std::error_code ignored;
    for (const auto& temporary : temporaries) std::filesystem::remove(temporary, ignored);
  };

  // TEMPORARIES
  try {
    for (const auto& file : files) {
      if (!file.path.parent_path().empty()) std::filesystem::create_directories(file.path.parent_path());
      auto temporary = temporary_path(file.path);
      write_new_file(temporary, file.text);
      temporaries.push_back(std::move(temporary));
    }
  } catch (const std::exception& error) {
    remove_temporaries();
    throw std::runtime_error(std::string(error.what()) + "; no file of the set was replaced");
  }

  // RENAMES
  for (std::size_t k = 0; k < files.size(); ++k) {
    std::error_code error;
    std::filesystem::rename(temporaries[k], files[k].path, error);
    if (!error) continue;
    const auto failed = temporaries[k];
    temporaries.erase(temporaries.begin(), temporaries.begin() + static_cast<std::ptrdiff_t>(k));
    remove_temporaries();
    std::string replaced;
    for (std::size_t done = 0; done < k; ++done) replaced += (done ? ", " : "") + files[done].path.string();
    throw std::runtime_error("cannot rename " + failed.string() + " to " + files[k].path.string() + ": " +
                             error.message() + "; " +
                             (replaced.empty() ? "no file of the set was replaced"
                                               : "the set is mixed, because these were already replaced: " + replaced));
  }
}

namespace {

// The rounds after the golden section, as bench::parabola_rounds gives them.
std::string search_rounds_text() {
  std::string text;
  for (std::size_t k = 0; k < bench::parabola_rounds.size(); ++k) {
    const auto& shape = bench::parabola_rounds[k];
    if (k > 0) text += k + 1 == bench::parabola_rounds.size() ? " and " : ", ";
    text += shape.fits ? "a least-squares parabola through " : "the least of ";
    text += std::to_string(shape.points) + " points " + format_fixed(shape.spacing * 1e12, 1) + " ps apart";
  }
  return text + ", each round around the last round's best offset";
}

// The worse edge of each figure, where a cell needs both.
double worse_setup(const bench::BenchFigures& f) { return std::max(f.rise.setup_s, f.fall.setup_s); }

}  // namespace

namespace {

struct RankedFigure {
  std::string name, unit;
  int digits = 1;
  Ranking ranking;
};

// The rankings of one corner's cells that captured, the kit's plain netlist left out, and the
// cells left out because they did not capture.
struct CornerRankings {
  std::vector<const bench::CellStudy*> ranked;
  std::vector<std::string> left_out;
  std::vector<RankedFigure> figures;
};

CornerRankings rank_corner(const bench::CornerStudy& corner) {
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
  CornerRankings out;
  for (const auto& cell : corner.cells) {
    if (cell.cell.view == "plain" || !cell.benched) continue;
    if (cell.captured) out.ranked.push_back(&cell);
    else out.left_out.push_back(cell.cell.name);
  }
  if (out.ranked.empty()) return out;
  for (const auto& figure : figures) {
    std::vector<Ranked> entries;
    for (const auto* cell : out.ranked) entries.push_back({cell->cell.tag, figure.value(cell->figures) * figure.scale});
    out.figures.push_back({figure.name, figure.unit, figure.digits, rank_least_first(entries, figure.digits)});
  }
  return out;
}

}  // namespace

std::string ranking_section(const bench::CornerStudy& corner) {
  const auto rankings = rank_corner(corner);
  if (rankings.ranked.empty()) return {};
  const auto& ranked = rankings.ranked;

  Table table({{"figure"}, {"best to worst"}, {"best"}, {"worst"}});
  for (const auto& figure : rankings.figures) {
    auto names = [](const std::vector<Ranked>& place) {
      std::string text;
      for (const auto& entry : place) text += (text.empty() ? "" : ", ") + entry.name;
      return text;
    };
    table.add_row({figure.name + " (" + figure.unit + ")", order_text(figure.ranking, figure.digits),
                   names(figure.ranking.best()), names(figure.ranking.worst())});
  }

  std::ostringstream md;
  md << "### Ranking\n\n"
     << "Cells are ranked from the least value to the greatest, which is the better end for every figure. "
     << "The kit's flip-flop is ranked by its extracted netlist, and cells go by their tags (";
  for (std::size_t k = 0; k < ranked.size(); ++k)
    md << (k ? ", " : "") << ranked[k]->cell.tag << " is " << ranked[k]->cell.name;
  md << "). Values that print alike are a tie (=). Setup takes the worse of the two data edges, and clock-to-Q "
     << "the worst over both edges and both outputs, so QN counts on the SAFF as it does in PDP and EDP.";
  if (!rankings.left_out.empty()) {
    md << " Left out because they did not capture:";
    for (const auto& name : rankings.left_out) md << " " << name;
    md << ".";
  }
  md << "\n\n" << table.markdown() << "\n";
  return md.str();
}

std::string corner_ranking_section(const bench::StudyResult& study, const Corner& design) {
  const bench::CornerStudy* reference = nullptr;
  for (const auto& corner : study.corners)
    if (same_point(corner.corner, design)) reference = &corner;
  if (!reference || study.corners.size() < 2) return {};
  const auto base = rank_corner(*reference);
  if (base.figures.empty()) return {};

  std::vector<CornerRankings> rankings;
  std::vector<Column> columns{{"figure"}};
  for (const auto& corner : study.corners) {
    rankings.push_back(rank_corner(corner));
    columns.push_back({corner.corner.name + ", best first"});
  }
  Table table(columns);
  for (std::size_t f = 0; f < base.figures.size(); ++f) {
    std::vector<std::string> row{base.figures[f].name};
    for (const auto& corner : rankings)
      row.push_back(corner.figures.empty() ? "no cell captured" : order_text(corner.figures[f].ranking));
    table.add_row(row);
  }

  std::ostringstream md;
  const auto& name = reference->corner.name;
  md << "## Ranking across corners\n\n"
     << "The orders of the rankings above, side by side. A change is a pair of cells ranked at both corners "
     << "whose order, or tie, differs from " << name << "'s; ties are values that print alike at the ranking's "
     << "decimals.\n\n"
     << table.markdown() << "\n";
  for (std::size_t c = 0; c < study.corners.size(); ++c) {
    const auto& corner = study.corners[c];
    if (&corner == reference) continue;
    std::vector<std::string> lines;
    if (rankings[c].figures.empty()) {
      lines.push_back("no cell captured, so nothing is ranked");
    } else {
      for (std::size_t f = 0; f < base.figures.size(); ++f) {
        for (const auto& change : order_changes(base.figures[f].ranking, rankings[c].figures[f].ranking)) {
          lines.push_back(base.figures[f].name + ": " + relation_text(change.first, change.after, change.second) +
                          " where " + name + " has " + relation_text(change.first, change.before, change.second));
        }
      }
    }
    md << "- **" << corner.corner.name << "**: ";
    if (lines.empty()) {
      md << "every figure ranks the cells in " << name << "'s order.";
    } else {
      md << "the order changes from " << name << "'s.";
      for (const auto& line : lines) md << "\n  - " << line << ".";
    }
    std::vector<std::string> missing;
    for (const auto* cell : base.ranked)
      if (std::none_of(rankings[c].ranked.begin(), rankings[c].ranked.end(),
                       [&](const bench::CellStudy* other) { return other->cell.tag == cell->cell.tag; }))
        missing.push_back(cell->cell.tag);
    for (const auto* cell : rankings[c].ranked)
      if (std::none_of(base.ranked.begin(), base.ranked.end(),
                       [&](const bench::CellStudy* other) { return other->cell.tag == cell->cell.tag; }))
        missing.push_back(cell->cell.tag);
    if (!missing.empty()) {
      md << "\n  - Ranked at only one of the two corners, so not compared:";
      for (const auto& tag : missing) md << " " << tag;
      md << ".";
    }
    md << "\n";
  }
  md << "\n";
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

namespace {

// The study's own low supply, for the comparison row beside V_low.
constexpr double study_low_supply = 1.0;

double v_low_volts(const bench::StudyResult& study, const Config& config) {
  if (!study.v_low.defined) return 0;
  return bench::grid_volts(config.search, study.v_low.index);
}

// Every benched study cell at every corner, as the comparison with the study reads it. The kit's
// plain netlist is left out, since the study's cells are the four of the extracted and own views.
std::vector<PointFigures> compare_points(const bench::StudyResult& study, const Config& config) {
  std::vector<PointFigures> points;
  for (const auto& corner : study.corners) {
    for (const auto& cell : corner.cells) {
      if (cell.cell.view == "plain" || !config.benches(corner.corner, cell.cell.tag)) continue;
      PointFigures point;
      point.cell = cell.cell.tag;
      point.corner = corner.corner.name;
      point.process = corner.corner.process;
      point.vdd = corner.corner.vdd;
      point.measured = cell.captured && corner.time_scale.has_value();
      if (point.measured) {
        point.period_s = config.bench.period_ns * 1e-9 * *corner.time_scale;
        point.delay_s = bench::worst_delay(cell.figures);
        point.power_w = cell.figures.power_w;
        point.leak_w = cell.figures.power_leak_w;
      } else {
        point.missing = !cell.finding.empty() ? cell.finding : !cell.failure.empty() ? cell.failure : "no figures";
      }
      points.push_back(point);
    }
  }
  return points;
}

}  // namespace

std::vector<OutputFile> render_study_reports(const bench::StudyResult& study, const Config& config, const RunInfo& info,
                                             const std::filesystem::path& folder) {
  std::ostringstream md;
  const auto origin = config.files.empty() ? std::string("its configuration") : config.files.back().generic_string();
  md << "# Study bench\n\n";
  md << "Generated by `node-settle run` from `" << origin << "`, so edits here are lost. "
     << "This run: `" << info.command << "` at commit " << info.commit << ", " << info.date << ", " << info.cores
     << " cores, " << info.workers << " ngspice processes at once, " << format_fixed(study.run.wall_seconds, 0)
     << " s of wall time and " << format_fixed(study.run.child_cpu_seconds, 0) << " s of CPU time in ngspice. ";
  std::size_t jobs = 0, hits = 0;
  for (const auto& stage : study.run.stages) {
    jobs += stage.jobs;
    hits += stage.cache_hits;
  }
  if (hits == 0) {
    md << "It ran all " << jobs << " of its ngspice jobs.\n\n";
  } else {
    md << "It ran " << jobs - hits << " of its " << jobs << " ngspice jobs and took the other " << hits
       << " from the cache, where earlier runs of the identical decks and model files left them; the times are "
       << "this run's alone.\n\n";
  }
  if (!study.run.failures.empty()) {
    md << study.run.failures.size() << " of its jobs failed. The figures they withhold are marked failed, and each "
       << "corner lists them under Failed jobs with the kept deck.\n\n";
  }
  if (!info.digest.empty()) {
    md << "The inputs (configuration, templates, cell netlists, kit header and model files, ngspice and its "
       << "set-up, and the sources) have this digest, computed before the first job and again after the last. "
       << "CI recomputes it from the tree and fails when it differs.\n\n"
       << "Input digest (node-settle plan --digest): `" << info.digest << "`\n\n";
  }
  md << method_text(config) << " Setup is the D to CLK offset at the pins at minimum D-Q delay, found by "
     << "a coarse sweep, a golden-section search, then " << search_rounds_text() << ". "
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

    // CELLS LEFT OUT
    std::vector<std::string> left_out;
    for (const auto& cell : corner.cells) {
      if (cell.benched) continue;
      left_out.push_back(cell.cell.name + " (" + cell.cell.view + ")");
      csv.add_row({name, cell.cell.name, cell.cell.tag, cell.cell.view, "status", "", "not benched", ""});
    }
    if (!left_out.empty())
      md << "The configuration's cells list for this corner leaves out " << joined(left_out)
         << ", so the bench does not run " << (left_out.size() == 1 ? "it" : "them")
         << " here and no figure of " << (left_out.size() == 1 ? "it" : "theirs") << " is reported at this corner.\n\n";

    // P/N RATIO
    md << "### Driver P/N ratio\n\n";
    Table ring({{"Wp/Wn", Align::right}, {"t_rise (ps)", Align::right}, {"t_fall (ps)", Align::right},
                {"stage delay (ps)", Align::right}});
    // A ring job that failed leaves oscillates at its default, so a false one ran and settled.
    if (!corner.ring.oscillates)
      ring.add_row({format_fixed(corner.ring.ratio, 4), "no oscillation", "no oscillation", "no oscillation"});
    else if (!corner.ring_failure.empty())
      ring.add_row({"failed", "failed", "failed", "failed"});
    else
      ring.add_row({format_fixed(corner.ring.ratio, 4), ps(corner.ring.trise_s), ps(corner.ring.tfall_s),
                    ps(corner.ring.stage_delay_s)});
    auto stages = count_word(config.ring.stages);
    stages.front() = static_cast<char>(std::toupper(static_cast<unsigned char>(stages.front())));
    md << stages << "-stage ring, each stage loaded by " << count_word(config.ring.fanout)
       << (config.ring.fanout == 1 ? " inverter" : " inverters") << ", Wp + Wn = "
       << format_fixed(config.ring.total_width_um, 2) << " um";
    if (same_point(corner.corner, config.design)) {
      md << ", bisected " << config.ring.steps << " times on the sign of t_rise - t_fall ("
         << format_fixed(study.header.slew_lower_threshold_pct_rise, 0) << " to "
         << format_fixed(study.header.slew_upper_threshold_pct_rise, 0) << " %).\n\n";
    } else {
      md << ", run at the design point's ratio for its stage delay only: the ratio and the drivers are found at "
         << config.design.name << " and kept at every corner, as the study does, so t_rise and t_fall need not "
         << "balance here.\n\n";
    }
    md << ring.markdown() << "\n";

    // TIME SCALE
    if (corner.corner.vdd != config.design.vdd) {
      const double design_delay = study.design_ring.stage_delay_s;
      if (corner.time_scale)
        md << "Every time of the bench here follows the ring. The stage delay here over the design point's ("
           << ps(corner.ring.stage_delay_s) << " ps over " << ps(design_delay) << " ps) gives a time scale of "
           << format_fixed(*corner.time_scale, 3) << ", so the clock period is " << setting(config.bench.period_ns, 1)
           << " ns x " << format_fixed(*corner.time_scale, 3) << " = "
           << format_fixed(config.bench.period_ns * *corner.time_scale, 3) << " ns, and the source slew, the sweep, "
           << "the search's spacings and every step limit are scaled alike.\n\n";
      else if (!corner.ring.oscillates)
        md << "The ring does not oscillate here, so no clock period follows it and the bench did not run.\n\n";
      else
        md << "The ring gives this corner no time scale, so the bench has no clock period here and did not run.\n\n";
    }

    // DRIVERS
    md << "### Drivers\n\n";
    Table drivers({{"cell"}, {"view"}, {"pin"}, {"pin (fF)", Align::right}, {"min. inverter (fF)", Align::right},
                   {"scale", Align::right}, {"dummies", Align::right}, {"dummy share", Align::right},
                   {"gain, measured", Align::right}});
    for (const auto& cell : corner.cells) {
      if (!cell.benched) continue;
      // A figure that was never measured reads "failed" where a job failed and "not run" where the
      // cell did not capture, never a number.
      const std::string missing = cell.failure.empty() ? "not run" : "failed";
      const bool measured_caps = cell.caps.min_inverter_f > 0;
      auto add = [&](const std::string& pin, double pin_f, double gross_f, const bench::DriverSize& size, double measured) {
        const bool sized = size.load_f > 0;
        drivers.add_row({cell.cell.name, cell.cell.view, pin, measured_caps ? ff(pin_f) : missing,
                         measured_caps ? ff(cell.caps.min_inverter_f) : missing,
                         sized ? format_fixed(size.scale, 3) : missing, sized ? std::to_string(size.dummies) : missing,
                         sized ? format_fixed(size.dummy_share, 3) : missing,
                         cell.captured ? format_fixed(measured, 3) : missing});
        if (measured_caps) {
          csv_row(name, cell, pin + "_pin_cap", "", pin_f, "F");
          csv_row(name, cell, pin + "_pin_cap_gross", "", gross_f, "F");
        }
        if (sized) {
          csv_row(name, cell, pin + "_driver_scale", "", size.scale, "");
          csv_row(name, cell, pin + "_driver_dummies", "", size.dummies, "");
        }
        if (cell.captured) csv_row(name, cell, pin + "_driver_gain", "", measured, "");
      };
      add("CLK", cell.caps.clk_f, cell.caps.clk_gross_f, cell.clk_driver, cell.figures.gain_clk);
      add("D", cell.caps.d_f, cell.caps.d_gross_f, cell.d_driver, cell.figures.gain_d);
    }
    md << "Scale multiplies the minimum legal inverter (Wn 0.42 um, Wp " << format_fixed(corner.ring.ratio, 3)
       << " x 0.42 um). Dummies are minimum inverters on the driver's output. The measured gain is the "
       << "charge into the driver's load over the charge into its input, in the bench. "
       << (same_point(corner.corner, config.design)
               ? "Here, where the drivers are sized, it must lie within " +
                     setting(config.bench.gain_tolerance * 100, 0) + " % of " + setting(config.bench.gain, 0) +
                     ", or the run fails."
               : "The sizes are the design point's, and the gain here is measured and reported without a limit, "
                 "since each pin's charge moves with the corner.")
       << " Pin capacitances are this corner's. Each charge, here and in the gains, is taken net of the static "
       << "current of the states its window holds, each read at the end of an eight-period hold of that state (the "
       << "CSV keeps the gross pin figures too).\n\n"
       << drivers.markdown() << "\n";

    // Away from the design point's supply the static current taken out of each charge can be many
    // times the charge, so a pin's rise and fall are compared here rather than held to 1 %.
    std::vector<std::string> mismatches;
    for (const auto& cell : corner.cells)
      for (const auto& line : cell.caps.mismatches) mismatches.push_back(cell.cell.name + " " + line);
    if (!mismatches.empty()) {
      md << "Rising and falling charges that differ by more than 1 % (held at the design point's supply, reported "
         << "here; each pin's figure is their mean):\n\n";
      for (const auto& line : mismatches) md << "- " << line << "\n";
      md << "\n";
    }

    // Only cells sized again get a line, so the section of cells that met the gain at their
    // first measurement reads as before.
    std::string resized;
    for (const auto& cell : corner.cells) {
      if (cell.gain_rounds.size() < 2) continue;
      resized += resized.empty() ? "" : "; ";
      resized += cell.cell.name + " (" + cell.cell.view + ")";
      for (std::size_t k = 0; k < cell.gain_rounds.size(); ++k) {
        resized += std::string(k ? ", then" : "") + " CLK " + format_fixed(cell.gain_rounds[k].clk, 3) + " and D " +
                   format_fixed(cell.gain_rounds[k].d, 3);
      }
    }
    if (!resized.empty()) {
      md << "Before the sweep, the gain stage measured the drivers in the bench, and a pin off the gain was sized "
         << "again for the load its measured gain implies. Gains by round: " << resized << ".\n\n";
    }

    // TIMING
    md << "### Setup and clock-to-Q\n\n";
    Table timing({{"cell"}, {"view"}, {"data"}, {"setup (ps)", Align::right}, {"clock-to-Q (ps)", Align::right},
                  {"D-Q (ps)", Align::right}});
    for (const auto& cell : corner.cells) {
      if (!cell.failure.empty())
        for (const auto* edge : {"rise", "fall"}) timing.add_row({cell.cell.name, cell.cell.view, edge, "failed", "failed", "failed"});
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
      if (!cell.failure.empty() && cell.outputs.size() > 1)
        for (const auto* edge : {"rise", "fall"}) complement.add_row({cell.cell.name, cell.cell.view, edge, "failed", "failed"});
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
      if (!cell.failure.empty())
        for (const auto* edge : {"rise", "fall"})
          held.add_row({cell.cell.name, cell.cell.view, edge, edge == std::string("rise") ? "1" : "0", "failed",
                        cell.outputs.size() > 1 ? "failed" : "", "failed"});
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
                 {"total (uW)", Align::right}, {"stable data (uW)", Align::right}, {"leakage (pW)", Align::right},
                 {"PDP (fJ)", Align::right}, {"EDP (fJ.ns)", Align::right}});
    for (const auto& cell : corner.cells) {
      if (!cell.failure.empty()) {
        std::vector<std::string> row{cell.cell.name, cell.cell.view};
        row.resize(12, "failed");
        power.add_row(row);
      }
      if (!cell.captured) continue;
      const auto& f = cell.figures;
      const double clk_counted = bench::counted_driver_power(f.power_clk_driver_w, cell.caps.clk_f,
                                                             cell.clk_driver.dummies * cell.caps.min_inverter_f);
      const double d_counted = bench::counted_driver_power(f.power_d_driver_w, cell.caps.d_f,
                                                           cell.d_driver.dummies * cell.caps.min_inverter_f);
      power.add_row({cell.cell.name, cell.cell.view, uw(f.power_unit_w), uw(f.power_clk_driver_w), uw(clk_counted),
                     uw(f.power_d_driver_w), uw(d_counted), uw(f.power_w), uw(f.power_stable_w), pw(f.power_leak_w),
                     format_fixed(joules_to_fj(f.pdp_j), 2), format_fixed(joule_seconds_to_fj_ns(f.edp_js), 3)});
      csv_row(name, cell, "power_unit", "", f.power_unit_w, "W");
      csv_row(name, cell, "power_clk_driver", "", f.power_clk_driver_w, "W");
      csv_row(name, cell, "power_d_driver", "", f.power_d_driver_w, "W");
      csv_row(name, cell, "power", "", f.power_w, "W");
      csv_row(name, cell, "power_stable", "", f.power_stable_w, "W");
      csv_row(name, cell, "power_leak", "", f.power_leak_w, "W");
      csv_row(name, cell, "pdp", "", f.pdp_j, "J");
      csv_row(name, cell, "edp", "", f.edp_js, "J*s");
    }
    md << "Driver columns give each driver's whole supply power and the share counted for the unit, which is the "
       << "pin's share of the driver's load. Power is at 100 % data activity except in the stable-data column "
       << "(the mean of D held at 0 and at 1). Leakage is the same sum with both clocks stopped low after an edge "
       << "that stores D = 0, averaged over the last quarter period of a hold of eight periods. PDP is total power times the worst D-to-output delay over both data edges (and over Q and QN, "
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
    // A ring that settles is a finding of the corner, and its cells have no clock rather than a miss.
    const bool ring_stopped = !corner.ring.oscillates;
    if (ring_stopped)
      finding("The ring has no clock here: " + (corner.ring_failure.empty() ? std::string("it does not oscillate") : corner.ring_failure) + ".");
    for (const auto& cell : corner.cells) {
      if (cell.finding.empty()) continue;
      finding(cell.cell.name + " (" + cell.cell.view + ")" + (ring_stopped ? " was not benched: " : " did not capture: ") +
              cell.finding);
    }
    for (const auto& glitch : glitches) finding(glitch);
    if (any) md << "\n";

    // FAILED JOBS
    std::vector<std::string> failed;
    if (!corner.ring_failure.empty() && !ring_stopped) failed.push_back("The ring's figures: " + corner.ring_failure + ".");
    for (const auto& cell : corner.cells) {
      if (cell.failure.empty()) continue;
      failed.push_back(cell.cell.name + " (" + cell.cell.view + "): " + cell.failure + ".");
      csv.add_row({name, cell.cell.name, cell.cell.tag, cell.cell.view, "status", "", "failed", ""});
    }
    if (!failed.empty()) {
      md << "### Failed jobs\n\n"
         << "These figures are marked failed above and have no value, because a job they need failed or did not "
         << "run. The failed job's deck is kept where named.\n\n";
      for (const auto& line : failed) md << "- " << line << "\n";
      md << "\n";
    }
  }

  md << corner_ranking_section(study, config.design);
  md << lowest_supply_section(study, config);
  std::vector<SlowLowest> slow_lowest;
  for (const auto& search : study.lowest)
    if (search.process == "ss" && search.concluded && search.result.found >= 0)
      slow_lowest.push_back({search.cell.tag, bench::grid_volts(config.search, search.result.found),
                             bench::kind_text(search.result.kind)});
  md << study_compare_section(compare_points(study, config), config.design.name, v_low_volts(study, config), study_low_supply,
                              slow_lowest)
     << "\n";

  md << "## Checks\n\n"
     << "`signoff run signoff/node-settle.toml` (and `signoff/node-settle-release.toml` at every corner of the release, "
     << "each corner reading its own reported figures) re-runs setup (with a search of its own), clock-to-Q, clock-to-QN, "
     << "driver gains and power of the extracted dfxtp_1 and of each own cell from the plain decks in `benches/`, "
     << "measures every pin capacitance again and checks the ring's balance at the reported ratio. The figures of "
     << "the kit's plain dfxtp_1 netlist are reported beside the extracted ones and are not re-run. PDP, EDP and "
     << "the ranking are checked against hand calculations in the unit tests.\n";

  return {{folder / "study_bench.md", md.str()},
          {folder / "study_bench.csv", "# Generated by node-settle run; " + info.commit + ", " + info.date + "\n" + csv.csv()}};
}

void write_study_reports(const bench::StudyResult& study, const Config& config, const RunInfo& info,
                         const std::filesystem::path& folder) {
  write_text_files(render_study_reports(study, config, info, folder));
}

namespace {

// The tags of the cells that the corner's cells list leaves out, the kit's plain netlist aside,
// since it is never re-run.
std::vector<std::string> not_benched(const bench::CornerStudy& corner) {
  std::vector<std::string> tags;
  for (const auto& cell : corner.cells)
    if (!cell.benched && cell.cell.view != "plain") tags.push_back(cell.cell.tag);
  return tags;
}

}  // namespace

std::string render_reported_params(const bench::StudyResult& study, const Config& config) {
  // Each corner's values under its own name; the plain names are chosen below.
  std::vector<std::string> keys;
  std::map<std::string, std::map<std::string, double>> values;   // key -> corner -> value
  std::map<std::string, std::string> owner;                      // a cell's key -> its tag
  auto put = [&](const std::string& corner, const std::string& key, double value) {
    if (values.find(key) == values.end()) keys.push_back(key);
    values[key][corner] = value;
  };
  for (const auto& corner : study.corners) {
    const auto& name = corner.corner.name;
    // A ring that does not oscillate has no times to report.
    if (corner.ring_failure.empty() && corner.ring.oscillates) {
      put(name, "pn_ratio", corner.ring.ratio);
      put(name, "ring_trise", corner.ring.trise_s);
      put(name, "ring_tfall", corner.ring.tfall_s);
      put(name, "ring_stage_delay", corner.ring.stage_delay_s);
    }
    if (corner.time_scale) {
      put(name, "time_scale", *corner.time_scale);
      put(name, "bench_period", config.bench.period_ns * 1e-9 * *corner.time_scale);
    }
    bool inverter_written = false;
    for (const auto& cell : corner.cells) {
      if (cell.cell.view == "plain") continue;
      if (!cell.captured) continue;
      const auto& t = cell.cell.tag;
      const auto& f = cell.figures;
      auto param = [&](const std::string& key, double value) {
        put(name, t + "_" + key, value);
        owner[t + "_" + key] = t;
      };
      if (!inverter_written) {
        put(name, "min_inverter_cap", cell.caps.min_inverter_f);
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
      param("power_leak", f.power_leak_w);
    }
  }

  const Corner* design = nullptr;
  for (const auto& corner : study.corners)
    if (same_point(corner.corner, config.design)) design = &corner.corner;
  if (!design) throw std::runtime_error("the study holds no corner at the design point, so reported.spice has no default");

  std::ostringstream out;
  const auto origin = config.files.empty() ? std::string("its configuration") : config.files.back().string();
  out << "* Generated by node-settle run from " << origin << " for the direct runs in benches/; edits are lost.\n"
      << "* Every corner's figures carry the corner's name. The plain names take one corner's: its process and\n"
      << "* temperature come from corner_code, the design point's unless the sign-off configuration's [[corner]]\n"
      << "* sets params = {corner_code = N}, which signoff writes after the deck, where it takes the place of the\n"
      << "* default, and its supply is the deck's own vdd. A run whose process, temperature and supply name no\n"
      << "* corner of this file stops, so a corner is never judged against another corner's figures.\n";
  out << ".param corner_code = " << corner_code(*design) << "\n";
  // The code of the run's point: the digit of corner_code's process, vdd in millivolts and corner_code's kelvin
  out << ".param reported_code = {floor(corner_code/1e7)*1e7 + floor(vdd*1000 + 0.5)*1e3 + corner_code - "
         "floor(corner_code/1e3)*1e3}\n";
  for (const auto& corner : study.corners) {
    out << "\n* " << corner.corner.name << ", corner_code = " << corner_code(corner.corner) << "\n";
    const auto left_out = not_benched(corner);
    if (!left_out.empty())
      out << "* " << corner.corner.name << " does not bench " << joined(left_out)
          << ", which the configuration's cells list for it leaves out\n";
    for (const auto& key : keys) {
      const auto& by_corner = values[key];
      if (const auto found = by_corner.find(corner.corner.name); found != by_corner.end())
        out << ".param " << corner.corner.name << "_" << key << " = " << spice::format_number(found->second) << "\n";
    }
  }

  out << lowest_supply_params(study);

  // SELECTED CORNER
  // ngspice evaluates both sides of a conditional, so each plain name is chosen only among the
  // corners that hold it. A corner that lacks a name (a cell that did not capture there, or a failed
  // job) stops every direct run at that corner with the names it lacks, and no other corner's figure
  // takes their place.
  out << "\n* THE SELECTED CORNER\n";
  for (const auto& key : keys) {
    const auto& by_corner = values[key];
    const auto* base = by_corner.count(design->name) ? design : nullptr;
    for (auto corner = study.corners.rbegin(); !base && corner != study.corners.rend(); ++corner)
      if (by_corner.count(corner->corner.name)) base = &corner->corner;
    std::string expression = base->name + "_" + key;
    for (auto corner = study.corners.rbegin(); corner != study.corners.rend(); ++corner) {
      if (corner->corner.name == base->name || !by_corner.count(corner->corner.name)) continue;
      expression = "reported_code == " + std::to_string(corner_code(corner->corner)) + " ? " + corner->corner.name +
                   "_" + key + " : " + expression;
    }
    out << ".param " << key << " = {" << expression << "}\n";
  }
  std::string known, found;
  for (const auto& corner : study.corners) {
    known += (known.empty() ? "" : ", ") + corner.corner.name + " (" + std::to_string(corner_code(corner.corner)) + ")";
    found += (found.empty() ? "" : " || ") + std::string("reported_code == ") + std::to_string(corner_code(corner.corner));
  }
  // The codes are compared in the parameter expressions, which compare exactly. A .csparam holding
  // the code itself reads back 2e-9 off in the control language.
  std::string checks;
  for (std::size_t c = 0; c < study.corners.size(); ++c) {
    const auto& corner = study.corners[c].corner;
    // Names that a cell left out of the corner's cells list lacks are said so, apart from those
    // that a finding or a failed job withholds.
    const auto left_out = not_benched(study.corners[c]);
    std::string lacking;
    for (const auto& key : keys) {
      if (values[key].count(corner.name)) continue;
      const auto found = owner.find(key);
      const bool chosen = found != owner.end() && std::find(left_out.begin(), left_out.end(), found->second) != left_out.end();
      if (!chosen) lacking += (lacking.empty() ? "" : " ") + key;
    }
    if (lacking.empty() && left_out.empty()) continue;
    std::string reason;
    if (!lacking.empty()) reason = "the reported figures at " + corner.name + " lack " + lacking +
                                   ", because a cell did not capture there or a job failed";
    if (!left_out.empty())
      reason += (reason.empty() ? "" : ", and ") + corner.name + " does not bench " + joined(left_out) +
                ", which its cells list leaves out, so their figures there do not exist";
    const auto flag = "reported_corner_incomplete_" + std::to_string(c + 1);
    out << ".csparam " << flag << " = {reported_code == " << corner_code(corner) << "}\n";
    checks += "if " + flag + " > 0.5\n  echo \"Error: " + reason + "\"\n  quit 1\nend\n";
  }
  out << ".csparam reported_corner_found = {" << found << "}\n"
      << ".csparam reported_vdd = {vdd}\n"
      << ".control\n"
      << "if reported_corner_found < 0.5\n"
      << "  echo \"Error: no reported corner holds this run's supply of $&reported_vdd V at the process and "
      << "temperature of its corner_code; the reported figures hold " << known << "\"\n"
      << "  quit 1\n"
      << "end\n"
      << checks << ".endc\n";
  return out.str();
}

// LOWEST SUPPLY

namespace {

// A period from nanoseconds at 1.8 V to milliseconds near the grid's floor, at three digits.
std::string period_text(double seconds) {
  if (!std::isfinite(seconds)) return "no clock";
  const std::array<std::pair<double, const char*>, 4> units{{{1, "s"}, {1e-3, "ms"}, {1e-6, "us"}, {1e-9, "ns"}}};
  for (const auto& [scale, unit] : units) {
    if (seconds >= scale || scale == 1e-9) {
      char text[32];
      std::snprintf(text, sizeof text, "%.3g %s", seconds / scale, unit);
      return text;
    }
  }
  return {};
}

std::string supply_text(double volts) { return format_fixed(volts, 2); }

std::string outcome_text(bench::PointOutcome outcome) {
  switch (outcome) {
    case bench::PointOutcome::captured: return "captured";
    case bench::PointOutcome::failed: return "failed";
    case bench::PointOutcome::no_clock: return "no clock";
  }
  return "unknown";
}

}  // namespace

std::string lowest_supply_section(const bench::StudyResult& study, const Config& config) {
  if (study.lowest.empty()) return {};
  const auto& search = config.search;
  std::ostringstream md;
  md << "## Lowest supply\n\n"
     << "Each searched cell's lowest supply lies on the " << search.grid_mv << " mV grid from " << supply_text(search.low_v)
     << " V to " << supply_text(search.high_v) << " V. The search runs the top, then the floor, then bisects for at most "
     << search.steps << " steps, keeping capture above and failure or a stopped ring below, then runs a confirmation every "
     << search.confirm_mv << " mV above the supply found. At each supply the clock period is "
     << setting(config.bench.period_ns, 1) << " ns times the ring's stage delay there over its delay at "
     << config.design.name << " (1 exactly at " << supply_text(config.design.vdd)
     << " V), and the source slew and step limits scale with it. A supply counts when the cell takes in and holds both "
     << "values over " << search.capture_cycles << " edges, with data a quarter period before each edge, every output "
     << "on the right side of half the supply from a quarter period after each clock transition to the next.\n\n";

  Table table({{"process"}, {"cell"}, {"view"}, {"lowest (V)", Align::right}, {"period", Align::right},
               {"below (V)", Align::right}, {"period below", Align::right}, {"outcome"}, {"points", Align::right}});
  std::vector<std::string> findings, failures, runs;
  for (const auto& item : study.lowest) {
    const auto name = item.cell.tag + " at " + item.process;
    if (!item.concluded) {
      table.add_row({item.process, item.cell.name, item.cell.view, "failed", "failed", "", "", "failed", ""});
      failures.push_back(name + ": " + item.failure + ".");
      continue;
    }
    const auto& result = item.result;
    std::size_t run = 0;
    std::string listed;
    for (const auto& point : item.points) {
      if (!point) continue;
      ++run;
      listed += (listed.empty() ? "" : ", ") + supply_text(point->vdd) + " V (" + point->role + ", ";
      listed += point->outcome == bench::PointOutcome::no_clock ? "no clock)" : period_text(point->period_s) + ", " + outcome_text(point->outcome) + ")";
    }
    runs.push_back(name + ": " + listed + ".");

    const auto* found = result.found >= 0 ? bench::point_at(item, result.found) : nullptr;
    const auto* below = result.below >= 0 ? bench::point_at(item, result.below) : nullptr;
    table.add_row({item.process, item.cell.name, item.cell.view, found ? supply_text(found->vdd) : "",
                   found ? period_text(found->period_s) : "", below ? supply_text(below->vdd) : "",
                   below ? period_text(below->period_s) : "", bench::kind_text(result.kind), std::to_string(run)});

    const auto* top = bench::point_at(item, bench::grid_top(search));
    switch (result.kind) {
      case bench::LowestKind::at_floor:
        findings.push_back(name + " captures at the grid's floor, so its lowest supply is at or below " + supply_text(search.low_v) + " V.");
        break;
      case bench::LowestKind::ring_bound:
        findings.push_back(name + " captures at " + supply_text(found->vdd) + " V, and the ring stops at " + supply_text(below->vdd) +
                           " V (" + below->detail + "), so its lowest supply is at or below " + supply_text(found->vdd) + " V.");
        break;
      case bench::LowestKind::not_clean: {
        std::string misses;
        for (const auto index : result.failed_confirmations) {
          const auto* miss = bench::point_at(item, index);
          misses += (misses.empty() ? "" : "; ") + supply_text(miss->vdd) + " V, " + miss->detail;
        }
        findings.push_back(name + " captures at " + supply_text(found->vdd) + " V but fails above it at " + misses +
                           ", so " + supply_text(found->vdd) + " V is not a clean minimum.");
        break;
      }
      case bench::LowestKind::fails_top:
        findings.push_back(name + " fails to capture at the top of the grid, " + supply_text(search.high_v) + " V" +
                           (top && !top->detail.empty() ? ": " + top->detail : "") + ".");
        break;
      case bench::LowestKind::clean:
        break;
    }
  }
  md << table.markdown() << "\n";

  bool any_tt = false;
  for (const auto& item : study.lowest) any_tt = any_tt || item.process == "tt";
  if (any_tt) {
    if (study.v_low.defined)
      md << "V_low, the greatest lowest supply at tt, is " << supply_text(bench::grid_volts(search, study.v_low.index)) << " V, set by "
         << study.v_low.tag << ".\n\n";
    else
      md << "V_low is undefined, since " << study.v_low.reason << ".\n\n";
  }
  if (!findings.empty()) {
    md << "### Findings\n\n";
    for (const auto& line : findings) md << "- " << line << "\n";
    md << "\n";
  }
  md << "### Points run\n\n";
  for (const auto& line : runs) md << "- " << line << "\n";
  md << "\n";
  if (!failures.empty()) {
    md << "### Failed searches\n\n"
       << "These searches have no outcome, because a job they need failed or did not run. The failed job's deck is "
       << "kept where named.\n\n";
    for (const auto& line : failures) md << "- " << line << "\n";
    md << "\n";
  }
  return md.str();
}

std::string lowest_supply_params(const bench::StudyResult& study) {
  if (study.lowest.empty()) return {};
  std::ostringstream out;
  out << "\n* LOWEST SUPPLIES\n"
      << "* Kinds: 1 clean minimum, 2 at or below the grid's floor, 3 bounded by the ring, 4 not clean, 5 fails at the top.\n"
      << "* A failed search has no names here.\n";
  for (const auto& item : study.lowest) {
    if (!item.concluded) continue;
    const auto prefix = item.process + "_" + item.cell.tag + "_";
    const auto& result = item.result;
    out << ".param " << prefix << "lowest_kind = " << static_cast<int>(result.kind) << "\n";
    if (const auto* found = result.found >= 0 ? bench::point_at(item, result.found) : nullptr) {
      out << ".param " << prefix << "lowest_v = " << spice::format_number(found->vdd) << "\n"
          << ".param " << prefix << "lowest_period = " << spice::format_number(found->period_s) << "\n";
    }
    if (const auto* below = result.below >= 0 ? bench::point_at(item, result.below) : nullptr) {
      out << ".param " << prefix << "below_v = " << spice::format_number(below->vdd) << "\n";
      if (std::isfinite(below->period_s)) out << ".param " << prefix << "below_period = " << spice::format_number(below->period_s) << "\n";
    }
  }
  return out.str();
}

void write_reported_params(const bench::StudyResult& study, const Config& config, const std::filesystem::path& file) {
  write_text_file(file, render_reported_params(study, config));
}

void write_run_outputs(const bench::StudyResult& study, const Config& config, const RunInfo& info,
                       const RunOutputs& outputs) {
  auto files = render_study_reports(study, config, info, outputs.report_folder);
  files.push_back({outputs.reported_folder / "reported.spice", render_reported_params(study, config)});
  files.push_back({outputs.reported_folder / "config", outputs.config_file + "\n"});
  write_text_files(files);
}

}  // namespace ns::report
