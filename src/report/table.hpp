#pragma once

#include <string>
#include <vector>

namespace ns::report {

enum class Align { left, right, center };

struct Column {
  std::string title;
  Align align = Align::left;
};

// Cells are text; numbers are formatted by the caller (format_fixed).
class Table {
 public:
  explicit Table(std::vector<Column> columns);

  void add_row(std::vector<std::string> cells);   // throws std::invalid_argument on a wrong width

  const std::vector<Column>& columns() const { return columns_; }
  const std::vector<std::vector<std::string>>& rows() const { return rows_; }

  std::string markdown() const;
  std::string csv() const;

 private:
  std::vector<Column> columns_;
  std::vector<std::vector<std::string>> rows_;
};

// Fixed-point text such as "417.60"; a non-finite value or a count of
// decimals outside 0..17 throws std::invalid_argument.
std::string format_fixed(double value, int decimals);

}  // namespace ns::report
