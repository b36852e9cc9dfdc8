// ------------------------------------------------------------------------------
// test_spice_template.cpp    deck template rendering
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "spice/template.hpp"

namespace {

std::string error_of(const std::string& text, const std::map<std::string, std::string>& values) {
    try {
        sds::render_template(text, values);
    } catch (const sds::Error& problem) {
        return problem.what();
    }
    return "";
}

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
