#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>

#include "support.hpp"
#include "engine/cache.hpp"

namespace fs = std::filesystem;
using namespace ns::engine;

namespace {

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
  write_file(root / "models.spice", "* models\n.include nested/corner.spice\n");
  write_file(root / "nested/corner.spice", ".param corner_factor=1\n.LIB \"../sections.lib\" tt\n");
  write_file(root / "sections.lib",
        ".lib tt\n.include tt_only.spice\n.endl tt\n.lib ss\n.include ss_only.spice\n.endl ss\n");
  write_file(root / "tt_only.spice", ".model nch nmos level=1 vto=0.45\n");
  write_file(root / "ss_only.spice", ".model nch nmos level=1 vto=0.55\n");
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

std::vector<ns::spice::Record> two_records() {
  return ns::spice::read_records("NS point=0 tdq=4.18529e-10 cap=1\nNS point=1 tdq= cap=0\n");
}

std::string read_text(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// The damage a lookup reports after `edit` rewrites the stored entry of key_a.
std::string damage_after(const std::function<std::string(const std::string&)>& edit, int expected = 2) {
  TempDir temp("node_settle_cache_damage_");
  Cache cache(temp.path / "cache");
  cache.store(key_a, two_records());
  const auto path = cache.result_path(key_a);
  const auto text = read_text(path);
  write_file(path, edit(text));
  const auto lookup = cache.load(key_a, expected);
  EXPECT_FALSE(lookup.records) << "a damaged entry was read back";
  EXPECT_NE(lookup.damage.find(path.string()), std::string::npos) << lookup.damage;
  return lookup.damage;
}

TEST(Cache, StoreAndLoad) {
  TempDir temp("node_settle_cache_");
  Cache cache(temp.path / "cache");
  EXPECT_FALSE(cache.load(key_a, 2).records);
  EXPECT_TRUE(cache.load(key_a, 2).damage.empty());
  cache.store(key_a, two_records());
  const auto lookup = cache.load(key_a, 2);
  ASSERT_TRUE(lookup.records);
  ASSERT_EQ(lookup.records->size(), 2u);
  EXPECT_EQ((*lookup.records)[0].values, two_records()[0].values);
  EXPECT_EQ((*lookup.records)[1].values, two_records()[1].values);
  EXPECT_TRUE(lookup.damage.empty());
  EXPECT_THROW(cache.load("../escape", 2), CacheError);

  for (const auto& entry : fs::directory_iterator(cache.dir()))
    EXPECT_EQ(entry.path().extension(), ".ns") << entry.path();
}

TEST(Cache, EntryCarriesKeyCountAndDigest) {
  const auto text = format_entry(key_a, two_records());
  EXPECT_EQ(text.substr(0, text.find('\n')),
            "NSCACHE 2 key=" + key_a + " records=2 sha256=" + sha256_hex(text.substr(text.find('\n') + 1)));
  EXPECT_EQ(read_entry(text, key_a, 2).size(), 2u);
}

// DAMAGED ENTRIES

TEST(Cache, CutEntryIsAMiss) {
  const auto damage = damage_after([](const std::string& text) { return text.substr(0, text.rfind("NS ")); });
  EXPECT_NE(damage.find("digest"), std::string::npos) << damage;
}

TEST(Cache, ChangedExponentIsAMiss) {
  const auto damage = damage_after([](const std::string& text) {
    auto changed = text;
    changed.replace(changed.find("e-10"), 4, "e-09");
    return changed;
  });
  EXPECT_NE(damage.find("digest"), std::string::npos) << damage;
}

TEST(Cache, EmptyEntryIsAMiss) {
  const auto damage = damage_after([](const std::string&) { return std::string(); });
  EXPECT_NE(damage.find("empty"), std::string::npos) << damage;
}

TEST(Cache, EntryUnderAnotherKeyIsAMiss) {
  const auto damage = damage_after([](const std::string& text) {
    auto changed = text;
    changed.replace(changed.find(key_a), key_a.size(), key_b);
    return changed;
  });
  EXPECT_NE(damage.find("names key"), std::string::npos) << damage;
}

TEST(Cache, OldFormatWithoutHeaderIsAMiss) {
  const auto damage = damage_after([](const std::string& text) { return text.substr(text.find('\n') + 1); });
  EXPECT_NE(damage.find("header"), std::string::npos) << damage;
}

// A consistent entry whose count is not the deck's, in both directions.
TEST(Cache, CountOtherThanTheDeckStatesIsAMiss) {
  EXPECT_NE(damage_after([](const std::string& text) { return text; }, 3).find("deck states 3"), std::string::npos);
  EXPECT_NE(damage_after([](const std::string& text) { return text; }, 1).find("deck states 1"), std::string::npos);
}

TEST(Cache, HeaderCountThatDisagreesWithTheRecordsIsAMiss) {
  TempDir temp("node_settle_cache_");
  std::vector<ns::spice::Record> three = two_records();
  three.push_back(three.front());
  auto text = format_entry(key_a, three);
  text.replace(text.find("records=3"), 9, "records=2");
  EXPECT_THROW(read_entry(text, key_a, 2), CacheError);
}

TEST(Cache, GarbledRecordIsAMiss) {
  auto body = std::string("NS point=0 tdq=4.1x8e-10 cap=1\nNS point=1 tdq= cap=0\n");
  const auto text = "NSCACHE 2 key=" + key_a + " records=2 sha256=" + sha256_hex(body) + "\n" + body;
  try {
    read_entry(text, key_a, 2);
    ADD_FAILURE() << "a garbled record was read";
  } catch (const CacheError& error) {
    EXPECT_NE(std::string(error.what()).find("bad number"), std::string::npos) << error.what();
  }
}

TEST(Cache, KilledWriteLeavesNoResult) {
  TempDir temp("node_settle_cache_");
  Cache cache(temp.path / "cache");
  write_file(cache.dir() / (key_b + ".tmp.4242.0"), "NS tdq=4.18");
  EXPECT_FALSE(cache.load(key_b, 1).records);
}

// SET-UP AND FOLDER

TEST(Cache, SetupTagMovesTheKey) {
  TempDir temp("node_settle_cache_");
  write_kit(temp.path);
  const auto plain = Cache(temp.path / "cache").key(deck, temp.path);
  const auto first = Cache(temp.path / "cache", "ngspice-45 spinit A").key(deck, temp.path);
  const auto second = Cache(temp.path / "cache", "ngspice-45 spinit B").key(deck, temp.path);
  EXPECT_NE(first, plain);
  EXPECT_NE(first, second);
  EXPECT_EQ(Cache(temp.path / "other", "ngspice-45 spinit A").key(deck, temp.path), first);
}

// Root may write anywhere, so the folder that takes no results is one below a plain file.
TEST(Cache, FolderThatTakesNoResultsGivesTheReason) {
  TempDir temp("node_settle_cache_");
  write_file(temp.path / "plain_file", "not a folder\n");
  Cache cache(temp.path / "plain_file" / "cache");
  try {
    cache.check_writable();
    ADD_FAILURE() << "no error";
  } catch (const CacheError& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find((temp.path / "plain_file" / "cache").string()), std::string::npos) << message;
    EXPECT_NE(message.find("Not a directory"), std::string::npos) << message;
  }
  try {
    cache.store(key_a, two_records());
    ADD_FAILURE() << "no error";
  } catch (const CacheError& error) {
    EXPECT_NE(std::string(error.what()).find("Not a directory"), std::string::npos) << error.what();
  }
  EXPECT_NO_THROW(Cache(temp.path / "fresh" / "cache").check_writable());
  EXPECT_TRUE(fs::is_directory(temp.path / "fresh" / "cache"));
  EXPECT_TRUE(fs::is_empty(temp.path / "fresh" / "cache"));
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
