#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>

#include "support.hpp"
#include "engine/cache.hpp"

namespace fs = std::filesystem;
using namespace ns::engine;

namespace {

void write(const fs::path& file, const std::string& text) {
  fs::create_directories(file.parent_path());
  std::ofstream(file, std::ios::binary) << text;
}

// Rewrites one byte in place and moves the mtime on, as an edit made later would.
void change_byte(const fs::path& file, std::size_t position, char value) {
  std::fstream stream(file, std::ios::in | std::ios::out | std::ios::binary);
  stream.seekp(static_cast<std::streamoff>(position));
  stream.put(value);
  stream.close();
  fs::last_write_time(file, fs::last_write_time(file) + std::chrono::seconds(2));
}

// deck -> models.spice -> nested/corner.spice -> .lib ../sections.lib tt -> tt_only.spice
void write_kit(const fs::path& root) {
  write(root / "models.spice", "* models\n.include nested/corner.spice\n");
  write(root / "nested/corner.spice", ".param corner_factor=1\n.LIB \"../sections.lib\" tt\n");
  write(root / "sections.lib",
        ".lib tt\n.include tt_only.spice\n.endl tt\n.lib ss\n.include ss_only.spice\n.endl ss\n");
  write(root / "tt_only.spice", ".model nch nmos level=1 vto=0.45\n");
  write(root / "ss_only.spice", ".model nch nmos level=1 vto=0.55\n");
}

const std::string deck = "* deck\n.include models.spice\nv1 a 0 1\n.end\n";
const std::string key_a(64, 'a');
const std::string key_b(64, 'b');

}  // namespace

TEST(Cache, KeyFollowsNestedIncludes) {
  TempDir temp("node_settle_cache_");
  write_kit(temp.path);
  Cache cache(temp.path / "cache");

  const auto first = cache.key(deck, temp.path);
  EXPECT_EQ(first.size(), 64u);
  EXPECT_EQ(cache.key(deck, temp.path), first);
  EXPECT_NE(cache.key(deck + "* one more line\n", temp.path), first);

  change_byte(temp.path / "tt_only.spice", 30, '6');
  const auto after_model = cache.key(deck, temp.path);
  EXPECT_NE(after_model, first);
  EXPECT_EQ(Cache(temp.path / "other").key(deck, temp.path), after_model);

  change_byte(temp.path / "nested/corner.spice", 21, '2');
  EXPECT_NE(cache.key(deck, temp.path), after_model);
}

TEST(Cache, OtherSectionDoesNotMoveTheKey) {
  TempDir temp("node_settle_cache_");
  write_kit(temp.path);
  Cache cache(temp.path / "cache");
  const auto first = cache.key(deck, temp.path);
  change_byte(temp.path / "ss_only.spice", 30, '6');
  EXPECT_EQ(cache.key(deck, temp.path), first);
}

TEST(Cache, MissingIncludedFileFails) {
  TempDir temp("node_settle_cache_");
  write_kit(temp.path);
  Cache cache(temp.path / "cache");
  fs::remove(temp.path / "tt_only.spice");
  EXPECT_THROW(cache.key(deck, temp.path), CacheError);
  EXPECT_THROW(cache.key("* deck\n.inc 'nowhere.spice'\n", temp.path), CacheError);
}

TEST(Cache, StoreAndLoad) {
  TempDir temp("node_settle_cache_");
  Cache cache(temp.path / "cache");
  EXPECT_FALSE(cache.load(key_a));
  cache.store(key_a, "NS tdq=4.18529e-10 cap_q=1\n");
  ASSERT_TRUE(cache.load(key_a));
  EXPECT_EQ(*cache.load(key_a), "NS tdq=4.18529e-10 cap_q=1\n");
  EXPECT_THROW(cache.load("../escape"), CacheError);

  for (const auto& entry : fs::directory_iterator(cache.dir()))
    EXPECT_EQ(entry.path().extension(), ".ns") << entry.path();
}

TEST(Cache, KilledWriteLeavesNoResult) {
  TempDir temp("node_settle_cache_");
  Cache cache(temp.path / "cache");
  write(cache.dir() / (key_b + ".tmp.4242.0"), "NS tdq=4.18");
  EXPECT_FALSE(cache.load(key_b));
}

TEST(Cache, DirectoryFromEnvironment) {
  const char* before = std::getenv("NODE_SETTLE_CACHE");
  const std::optional<std::string> saved = before ? std::optional<std::string>(before) : std::nullopt;

  ::setenv("NODE_SETTLE_CACHE", "/tmp/shared_cache", 1);
  EXPECT_EQ(cache_dir_from_env("build/cache"), fs::path("/tmp/shared_cache"));
  ::setenv("NODE_SETTLE_CACHE", "", 1);
  EXPECT_EQ(cache_dir_from_env("build/cache"), fs::path("build/cache"));
  ::unsetenv("NODE_SETTLE_CACHE");
  EXPECT_EQ(cache_dir_from_env("build/cache"), fs::path("build/cache"));

  if (saved) ::setenv("NODE_SETTLE_CACHE", saved->c_str(), 1);
}

TEST(Cache, Sha256OfKnownText) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}
