#include "spice/ngspice.hpp"

#include <fcntl.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <stdexcept>

namespace ns::spice {

namespace fs = std::filesystem;

namespace {

std::string system_error(const std::string& what, int code) {
  return what + ": " + std::strerror(code);
}

// A descriptor closed when it leaves scope.
struct Descriptor {
  int fd = -1;
  explicit Descriptor(int value) : fd(value) {}
  Descriptor(Descriptor&& other) noexcept : fd(other.fd) { other.fd = -1; }
  Descriptor(const Descriptor&) = delete;
  Descriptor& operator=(const Descriptor&) = delete;
  ~Descriptor() {
    if (fd >= 0) ::close(fd);
  }
};

Descriptor create_file(const fs::path& path, int flags) {
  Descriptor file(::open(path.c_str(), flags | O_CREAT | O_EXCL | O_CLOEXEC, 0644));
  if (file.fd < 0) throw std::runtime_error(system_error("cannot create " + path.string(), errno));
  return file;
}

void write_all(int fd, const std::string& text, const fs::path& path) {
  std::size_t done = 0;
  while (done < text.size()) {
    const auto written = ::write(fd, text.data() + done, text.size() - done);
    if (written < 0 && errno == EINTR) continue;
    if (written < 0) throw std::runtime_error(system_error("cannot write " + path.string(), errno));
    done += static_cast<std::size_t>(written);
  }
}

std::string read_all(int fd, const fs::path& path) {
  std::string text;
  char buffer[65536];
  off_t offset = 0;
  for (;;) {
    const auto got = ::pread(fd, buffer, sizeof buffer, offset);
    if (got < 0 && errno == EINTR) continue;
    if (got < 0) throw std::runtime_error(system_error("cannot read " + path.string(), errno));
    if (got == 0) break;
    text.append(buffer, static_cast<std::size_t>(got));
    offset += got;
  }
  return text;
}

bool is_elf(const fs::path& file) {
  Descriptor in(::open(file.c_str(), O_RDONLY | O_CLOEXEC));
  char magic[4] = {};
  return in.fd >= 0 && ::read(in.fd, magic, 4) == 4 && magic[0] == 0x7f && magic[1] == 'E' && magic[2] == 'L' &&
         magic[3] == 'F';
}

}  // namespace

// The first executable named ngspice on the caller's PATH. It is found here
// because only async-signal-safe calls may follow fork in a threaded process.
fs::path ngspice_program() {
  const char* path = std::getenv("PATH");
  std::string folders = path ? path : "";
  std::size_t start = 0;
  while (start <= folders.size()) {
    auto end = folders.find(':', start);
    if (end == std::string::npos) end = folders.size();
    const auto folder = folders.substr(start, end - start);
    start = end + 1;
    if (folder.empty()) continue;
    const auto candidate = fs::path(folder) / "ngspice";
    if (::access(candidate.c_str(), X_OK) != 0 || !fs::is_regular_file(candidate)) continue;

    // A wrapper script would start the simulator as its own child, which no
    // death signal reaches, and its bytes would not name the simulator.
    const auto program = fs::canonical(candidate);
    if (!is_elf(program))
      throw std::runtime_error(candidate.string() + " is not an ngspice executable (a script or link to one cannot be used)");
    return program;
  }
  throw std::runtime_error("ngspice is not on PATH");
}

namespace {

struct Child {
  int exit_code = 0;
  int signal = 0;
};

// Runs program in folder with stdin, stdout and stderr on the given
// descriptors, and waits for it.
Child run_child(const fs::path& program, const std::vector<std::string>& arguments,
                const std::vector<std::string>& environment, const fs::path& folder, int in_fd, int out_fd,
                int err_fd) {
  std::vector<std::string> argument_text(arguments);
  std::vector<char*> argv;
  for (auto& word : argument_text) argv.push_back(word.data());
  argv.push_back(nullptr);
  std::vector<std::string> environment_text(environment);
  std::vector<char*> envp;
  for (auto& entry : environment_text) envp.push_back(entry.data());
  envp.push_back(nullptr);

  // The child reports a failed exec through this pipe, which closes on a
  // successful one.
  int report[2];
  if (::pipe2(report, O_CLOEXEC) != 0) throw std::runtime_error(system_error("pipe", errno));
  Descriptor report_read(report[0]);
  Descriptor report_write(report[1]);

  const pid_t parent = ::getpid();
  const pid_t pid = ::fork();
  if (pid < 0) throw std::runtime_error(system_error("cannot start ngspice", errno));

  if (pid == 0) {
    // CHILD: async-signal-safe calls only
    // The death signal is tied to the thread that forked, which waits for
    // this child, so ngspice ends when that thread or the whole run ends.
    int failure = 0;
    sigset_t none;
    sigemptyset(&none);
    if (::prctl(PR_SET_PDEATHSIG, SIGKILL) != 0 || ::getppid() != parent) failure = ESRCH;
    if (!failure) ::sigprocmask(SIG_SETMASK, &none, nullptr);
    if (!failure && (::dup2(in_fd, STDIN_FILENO) < 0 || ::dup2(out_fd, STDOUT_FILENO) < 0 ||
                     ::dup2(err_fd, STDERR_FILENO) < 0))
      failure = errno;
    if (!failure && ::chdir(folder.c_str()) != 0) failure = errno;
    if (!failure) {
      ::close_range(3, ~0U, CLOSE_RANGE_CLOEXEC);
      ::execve(program.c_str(), argv.data(), envp.data());
      failure = errno;
    }
    while (::write(report_write.fd, &failure, sizeof failure) < 0 && errno == EINTR) {
    }
    ::_exit(127);
  }

  // PARENT
  ::close(report_write.fd);
  report_write.fd = -1;
  int failure = 0;
  ssize_t got;
  do {
    got = ::read(report_read.fd, &failure, sizeof failure);
  } while (got < 0 && errno == EINTR);

  int status = 0;
  while (::waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw std::runtime_error(system_error("waitpid", errno));
  }
  if (got == static_cast<ssize_t>(sizeof failure))
    throw std::runtime_error(system_error("cannot run " + program.string() + " in " + folder.string(), failure));

  Child child;
  if (WIFEXITED(status)) {
    child.exit_code = WEXITSTATUS(status);
  } else if (WIFSIGNALED(status)) {
    child.signal = WTERMSIG(status);
  } else {
    child.exit_code = -1;
  }
  return child;
}

void empty_folder(const fs::path& folder) {
  fs::create_directories(folder);
  for (const auto& entry : fs::directory_iterator(folder)) fs::remove_all(entry.path());
}

}  // namespace

std::string signal_name(int signal) {
  const char* name = ::sigabbrev_np(signal);
  return name ? std::string("SIG") + name : "signal " + std::to_string(signal);
}

std::string RunOutput::failure() const {
  if (signal != 0)
    return "ngspice was ended by signal " + std::to_string(signal) + " (" + signal_name(signal) + ")";
  if (exit_code != 0) return "ngspice exited with code " + std::to_string(exit_code);
  return "";
}

std::vector<std::string> ngspice_environment(const fs::path& home, const fs::path& scripts_dir) {
  const char* path = std::getenv("PATH");
  return {
      "PATH=" + std::string(path ? path : ""),
      "HOME=" + fs::absolute(home).string(),
      "OMP_NUM_THREADS=1",
      "SPICE_SCRIPTS=" + fs::absolute(scripts_dir).string(),
  };
}

RunOutput run_ngspice(const fs::path& run_dir, const std::string& deck_text, const fs::path& scripts_dir) {
  if (run_dir.empty()) throw std::runtime_error("run_ngspice needs a run folder");
  const auto program = ngspice_program();
  const auto folder = fs::absolute(run_dir);
  empty_folder(folder);

  // DECK
  // ngspice reads the deck on stdin from this process's own descriptor, so it
  // cannot read a file that another process put in its place. deck.sp stays
  // for a failed run's record.
  RunOutput output;
  output.deck = folder / "deck.sp";
  auto deck = create_file(output.deck, O_RDWR);
  write_all(deck.fd, deck_text, output.deck);
  if (::lseek(deck.fd, 0, SEEK_SET) != 0) throw std::runtime_error(system_error("cannot rewind " + output.deck.string(), errno));

  // RUN
  // Separate files for stdout and stderr, joined afterwards: ngspice
  // block-buffers stdout into a file, so a shared file gets error lines at
  // arbitrary points, even inside an NS record.
  const auto log_path = folder / "run.log";
  const auto err_path = folder / "run.err";
  auto log = create_file(log_path, O_RDWR);
  auto err = create_file(err_path, O_RDWR);
  const auto child = run_child(program, {"ngspice", "-b", "-n"}, ngspice_environment(folder, scripts_dir), folder,
                               deck.fd, log.fd, err.fd);
  output.exit_code = child.exit_code;
  output.signal = child.signal;
  const auto errors = read_all(err.fd, err_path);
  output.log = read_all(log.fd, log_path) + errors;
  write_all(log.fd, errors, log_path);
  return output;
}

std::string ngspice_version(const fs::path& scratch_dir, const fs::path& scripts_dir) {
  const auto program = ngspice_program();
  const auto folder = fs::absolute(scratch_dir);
  empty_folder(folder);
  const auto out_path = folder / "version.log";
  const auto err_path = folder / "version.err";
  std::string text;
  {
    Descriptor null_in(::open("/dev/null", O_RDONLY | O_CLOEXEC));
    if (null_in.fd < 0) throw std::runtime_error(system_error("cannot open /dev/null", errno));
    auto out = create_file(out_path, O_RDWR);
    auto err = create_file(err_path, O_RDWR);
    const auto child = run_child(program, {"ngspice", "-v"}, ngspice_environment(folder, scripts_dir), folder,
                                 null_in.fd, out.fd, err.fd);
    text = read_all(out.fd, out_path);
    if (child.signal != 0 || child.exit_code != 0 || text.find("ngspice") == std::string::npos)
      throw std::runtime_error("\"ngspice -v\" did not give a version: " +
                               (child.signal ? "ended by " + signal_name(child.signal)
                                             : "exit code " + std::to_string(child.exit_code)) +
                               "\n" + text + read_all(err.fd, err_path));
  }
  return text;
}

}  // namespace ns::spice
