#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "bench/study_flow.hpp"
#include "config.hpp"

namespace ns::report {

struct RunInfo {
  std::string command;   // as it was typed
  std::string commit;    // short hash, with "+changes" when the tree differs from it
  std::string date;      // UTC, minutes
  unsigned cores = 0;
  int workers = 0;
  std::string digest;    // the input digest, empty where none was computed
};

RunInfo describe_run(int argc, char** argv, int workers);

// The orders of every corner's rankings side by side, and for each corner the pairs of cells
// whose order or tie differs from the design point's. Empty with fewer than two corners.
std::string corner_ranking_section(const bench::StudyResult& study, const Corner& design);

// Each searched cell's lowest supply at its process with its scaled period, outcome, findings and
// the points run, then V_low, as Markdown. Empty without [[lowest]].
std::string lowest_supply_section(const bench::StudyResult& study, const Config& config);

// The searches' names for reported.spice ({process}_{tag}_lowest_v and the rest), one .param line
// each. A failed search has none, and a point below without a clock has no period.
std::string lowest_supply_params(const bench::StudyResult& study);

// The ranking of one corner's cells by setup, clock-to-Q, power, PDP and EDP, as Markdown.
std::string ranking_section(const bench::CornerStudy& corner);

struct OutputFile {
  std::filesystem::path path;
  std::string text;
};

// A name beside `path` that no other call, process or host writing the same folder gets:
// host, process id and a serial.
std::filesystem::path temporary_path(const std::filesystem::path& path);

// Writes under a temporary name of its own and renames, so a failed run leaves the old file whole
// and removes its temporary.
void write_text_file(const std::filesystem::path& path, const std::string& text);

// Writes a set of files: every temporary first, then the renames. A failure before the renames
// leaves every old file as it was. The renames are not atomic as a group, so one that fails after
// others leaves a mixed set, which the error lists.
void write_text_files(const std::vector<OutputFile>& files);

// The sentence that states the bench's method. Where a setting differs from the study's (gain 4,
// four load copies, a 3 ns clock, a five-stage ring with four inverters on each stage) it names
// each departure with both values instead of calling the method the study's.
std::string method_text(const Config& config);

// study_bench.md and study_bench.csv in `folder`, rendered but not written.
std::vector<OutputFile> render_study_reports(const bench::StudyResult& study, const Config& config, const RunInfo& info,
                                             const std::filesystem::path& folder);
void write_study_reports(const bench::StudyResult& study, const Config& config, const RunInfo& info,
                         const std::filesystem::path& folder);

// The sizes, offsets and figures that the direct runs in benches/ read, as .param lines: each
// corner's under its name (ff_025C_1v80_msff_tcq_rise), and the plain names (msff_tcq_rise)
// chosen by corner_code, which is the design point's unless the deck sets another. A code that
// names no corner of the file stops the run. The kit's plain netlist is reported but not re-run,
// so its tag is left out.
std::string render_reported_params(const bench::StudyResult& study, const Config& config);
void write_reported_params(const bench::StudyResult& study, const Config& config, const std::filesystem::path& file);

struct RunOutputs {
  std::filesystem::path report_folder;     // study_bench.md and .csv
  std::filesystem::path reported_folder;   // reported.spice and config
  std::string config_file;                 // as given on the command line
};

// The reports, reported.spice and the name of the configuration, as one set: every text is
// rendered before any is written, then written by write_text_files.
void write_run_outputs(const bench::StudyResult& study, const Config& config, const RunInfo& info,
                       const RunOutputs& outputs);

}  // namespace ns::report
