#include "report/ranking.hpp"

#include "report/table.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <string>

namespace ns::report {

Ranking rank_least_first(const std::vector<Ranked>& entries, int decimals) {
  if (entries.empty()) throw RankError("nothing to rank");
  if (decimals < 0 || decimals > 17) throw RankError("ranking decimals must lie between 0 and 17");
  std::set<std::string> names;
  for (const auto& entry : entries) {
    if (!std::isfinite(entry.value)) throw RankError(entry.name + " has no finite value to rank");
    if (!names.insert(entry.name).second) throw RankError(entry.name + " is ranked twice");
  }

  // Ties are decided on the printed text, so the report never orders two values that look equal.
  auto step = [decimals](double value) { return std::stod(format_fixed(value, decimals)); };
  auto sorted = entries;
  std::stable_sort(sorted.begin(), sorted.end(),
                   [&](const Ranked& a, const Ranked& b) { return step(a.value) < step(b.value); });

  Ranking ranking;
  for (const auto& entry : sorted) {
    if (ranking.places.empty() || step(ranking.places.back().front().value) != step(entry.value))
      ranking.places.emplace_back();
    ranking.places.back().push_back(entry);
  }
  return ranking;
}

std::string order_text(const Ranking& ranking, int decimals) {
  std::string text;
  for (std::size_t p = 0; p < ranking.places.size(); ++p) {
    if (p > 0) text += " < ";
    for (std::size_t k = 0; k < ranking.places[p].size(); ++k) {
      if (k > 0) text += " = ";
      text += ranking.places[p][k].name;
      if (decimals >= 0) text += " " + format_fixed(ranking.places[p][k].value, decimals);
    }
  }
  return text;
}

namespace {

std::map<std::string, std::size_t> place_of(const Ranking& ranking) {
  std::map<std::string, std::size_t> places;
  for (std::size_t p = 0; p < ranking.places.size(); ++p)
    for (const auto& entry : ranking.places[p]) places[entry.name] = p;
  return places;
}

char relation(std::size_t a, std::size_t b) { return a < b ? '<' : a > b ? '>' : '='; }

}  // namespace

std::vector<OrderChange> order_changes(const Ranking& before, const Ranking& after) {
  const auto then = place_of(before);
  const auto now = place_of(after);
  std::vector<std::string> names;
  for (const auto& place : before.places)
    for (const auto& entry : place)
      if (now.count(entry.name)) names.push_back(entry.name);

  std::vector<OrderChange> changes;
  for (std::size_t i = 0; i < names.size(); ++i) {
    for (std::size_t j = i + 1; j < names.size(); ++j) {
      const char was = relation(then.at(names[i]), then.at(names[j]));
      const char is = relation(now.at(names[i]), now.at(names[j]));
      if (was != is) changes.push_back({names[i], names[j], was, is});
    }
  }
  return changes;
}

std::string relation_text(const std::string& first, char relation, const std::string& second) {
  if (relation == '>') return second + " < " + first;
  return first + (relation == '<' ? " < " : " = ") + second;
}

}  // namespace ns::report
