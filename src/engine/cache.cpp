#include "engine/cache.hpp"

#include <fcntl.h>
#include <sys/stat.h>
#include <openssl/evp.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <cstring>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <mutex>
#include <set>
#include <sstream>
#include <vector>

#include "spice/inline.hpp"

namespace ns::engine {

namespace fs = std::filesystem;

namespace {

// INCLUDE SCAN

struct IncludeRef {
  std::string section;          // the .lib section holding the line, empty at top level
  fs::path target;
  std::string target_section;   // for .lib FILE SECTION, empty for an include
};

struct FileEntry {
  FileStamp stamp;
  std::string digest;
  std::vector<IncludeRef> refs;
};

// The include lines are read by the same reader that writes relative ones
// into decks, so no line that ngspice follows is left out of the key.
std::vector<IncludeRef> scan_refs(const std::string& text, const fs::path& source) {
  using Kind = spice::IncludeLine::Kind;
  std::vector<IncludeRef> refs;
  std::string section;
  std::istringstream lines(text);
  int number = 0;

  for (std::string line; std::getline(lines, line);) {
    ++number;
    std::optional<spice::IncludeLine> read;
    try {
      read = spice::read_include_line(line);
    } catch (const spice::IncludeError& error) {
      throw CacheError(source.string() + " line " + std::to_string(number) + ": " + error.what());
    }
    if (!read) continue;

    auto resolve = [&](const std::string& name) {
      fs::path target = name;
      if (target.is_relative()) target = source.parent_path() / target;
      return target.lexically_normal();
    };
    switch (read->kind) {
      case Kind::include: refs.push_back({section, resolve(read->path), ""}); break;
      case Kind::library: refs.push_back({section, resolve(read->path), read->section}); break;
      case Kind::section_start: section = read->section; break;
      case Kind::section_end: section.clear(); break;
    }
  }
  return refs;
}

// FILE MEMO

std::mutex memo_mutex;
std::map<fs::path, FileEntry> memo;

FileEntry file_entry(const fs::path& path) {
  const auto stamp = stamp_file(path);

  std::lock_guard lock(memo_mutex);
  auto& entry = memo[path];
  if (!entry.digest.empty() && entry.stamp == stamp) return entry;

  std::ifstream in(path, std::ios::binary);
  std::ostringstream bytes;
  bytes << in.rdbuf();
  if (!in) throw CacheError("cannot read included file " + path.string());

  // A file rewritten while it was read is read again at the next lookup.
  entry.stamp = stamp_file(path);
  const auto text = bytes.str();
  entry.digest = stamp == entry.stamp ? sha256_hex(text) : "";
  if (entry.digest.empty()) throw CacheError(path.string() + " changed while it was read");
  entry.refs = scan_refs(text, path);
  return entry;
}

bool valid_key(const std::string& key) {
  return key.size() == 64 &&
         std::all_of(key.begin(), key.end(), [](char c) { return std::isxdigit(static_cast<unsigned char>(c)); });
}

}  // namespace

// DIGEST

std::string sha256_hex(const std::string& bytes) {
  std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context(EVP_MD_CTX_new(), EVP_MD_CTX_free);
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (!context || EVP_DigestInit_ex(context.get(), EVP_sha256(), nullptr) != 1 ||
      EVP_DigestUpdate(context.get(), bytes.data(), bytes.size()) != 1 ||
      EVP_DigestFinal_ex(context.get(), digest, &length) != 1)
    throw CacheError("SHA-256 failed");

  static const char hex[] = "0123456789abcdef";
  std::string text;
  for (unsigned int i = 0; i < length; ++i) {
    text += hex[digest[i] >> 4];
    text += hex[digest[i] & 15];
  }
  return text;
}

fs::path cache_dir_from_env(const fs::path& fallback) {
  const char* value = std::getenv("NODE_SETTLE_CACHE");
  return value && *value ? fs::path(value) : fallback;
}

// ENTRY TEXT

std::string format_entry(const std::string& key, const std::vector<spice::Record>& records) {
  const auto body = spice::format_records(records);
  return "NSCACHE 2 key=" + key + " records=" + std::to_string(records.size()) + " sha256=" + sha256_hex(body) +
         "\n" + body;
}

std::vector<spice::Record> read_entry(const std::string& text, const std::string& key, int expected_records) {
  if (text.empty()) throw CacheError("the entry is empty");
  const auto newline = text.find('\n');
  if (newline == std::string::npos) throw CacheError("the entry has no header line");
  const auto header = text.substr(0, newline);
  const auto body = text.substr(newline + 1);

  std::istringstream words(header);
  std::string magic, version, key_word, count_word, digest_word, extra;
  words >> magic >> version >> key_word >> count_word >> digest_word;
  if (magic != "NSCACHE" || version != "2" || !key_word.starts_with("key=") || !count_word.starts_with("records=") ||
      !digest_word.starts_with("sha256=") || (words >> extra))
    throw CacheError("the header line is not 'NSCACHE 2 key=... records=... sha256=...'");

  if (key_word.substr(4) != key) throw CacheError("the header names key " + key_word.substr(4));
  if (digest_word.substr(7) != sha256_hex(body)) throw CacheError("the records do not match their digest");

  const auto count = count_word.substr(8);
  if (count != std::to_string(expected_records))
    throw CacheError("the header says " + count + " records where the deck states " + std::to_string(expected_records));

  std::vector<spice::Record> records;
  try {
    records = spice::read_records(body);
  } catch (const spice::ParseError& error) {
    throw CacheError(error.what());
  }
  if (static_cast<int>(records.size()) != expected_records)
    throw CacheError("the entry holds " + std::to_string(records.size()) + " records where the deck states " +
                     std::to_string(expected_records));
  return records;
}

// CACHE

Cache::Cache(fs::path dir, std::string setup_tag) : dir_(std::move(dir)), setup_tag_(std::move(setup_tag)) {}

std::string Cache::key(const std::string& deck_text, const fs::path& deck_dir) const {
  return keyed(deck_text, deck_dir).key;
}

KeyedDeck Cache::keyed(const std::string& deck_text, const fs::path& deck_dir) const {
  // Every field is framed by its length behind a scheme name, which changes
  // whenever what a record means changes.
  std::string material = "node-settle key 2";
  auto field = [&material](const std::string& name, const std::string& value) {
    material += "\n" + name + " " + std::to_string(value.size()) + "\n" + value;
  };
  field("setup", setup_tag_);
  field("deck", deck_text);

  KeyedDeck keyed;
  std::set<fs::path> digested;
  std::set<std::pair<fs::path, std::string>> visited;

  // A .lib reference follows only the lines inside its section, and a plain
  // include only the lines outside any section, as ngspice reads them.
  auto follow = [&](auto& self, const IncludeRef& ref) -> void {
    if (!visited.insert({ref.target, ref.target_section}).second) return;
    const auto entry = file_entry(ref.target);
    if (digested.insert(ref.target).second) {
      field("file", entry.digest);
      keyed.files.push_back(entry.stamp);
    }
    for (const auto& child : entry.refs)
      if (child.section == ref.target_section) self(self, child);
  };

  for (const auto& ref : scan_refs(deck_text, fs::absolute(deck_dir) / "deck.sp"))
    if (ref.section.empty()) follow(follow, ref);

  keyed.key = sha256_hex(material);
  return keyed;
}

FileStamp stamp_file(const fs::path& path) {
  struct stat status {};
  if (::stat(path.c_str(), &status) != 0) {
    if (errno == ENOENT) throw CacheError("included file is missing: " + path.string());
    throw CacheError("cannot stat included file " + path.string() + ": " + std::strerror(errno));
  }
  FileStamp stamp;
  stamp.path = path;
  stamp.device = status.st_dev;
  stamp.inode = status.st_ino;
  stamp.size = status.st_size;
  stamp.mtime_ns = status.st_mtim.tv_sec * 1'000'000'000LL + status.st_mtim.tv_nsec;
  stamp.ctime_ns = status.st_ctim.tv_sec * 1'000'000'000LL + status.st_ctim.tv_nsec;
  return stamp;
}

std::string changed_file(const std::vector<FileStamp>& files) {
  for (const auto& file : files) {
    try {
      if (!(stamp_file(file.path) == file)) return file.path.string();
    } catch (const CacheError&) {
      return file.path.string();
    }
  }
  return "";
}

fs::path Cache::result_path(const std::string& key) const {
  if (!valid_key(key)) throw CacheError("not a cache key: " + key);
  return dir_ / (key + ".ns");
}

CacheLookup Cache::load(const std::string& key, int expected_records) const {
  const auto path = result_path(key);
  CacheLookup lookup;
  std::error_code error;
  if (!fs::exists(path, error)) return lookup;

  std::string text;
  const int fd = ::open(path.c_str(), O_RDONLY | O_CLOEXEC);
  if (fd < 0) {
    lookup.damage = "cache entry " + path.string() + " cannot be read: " + std::strerror(errno);
    return lookup;
  }
  char buffer[65536];
  for (;;) {
    const auto got = ::read(fd, buffer, sizeof buffer);
    if (got < 0 && errno == EINTR) continue;
    if (got < 0) {
      lookup.damage = "cache entry " + path.string() + " cannot be read: " + std::strerror(errno);
      ::close(fd);
      return lookup;
    }
    if (got == 0) break;
    text.append(buffer, static_cast<std::size_t>(got));
  }
  ::close(fd);
  try {
    lookup.records = read_entry(text, key, expected_records);
  } catch (const CacheError& damage) {
    lookup.damage = "cache entry " + path.string() + " is damaged: " + damage.what();
  }
  return lookup;
}

void Cache::store(const std::string& key, const std::vector<spice::Record>& records) const {
  static std::atomic<unsigned long> serial{0};
  const auto path = result_path(key);
  std::error_code error;
  fs::create_directories(dir_, error);
  if (error) throw CacheError("cannot create the cache folder " + dir_.string() + ": " + error.message());

  // Host, process and a serial keep temporary names apart when many machines
  // share one cache folder.
  char host[256] = "host";
  ::gethostname(host, sizeof host - 1);
  const auto temporary = dir_ / (key + ".tmp." + host + "." + std::to_string(::getpid()) + "." +
                                 std::to_string(serial++));
  const auto text = format_entry(key, records);
  {
    errno = 0;
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    const int opened = errno;
    out << text;
    if (!out.flush()) {
      const int code = errno ? errno : opened;
      fs::remove(temporary, error);
      throw CacheError("cannot write " + temporary.string() + ": " + (code ? std::strerror(code) : "write failed"));
    }
  }
  fs::rename(temporary, path, error);
  if (error) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    throw CacheError("cannot rename " + temporary.string() + " to " + path.string() + ": " + error.message());
  }
}

void Cache::check_writable() const {
  std::error_code error;
  fs::create_directories(dir_, error);
  if (error) throw CacheError("the cache folder " + dir_.string() + " cannot be created: " + error.message());

  char host[256] = "host";
  ::gethostname(host, sizeof host - 1);
  const auto probe = dir_ / (std::string(".probe.") + host + "." + std::to_string(::getpid()));
  const int fd = ::open(probe.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (fd < 0) throw CacheError("the cache folder " + dir_.string() + " takes no results: " + std::strerror(errno));
  const bool written = ::write(fd, "probe\n", 6) == 6;
  const int code = errno;
  ::close(fd);
  ::unlink(probe.c_str());
  if (!written) throw CacheError("the cache folder " + dir_.string() + " takes no results: " + std::strerror(code));
}

}  // namespace ns::engine
