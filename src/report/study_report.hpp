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
};

RunInfo describe_run(int argc, char** argv, int workers);

// The ranking of one corner's cells by setup, clock-to-Q, power, PDP and EDP, as Markdown.
std::string ranking_section(const bench::CornerStudy& corner);

// reports/study_bench.md and reports/study_bench.csv
void write_study_reports(const bench::StudyResult& study, const Config& config, const RunInfo& info,
                         const std::filesystem::path& folder);

// The sizes, offsets and figures that the direct runs in benches/ read, as .param lines. The
// kit's plain netlist is reported but not re-run, so its tag is left out.
void write_reported_params(const bench::StudyResult& study, const std::filesystem::path& file);

}  // namespace ns::report
