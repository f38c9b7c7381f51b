#include <gtest/gtest.h>

#include <cstdlib>
#include <limits>

#include "spice/template.hpp"

using namespace ns::spice;

TEST(Template, RendersEveryPlaceholder) {
  const ValueMap values{{"vdd", "1.8"}, {"load_ff", "5"}};
  EXPECT_EQ(render("vdd vpwr 0 {{vdd}}\ncload q 0 {{load_ff}}f\n", values),
            "vdd vpwr 0 1.8\ncload q 0 5f\n");
  EXPECT_EQ(render(".param half={{{vdd}}*0.5}", values), ".param half={1.8*0.5}");
  EXPECT_EQ(render("no placeholders {x}", values), "no placeholders {x}");
}

TEST(Template, UnsetPlaceholderFails) {
  EXPECT_THROW(render("vdd vpwr 0 {{vdd}} {{temp}}", {{"vdd", "1.8"}}), RenderError);
}

TEST(Template, UnclosedOrEmptyPlaceholderFails) {
  const ValueMap values{{"vdd", "1.8"}};
  EXPECT_THROW(render("vdd vpwr 0 {{vdd", values), RenderError);
  EXPECT_THROW(render("vdd vpwr 0 {{vdd\n}}", values), RenderError);
  EXPECT_THROW(render("vdd vpwr 0 {{}}", values), RenderError);
  EXPECT_THROW(render("vdd vpwr 0 {{v-dd}}", values), RenderError);
}

TEST(Template, NumbersRoundTrip) {
  for (double value : {1.8, 0.1, -4.17599e-10, 1.0 / 3.0, 5e-15, 0.0}) {
    const auto text = format_number(value);
    EXPECT_EQ(std::strtod(text.c_str(), nullptr), value) << text;
  }
  EXPECT_EQ(format_number(1.8), "1.8");
  EXPECT_THROW(format_number(std::numeric_limits<double>::quiet_NaN()), RenderError);
  EXPECT_THROW(format_number(std::numeric_limits<double>::infinity()), RenderError);
}

TEST(Template, DirectivesRead) {
  const auto directives = read_directives(
      "* title\n"
      "*@ may_fail tdq_r:cap_r tcq_r:cap_r\n"
      "  *@ may_fail tdq_f:cap_f\n"
      "*@ records 24\n"
      "* @ records 3 is a plain comment\n");
  ASSERT_EQ(directives.may_fail.size(), 3u);
  EXPECT_EQ(directives.may_fail[0].measure, "tdq_r");
  EXPECT_EQ(directives.may_fail[0].capture_key, "cap_r");
  EXPECT_EQ(directives.may_fail[2].measure, "tdq_f");
  EXPECT_EQ(directives.may_fail[2].capture_key, "cap_f");
  ASSERT_TRUE(directives.records);
  EXPECT_EQ(*directives.records, 24);

  EXPECT_FALSE(read_directives("* no directives\n").records);
}

TEST(Template, GarbledDirectivesFail) {
  EXPECT_THROW(read_directives("*@ may_fail tdq_r\n"), RenderError);
  EXPECT_THROW(read_directives("*@ may_fail tdq_r:\n"), RenderError);
  EXPECT_THROW(read_directives("*@ may_fail\n"), RenderError);
  EXPECT_THROW(read_directives("*@ records {{steps}}\n"), RenderError);
  EXPECT_THROW(read_directives("*@ records 0\n"), RenderError);
  EXPECT_THROW(read_directives("*@ records 3\n*@ records 3\n"), RenderError);
  EXPECT_THROW(read_directives("*@ record 3\n"), RenderError);
}
