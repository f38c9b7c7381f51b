#pragma once

#include <algorithm>
#include <atomic>
#include <exception>
#include <optional>
#include <stdexcept>
#include <thread>
#include <vector>

namespace ns::engine {

template <class T>
std::vector<T> run_ordered(std::size_t count, int workers,
                           const std::function<T(std::size_t index, int worker)>& task) {
  if (workers < 1) throw std::invalid_argument("run_ordered needs at least one worker");

  std::vector<std::optional<T>> results(count);
  std::vector<std::exception_ptr> errors(count);
  std::atomic<std::size_t> next{0};

  auto work = [&](int worker) {
    for (std::size_t index = next++; index < count; index = next++) {
      try {
        results[index].emplace(task(index, worker));
      } catch (...) {
        errors[index] = std::current_exception();
      }
    }
  };

  const auto threads = std::min<std::size_t>(static_cast<std::size_t>(workers), count);
  std::vector<std::thread> pool;
  for (std::size_t worker = 1; worker < threads; ++worker) pool.emplace_back(work, static_cast<int>(worker));
  if (count > 0) work(0);
  for (auto& thread : pool) thread.join();

  for (const auto& error : errors)
    if (error) std::rethrow_exception(error);

  std::vector<T> ordered;
  ordered.reserve(count);
  for (auto& result : results) ordered.push_back(std::move(*result));
  return ordered;
}

}  // namespace ns::engine
