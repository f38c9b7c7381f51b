#include "spice/ngspice.hpp"

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

extern char** environ;

namespace ns::spice {

namespace {

std::string read_file(const std::filesystem::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void check(int code, const char* what) {
  if (code != 0) throw std::runtime_error(std::string(what) + ": " + std::strerror(code));
}

struct FileActions {
  posix_spawn_file_actions_t actions;
  FileActions() { check(posix_spawn_file_actions_init(&actions), "posix_spawn_file_actions_init"); }
  ~FileActions() { posix_spawn_file_actions_destroy(&actions); }
};

}  // namespace

RunOutput run_ngspice(const std::filesystem::path& run_dir, const std::string& deck_text) {
  namespace fs = std::filesystem;
  if (run_dir.empty()) throw std::runtime_error("run_ngspice needs a run folder");

  // FRESH RUN FOLDER
  fs::create_directories(run_dir);
  for (const auto& entry : fs::directory_iterator(run_dir)) fs::remove_all(entry.path());

  RunOutput output;
  output.deck = fs::absolute(run_dir / "deck.sp");
  {
    std::ofstream deck(output.deck, std::ios::binary);
    deck << deck_text;
    if (!deck.flush()) throw std::runtime_error("cannot write " + output.deck.string());
  }

  // Keep stdout and stderr in separate files and append stderr afterwards.
  // ngspice block-buffers stdout into a file, so a shared file gets error
  // lines at arbitrary points, even inside an NS record.
  const auto log_path = fs::absolute(run_dir / "run.log");
  const auto err_path = fs::absolute(run_dir / "run.err");
  const auto folder = fs::absolute(run_dir);

  FileActions files;
  check(posix_spawn_file_actions_addopen(&files.actions, STDIN_FILENO, "/dev/null", O_RDONLY, 0),
        "stdin");
  check(posix_spawn_file_actions_addopen(&files.actions, STDOUT_FILENO, log_path.c_str(),
                                         O_WRONLY | O_CREAT | O_TRUNC, 0644),
        "stdout");
  check(posix_spawn_file_actions_addopen(&files.actions, STDERR_FILENO, err_path.c_str(),
                                         O_WRONLY | O_CREAT | O_TRUNC, 0644),
        "stderr");
  check(posix_spawn_file_actions_addchdir_np(&files.actions, folder.c_str()), "chdir");

  // ENVIRONMENT
  std::vector<std::string> environment;
  for (char** entry = environ; *entry; ++entry)
    if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0) environment.emplace_back(*entry);
  environment.emplace_back("OMP_NUM_THREADS=1");
  std::vector<char*> envp;
  for (auto& entry : environment) envp.push_back(entry.data());
  envp.push_back(nullptr);

  std::string program = "ngspice", batch = "-b", deck_name = "deck.sp";
  char* argv[] = {program.data(), batch.data(), deck_name.data(), nullptr};

  pid_t pid = 0;
  const int spawned = posix_spawnp(&pid, "ngspice", &files.actions, nullptr, argv, envp.data());
  if (spawned == ENOENT) throw std::runtime_error("ngspice is not on PATH");
  check(spawned, "cannot start ngspice");

  int status = 0;
  while (waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw std::runtime_error(std::string("waitpid: ") + std::strerror(errno));
  }
  if (WIFEXITED(status))
    output.exit_code = WEXITSTATUS(status);
  else if (WIFSIGNALED(status))
    output.exit_code = 128 + WTERMSIG(status);
  else
    output.exit_code = -1;

  // JOINED LOG
  const auto errors = read_file(err_path);
  {
    std::ofstream log(log_path, std::ios::binary | std::ios::app);
    log << errors;
  }
  fs::remove(err_path);
  output.log = read_file(log_path);
  return output;
}

}  // namespace ns::spice
