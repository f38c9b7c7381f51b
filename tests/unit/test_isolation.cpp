#include <gtest/gtest.h>

#include <fcntl.h>
#include <signal.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <thread>

#include "support.hpp"
#include "engine/cache.hpp"
#include "engine/pool.hpp"
#include "spice/ngspice.hpp"

namespace fs = std::filesystem;
using namespace ns::engine;

namespace {

// Polls are bounded by count: 400 polls of 25 ms.
constexpr int poll_count = 400;
constexpr auto poll_pause = std::chrono::milliseconds(25);

std::string read_text(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// The state letter of /proc/PID/stat, or nothing when the process is gone.
std::optional<char> process_state(pid_t pid) {
  const auto stat = read_text(fs::path("/proc") / std::to_string(pid) / "stat");
  const auto close = stat.rfind(')');
  if (close == std::string::npos || close + 2 >= stat.size()) return std::nullopt;
  return stat[close + 2];
}

bool ended(pid_t pid) {
  const auto state = process_state(pid);
  return !state || *state == 'Z' || *state == 'X';
}

// The ngspice process whose working folder is `folder`, waited for.
std::optional<pid_t> wait_for_ngspice_in(const fs::path& folder) {
  const auto wanted = fs::weakly_canonical(folder);
  for (int poll = 0; poll < poll_count; ++poll) {
    for (const auto& entry : fs::directory_iterator("/proc")) {
      const auto name = entry.path().filename().string();
      if (name.find_first_not_of("0123456789") != std::string::npos) continue;
      std::error_code error;
      const auto cwd = fs::read_symlink(entry.path() / "cwd", error);
      if (error || cwd != wanted) continue;
      if (read_text(entry.path() / "comm").rfind("ngspice", 0) == 0) return static_cast<pid_t>(std::stol(name));
    }
    std::this_thread::sleep_for(poll_pause);
  }
  return std::nullopt;
}

bool wait_until_ended(pid_t pid) {
  for (int poll = 0; poll < poll_count; ++poll) {
    if (ended(pid)) return true;
    std::this_thread::sleep_for(poll_pause);
  }
  return false;
}

// Starts run_jobs on the long deck in a child process and returns the child
// and its ngspice.
std::pair<pid_t, std::optional<pid_t>> start_long_run(const PoolOptions& options) {
  const pid_t child = ::fork();
  if (child == 0) {
    try {
      run_jobs({case_job("long_run.sp")}, options);
    } catch (...) {
    }
    ::_exit(0);
  }
  return {child, wait_for_ngspice_in(options.work_root / (std::to_string(child) + "-w0"))};
}

void expect_run_ends_its_ngspice(int signal) {
  TempDir temp("node_settle_isolation_");
  const auto [child, ngspice] = start_long_run(pool_options(temp.path));
  ASSERT_GT(child, 0);
  if (!ngspice) {
    ::kill(child, SIGKILL);
    ::waitpid(child, nullptr, 0);
    FAIL() << "no ngspice started below " << temp.path;
  }
  ::kill(child, signal);
  int status = 0;
  ::waitpid(child, &status, 0);
  EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == signal);
  const bool gone = wait_until_ended(*ngspice);
  if (!gone) ::kill(*ngspice, SIGKILL);
  EXPECT_TRUE(gone) << "ngspice " << *ngspice << " outlived its run";
}

}  // namespace

// RUN FOLDERS

TEST(Isolation, RunFolderBelongsToTheProcess) {
  EXPECT_EQ(run_folder("build/run", 3), fs::path("build/run") / (std::to_string(::getpid()) + "-w3"));
}

// Two processes start the same instant on one checkout's run and cache folders. Each must get
// its own deck's records, and so must a later run that reads them from the cache.
TEST(Isolation, TwoRunsInOneCheckoutKeepTheirOwnResults) {
  TempDir temp("node_settle_isolation_");
  const auto options = pool_options(temp.path);
  const std::vector<double> resistances{1000, 3000};
  int start[2];
  ASSERT_EQ(::pipe(start), 0);

  std::vector<pid_t> children;
  for (double r_ohm : resistances) {
    const pid_t child = ::fork();
    if (child == 0) {
      ::close(start[1]);
      char go;
      if (::read(start[0], &go, 1) != 1) ::_exit(3);
      try {
        const auto results = run_jobs({rc_job(r_ohm, 0)}, options);
        for (int step = 0; step < 3; ++step)
          if (results[0].records[static_cast<std::size_t>(step)].at("r_ohm") != r_ohm * (step + 1)) ::_exit(1);
      } catch (...) {
        ::_exit(2);
      }
      ::_exit(0);
    }
    children.push_back(child);
  }
  ::close(start[0]);
  const char go[2] = {'g', 'g'};
  ASSERT_EQ(::write(start[1], go, 2), 2);
  ::close(start[1]);

  for (const auto child : children) {
    int status = 0;
    ::waitpid(child, &status, 0);
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0) << "status " << status;
  }

  const auto later = run_jobs({rc_job(resistances[0], 0), rc_job(resistances[1], 0)}, options);
  for (std::size_t job = 0; job < 2; ++job) {
    EXPECT_TRUE(later[job].cache_hit);
    for (std::size_t step = 0; step < 3; ++step)
      EXPECT_EQ(later[job].records[step].at("r_ohm"), resistances[job] * static_cast<double>(step + 1));
  }
  EXPECT_TRUE(fs::is_empty(options.work_root)) << "run folders left behind";
}

TEST(Isolation, FoldersOfEndedProcessesAreRemoved) {
  TempDir temp("node_settle_isolation_");
  const auto options = pool_options(temp.path);
  const auto stale = options.work_root / "2147483000-w0";
  const auto foreign = options.work_root / "notes";
  fs::create_directories(stale);
  fs::create_directories(foreign);
  run_jobs({rc_job(1000, 0)}, options);
  EXPECT_FALSE(fs::exists(stale));
  EXPECT_TRUE(fs::exists(foreign));
}

// DAMAGED CACHE ENTRIES

TEST(Isolation, DamagedEntryRunsAgainAndIsReplaced) {
  TempDir temp("node_settle_isolation_");
  const auto options = pool_options(temp.path);
  const auto job = rc_job(1000, 0);
  const auto first = run_jobs({job}, options);
  const auto key = job_keys({job}, options).front();
  const auto entry = Cache(options.cache_dir).result_path(key);
  const auto good = read_text(entry);

  for (const std::string& damaged : {good.substr(0, good.rfind("NS ")), std::string(),
                                     std::string(good).replace(good.find("e-"), 2, "e+")}) {
    std::ofstream(entry, std::ios::binary | std::ios::trunc) << damaged;
    testing::internal::CaptureStderr();
    const auto again = run_jobs({job}, options);
    const auto printed = testing::internal::GetCapturedStderr();
    EXPECT_FALSE(again[0].cache_hit);
    EXPECT_NE(printed.find(entry.string()), std::string::npos) << printed;
    ASSERT_EQ(again[0].records.size(), 3u);
    for (std::size_t step = 0; step < 3; ++step) EXPECT_EQ(again[0].records[step].values, first[0].records[step].values);
    EXPECT_EQ(read_text(entry), good);
  }
}

TEST(Isolation, TemplateWithoutRecordCountFails) {
  TempDir temp("node_settle_isolation_");
  EXPECT_THROW(run_jobs({case_job("no_record_count.sp")}, pool_options(temp.path)), JobError);
  EXPECT_FALSE(fs::exists(temp.path / "cache"));
}

// SIMULATOR SET-UP

// A user's ~/.spiceinit and a spinit in $SPICE_SCRIPTS that set reltol give the same records
// and key as neither. The same deck with reltol set in it gives other records, so it would show
// a set-up that reached ngspice.
TEST(Isolation, UserStartUpFilesDoNotReachNgspice) {
  TempDir temp("node_settle_isolation_");
  fs::create_directories(temp.path / "home");
  fs::create_directories(temp.path / "scripts");
  std::ofstream(temp.path / "home" / ".spiceinit") << "option reltol=0.01\n";
  std::ofstream(temp.path / "scripts" / "spinit") << "alias exit quit\noption reltol=0.003\n";
  const auto job = case_job("setup_ring.sp", {{"options", "* no options"}});

  std::vector<std::string> keys;
  std::vector<double> edges;
  for (int variant = 0; variant < 4; ++variant) {
    std::optional<ScopedEnv> home, scripts;
    if (variant & 1) home.emplace("HOME", (temp.path / "home").string());
    if (variant & 2) scripts.emplace("SPICE_SCRIPTS", (temp.path / "scripts").string());
    const auto folder = temp.path / ("variant" + std::to_string(variant));
    const auto options = pool_options(folder);
    const auto results = run_jobs({job}, options);
    EXPECT_FALSE(results[0].cache_hit);
    edges.push_back(results[0].records[0].at("t_late"));
    keys.push_back(job_keys({job}, options).front());
    ASSERT_EQ(count_files(options.cache_dir), 1u);
    EXPECT_TRUE(fs::exists(options.cache_dir / (keys.back() + ".ns")));
  }
  for (int variant = 1; variant < 4; ++variant) {
    EXPECT_EQ(edges[static_cast<std::size_t>(variant)], edges[0]) << "variant " << variant;
    EXPECT_EQ(keys[static_cast<std::size_t>(variant)], keys[0]) << "variant " << variant;
  }

  const auto loose = run_jobs({case_job("setup_ring.sp", {{"options", ".option reltol=0.01"}})},
                              pool_options(temp.path / "loose"));
  EXPECT_GT(std::abs(loose[0].records[0].at("t_late") - edges[0]), 1e-3 * edges[0]);
}

TEST(Isolation, SpinitBytesMoveTheKey) {
  TempDir temp("node_settle_isolation_");
  const auto job = case_job("setup_ring.sp", {{"options", "* no options"}});
  auto options = pool_options(temp.path);
  const auto ours = job_keys({job}, options).front();
  fs::create_directories(temp.path / "scripts");
  std::ofstream(temp.path / "scripts" / "spinit") << "alias exit quit\noption reltol=0.003\n";
  options.scripts_dir = temp.path / "scripts";
  EXPECT_NE(job_keys({job}, options).front(), ours);
  options.scripts_dir = temp.path / "nowhere";
  EXPECT_THROW(job_keys({job}, options), CacheError);
}

TEST(Isolation, EnvironmentIsOurOwn) {
  ScopedEnv user("NODE_SETTLE_PROBE", "1");
  const auto environment = ns::spice::ngspice_environment("run", "scripts");
  ASSERT_EQ(environment.size(), 4u);
  EXPECT_EQ(environment[0], "PATH=" + std::string(std::getenv("PATH")));
  EXPECT_EQ(environment[1], "HOME=" + fs::absolute("run").string());
  EXPECT_EQ(environment[2], "OMP_NUM_THREADS=1");
  EXPECT_EQ(environment[3], "SPICE_SCRIPTS=" + fs::absolute("scripts").string());
}

// RELATIVE INCLUDES

// The template's include and the file that it includes in turn resolve against their own folders,
// not the run folder.
TEST(Isolation, RelativeIncludeOfATemplateResolvesBesideIt) {
  TempDir temp("node_settle_isolation_");
  const auto results = run_jobs({case_job("relative_include/top.sp")}, pool_options(temp.path));
  EXPECT_DOUBLE_EQ(results[0].records[0].at("half"), 0.9);
}

// UNWRITABLE CACHE

// The job's deck fails in ngspice, so a run that reached ngspice would end in a JobError and
// keep a failed run folder.
TEST(Isolation, UnwritableCacheStopsBeforeNgspice) {
  TempDir temp("node_settle_isolation_");
  std::ofstream(temp.path / "plain_file") << "not a folder\n";
  auto options = pool_options(temp.path);
  options.cache_dir = temp.path / "plain_file" / "cache";
  try {
    run_jobs({rc_job(1000, 9)}, options);
    ADD_FAILURE() << "no error";
  } catch (const CacheError& error) {
    EXPECT_NE(std::string(error.what()).find("Not a directory"), std::string::npos) << error.what();
  } catch (const std::exception& error) {
    ADD_FAILURE() << "ngspice ran: " << error.what();
  }
  EXPECT_FALSE(fs::exists(options.failed_root));
}

// SIGNALS

TEST(Isolation, KilledNgspiceIsNamedBySignal) {
  TempDir temp("node_settle_isolation_");
  const auto options = pool_options(temp.path);
  std::string message;
  std::thread run([&] {
    try {
      run_jobs({case_job("long_run.sp")}, options);
      message = "finished";
    } catch (const std::exception& error) {
      message = error.what();
    }
  });
  const auto ngspice = wait_for_ngspice_in(run_folder(options.work_root, 0));
  if (ngspice) ::kill(*ngspice, SIGKILL);
  run.join();
  ASSERT_TRUE(ngspice) << "no ngspice started";
  EXPECT_NE(message.find("ngspice was ended by signal 9 (SIGKILL)"), std::string::npos) << message;
  EXPECT_EQ(message.find("code 137"), std::string::npos) << message;
}

TEST(Isolation, SigkillOfTheRunEndsItsNgspice) { expect_run_ends_its_ngspice(SIGKILL); }

TEST(Isolation, SigtermOfTheRunEndsItsNgspice) { expect_run_ends_its_ngspice(SIGTERM); }

TEST(Isolation, SignalNames) {
  EXPECT_EQ(ns::spice::signal_name(SIGKILL), "SIGKILL");
  EXPECT_EQ(ns::spice::signal_name(SIGTERM), "SIGTERM");
  ns::spice::RunOutput output;
  output.signal = SIGSEGV;
  EXPECT_EQ(output.failure(), "ngspice was ended by signal 11 (SIGSEGV)");
  output.signal = 0;
  output.exit_code = 1;
  EXPECT_EQ(output.failure(), "ngspice exited with code 1");
  output.exit_code = 0;
  EXPECT_EQ(output.failure(), "");
}

// OWNERSHIP OF RUN FOLDERS

namespace {

// Holds an exclusive lock on a folder, as a live run does.
struct HeldFolder {
  int fd = -1;
  explicit HeldFolder(const fs::path& folder) {
    fs::create_directories(folder);
    fd = ::open(folder.c_str(), O_RDONLY | O_DIRECTORY);
    EXPECT_EQ(::flock(fd, LOCK_EX | LOCK_NB), 0);
  }
  ~HeldFolder() { ::close(fd); }
};

}  // namespace

// A run in another container or on another host may carry any process ID, so its folder is
// known by its lock, not by a process of that ID.
TEST(Isolation, HeldFolderOfAnotherProcessStays) {
  TempDir temp("node_settle_isolation_");
  const auto options = pool_options(temp.path);
  const auto live = options.work_root / "2147483001-w0";
  HeldFolder held(live);
  std::ofstream(live / "deck.sp") << "* another run's deck\n";
  run_jobs({rc_job(1000, 0)}, options);
  EXPECT_TRUE(fs::exists(live / "deck.sp"));
}

TEST(Isolation, RunFolderHeldByAnotherProcessIsAnError) {
  TempDir temp("node_settle_isolation_");
  const auto options = pool_options(temp.path);
  HeldFolder held(run_folder(options.work_root, 0));
  try {
    run_jobs({rc_job(1000, 0)}, options);
    ADD_FAILURE() << "no error";
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find("held by another process"), std::string::npos) << error.what();
  }
  EXPECT_EQ(count_files(options.cache_dir), 0u);
}

// FILES THAT CHANGE

TEST(Isolation, FileChangedDuringTheRunIsNotKept) {
  TempDir temp("node_settle_isolation_");
  const auto options = pool_options(temp.path);
  const auto part = temp.path / "part.spice";
  std::ofstream(part) << "r1 a b 1k\nr2 b 0 1k\n";
  try {
    run_jobs({case_job("touch_include.sp", {{"part", part.string()}})}, options);
    ADD_FAILURE() << "no error";
  } catch (const JobError& error) {
    EXPECT_NE(std::string(error.what()).find(part.string() + " changed"), std::string::npos) << error.what();
  }
  EXPECT_EQ(count_files(options.cache_dir), 0u);
}

TEST(Isolation, ChangedStampIsSeen) {
  TempDir temp("node_settle_isolation_");
  const auto part = temp.path / "part.spice";
  std::ofstream(part) << "r1 a b 1k\n";
  const auto stamp = stamp_file(part);
  EXPECT_EQ(changed_file({stamp}), "");
  fs::last_write_time(part, fs::last_write_time(part) + std::chrono::seconds(1));
  EXPECT_EQ(changed_file({stamp}), part.string());
  fs::remove(part);
  EXPECT_EQ(changed_file({stamp}), part.string());
}

// The key follows include lines in every form ngspice reads.
TEST(Isolation, KeyFollowsEveryIncludeForm) {
  TempDir temp("node_settle_isolation_");
  std::ofstream(temp.path / "leaf.spice") << "r1 a 0 1k\n";
  std::ofstream(temp.path / "sections.lib") << ".LIB Typical\n.incl 'leaf.spice' ; typical part\n.ENDL Typical\n";
  const Cache cache(temp.path / "cache");
  for (const std::string& line : {".INCL '" + (temp.path / "leaf.spice").string() + "' ; comment",
                                  ".include \"" + (temp.path / "leaf.spice").string() + "\"",
                                  ".LIB '" + (temp.path / "sections.lib").string() + "' TYPICAL"}) {
    const std::string deck = "* deck\n" + line + "\nv1 a 0 1\n.end\n";
    std::ofstream(temp.path / "leaf.spice") << "r1 a 0 1k\n";
    const auto before = cache.key(deck, temp.path);
    std::ofstream(temp.path / "leaf.spice") << "r1 a 0 2k\n";
    fs::last_write_time(temp.path / "leaf.spice", fs::last_write_time(temp.path / "leaf.spice") + std::chrono::seconds(1));
    EXPECT_NE(cache.key(deck, temp.path), before) << line;
  }
  EXPECT_THROW(cache.key("* deck\n.include\n.end\n", temp.path), CacheError);
}

// SIMULATOR

TEST(Isolation, ScriptInPlaceOfNgspiceIsRefused) {
  TempDir temp("node_settle_isolation_");
  fs::create_directories(temp.path / "bin");
  std::ofstream(temp.path / "bin" / "ngspice") << "#!/bin/sh\nexec ngspice \"$@\"\n";
  fs::permissions(temp.path / "bin" / "ngspice", fs::perms::owner_all);
  ScopedEnv path("PATH", (temp.path / "bin").string() + ":" + std::getenv("PATH"));
  try {
    ns::spice::ngspice_program();
    ADD_FAILURE() << "a script was taken for ngspice";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("not an ngspice executable"), std::string::npos) << error.what();
  }
}

// Jobs with one deck in one stage run once.
TEST(Isolation, IdenticalJobsRunOnce) {
  TempDir temp("node_settle_isolation_");
  const auto counter = temp.path / "runs";
  fs::create_directories(counter);
  const auto job = case_job("count_runs.sp", {{"counter", counter.string()}});
  const auto results = run_jobs({job, job, job}, pool_options(temp.path, 2));
  ASSERT_EQ(results.size(), 3u);
  for (const auto& result : results) EXPECT_EQ(result.records.at(0).at("done"), 1);
  EXPECT_EQ(count_files(counter), 1u);
}

// Two builds of one version print the same "ngspice -v", so the executable's bytes are in the key.
TEST(Isolation, ExecutableBytesMoveTheKey) {
  TempDir temp("node_settle_isolation_");
  const auto job = case_job("setup_ring.sp", {{"options", "* no options"}});
  const auto options = pool_options(temp.path);
  const auto installed = job_keys({job}, options).front();

  fs::create_directories(temp.path / "same" );
  fs::copy_file(ns::spice::ngspice_program(), temp.path / "same" / "ngspice");
  fs::create_directories(temp.path / "other");
  fs::copy_file(ns::spice::ngspice_program(), temp.path / "other" / "ngspice");
  std::ofstream(temp.path / "other" / "ngspice", std::ios::app | std::ios::binary) << '\n';

  const std::string path = std::getenv("PATH");
  {
    ScopedEnv same("PATH", (temp.path / "same").string() + ":" + path);
    EXPECT_EQ(job_keys({job}, options).front(), installed);
  }
  {
    ScopedEnv other("PATH", (temp.path / "other").string() + ":" + path);
    EXPECT_NE(job_keys({job}, options).front(), installed);
  }
}
