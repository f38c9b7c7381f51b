#include "report/table.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace ns::report {

namespace {

// Characters as shown, so a UTF-8 symbol counts once when padding
std::size_t shown_width(const std::string& text) {
  return static_cast<std::size_t>(std::count_if(text.begin(), text.end(), [](char c) {
    return (static_cast<unsigned char>(c) & 0xC0) != 0x80;
  }));
}

std::string markdown_cell(const std::string& text) {
  std::string cell;
  for (char c : text) {
    if (c == '\n' || c == '\r') {
      throw std::invalid_argument("Markdown table cell holds a line break: " + text);
    }
    if (c == '|') cell += '\\';
    cell += c;
  }
  return cell;
}

std::string padded(const std::string& text, std::size_t width, Align align) {
  std::size_t gap = width - std::min(width, shown_width(text));
  switch (align) {
    case Align::right:
      return std::string(gap, ' ') + text;
    case Align::center:
      return std::string(gap / 2, ' ') + text + std::string(gap - gap / 2, ' ');
    case Align::left:
      break;
  }
  return text + std::string(gap, ' ');
}

std::string rule(std::size_t width, Align align) {
  switch (align) {
    case Align::right:
      return std::string(width - 1, '-') + ":";
    case Align::center:
      return ":" + std::string(width - 2, '-') + ":";
    case Align::left:
      break;
  }
  return std::string(width, '-');
}

std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"\r\n") == std::string::npos) return text;
  std::string field = "\"";
  for (char c : text) {
    if (c == '"') field += '"';
    field += c;
  }
  return field + "\"";
}

}  // namespace

Table::Table(std::vector<Column> columns) : columns_(std::move(columns)) {
  if (columns_.empty()) throw std::invalid_argument("a table needs at least one column");
}

void Table::add_row(std::vector<std::string> cells) {
  if (cells.size() != columns_.size()) {
    throw std::invalid_argument("table row has " + std::to_string(cells.size()) +
                                " cells for " + std::to_string(columns_.size()) + " columns");
  }
  rows_.push_back(std::move(cells));
}

std::string Table::markdown() const {
  // ESCAPE AND SIZE
  std::vector<std::string> titles;
  std::vector<std::vector<std::string>> body;
  std::vector<std::size_t> widths;
  for (const Column& column : columns_) {
    titles.push_back(markdown_cell(column.title));
    widths.push_back(std::max<std::size_t>(3, shown_width(titles.back())));
  }
  for (const auto& row : rows_) {
    std::vector<std::string> cells;
    for (std::size_t i = 0; i < row.size(); ++i) {
      cells.push_back(markdown_cell(row[i]));
      widths[i] = std::max(widths[i], shown_width(cells.back()));
    }
    body.push_back(std::move(cells));
  }

  // WRITE
  auto line = [&](const std::vector<std::string>& cells, bool is_rule) {
    std::string text = "|";
    for (std::size_t i = 0; i < cells.size(); ++i) {
      Align align = columns_[i].align;
      text += " " + (is_rule ? rule(widths[i], align) : padded(cells[i], widths[i], align)) + " |";
    }
    return text + "\n";
  };

  std::string text = line(titles, false) + line(titles, true);
  for (const auto& cells : body) text += line(cells, false);
  return text;
}

// Records end in LF rather than the CRLF of RFC 4180, so committed reports
// diff cleanly; quoting follows the RFC.
std::string Table::csv() const {
  auto line = [](const auto& cells) {
    std::string text;
    for (std::size_t i = 0; i < cells.size(); ++i) {
      if (i > 0) text += ',';
      text += csv_field(cells[i]);
    }
    return text + "\n";
  };

  std::vector<std::string> titles;
  for (const Column& column : columns_) titles.push_back(column.title);
  std::string text = line(titles);
  for (const auto& row : rows_) text += line(row);
  return text;
}

std::string format_fixed(double value, int decimals) {
  if (!std::isfinite(value)) throw std::invalid_argument("cannot format a non-finite value");
  if (decimals < 0 || decimals > 17) {
    throw std::invalid_argument("decimals " + std::to_string(decimals) + " outside 0..17");
  }

  int size = std::snprintf(nullptr, 0, "%.*f", decimals, value);
  std::string text(static_cast<std::size_t>(size), '\0');
  std::snprintf(text.data(), text.size() + 1, "%.*f", decimals, value);

  // A small negative value rounds to "-0.00", which reads as a sign error
  if (text.front() == '-' && text.find_first_not_of("-0.") == std::string::npos) text.erase(0, 1);
  return text;
}

}  // namespace ns::report
