#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>

namespace ns::engine {

struct CacheError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// SHA-256 of the rendered deck followed by the bytes of every file it pulls
// in through .include and .lib, transitively. Relative paths resolve against
// the including file's folder (the deck's own folder for the deck). File
// digests are memoised for the whole process per path, size and mtime.
class Cache {
 public:
  explicit Cache(std::filesystem::path dir);

  std::string key(const std::string& deck_text, const std::filesystem::path& deck_dir) const;
  std::optional<std::string> load(const std::string& key) const;
  // Written under a temporary name and renamed, so a killed run leaves no result.
  void store(const std::string& key, const std::string& text) const;

  std::filesystem::path result_path(const std::string& key) const;   // <dir>/<key>.ns
  const std::filesystem::path& dir() const { return dir_; }

 private:
  std::filesystem::path dir_;
};

std::string sha256_hex(const std::string& bytes);

// $NODE_SETTLE_CACHE when set and not empty, otherwise fallback.
std::filesystem::path cache_dir_from_env(const std::filesystem::path& fallback);

}  // namespace ns::engine
