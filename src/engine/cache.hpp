#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice/parser.hpp"

namespace ns::engine {

struct CacheError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// What a lookup found: the records, or nothing. A damaged entry is reported
// with its file and reason and treated as missing, so the job runs again and
// its result replaces the entry.
struct CacheLookup {
  std::optional<std::vector<spice::Record>> records;
  std::string damage;   // empty unless an entry was there and could not be used
};

// Where a file stood when its digest went into a key. A result is stored only
// when every file it reached still stands the same after the run.
struct FileStamp {
  std::filesystem::path path;
  unsigned long long device = 0, inode = 0;
  long long size = 0, mtime_ns = 0, ctime_ns = 0;
  bool operator==(const FileStamp&) const = default;
};

struct KeyedDeck {
  std::string key;
  std::vector<FileStamp> files;   // every file the deck reaches
};

// SHA-256 of the simulator set-up tag, the rendered deck and the bytes of
// every file the deck pulls in through .include and .lib, transitively.
// Relative paths resolve against the including file's folder (deck_dir for
// the deck). File digests are memoised for the whole process per path, size
// and mtime.
//
// An entry is a header line "NSCACHE 2 key=K records=N sha256=D" followed by
// N record lines whose SHA-256 is D. It is read back only when the header
// names its own file's key, the digest matches and N is the count the deck
// states.
class Cache {
 public:
  explicit Cache(std::filesystem::path dir, std::string setup_tag = "");

  std::string key(const std::string& deck_text, const std::filesystem::path& deck_dir) const;
  KeyedDeck keyed(const std::string& deck_text, const std::filesystem::path& deck_dir) const;
  CacheLookup load(const std::string& key, int expected_records) const;

  // Written under a temporary name and renamed, so a killed run leaves no
  // result. Throws CacheError with the file and the system's reason.
  void store(const std::string& key, const std::vector<spice::Record>& records) const;

  // Creates the folder and writes and removes a probe file. Throws CacheError
  // with the system's reason when the folder cannot take results.
  void check_writable() const;

  std::filesystem::path result_path(const std::string& key) const;   // <dir>/<key>.ns
  const std::filesystem::path& dir() const { return dir_; }

 private:
  std::filesystem::path dir_;
  std::string setup_tag_;
};

// The text of an entry, and its reading. read_entry throws CacheError naming
// what is wrong.
std::string format_entry(const std::string& key, const std::vector<spice::Record>& records);
std::vector<spice::Record> read_entry(const std::string& text, const std::string& key, int expected_records);

std::string sha256_hex(const std::string& bytes);

// The stamp of a file as it stands now. A missing file throws CacheError.
FileStamp stamp_file(const std::filesystem::path& path);

// The first file whose stamp has changed, or an empty string.
std::string changed_file(const std::vector<FileStamp>& files);

// $NODE_SETTLE_CACHE when set and not empty, otherwise fallback.
std::filesystem::path cache_dir_from_env(const std::filesystem::path& fallback);

}  // namespace ns::engine
