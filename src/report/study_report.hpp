#pragma once

#include <filesystem>
#include <string>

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

// The ranking of one corner's cells by setup, clock-to-Q, power, PDP and EDP, as Markdown.
std::string ranking_section(const bench::CornerStudy& corner);

// Writes under a temporary name and renames, so a failed run leaves the old file whole.
void write_text_file(const std::filesystem::path& path, const std::string& text);

// reports/study_bench.md and reports/study_bench.csv
void write_study_reports(const bench::StudyResult& study, const Config& config, const RunInfo& info,
                         const std::filesystem::path& folder);

// The sizes, offsets and figures that the direct runs in benches/ read, as .param lines: each
// corner's under its name (ff_025C_1v80_msff_tcq_rise), and the plain names (msff_tcq_rise)
// chosen by corner_code, which is the design point's unless the deck sets another. A code that
// names no corner of the file stops the run. The kit's plain netlist is reported but not re-run,
// so its tag is left out.
void write_reported_params(const bench::StudyResult& study, const Config& config, const std::filesystem::path& file);

}  // namespace ns::report
