// ------------------------------------------------------------------------------
// test_views_liberty.cpp    Liberty writer output and its checks
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "../cases/views/made_up_cell.hpp"
#include "common/error.hpp"
#include "views/liberty.hpp"

namespace {

// ==== test reader =============================================================
// Just enough Liberty to read back what the writer emits.
struct Group {
    std::string type;
    std::string argument;
    std::vector<std::pair<std::string, std::string>> attributes;  // simple and complex alike
    std::vector<std::unique_ptr<Group>> children;

    std::string attribute(const std::string& name) const {
        std::string found;
        int count = 0;
        for (const auto& [key, value] : attributes)
            if (key == name) {
                found = value;
                ++count;
            }
        if (count != 1) throw std::logic_error("attribute " + name + " appears " + std::to_string(count) + " times");
        return found;
    }

    double number(const std::string& name) const { return std::stod(attribute(name)); }

    std::vector<const Group*> all(const std::string& kind) const {
        std::vector<const Group*> found;
        for (const auto& child : children)
            if (child->type == kind) found.push_back(child.get());
        return found;
    }

    const Group& one(const std::string& kind, const std::string& name = "") const {
        const Group* found = nullptr;
        for (const auto* child : all(kind))
            if (name.empty() || child->argument == name) {
                if (found) throw std::logic_error("group " + kind + " " + name + " repeats");
                found = child;
            }
        if (!found) throw std::logic_error("group " + kind + " " + name + " missing");
        return *found;
    }
};

class Reader {
public:
    explicit Reader(const std::string& text) : text_(text) {}

    std::unique_ptr<Group> library() {
        skip();
        auto root = std::make_unique<Group>();
        root->type = word();
        root->argument = arguments();
        expect('{');
        body(*root);
        skip();
        if (pos_ != text_.size()) throw std::logic_error("text after the library group");
        return root;
    }

private:
    void skip() {
        while (pos_ < text_.size()) {
            if (std::isspace(static_cast<unsigned char>(text_[pos_]))) {
                ++pos_;
            } else if (text_.compare(pos_, 2, "/*") == 0) {
                pos_ = text_.find("*/", pos_) + 2;
            } else if (text_.compare(pos_, 2, "\\\n") == 0) {
                pos_ += 2;
            } else {
                break;
            }
        }
    }

    void expect(char c) {
        skip();
        if (pos_ >= text_.size() || text_[pos_] != c) throw std::logic_error(std::string("expected ") + c);
        ++pos_;
    }

    std::string word() {
        skip();
        size_t start = pos_;
        while (pos_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_'))
            ++pos_;
        if (start == pos_) throw std::logic_error("expected a name");
        return text_.substr(start, pos_ - start);
    }

    static std::string strip(std::string text) {
        std::string out;
        for (char c : text)
            if (c != '"' && c != '\\' && c != '\n') out += c;
        size_t first = out.find_first_not_of(' ');
        size_t last = out.find_last_not_of(' ');
        return first == std::string::npos ? "" : out.substr(first, last - first + 1);
    }

    std::string arguments() {
        expect('(');
        size_t end = text_.find(')', pos_);
        std::string inside = text_.substr(pos_, end - pos_);
        pos_ = end + 1;
        return strip(inside);
    }

    void body(Group& group) {
        while (true) {
            skip();
            if (text_[pos_] == '}') {
                ++pos_;
                return;
            }
            std::string name = word();
            skip();
            if (text_[pos_] == ':') {
                ++pos_;
                size_t end = text_.find(';', pos_);
                group.attributes.emplace_back(name, strip(text_.substr(pos_, end - pos_)));
                pos_ = end + 1;
                continue;
            }
            std::string argument = arguments();
            skip();
            if (text_[pos_] == ';') {
                ++pos_;
                group.attributes.emplace_back(name, argument);
                continue;
            }
            expect('{');
            auto child = std::make_unique<Group>();
            child->type = name;
            child->argument = argument;
            body(*child);
            group.children.push_back(std::move(child));
        }
    }

    const std::string& text_;
    size_t pos_ = 0;
};

std::vector<double> numbers(const std::string& list) {
    std::vector<double> values;
    std::stringstream stream(list);
    std::string item;
    while (std::getline(stream, item, ',')) values.push_back(std::stod(item));
    return values;
}

void expect_table(const Group& group, const sds::NldmTable& table, const Eigen::MatrixXd& values) {
    auto slews = numbers(group.attribute("index_1"));
    auto loads = numbers(group.attribute("index_2"));
    auto flat = numbers(group.attribute("values"));
    ASSERT_EQ(slews.size(), table.slew_index.size());
    ASSERT_EQ(loads.size(), table.load_index.size());
    ASSERT_EQ(flat.size(), slews.size() * loads.size());
    for (size_t i = 0; i < slews.size(); ++i) EXPECT_NEAR(slews[i] * 1e-9, table.slew_index[i], 1e-21);
    for (size_t j = 0; j < loads.size(); ++j) EXPECT_NEAR(loads[j] * 1e-12, table.load_index[j], 1e-24);
    for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < loads.size(); ++j)
            EXPECT_NEAR(flat[i * loads.size() + j] * 1e-9, values(i, j), 1e-21);
}

std::string read_case(const std::string& name) {
    std::ifstream input(views_case::case_path(name));
    if (!input) throw std::logic_error("missing case " + name);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

std::string write_one(const sds::LibertyCell& cell) {
    return sds::write_liberty("nokit_lib", views_case::kit_header("hdll"), sds::parse_corner("tt_025C_1v80"), {cell},
                              views_case::generator_line());
}

}  // namespace

// ==== written file ============================================================
TEST(ViewsLiberty, MatchesCommittedFile) {
    EXPECT_EQ(views_case::made_up_liberty(), read_case("inv_2_hdll_tt_025C_1v80.lib"));
}

TEST(ViewsLiberty, FirstLineNamesGenerator) {
    std::string text = views_case::made_up_liberty();
    EXPECT_EQ(text.substr(0, text.find('\n')), views_case::generator_line());
}

TEST(ViewsLiberty, ReadsBackCell) {
    std::string text = views_case::made_up_liberty();
    auto library = Reader(text).library();
    auto cell = views_case::made_up_inverter();

    // library level
    EXPECT_EQ(library->type, "library");
    EXPECT_EQ(library->argument, "sds_views_test_hdll_tt_025C_1v80");
    EXPECT_EQ(library->attribute("delay_model"), "table_lookup");
    EXPECT_EQ(library->attribute("time_unit"), "1ns");
    EXPECT_EQ(library->attribute("capacitive_load_unit"), "1, pf");
    EXPECT_EQ(library->attribute("default_operating_conditions"), "tt_025C_1v80");
    const Group& conditions = library->one("operating_conditions", "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(conditions.number("voltage"), 1.8);
    EXPECT_DOUBLE_EQ(conditions.number("temperature"), 25.0);
    EXPECT_EQ(conditions.attribute("tree_type"), "balanced_tree");
    int voltage_maps = 0;
    for (const auto& [key, value] : library->attributes)
        if (key == "voltage_map") ++voltage_maps;
    EXPECT_EQ(voltage_maps, 4);

    // one template per index set
    auto templates = library->all("lu_table_template");
    ASSERT_EQ(templates.size(), 2u);
    EXPECT_NE(templates[0]->argument, templates[1]->argument);

    // cell and pins
    const Group& written = library->one("cell", cell.name);
    EXPECT_DOUBLE_EQ(written.number("area"), cell.area);
    EXPECT_DOUBLE_EQ(written.number("cell_leakage_power"), cell.cell_leakage_power);
    auto leakage = written.all("leakage_power");
    ASSERT_EQ(leakage.size(), 2u);
    EXPECT_EQ(leakage[1]->attribute("when"), "!A");
    EXPECT_DOUBLE_EQ(leakage[1]->number("value"), cell.leakage[1].value_nw);
    EXPECT_EQ(written.all("pg_pin").size(), 4u);
    EXPECT_EQ(written.one("pg_pin", "VNB").attribute("pg_type"), "pwell");
    EXPECT_EQ(written.one("pg_pin", "VPB").attribute("physical_connection"), "device_layer");

    const Group& input = written.one("pin", "A");
    EXPECT_EQ(input.attribute("direction"), "input");
    EXPECT_NEAR(input.number("capacitance") * 1e-12, cell.pins[0].capacitance, 1e-24);
    EXPECT_NEAR(input.number("rise_capacitance") * 1e-12, cell.pins[0].rise_capacitance, 1e-24);
    EXPECT_NEAR(input.number("fall_capacitance") * 1e-12, cell.pins[0].fall_capacitance, 1e-24);
    EXPECT_NEAR(input.number("max_transition") * 1e-9, cell.pins[0].max_transition, 1e-21);

    const Group& output = written.one("pin", "Y");
    EXPECT_EQ(output.attribute("function"), "!A");
    EXPECT_NEAR(output.number("max_capacitance") * 1e-12, cell.pins[1].max_capacitance, 1e-24);
    EXPECT_EQ(output.attribute("related_power_pin"), "VPWR");
    const Group& timing = output.one("timing");
    EXPECT_EQ(timing.attribute("related_pin"), "A");
    EXPECT_EQ(timing.attribute("timing_sense"), "negative_unate");
    EXPECT_EQ(timing.attribute("timing_type"), "combinational");

    // tables, rise 3x3 and fall 3x4
    const auto& arc = cell.pins[1].arcs[0];
    expect_table(timing.one("cell_rise"), arc.rise, arc.rise.delay);
    expect_table(timing.one("rise_transition"), arc.rise, arc.rise.slew);
    expect_table(timing.one("cell_fall"), arc.fall, arc.fall.delay);
    expect_table(timing.one("fall_transition"), arc.fall, arc.fall.slew);
    EXPECT_EQ(timing.one("cell_rise").argument, timing.one("rise_transition").argument);
    EXPECT_NE(timing.one("cell_rise").argument, timing.one("cell_fall").argument);
}

TEST(ViewsLiberty, SharedIndexSharesTemplate) {
    auto cell = views_case::made_up_inverter();
    auto& arc = cell.pins[1].arcs[0];
    arc.fall = arc.rise;
    auto library = Reader(write_one(cell)).library();
    EXPECT_EQ(library->all("lu_table_template").size(), 1u);

    // a conditional copy of the arc with its own load index
    auto second = arc;
    second.when = "A";
    second.fall.load_index.back() *= 2;
    cell.pins[1].arcs.push_back(second);
    library = Reader(write_one(cell)).library();
    EXPECT_EQ(library->all("lu_table_template").size(), 2u);
    auto timings = library->one("cell", cell.name).one("pin", "Y").all("timing");
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_EQ(timings[1]->attribute("when"), "A");
}

TEST(ViewsLiberty, SmallValuesKeepTheirDigits) {
    auto cell = views_case::made_up_inverter();
    cell.pins[1].arcs[0].rise.delay(0, 0) = 1.234567891e-14;
    auto library = Reader(write_one(cell)).library();
    auto values = numbers(library->one("cell", cell.name).one("pin", "Y").one("timing").one("cell_rise").attribute(
        "values"));
    EXPECT_NEAR(values[0], 1.234567891e-5, 1e-15);
}

// ==== rejected input ==========================================================
TEST(ViewsLiberty, RejectsBadArguments) {
    auto header = views_case::kit_header("hdll");
    auto corner = sds::parse_corner("tt_025C_1v80");
    auto cell = views_case::made_up_inverter();
    const std::string line = views_case::generator_line();

    EXPECT_THROW(sds::write_liberty("nokit_lib", header, corner, {cell}, "Generated by sds"), sds::Error);
    EXPECT_THROW(sds::write_liberty("nokit_lib", header, corner, {cell}, "/* one */ /* two */"), sds::Error);
    EXPECT_THROW(sds::write_liberty("", header, corner, {cell}, line), sds::Error);
    EXPECT_THROW(sds::write_liberty("nokit_lib", header, corner, {}, line), sds::Error);
    EXPECT_THROW(sds::write_liberty("nokit_lib", header, corner, {cell, cell}, line), sds::Error);
    EXPECT_THROW(sds::write_liberty("nokit_lib", header, sds::parse_corner("ss_n40C_1v44"), {cell}, line),
                 sds::Error);

    auto other_unit = header;
    other_unit.time_unit = "1ps";
    EXPECT_THROW(sds::write_liberty("nokit_lib", other_unit, corner, {cell}, line), sds::Error);
    other_unit = header;
    other_unit.capacitive_load_unit = "1,ff";
    EXPECT_THROW(sds::write_liberty("nokit_lib", other_unit, corner, {cell}, line), sds::Error);
}

TEST(ViewsLiberty, RejectsBadCells) {
    auto check = [](auto change) {
        auto cell = views_case::made_up_inverter();
        change(cell);
        EXPECT_THROW(write_one(cell), sds::Error);
    };
    check([](sds::LibertyCell& c) { c.area = 0.0; });
    check([](sds::LibertyCell& c) { c.cell_leakage_power = -1e-3; });
    check([](sds::LibertyCell& c) { c.leakage[0].when = ""; });
    check([](sds::LibertyCell& c) { c.name = "nokit\"inv"; });
    check([](sds::LibertyCell& c) { c.pins.push_back(c.pins[0]); });
    check([](sds::LibertyCell& c) { c.pins[0].capacitance = 0.0; });
    check([](sds::LibertyCell& c) { c.pins[0].direction = "inout"; });
    check([](sds::LibertyCell& c) { c.pins[0].related_power_pin = "VDD"; });
    check([](sds::LibertyCell& c) { c.pins[1].function = ""; });
    check([](sds::LibertyCell& c) { c.pins[1].max_capacitance = 0.0; });
    check([](sds::LibertyCell& c) { c.pins[1].arcs[0].related_pin = "B"; });
    check([](sds::LibertyCell& c) { c.pins[1].arcs[0].timing_sense = "negative"; });
    check([](sds::LibertyCell& c) { c.pins[1].arcs[0].has_rise = c.pins[1].arcs[0].has_fall = false; });
    check([](sds::LibertyCell& c) { c.pins[1].arcs[0].rise.delay.resize(3, 2); });
    check([](sds::LibertyCell& c) { c.pins[1].arcs[0].fall.slew(2, 3) = std::nan(""); });
    check([](sds::LibertyCell& c) { c.pins[1].arcs[0].fall.slew(0, 0) = 0.0; });
    check([](sds::LibertyCell& c) { c.pins[1].arcs[0].rise.slew_index[1] = c.pins[1].arcs[0].rise.slew_index[0]; });

    // an arc without its fall tables is still written
    auto cell = views_case::made_up_inverter();
    cell.pins[1].arcs[0].has_fall = false;
    std::string text = write_one(cell);
    EXPECT_EQ(text.find("cell_fall"), std::string::npos);
    EXPECT_NE(text.find("cell_rise"), std::string::npos);
}
