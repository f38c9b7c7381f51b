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

// A task that runs the RC deck with r_ohm and records the order in which results are taken.
Task rc_task(double r_ohm, double weight, std::vector<std::size_t> needs, std::vector<double>& taken) {
  Task task;
  task.stage = "graph";
  task.cell = "rc";
  task.weight = weight;
  task.needs = std::move(needs);
  task.plan = [r_ohm] { return std::optional<Job>(rc_job(r_ohm, 0)); };
  task.take = [r_ohm, &taken](const JobResult&) { taken.push_back(r_ohm); };
  return task;
}

const StageStats& stage_of(const GraphRun& run, const std::string& stage) {
  for (const auto& stats : run.stages)
    if (stats.stage == stage) return stats;
  throw std::runtime_error("no stage " + stage);
}

}  // namespace

// GRAPH

TEST(Graph, ATaskIsPlannedFromTheResultItNeeds) {
  TempDir temp("node_settle_graph_");
  std::vector<double> taken;
  double first_t50 = 0;
  std::vector<Task> tasks{rc_task(1000, 1, {}, taken)};
  tasks[0].take = [&](const JobResult& result) { first_t50 = result.records.at(0).at("t50"); };
  Task second;
  second.stage = "graph";
  // The resistance that doubles the first deck's delay, known only once it has run.
  second.plan = [&] { return std::optional<Job>(rc_job(2 * first_t50 / (1e-12 * std::log(2.0)), 0)); };
  double second_t50 = 0;
  second.take = [&](const JobResult& result) { second_t50 = result.records.at(0).at("t50"); };
  second.needs = {0};
  tasks.push_back(second);
  const auto run = run_graph(tasks, pool_options(temp.path, 2));
  EXPECT_TRUE(run.failures.empty());
  ASSERT_GT(first_t50, 0);
  EXPECT_NEAR(second_t50, 2 * first_t50, 0.01 * first_t50);
  EXPECT_EQ(stage_of(run, "graph").jobs_run, 2u);
}

TEST(Graph, HigherRankRunsFirstWhicheverOrderTheTasksAreGiven) {
  for (bool heavy_first : {true, false}) {
    TempDir temp("node_settle_graph_");
    std::vector<double> taken;
    std::vector<Task> tasks;
    tasks.push_back(rc_task(heavy_first ? 1500 : 1000, heavy_first ? 5 : 1, {}, taken));
    tasks.push_back(rc_task(heavy_first ? 1000 : 1500, heavy_first ? 1 : 5, {}, taken));
    run_graph(tasks, pool_options(temp.path, 1));
    EXPECT_EQ(taken, (std::vector<double>{1500, 1000})) << "heavy first: " << heavy_first;
  }
}

TEST(Graph, RankCountsTheChainAheadAndTiesGoByIndex) {
  TempDir temp("node_settle_graph_");
  std::vector<double> taken;
  std::vector<Task> tasks;
  tasks.push_back(rc_task(1000, 2, {}, taken));      // rank 2
  tasks.push_back(rc_task(1200, 1, {}, taken));      // rank 1 + 3 from the task that needs it
  tasks.push_back(rc_task(1400, 2, {}, taken));      // rank 2, after task 0 by index
  tasks.push_back(rc_task(1600, 3, {1}, taken));
  run_graph(tasks, pool_options(temp.path, 1));
  EXPECT_EQ(taken, (std::vector<double>{1200, 1600, 1000, 1400}));
}

TEST(Graph, AFailureStopsOnlyTheTasksThatNeedIt) {
  TempDir temp("node_settle_graph_");
  const auto options = pool_options(temp.path, 2);
  std::vector<double> taken;
  std::vector<Task> tasks;
  tasks.push_back(rc_task(1000, 1, {}, taken));
  tasks.push_back(rc_task(2000, 1, {}, taken));
  tasks[1].plan = [] { return std::optional<Job>(rc_job(2000, 9)); };   // its measure window opens late
  tasks.push_back(rc_task(1500, 1, {1}, taken));
  tasks.push_back(rc_task(1200, 1, {0}, taken));
  tasks.push_back(rc_task(1400, 1, {2}, taken));
  tasks[0].take = [&](const JobResult&) { throw std::runtime_error("record unreadable"); };
  const auto run = run_graph(tasks, options);
  EXPECT_EQ(taken, (std::vector<double>{}));
  ASSERT_EQ(run.failures.size(), 2u);
  EXPECT_NE(run.failures[0].find("job 0"), std::string::npos) << run.failures[0];
  EXPECT_NE(run.failures[0].find("record unreadable"), std::string::npos) << run.failures[0];
  EXPECT_NE(run.failures[1].find("job 1"), std::string::npos) << run.failures[1];
  EXPECT_NE(run.failures[1].find("deck: "), std::string::npos) << run.failures[1];
  EXPECT_EQ(run.not_run.size(), 3u);
  EXPECT_EQ(stage_of(run, "graph").failed, 2u);
  EXPECT_EQ(stage_of(run, "graph").not_run, 3u);
  EXPECT_EQ(stage_of(run, "graph").jobs_run, 2u);
  EXPECT_EQ(count_files(options.cache_dir), 1u);   // the run whose reading failed is still a good result
}

TEST(Graph, IndependentTasksRunPastAFailure) {
  TempDir temp("node_settle_graph_");
  std::vector<double> taken;
  std::vector<Task> tasks;
  tasks.push_back(rc_task(1000, 1, {}, taken));
  tasks[0].plan = [] { return std::optional<Job>(rc_job(1000, 9)); };
  tasks.push_back(rc_task(2000, 1, {}, taken));
  tasks.push_back(rc_task(3000, 1, {1}, taken));
  const auto run = run_graph(tasks, pool_options(temp.path, 1));
  EXPECT_EQ(run.failures.size(), 1u);
  EXPECT_EQ(taken, (std::vector<double>{2000, 3000}));
}

TEST(Graph, OneKeyRunsOnceAndServesEveryTask) {
  TempDir temp("node_settle_graph_");
  std::vector<double> taken;
  std::vector<Task> tasks{rc_task(1000, 1, {}, taken), rc_task(1000, 1, {}, taken), rc_task(1000, 1, {}, taken)};
  const auto run = run_graph(tasks, pool_options(temp.path, 2));
  EXPECT_EQ(taken.size(), 3u);
  EXPECT_EQ(stage_of(run, "graph").jobs_run, 1u);
  EXPECT_EQ(stage_of(run, "graph").cache_hits, 0u);
}

TEST(Graph, NothingToPlanLetsDependentsGoOn) {
  TempDir temp("node_settle_graph_");
  std::vector<double> taken;
  std::vector<Task> tasks{rc_task(1000, 1, {}, taken), rc_task(2000, 1, {0}, taken)};
  tasks[0].plan = [] { return std::optional<Job>(); };
  const auto run = run_graph(tasks, pool_options(temp.path, 1));
  EXPECT_TRUE(run.failures.empty());
  EXPECT_EQ(taken, (std::vector<double>{2000}));
}

TEST(Graph, APlanThatThrowsFailsItsTask) {
  TempDir temp("node_settle_graph_");
  std::vector<double> taken;
  std::vector<Task> tasks{rc_task(1000, 1, {}, taken), rc_task(2000, 1, {0}, taken)};
  tasks[0].plan = []() -> std::optional<Job> { throw std::runtime_error("bracket missing"); };
  const auto run = run_graph(tasks, pool_options(temp.path, 1));
  ASSERT_EQ(run.failures.size(), 1u);
  EXPECT_NE(run.failures[0].find("could not be planned: bracket missing"), std::string::npos) << run.failures[0];
  EXPECT_EQ(run.not_run.size(), 1u);
}

TEST(Graph, BadGraphsAreRefused) {
  TempDir temp("node_settle_graph_");
  std::vector<double> taken;
  std::vector<Task> forward{rc_task(1000, 1, {1}, taken), rc_task(2000, 1, {}, taken)};
  EXPECT_THROW(run_graph(forward, pool_options(temp.path, 1)), std::invalid_argument);
  std::vector<Task> itself{rc_task(1000, 1, {0}, taken)};
  EXPECT_THROW(run_graph(itself, pool_options(temp.path, 1)), std::invalid_argument);
  EXPECT_THROW(run_graph({}, pool_options(temp.path, 0)), std::invalid_argument);
  EXPECT_TRUE(taken.empty());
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
