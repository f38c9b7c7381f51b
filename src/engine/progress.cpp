#include "engine/progress.hpp"

#include <unistd.h>

#include <cstdio>

namespace ns::engine {

Progress::Progress(std::string stage, std::size_t total, bool enabled)
    : stage_(std::move(stage)), total_(total), enabled_(enabled) {}

void Progress::done(bool cache_hit, bool failed) {
  std::lock_guard lock(mutex_);
  ++done_;
  if (cache_hit) ++hits_;
  if (failed) ++failed_;
  draw(failed);
}

void Progress::skip() {
  std::lock_guard lock(mutex_);
  if (total_ > 0) --total_;
}

void Progress::finish() {
  std::lock_guard lock(mutex_);
  if (!enabled_) return;
  if (isatty(STDERR_FILENO)) std::fputc('\n', stderr);
  enabled_ = false;
}

void Progress::draw(bool failed_now) {
  if (!enabled_) return;

  // A terminal gets one rewritten line. A log file gets a line per tenth of
  // the stage and per failure, so CI output stays short.
  if (isatty(STDERR_FILENO)) {
    std::fprintf(stderr, "\r%s: %zu/%zu jobs, %zu cached, %zu failed\x1b[K", stage_.c_str(), done_,
                 total_, hits_, failed_);
  } else {
    const auto step = total_ >= 10 ? total_ / 10 : 1;
    if (done_ % step != 0 && done_ != total_ && !failed_now) return;
    std::fprintf(stderr, "%s: %zu/%zu jobs, %zu cached, %zu failed\n", stage_.c_str(), done_, total_,
                 hits_, failed_);
  }
  std::fflush(stderr);
}

}  // namespace ns::engine
