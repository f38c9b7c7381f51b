#include "engine/digest.hpp"

#include <algorithm>
#include <array>
#include <cstdio>
#include <filesystem>
#include <memory>
#include <fstream>
#include <sstream>
#include <tuple>

#include "engine/cache.hpp"
#include "engine/pool.hpp"
#include "spice/kit.hpp"

namespace ns::engine {

namespace fs = std::filesystem;

namespace {

std::string describe(const std::string& role) {
  if (role == "config") return "configuration file";
  if (role == "deck") return "deck template";
  if (role == "netlist") return "cell netlist";
  if (role == "header") return "kit header Liberty";
  if (role == "models") return "model library";
  if (role == "model") return "model file";
  if (role == "setup") return "ngspice start-up file";
  if (role == "toolchain") return "toolchain";
  return "source file";
}

fs::path normal_absolute(const fs::path& path) {
  auto normal = fs::absolute(path).lexically_normal();
  if (normal.has_relative_path() && normal.filename().empty()) normal = normal.parent_path();
  return normal;
}

// The files a text reaches through .include and .lib, transitively, as the cache key follows them.
std::vector<FileStamp> reached_files(const std::string& text, const fs::path& folder, const std::string& what) {
  try {
    return Cache(fs::path()).keyed(text, folder).files;
  } catch (const CacheError& error) {
    throw DigestError(what + ": " + error.what());
  }
}

// The files below `folder` that git tracks, as absolute paths. Not being in a git checkout is an error.
std::vector<fs::path> tracked_files(const fs::path& folder) {
  const auto command = "git -C '" + folder.string() + "' ls-files -z --full-name -- . 2>&1";
  std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen(command.c_str(), "r"), pclose);
  if (!pipe) throw DigestError("cannot run git ls-files in " + folder.string());
  std::string output;
  std::array<char, 4096> buffer{};
  for (std::size_t count; (count = fread(buffer.data(), 1, buffer.size(), pipe.get())) > 0;) output.append(buffer.data(), count);
  const int status = pclose(pipe.release());
  if (status != 0) throw DigestError("git ls-files failed in " + folder.string() + ": " + output);

  // --full-name gives paths from the top of the checkout.
  const auto top_command = "git -C '" + folder.string() + "' rev-parse --show-toplevel 2>/dev/null";
  std::unique_ptr<FILE, int (*)(FILE*)> top_pipe(popen(top_command.c_str(), "r"), pclose);
  std::string top;
  if (top_pipe)
    for (std::size_t count; (count = fread(buffer.data(), 1, buffer.size(), top_pipe.get())) > 0;) top.append(buffer.data(), count);
  while (!top.empty() && (top.back() == '\n' || top.back() == '\r')) top.pop_back();
  if (top.empty()) throw DigestError("cannot find the top of the git checkout of " + folder.string());

  std::vector<fs::path> files;
  for (std::size_t start = 0; start < output.size();) {
    const auto end = output.find('\0', start);
    const auto name = output.substr(start, end == std::string::npos ? std::string::npos : end - start);
    if (!name.empty()) files.push_back(fs::path(top) / name);
    if (end == std::string::npos) break;
    start = end + 1;
  }
  return files;
}

std::string include_line(const fs::path& file) { return ".include \"" + fs::absolute(file).string() + "\"\n"; }

class InputList {
 public:
  explicit InputList(const fs::path& root) : root_(normal_absolute(root)) {}

  // Paths inside the root are kept relative to it, so two clones of one commit agree.
  std::string shown(const fs::path& file) const {
    const auto absolute = normal_absolute(file);
    const auto relative = absolute.lexically_relative(root_);
    if (!relative.empty() && *relative.begin() != "..") return relative.generic_string();
    return absolute.generic_string();
  }

  void add_file(const std::string& role, const fs::path& file, const std::string& owner = "") {
    const auto name = shown(file);
    const auto what = "the " + describe(role) + " " + name + (owner.empty() ? "" : " (" + owner + ")");

    std::error_code error;
    const auto status = fs::status(file, error);
    if (error && error != std::errc::no_such_file_or_directory)
      throw DigestError("cannot read " + what + ": " + error.message());
    if (!fs::exists(status)) throw DigestError(what + " is missing");
    if (!fs::is_regular_file(status)) throw DigestError(what + " is not a file");

    std::ifstream in(file, std::ios::binary);
    std::ostringstream bytes;
    bytes << in.rdbuf();
    if (!in) throw DigestError("cannot read " + what);
    inputs_.push_back({role, name, sha256_hex(bytes.str())});
  }

  // The files of a folder that git tracks, so a file that patch or an editor leaves beside them
  // (which a clean clone lacks) cannot change the digest. Their bytes are read from the tree.
  void add_tree(const std::string& role, const fs::path& folder) {
    std::error_code error;
    if (!fs::is_directory(folder, error))
      throw DigestError("the folder " + shown(folder) + " of the " + describe(role) + "s is missing");
    const auto listed = tracked_files(folder);
    if (listed.empty()) throw DigestError("git tracks no " + describe(role) + " in " + shown(folder));
    for (const auto& file : listed) add_file(role, file);
  }

  void add_value(const std::string& role, const std::string& name, const std::string& sha256) {
    inputs_.push_back({role, name, sha256});
  }

  // Sorted, so the order of a directory listing cannot change the digest.
  std::vector<DigestInput> sorted() const {
    auto inputs = inputs_;
    auto order = [](const DigestInput& input) { return std::tie(input.role, input.path); };
    std::sort(inputs.begin(), inputs.end(), [&](const auto& a, const auto& b) { return order(a) < order(b); });
    inputs.erase(std::unique(inputs.begin(), inputs.end(),
                             [&](const auto& a, const auto& b) { return order(a) == order(b); }),
                 inputs.end());
    return inputs;
  }

 private:
  fs::path root_;
  std::vector<DigestInput> inputs_;
};

}  // namespace

std::vector<DigestInput> digest_inputs(const Config& config) {
  const auto& root = config.root;
  InputList inputs(root);

  // CONFIGURATION, TEMPLATES AND SOURCES
  for (const auto& file : config.files) inputs.add_file("config", file);
  inputs.add_tree("deck", root / "decks");
  inputs.add_tree("source", root / "src");
  inputs.add_file("source", root / "CMakeLists.txt");
  inputs.add_file("source", root / "Makefile");

  // The compiler and the build type make the arithmetic that turns records into figures.
  inputs.add_value("toolchain", "compiler", sha256_hex(std::string("compiler ") + __VERSION__ + "\nbuild type " +
                                                       NODE_SETTLE_BUILD_TYPE));

  // CELL NETLISTS
  // A netlist's own includes reach ngspice too, so they are followed as the cache key follows them.
  for (const auto& cell : config.cells) {
    const auto netlist = root / cell.netlist;
    const auto owner = "cell " + cell.tag;
    inputs.add_file("netlist", netlist, owner);
    for (const auto& file : reached_files(include_line(netlist), root, "a file included by the netlist of " + owner))
      inputs.add_file("netlist", file.path, owner);
  }

  // KIT
  inputs.add_file("header", config.header_lib());
  const auto library = config.model_lib();
  inputs.add_file("models", library);
  for (const auto& corner : config.corners) {
    const auto where = "section " + corner.process + " of " + library.string() + " (corner " + corner.name + ")";
    std::string section;
    try {
      section = spice::section_text(library, corner.process);
    } catch (const std::exception& error) {
      throw DigestError("the model files of " + where + ": " + error.what());
    }
    for (const auto& file : reached_files(section, library.parent_path(), "a model file reached from " + where))
      inputs.add_file("model", file.path, corner.name);
  }

  // NGSPICE SET-UP
  PoolOptions options;
  options.work_root = root / "build" / "run";
  options.scripts_dir = root / "config" / "ngspice";
  inputs.add_file("setup", options.scripts_dir / "spinit");
  try {
    inputs.add_value("setup", "ngspice", setup_tag(options));
  } catch (const std::exception& error) {
    throw DigestError(std::string("the ngspice set-up tag: ") + error.what());
  }

  return inputs.sorted();
}

std::string input_digest(const std::vector<DigestInput>& inputs) {
  std::string material = "node-settle inputs 1\n";
  for (const auto& input : inputs)
    material += input.role + ' ' + input.sha256 + ' ' + std::to_string(input.path.size()) + ' ' + input.path + '\n';
  return sha256_hex(material);
}

std::string input_digest(const Config& config) { return input_digest(digest_inputs(config)); }

std::string sources_digest(const std::vector<DigestInput>& inputs) {
  std::vector<const DigestInput*> sources;
  for (const auto& input : inputs)
    if (input.role == "source") sources.push_back(&input);
  std::sort(sources.begin(), sources.end(), [](const auto* a, const auto* b) { return a->path < b->path; });
  std::string material;
  for (const auto* input : sources) material += input->sha256 + ' ' + input->path + '\n';
  return sha256_hex(material);
}

std::string format_inputs(const std::vector<DigestInput>& inputs) {
  std::string text;
  for (const auto& input : inputs) {
    auto role = input.role;
    role.resize(std::max<std::size_t>(role.size(), 7), ' ');
    text += role + ' ' + input.sha256 + ' ' + input.path + '\n';
  }
  return text;
}

}  // namespace ns::engine
