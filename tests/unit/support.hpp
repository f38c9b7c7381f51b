#pragma once

#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "engine/job.hpp"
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
inline ns::engine::JobResult read_records_case(const std::string& name) {
  std::ifstream in(std::filesystem::path(NODE_SETTLE_SOURCE_DIR) / "tests/cases" / name);
  EXPECT_TRUE(in) << name;
  std::ostringstream text;
  text << in.rdbuf();
  return {ns::spice::read_records(text.str()), false};
}
