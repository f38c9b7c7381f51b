#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace ns::spice {

struct IncludeError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One dot line that pulls in a file or opens or closes a library section,
// read as ngspice reads it: the keyword in any case, any keyword that begins
// with .inc as an include, a path in single or double quotes or bare, and
// whatever follows the path (a section name, or a ; or $ comment).
struct IncludeLine {
  enum class Kind { include, library, section_start, section_end };
  Kind kind = Kind::include;
  std::string path;      // include and library
  std::string section;   // library and section_start, lower case
};

// Nothing for any other line. A line that names no file throws IncludeError.
std::optional<IncludeLine> read_include_line(const std::string& line);

// Replaces every include and ".lib FILE SECTION" line whose path is relative
// by the text it names (for .lib, the lines of that section), resolved against
// the folder of the file that holds the line, recursively. Absolute paths stay
// as they are. The text of `source` is written into decks that run in another
// folder, so a relative path would otherwise resolve against the run folder. A
// missing file, a missing section or an include cycle throws IncludeError
// naming the file and line.
std::string inline_relative_includes(const std::string& text, const std::filesystem::path& source);

// The file and line that a line of expanded text comes from. A line that an
// include was replaced by becomes a comment and keeps the include's origin.
struct LineOrigin {
  std::filesystem::path file;
  int line = 0;
};

// Text with the origin of each of its lines, in order.
struct MappedText {
  std::string text;
  std::vector<LineOrigin> origins;
};

// inline_relative_includes with the origin of every line. With
// absolute_too, absolute paths are replaced by their text as well, so the
// result holds every line that ngspice would read for the text.
MappedText expand_includes(const std::string& text, const std::filesystem::path& source, bool absolute_too);

}  // namespace ns::spice
