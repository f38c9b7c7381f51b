#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "spice/inline.hpp"

namespace ns::spice {

// One statement of SPICE text as ngspice reads it: continuation lines joined, comment lines
// and blank lines left out, and an inline comment ($ or // after a blank, or ;) cut off. It
// keeps the origin of its first line.
struct Statement {
  LineOrigin origin;
  std::string text;
};

std::vector<Statement> statements_of(const MappedText& text);

// One line up to its inline comment.
std::string without_comment(const std::string& line);

// A name given a value in a statement: "w" and "l" in "x1 a b sub w=1 l = {2*k}", in lower
// case, with the offset of its first character. An = inside braces, quotes or parentheses, or
// one of ==, <=, >= and != is no assignment.
struct Assignment {
  std::string name;
  std::size_t position = 0;
};

std::vector<Assignment> assignments_of(const std::string& statement);

// The blank-separated words of a statement, and its first word in lower case.
std::vector<std::string> statement_words(const std::string& statement);
std::string keyword_of(const std::string& statement);

std::string lower_case(std::string text);

}  // namespace ns::spice
