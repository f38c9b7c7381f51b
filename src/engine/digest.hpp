#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "config.hpp"

namespace ns::engine {

struct DigestError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct DigestInput {
  std::string role;     // config, deck, netlist, header, models, model, setup, source or toolchain
  std::string path;     // relative to the project root inside it, absolute outside
  std::string sha256;   // of the file's bytes; for the set-up tag, the tag itself
};

// Every input the results of a configuration depend on, sorted by role and
// path: the configuration files, the templates and sources that git tracks
// (decks/, src/, CMakeLists.txt, Makefile), the cell netlists, the kit header,
// model library and every model file each corner's section reaches, the
// ngspice set-up, and the compiler with the build type. A missing input, or a
// tree that is not a git checkout, throws DigestError naming it. The
// cache is neither read nor written, but "ngspice -v" runs once in a scratch
// folder below <root>/build/run for the set-up tag.
std::vector<DigestInput> digest_inputs(const Config& config);

// SHA-256 of "node-settle inputs 1\n" followed by one line per input,
// "<role> <sha256> <length of path> <path>\n", in the order given.
std::string input_digest(const std::vector<DigestInput>& inputs);
std::string input_digest(const Config& config);

// SHA-256 of "<sha256> <path>\n" for each input of role source (the tracked files under src/,
// CMakeLists.txt and Makefile), in path order: what cmake/source_digest.cmake computes when the
// binary is built, so the two agree exactly when the binary was built from the tree's sources.
std::string sources_digest(const std::vector<DigestInput>& inputs);

// One line per input: role, SHA-256 and path.
std::string format_inputs(const std::vector<DigestInput>& inputs);

}  // namespace ns::engine
