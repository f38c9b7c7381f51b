#include <gtest/gtest.h>

#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "support.hpp"
#include "engine/cache.hpp"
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

Job charge_job(double fall_end_ns) {
  return case_job("charge_window.sp", {{"fall_end_ns", ns::spice::format_number(fall_end_ns)}});
}

// What a charge task took: the falling charge, and whether it came from the cache.
struct Taken {
  double charge = 0;
  bool cache_hit = false;
};

// Refuses a rising and a falling charge more than 1 % apart, as the sizing reader does.
Task charge_task(double fall_end_ns, Taken& taken) {
  Task task;
  task.stage = "charge";
  task.cell = "rc";
  task.plan = [fall_end_ns] { return std::optional<Job>(charge_job(fall_end_ns)); };
  task.take = [&taken](const JobResult& result) {
    const double rise = std::abs(result.records.at(0).at("q_rise"));
    const double fall = std::abs(result.records.at(0).at("q_fall"));
    if (std::abs(rise - fall) > 0.01 * 0.5 * (rise + fall))
      throw std::runtime_error("rise " + ns::spice::format_number(rise) + " C and fall " +
                               ns::spice::format_number(fall) +
                               " C differ by more than 1 %, so the charge window did not settle");
    taken = {fall, result.cache_hit};
  };
  return task;
}

// An entry that parses and carries a valid digest, holding the charges given.
fs::path write_signed_entry(const Job& job, const PoolOptions& options, double rise, double fall) {
  const auto key = job_keys({job}, options).front();
  ns::spice::Record record;
  record.values = {{"q_rise", -rise}, {"q_fall", fall}};
  const auto entry = Cache(options.cache_dir).result_path(key);
  write_file(entry, format_entry(key, {record}));
  return entry;
}

std::string file_text(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::size_t occurrences(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size())) ++count;
  return count;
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
  EXPECT_EQ(count_files(options.cache_dir), 0u);   // a result its reader refused is not kept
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

// RESULTS THE READER REFUSES

TEST(Graph, RefusedCacheEntryIsNamedRunAgainAndReplaced) {
  TempDir temp("node_settle_graph_");
  const auto options = pool_options(temp.path, 2);
  const auto entry = write_signed_entry(charge_job(20), options, 1.8e-12, 1.5e-12);
  std::vector<Taken> taken(2);
  std::vector<Task> tasks{charge_task(20, taken[0]), charge_task(20, taken[1])};

  testing::internal::CaptureStderr();
  const auto run = run_graph(tasks, options);
  const auto printed = testing::internal::GetCapturedStderr();
  ASSERT_TRUE(run.failures.empty()) << run.failures.front();
  EXPECT_EQ(occurrences(printed, entry.string()), 1u) << printed;
  EXPECT_NE(printed.find("did not settle"), std::string::npos) << printed;
  EXPECT_EQ(stage_of(run, "charge").jobs_run, 1u);
  EXPECT_EQ(stage_of(run, "charge").cache_hits, 0u);
  for (const auto& task : taken) {
    EXPECT_NEAR(task.charge, 1.8e-12, 0.01e-12);
    EXPECT_FALSE(task.cache_hit);
  }

  const auto key = entry.stem().string();
  const auto replaced = Cache(options.cache_dir).load(key, 1);
  ASSERT_TRUE(replaced.records) << replaced.damage;
  EXPECT_NEAR(replaced.records->at(0).at("q_fall"), 1.8e-12, 0.01e-12);
}

TEST(Graph, FreshResultTheReaderRefusesKeepsItsDeckAndIsNotCached) {
  TempDir temp("node_settle_graph_");
  const auto options = pool_options(temp.path);
  const auto job = charge_job(11);
  const auto entry = Cache(options.cache_dir).result_path(job_keys({job}, options).front());
  Taken taken;

  const auto first = run_graph({charge_task(11, taken)}, options);
  ASSERT_EQ(first.failures.size(), 1u);
  const auto& message = first.failures[0];
  EXPECT_NE(message.find("did not settle"), std::string::npos) << message;
  const auto kept = options.failed_root / (std::to_string(::getpid()) + "-engine-rc-none-0") / "deck.sp";
  EXPECT_NE(message.find("deck: " + kept.string()), std::string::npos) << message;
  EXPECT_TRUE(fs::exists(kept));
  EXPECT_TRUE(fs::exists(kept.parent_path() / "run.log"));
  EXPECT_FALSE(fs::exists(entry));

  const auto second = run_graph({charge_task(11, taken)}, options);
  EXPECT_EQ(second.failures.size(), 1u);
  EXPECT_EQ(stage_of(second, "charge").cache_hits, 0u);
  EXPECT_EQ(stage_of(second, "charge").jobs_run, 1u);
  EXPECT_EQ(taken.charge, 0);
}

TEST(Graph, GoodHitStaysAHitBesideARefusedOne) {
  TempDir temp("node_settle_graph_");
  auto options = pool_options(temp.path);
  options.progress = true;
  const auto good = write_signed_entry(charge_job(20), options, 1.8e-12, 1.8e-12);
  const auto good_text = file_text(good);
  const auto good_time = fs::last_write_time(good);
  const auto refused = write_signed_entry(charge_job(19), options, 1.8e-12, 1.5e-12);
  std::vector<Taken> taken(3);
  std::vector<Task> tasks{charge_task(20, taken[0]), charge_task(19, taken[1]), charge_task(20, taken[2])};

  testing::internal::CaptureStderr();
  const auto run = run_graph(tasks, options);
  const auto printed = testing::internal::GetCapturedStderr();
  EXPECT_TRUE(run.failures.empty()) << run.failures.front();
  EXPECT_EQ(stage_of(run, "charge").cache_hits, 2u);
  EXPECT_EQ(stage_of(run, "charge").jobs_run, 1u);
  for (const std::size_t index : {0u, 2u}) {
    EXPECT_TRUE(taken[index].cache_hit) << index;
    EXPECT_EQ(taken[index].charge, 1.8e-12) << index;
  }
  EXPECT_FALSE(taken[1].cache_hit);
  EXPECT_NE(printed.find(refused.string()), std::string::npos) << printed;
  EXPECT_EQ(printed.find(good.string()), std::string::npos) << printed;
  EXPECT_NE(printed.find("jobs: 3/3 jobs, 2 cached, 0 failed"), std::string::npos) << printed;

  EXPECT_EQ(file_text(good), good_text);
  EXPECT_EQ(fs::last_write_time(good), good_time);
}

// A folder in place of this process's probe file makes the cache take no results, even for root.
TEST(Graph, RefusedEntryInACacheThatTakesNoResultsStopsBeforeNgspice) {
  TempDir temp("node_settle_graph_");
  const auto options = pool_options(temp.path);
  const auto entry = write_signed_entry(charge_job(20), options, 1.8e-12, 1.5e-12);
  const auto refused_text = file_text(entry);
  char host[256] = "host";
  ::gethostname(host, sizeof host - 1);
  fs::create_directories(options.cache_dir / (std::string(".probe.") + host + "." + std::to_string(::getpid())));
  Taken taken;

  testing::internal::CaptureStderr();
  try {
    run_graph({charge_task(20, taken)}, options);
    ADD_FAILURE() << "no error";
  } catch (const CacheError& error) {
    EXPECT_NE(std::string(error.what()).find("takes no results"), std::string::npos) << error.what();
  } catch (const std::exception& error) {
    ADD_FAILURE() << "not a cache error: " << error.what();
  }
  const auto printed = testing::internal::GetCapturedStderr();
  EXPECT_NE(printed.find(entry.string()), std::string::npos) << printed;
  EXPECT_EQ(taken.charge, 0);
  EXPECT_FALSE(fs::exists(options.failed_root));
  EXPECT_EQ(file_text(entry), refused_text);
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
