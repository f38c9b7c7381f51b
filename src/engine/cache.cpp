#include "engine/cache.hpp"

#include <openssl/evp.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <mutex>
#include <set>
#include <sstream>
#include <vector>

namespace ns::engine {

namespace fs = std::filesystem;

namespace {

// INCLUDE SCAN

struct IncludeRef {
  std::string section;          // the .lib section holding the line, empty at top level
  fs::path target;
  std::string target_section;   // for .lib FILE SECTION, empty for .include
};

struct FileEntry {
  std::uintmax_t size = 0;
  fs::file_time_type mtime;
  std::string digest;
  std::vector<IncludeRef> refs;
};

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// Words of a SPICE line, where a quoted path may hold blanks.
std::vector<std::string> spice_words(const std::string& line) {
  std::vector<std::string> words;
  std::size_t i = 0;
  while (i < line.size()) {
    while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
    if (i >= line.size()) break;
    if (line[i] == '"' || line[i] == '\'') {
      const char quote = line[i];
      const auto close = line.find(quote, i + 1);
      if (close == std::string::npos) {
        words.push_back(line.substr(i + 1));
        break;
      }
      words.push_back(line.substr(i + 1, close - i - 1));
      i = close + 1;
    } else {
      const auto start = i;
      while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i]))) ++i;
      words.push_back(line.substr(start, i - start));
    }
  }
  return words;
}

std::vector<IncludeRef> scan_refs(const std::string& text, const fs::path& folder) {
  std::vector<IncludeRef> refs;
  std::string section;
  std::istringstream lines(text);

  for (std::string line; std::getline(lines, line);) {
    const auto start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] != '.') continue;
    const auto words = spice_words(line.substr(start));
    const auto keyword = lower(words[0]);

    auto resolve = [&](const std::string& name) {
      fs::path target = name;
      if (target.is_relative()) target = folder / target;
      return target.lexically_normal();
    };

    if ((keyword == ".include" || keyword == ".inc") && words.size() >= 2) {
      refs.push_back({section, resolve(words[1]), ""});
    } else if (keyword == ".lib" && words.size() >= 3) {
      refs.push_back({section, resolve(words[1]), lower(words[2])});
    } else if (keyword == ".lib" && words.size() == 2) {
      section = lower(words[1]);
    } else if (keyword == ".endl") {
      section.clear();
    }
  }
  return refs;
}

// FILE MEMO

std::mutex memo_mutex;
std::map<fs::path, FileEntry> memo;

FileEntry file_entry(const fs::path& path) {
  std::error_code error;
  const auto size = fs::file_size(path, error);
  if (error) throw CacheError("included file is missing: " + path.string());
  const auto mtime = fs::last_write_time(path, error);
  if (error) throw CacheError("cannot stat included file " + path.string());

  std::lock_guard lock(memo_mutex);
  auto& entry = memo[path];
  if (!entry.digest.empty() && entry.size == size && entry.mtime == mtime) return entry;

  std::ifstream in(path, std::ios::binary);
  std::ostringstream bytes;
  bytes << in.rdbuf();
  if (!in) throw CacheError("cannot read included file " + path.string());

  const auto text = bytes.str();
  entry.size = size;
  entry.mtime = mtime;
  entry.digest = sha256_hex(text);
  entry.refs = scan_refs(text, path.parent_path());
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

// CACHE

Cache::Cache(fs::path dir) : dir_(std::move(dir)) {}

std::string Cache::key(const std::string& deck_text, const fs::path& deck_dir) const {
  std::string material = deck_text;
  std::set<fs::path> digested;
  std::set<std::pair<fs::path, std::string>> visited;

  // A .lib reference follows only the lines inside its section, and a plain
  // include only the lines outside any section, as ngspice reads them.
  auto follow = [&](auto& self, const IncludeRef& ref) -> void {
    if (!visited.insert({ref.target, ref.target_section}).second) return;
    const auto entry = file_entry(ref.target);
    if (digested.insert(ref.target).second) material += "\n" + entry.digest;
    for (const auto& child : entry.refs)
      if (child.section == ref.target_section) self(self, child);
  };

  for (const auto& ref : scan_refs(deck_text, fs::absolute(deck_dir)))
    if (ref.section.empty()) follow(follow, ref);

  return sha256_hex(material);
}

fs::path Cache::result_path(const std::string& key) const {
  if (!valid_key(key)) throw CacheError("not a cache key: " + key);
  return dir_ / (key + ".ns");
}

std::optional<std::string> Cache::load(const std::string& key) const {
  const auto path = result_path(key);
  std::ifstream in(path, std::ios::binary);
  if (!in) {
    if (fs::exists(path)) throw CacheError("cannot read cached result " + path.string());
    return std::nullopt;
  }
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void Cache::store(const std::string& key, const std::string& text) const {
  static std::atomic<unsigned long> serial{0};
  const auto path = result_path(key);
  fs::create_directories(dir_);

  // Host, process and a serial keep temporary names apart when many machines
  // share one cache folder.
  char host[256] = "host";
  ::gethostname(host, sizeof host - 1);
  const auto temporary = dir_ / (key + ".tmp." + host + "." + std::to_string(::getpid()) + "." +
                                 std::to_string(serial++));
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << text;
    if (!out.flush()) {
      std::error_code ignored;
      fs::remove(temporary, ignored);
      throw CacheError("cannot write " + temporary.string());
    }
  }
  fs::rename(temporary, path);
}

}  // namespace ns::engine
