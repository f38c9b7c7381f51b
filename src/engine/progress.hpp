#pragma once

#include <cstddef>
#include <mutex>
#include <string>

namespace ns::engine {

// "stage: 3/12 jobs, 2 cached, 0 failed" on one rewritten stderr line.
class Progress {
 public:
  Progress(std::string stage, std::size_t total, bool enabled);
  void done(bool cache_hit, bool failed);
  void skip();   // a task with nothing to run leaves the total
  void finish();

 private:
  void draw(bool failed_now);
  std::mutex mutex_;
  std::string stage_;
  std::size_t total_, done_ = 0, hits_ = 0, failed_ = 0;
  bool enabled_;
};

}  // namespace ns::engine
