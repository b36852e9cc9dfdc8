// ------------------------------------------------------------------------------
// test_spice_template.cpp    deck template rendering
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "spice/template.hpp"

namespace {

std::string error_of(const std::string& text, const std::map<std::string, std::string>& values,
                     const sds::TemplateBlocks& blocks = {}) {
    try {
        sds::render_template(text, values, blocks);
    } catch (const sds::Error& problem) {
        return problem.what();
    }
    return "";
}

sds::TemplateScope entry(const std::map<std::string, std::string>& values) { return {values, {}}; }

const sds::TemplateBlocks two_points = {
    {"points", {entry({{"k", "0"}, {"vi", "0.1"}}), entry({{"k", "1"}, {"vi", "-0.36"}})}}};

}  // namespace

TEST(SpiceTemplate, FillsEveryPlaceholder) {
    std::string text = "V1 vdd 0 {{vdd}}\nR1 a b {{ resistance }}\nV2 b 0 {{vdd}}\n";
    std::string out = sds::render_template(text, {{"vdd", "1.8"}, {"resistance", "1k"}, {"unused", "7"}});
    EXPECT_EQ(out, "V1 vdd 0 1.8\nR1 a b 1k\nV2 b 0 1.8\n");
}

TEST(SpiceTemplate, ValuesAreNotExpandedAgain) {
    EXPECT_EQ(sds::render_template("{{a}}", {{"a", "{{b}}"}}), "{{b}}");
}

TEST(SpiceTemplate, PlaceholderWithoutValueThrowsNamingIt) {
    std::string message = error_of("R1 a b {{resistance}}\n", {{"vdd", "1.8"}});
    EXPECT_NE(message.find("{{resistance}}"), std::string::npos) << message;
}

TEST(SpiceTemplate, EmptyValueThrowsNamingIt) {
    std::string message = error_of("V1 vdd 0 {{vdd}}\n", {{"vdd", ""}});
    EXPECT_NE(message.find("{{vdd}}"), std::string::npos) << message;
}

TEST(SpiceTemplate, GarbledPlaceholderThrows) {
    EXPECT_NE(error_of("V1 vdd 0 {{vdd\n}}", {{"vdd", "1"}}).find("not closed"), std::string::npos);
    EXPECT_NE(error_of("V1 vdd 0 {{v dd}}", {{"v dd", "1"}}).find("not a plain name"), std::string::npos);
    EXPECT_NE(error_of("V1 vdd 0 {{}}", {}).find("not a plain name"), std::string::npos);
}

TEST(SpiceTemplate, MissingTemplateFileThrows) {
    EXPECT_THROW(sds::load_deck_template("nokit_deck"), sds::Error);
    EXPECT_THROW(sds::load_deck_template("../CMakeLists"), sds::Error);
    EXPECT_THROW(sds::load_deck_template(""), sds::Error);
}

// ==== repeated blocks =========================================================
TEST(SpiceTemplate, BlockOfTwoEntries) {
    std::string text = "vvdd vdd 0 {{vdd}}\n{{#points}}\nva{{k}} a{{k}} 0 dc {{vi}}\n{{/points}}\n.end\n";
    EXPECT_EQ(sds::render_template(text, {{"vdd", "1.8"}}, two_points),
              "vvdd vdd 0 1.8\nva0 a0 0 dc 0.1\nva1 a1 0 dc -0.36\n.end\n");
}

TEST(SpiceTemplate, BlockInsideOneLine) {
    std::string text = "wrdata ac.txt{{#points}} i(vy{{k}}) i(va{{k}}){{/points}}\n";
    EXPECT_EQ(sds::render_template(text, {}, two_points), "wrdata ac.txt i(vy0) i(va0) i(vy1) i(va1)\n");
}

TEST(SpiceTemplate, TagLinesWithBlanksAndAtTheEnds) {
    EXPECT_EQ(sds::render_template("{{#points}}\nx{{k}}\n  {{/points}}\t", {}, two_points), "x0\nx1\n");
    EXPECT_EQ(sds::render_template("a\n {{#points}} y\n{{/points}}", {}, two_points), "a\n  y\n y\n");
}

TEST(SpiceTemplate, EmptyListRendersNothing) {
    std::string text = "op\n{{#points}}\nprint v(y{{k}})\n{{/points}}\n.end\n";
    EXPECT_EQ(sds::render_template(text, {}, {{"points", {}}}), "op\n.end\n");
}

TEST(SpiceTemplate, OuterValuesAndListsInsideBlocks) {
    std::string text = "{{#paths}}\n{{#moves}}\nvy{{k}} y{{k}} 0 pwl(0 {{from}} {{start}} {{from}})\n{{/moves}}\n"
                       "{{#points}}a{{point}}{{/points}}\n{{/paths}}\n";
    sds::TemplateScope first = entry({{"k", "4"}, {"from", "1.8"}});
    first.blocks["moves"] = {entry({})};
    sds::TemplateScope second = entry({{"k", "5"}, {"from", "0"}});
    second.blocks["moves"] = {};
    sds::TemplateBlocks blocks = {{"paths", {first, second}}, {"points", {entry({{"point", "0"}})}}};
    EXPECT_EQ(sds::render_template(text, {{"start", "1e-11"}}, blocks),
              "vy4 y4 0 pwl(0 1.8 1e-11 1.8)\na0\na0\n");
}

TEST(SpiceTemplate, UnclosedBlockThrowsNamingIt) {
    std::string message = error_of("{{#points}}\nva{{k}} a{{k}} 0 dc {{vi}}\n", {}, two_points);
    EXPECT_NE(message.find("{{#points}} is not closed"), std::string::npos) << message;
    message = error_of("{{#points}}\n{{#inner}}\n{{/points}}\n", {}, two_points);
    EXPECT_NE(message.find("{{#inner}} is ended by {{/points}}"), std::string::npos) << message;
    message = error_of("op\n{{/points}}\n", {}, two_points);
    EXPECT_NE(message.find("{{/points}} has no block"), std::string::npos) << message;
    EXPECT_NE(error_of("{{#po ints}}\n{{/po ints}}\n", {}).find("not a plain name"), std::string::npos);
}

TEST(SpiceTemplate, BlockWithoutListThrowsNamingIt) {
    std::string message = error_of("{{#copies}}\nva{{k}}\n{{/copies}}\n", {{"copies", "va0"}}, two_points);
    EXPECT_NE(message.find("{{#copies}} has no list"), std::string::npos) << message;
}

TEST(SpiceTemplate, PlaceholderInBlockWithoutValueThrowsNamingIt) {
    std::string message = error_of("{{#points}}\nvy{{k}} y{{k}} 0 dc {{vo}}\n{{/points}}\n", {}, two_points);
    EXPECT_NE(message.find("{{vo}} in block {{#points}} has no value"), std::string::npos) << message;
    sds::TemplateBlocks empty_value = {{"points", {entry({{"k", ""}})}}};
    message = error_of("{{#points}}\nvy{{k}}\n{{/points}}\n", {}, empty_value);
    EXPECT_NE(message.find("{{k}} in block {{#points}} has an empty value"), std::string::npos) << message;
}

TEST(SpiceTemplate, EntryShadowingAnOuterNameThrows) {
    std::string message = error_of("{{#points}}\n{{vi}}\n{{/points}}\n", {{"vi", "0"}}, two_points);
    EXPECT_NE(message.find("gives {{vi}}, which is also given outside"), std::string::npos) << message;
    sds::TemplateScope nested = entry({});
    nested.blocks["points"] = {};
    message = error_of("{{#outer}}\n{{/outer}}\n", {}, {{"outer", {nested}}, {"points", {}}});
    EXPECT_NE(message.find("list {{#points}}, which is also given outside"), std::string::npos) << message;
}
