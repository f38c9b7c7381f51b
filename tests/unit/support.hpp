#pragma once

#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <string>

#include "engine/job.hpp"
#include "engine/pool.hpp"
#include "spice/template.hpp"
#include "spice/parser.hpp"

// A folder of its own for each test, removed afterwards.
struct TempDir {
  std::filesystem::path path;
  explicit TempDir(const std::string& prefix) {
    path = std::filesystem::temp_directory_path() /
           (prefix + std::to_string(::getpid()) + "_" +
            ::testing::UnitTest::GetInstance()->current_test_info()->name());
    std::filesystem::remove_all(path);
    std::filesystem::create_directories(path);
  }
  ~TempDir() { std::filesystem::remove_all(path); }
};

// The records of a recorded run in tests/cases, as the pool would return them.
// Writes a file in binary mode, making its folder first.
inline void write_file(const std::filesystem::path& file, const std::string& text) {
  std::filesystem::create_directories(file.parent_path());
  std::ofstream(file, std::ios::binary) << text;
}

inline ns::engine::JobResult read_records_case(const std::string& name) {
  std::ifstream in(std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "tests/cases" / name);
  EXPECT_TRUE(in) << name;
  std::ostringstream text;
  text << in.rdbuf();
  return {ns::spice::read_records(text.str()), false};
}

// A job of tests/cases: the template and its values.
inline ns::engine::Job case_job(const std::string& template_name, ns::spice::ValueMap values = {}) {
  ns::engine::Job job;
  job.stage = "engine";
  job.cell = "rc";
  job.corner = "none";
  job.template_path = std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "tests/cases" / template_name;
  job.values = std::move(values);
  job.transients = 1;
  return job;
}

// Three RC step responses at r_ohm, 2 r_ohm and 3 r_ohm.
inline ns::engine::Job rc_job(double r_ohm, double from_ns) {
  auto job = case_job("rc_step.sp", {{"temp", "25"}, {"vdd", "1.8"}, {"r_ohm", ns::spice::format_number(r_ohm)},
                                     {"c_pf", "1"}, {"steps", "3"}, {"from_ns", ns::spice::format_number(from_ns)}});
  job.transients = 3;
  return job;
}

// Pool options whose folders all lie in `folder`, with the project's spinit.
inline ns::engine::PoolOptions pool_options(const std::filesystem::path& folder, int workers = 1) {
  ns::engine::PoolOptions options;
  options.workers = workers;
  options.work_root = folder / "run";
  options.failed_root = folder / "failed";
  options.cache_dir = folder / "cache";
  options.scripts_dir = std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "config/ngspice";
  options.progress = false;
  return options;
}

inline std::size_t count_files(const std::filesystem::path& folder) {
  if (!std::filesystem::exists(folder)) return 0;
  return static_cast<std::size_t>(
      std::distance(std::filesystem::directory_iterator(folder), std::filesystem::directory_iterator()));
}

// Sets an environment variable for one scope.
struct ScopedEnv {
  std::string name;
  std::optional<std::string> saved;
  ScopedEnv(std::string variable, const std::string& value) : name(std::move(variable)) {
    if (const char* before = std::getenv(name.c_str())) saved = before;
    ::setenv(name.c_str(), value.c_str(), 1);
  }
  ~ScopedEnv() {
    if (saved)
      ::setenv(name.c_str(), saved->c_str(), 1);
    else
      ::unsetenv(name.c_str());
  }
};
