#include "report/table.hpp"
#include "report/units.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

using ns::report::Align;
using ns::report::Table;

namespace {

Table small_table() {
  Table table({{"cell", Align::left}, {"note", Align::center}, {"t_cq (ps)", Align::right}});
  table.add_row({"dfxtp", "extracted, tt", "417.60"});
  table.add_row({"msff", "say \"ok\" | done", "9.1"});
  return table;
}

}  // namespace

TEST(Table, WritesMarkdown) {
  EXPECT_EQ(small_table().markdown(),
            "| cell  |       note       | t_cq (ps) |\n"
            "| ----- | :--------------: | --------: |\n"
            "| dfxtp |  extracted, tt   |    417.60 |\n"
            "| msff  | say \"ok\" \\| done |       9.1 |\n");
}

TEST(Table, WritesCsvWithQuoting) {
  EXPECT_EQ(small_table().csv(),
            "cell,note,t_cq (ps)\n"
            "dfxtp,\"extracted, tt\",417.60\n"
            "msff,\"say \"\"ok\"\" | done\",9.1\n");
}

TEST(Table, RejectsBadRows) {
  Table table({{"a"}, {"b"}});
  EXPECT_THROW(table.add_row({"1"}), std::invalid_argument);
  EXPECT_THROW(table.add_row({"1", "2", "3"}), std::invalid_argument);
  table.add_row({"two\nlines", "2"});
  EXPECT_THROW(table.markdown(), std::invalid_argument);
  EXPECT_EQ(table.csv(), "a,b\n\"two\nlines\",2\n");
  EXPECT_THROW(Table({}), std::invalid_argument);
}

TEST(Table, FormatsFixed) {
  EXPECT_EQ(ns::report::format_fixed(417.6, 2), "417.60");
  EXPECT_EQ(ns::report::format_fixed(-0.004, 2), "0.00");
  EXPECT_EQ(ns::report::format_fixed(-0.006, 2), "-0.01");
  EXPECT_EQ(ns::report::format_fixed(2.5e-3, 0), "0");
  EXPECT_EQ(ns::report::format_fixed(1.0, 17), "1.00000000000000000");
  EXPECT_THROW(ns::report::format_fixed(1.0, -1), std::invalid_argument);
  EXPECT_THROW(ns::report::format_fixed(1.0, 18), std::invalid_argument);
  EXPECT_THROW(ns::report::format_fixed(std::nan(""), 2), std::invalid_argument);
  EXPECT_THROW(ns::report::format_fixed(INFINITY, 2), std::invalid_argument);
}

TEST(TableUnits, ConvertsToReportUnits) {
  EXPECT_DOUBLE_EQ(ns::report::seconds_to_ps(417.6e-12), 417.6);
  EXPECT_DOUBLE_EQ(ns::report::watts_to_uw(12.5e-6), 12.5);
  EXPECT_DOUBLE_EQ(ns::report::joules_to_fj(3.2e-15), 3.2);
  EXPECT_DOUBLE_EQ(ns::report::joule_seconds_to_fj_ns(3.2e-15 * 0.4e-9), 1.28);
}
