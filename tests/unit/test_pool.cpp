#include <gtest/gtest.h>

#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <thread>

#include "support.hpp"
#include "engine/pool.hpp"
#include "spice/ngspice.hpp"
#include "spice/template.hpp"

namespace fs = std::filesystem;
using namespace ns::engine;

namespace {

std::vector<std::size_t> ordered_with_sleeps(const std::vector<int>& sleeps_ms, int workers) {
  return run_ordered<std::size_t>(sleeps_ms.size(), workers, [&](std::size_t index, int) {
    std::this_thread::sleep_for(std::chrono::milliseconds(sleeps_ms[index]));
    return index * 10;
  });
}

}  // namespace

// ORDER

TEST(Pool, ResultsInPlanOrder) {
  const std::vector<std::size_t> expected{0, 10, 20, 30, 40};
  EXPECT_EQ(ordered_with_sleeps({80, 5, 40, 1, 20}, 2), expected);
  EXPECT_EQ(ordered_with_sleeps({1, 5, 20, 40, 80}, 2), expected);
  EXPECT_EQ(ordered_with_sleeps({80, 40, 20, 5, 1}, 3), expected);
  EXPECT_TRUE(ordered_with_sleeps({}, 2).empty());
}

TEST(Pool, EveryTaskRunsAndFirstErrorIsRethrown) {
  std::atomic<int> ran{0};
  try {
    run_ordered<int>(6, 2, [&](std::size_t index, int) -> int {
      std::this_thread::sleep_for(std::chrono::milliseconds(index == 1 ? 40 : 1));
      ++ran;
      if (index == 1 || index == 4) throw std::runtime_error("task " + std::to_string(index));
      return 0;
    });
    ADD_FAILURE() << "no error";
  } catch (const std::runtime_error& error) {
    EXPECT_STREQ(error.what(), "task 1");
  }
  EXPECT_EQ(ran, 6);
  EXPECT_THROW(run_ordered<int>(1, 0, [](std::size_t, int) { return 0; }), std::invalid_argument);
}

// NGSPICE

TEST(Pool, MissingNgspiceIsAnError) {
  TempDir temp("node_settle_pool_");
  const std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
  ::setenv("PATH", (temp.path / "empty").c_str(), 1);
  EXPECT_THROW(ns::spice::run_ngspice(temp.path / "w0", "* deck\n.end\n", temp.path), std::runtime_error);
  EXPECT_THROW(run_jobs({rc_job(1000, 0)}, pool_options(temp.path)), std::runtime_error);
  ::setenv("PATH", path.c_str(), 1);
}

// END TO END

TEST(Pool, RcDecksRunThenHitTheCache) {
  TempDir temp("node_settle_pool_");
  const auto options = pool_options(temp.path, 2);
  const std::vector<Job> jobs{rc_job(2000, 0), rc_job(1000, 0)};

  const auto first = run_jobs(jobs, options);
  ASSERT_EQ(first.size(), 2u);
  for (std::size_t j = 0; j < jobs.size(); ++j) {
    EXPECT_FALSE(first[j].cache_hit);
    ASSERT_EQ(first[j].records.size(), 3u);
    const double r_ohm = j == 0 ? 2000 : 1000;
    for (int step = 0; step < 3; ++step) {
      const auto& record = first[j].records[static_cast<std::size_t>(step)];
      EXPECT_DOUBLE_EQ(record.at("r_ohm"), r_ohm * (step + 1));
      const double expected = r_ohm * (step + 1) * 1e-12 * std::log(2.0);
      EXPECT_NEAR(record.at("t50"), expected, 0.005 * expected);
    }
  }
  EXPECT_EQ(count_files(options.cache_dir), 2u);

  const auto second = run_jobs(jobs, options);
  for (std::size_t j = 0; j < jobs.size(); ++j) {
    EXPECT_TRUE(second[j].cache_hit);
    ASSERT_EQ(second[j].records.size(), first[j].records.size());
    for (std::size_t step = 0; step < first[j].records.size(); ++step)
      EXPECT_EQ(second[j].records[step].values, first[j].records[step].values);
  }
  EXPECT_FALSE(fs::exists(options.failed_root));
}

TEST(Pool, FailedRunIsKeptAndNeverCached) {
  TempDir temp("node_settle_pool_");
  const auto options = pool_options(temp.path);

  // The t50 window opens after the step, so the unlisted measure fails.
  const std::vector<Job> jobs{rc_job(1000, 0), rc_job(1000, 9), rc_job(3000, 0)};
  try {
    run_jobs(jobs, options);
    ADD_FAILURE() << "the failing deck passed";
  } catch (const JobError& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("stage engine"), std::string::npos) << message;
    EXPECT_NE(message.find("cell rc"), std::string::npos) << message;
    EXPECT_NE(message.find("t50"), std::string::npos) << message;
    const auto kept = options.failed_root / (std::to_string(::getpid()) + "-engine-rc-none-1") / "deck.sp";
    EXPECT_NE(message.find(kept.string()), std::string::npos) << message;
    EXPECT_TRUE(fs::exists(kept));
    EXPECT_TRUE(fs::exists(kept.parent_path() / "run.log"));
  }
  EXPECT_EQ(count_files(options.cache_dir), 2u);
}

TEST(Pool, UnsetPlaceholderIsAJobError) {
  TempDir temp("node_settle_pool_");
  const auto options = pool_options(temp.path);
  auto job = rc_job(1000, 0);
  job.values.erase("c_pf");
  EXPECT_THROW(run_jobs({job}, options), JobError);
  EXPECT_EQ(count_files(options.cache_dir), 0u);
}
