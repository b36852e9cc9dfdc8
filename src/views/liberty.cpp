// ------------------------------------------------------------------------------
// liberty.cpp    Liberty data model and writer
// ------------------------------------------------------------------------------
#include "views/liberty.hpp"

#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <utility>

#include "common/error.hpp"
#include "common/number.hpp"

namespace sds {

namespace {

// ==== units ===================================================================
const double seconds_per_unit = 1e-9;   // 1ns
const double farads_per_unit = 1e-12;   // 1pf

std::string number_list(const std::vector<double>& values, double scale) {
    std::string text;
    for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + format_number(values[i] / scale);
    return text;
}

// ==== checks ==================================================================
void check_text(const std::string& text, const std::string& what, bool allow_empty = false) {
    if (text.empty() && !allow_empty) throw Error("Liberty writer: " + what + " is empty");
    for (char c : text)
        if (c == '"' || c == '\n' || c == '\r' || c == '\\')
            throw Error("Liberty writer: " + what + " contains a quote, backslash or line break");
}

void check_positive(double value, const std::string& what) {
    if (!(std::isfinite(value) && value > 0.0)) throw Error("Liberty writer: " + what + " must be positive");
}

void check_unit(const std::string& value, const std::string& expected, const std::string& name) {
    if (value != expected)
        throw Error("Liberty writer: kit header " + name + " is '" + value + "', the writer only writes " + expected);
}

void check_table(const NldmTable& table, const std::string& where) {
    auto check_index = [&](const std::vector<double>& index, const char* name, bool zero_allowed) {
        if (index.size() < 2) throw Error("Liberty writer: " + where + " " + name + " index has fewer than two points");
        for (size_t i = 0; i < index.size(); ++i) {
            bool sign_ok = zero_allowed ? index[i] >= 0.0 : index[i] > 0.0;
            if (!std::isfinite(index[i]) || !sign_ok)
                throw Error("Liberty writer: " + where + " " + name + " index holds a bad value");
            if (i > 0 && !(index[i] > index[i - 1]))
                throw Error("Liberty writer: " + where + " " + name + " index is not strictly increasing");
        }
    };
    check_index(table.slew_index, "slew", false);
    check_index(table.load_index, "load", true);
    for (const Eigen::MatrixXd* values : {&table.delay, &table.slew}) {
        if (values->rows() != static_cast<Eigen::Index>(table.slew_index.size()) ||
            values->cols() != static_cast<Eigen::Index>(table.load_index.size()))
            throw Error("Liberty writer: " + where + " values do not match the index sizes");
        if (!values->allFinite()) throw Error("Liberty writer: " + where + " holds a non-finite value");
    }
    if (!(table.slew.array() > 0.0).all()) throw Error("Liberty writer: " + where + " holds a transition <= 0");
}

void check_cell(const LibertyCell& cell) {
    check_text(cell.name, "cell name");
    const std::string where = "cell " + cell.name;
    check_positive(cell.area, where + " area");
    if (!(std::isfinite(cell.cell_leakage_power) && cell.cell_leakage_power >= 0.0))
        throw Error("Liberty writer: " + where + " cell_leakage_power must be finite and >= 0");
    for (const auto& state : cell.leakage) {
        check_text(state.when, where + " leakage condition");
        if (!(std::isfinite(state.value_nw) && state.value_nw >= 0.0))
            throw Error("Liberty writer: " + where + " leakage for '" + state.when + "' must be finite and >= 0");
    }
    if (cell.pins.empty()) throw Error("Liberty writer: " + where + " has no pins");

    std::set<std::string> names, inputs;
    for (const auto& pin : cell.pins) {
        check_text(pin.name, where + " pin name");
        if (!names.insert(pin.name).second) throw Error("Liberty writer: " + where + " repeats pin " + pin.name);
        if (pin.direction == "input") inputs.insert(pin.name);
    }

    for (const auto& pin : cell.pins) {
        const std::string at = where + " pin " + pin.name;
        if (pin.related_power_pin != "VPWR" || pin.related_ground_pin != "VGND")
            throw Error("Liberty writer: " + at + " must relate to VPWR and VGND");
        if (pin.direction == "input") {
            check_positive(pin.capacitance, at + " capacitance");
            check_positive(pin.rise_capacitance, at + " rise_capacitance");
            check_positive(pin.fall_capacitance, at + " fall_capacitance");
            check_positive(pin.max_transition, at + " max_transition");
            if (!pin.function.empty() || !pin.arcs.empty())
                throw Error("Liberty writer: " + at + " is an input and cannot carry a function or timing");
        } else if (pin.direction == "output") {
            check_text(pin.function, at + " function");
            check_positive(pin.max_capacitance, at + " max_capacitance");
            check_positive(pin.max_transition, at + " max_transition");
            for (const auto& arc : pin.arcs) {
                const std::string from = at + " arc from " + arc.related_pin;
                if (!inputs.count(arc.related_pin))
                    throw Error("Liberty writer: " + from + " names no input pin of the cell");
                if (arc.timing_sense != "negative_unate" && arc.timing_sense != "positive_unate" &&
                    arc.timing_sense != "non_unate")
                    throw Error("Liberty writer: " + from + " has unknown timing_sense '" + arc.timing_sense + "'");
                check_text(arc.timing_type, from + " timing_type");
                check_text(arc.when, from + " when", true);
                if (!arc.has_rise && !arc.has_fall) throw Error("Liberty writer: " + from + " has no tables");
                if (arc.has_rise) check_table(arc.rise, from + " rise table");
                if (arc.has_fall) check_table(arc.fall, from + " fall table");
            }
        } else {
            throw Error("Liberty writer: " + at + " has direction '" + pin.direction + "', expected input or output");
        }
    }
}

// ==== templates ===============================================================
using IndexKey = std::pair<std::string, std::string>;

class Templates {
public:
    void add(const NldmTable& table) {
        IndexKey key = key_of(table);
        if (names_.count(key)) return;
        std::string name = "sds_" + std::to_string(table.slew_index.size()) + "x" +
                           std::to_string(table.load_index.size()) + "_" + std::to_string(names_.size() + 1);
        names_[key] = name;
        order_.push_back(key);
    }

    const std::string& name(const NldmTable& table) const { return names_.at(key_of(table)); }

    void write(std::ostream& out) const {
        for (const auto& key : order_) {
            out << "    lu_table_template (\"" << names_.at(key) << "\") {\n"
                << "        variable_1 : input_net_transition;\n"
                << "        variable_2 : total_output_net_capacitance;\n"
                << "        index_1 (\"" << key.first << "\");\n"
                << "        index_2 (\"" << key.second << "\");\n"
                << "    }\n";
        }
    }

private:
    static IndexKey key_of(const NldmTable& table) {
        return {number_list(table.slew_index, seconds_per_unit), number_list(table.load_index, farads_per_unit)};
    }

    std::map<IndexKey, std::string> names_;
    std::vector<IndexKey> order_;
};

// ==== cell output =============================================================
void write_table(std::ostream& out, const char* group, const std::string& template_name, const NldmTable& table,
                 const Eigen::MatrixXd& values) {
    const std::string pad(16, ' ');
    out << pad << group << " (\"" << template_name << "\") {\n"
        << pad << "    index_1 (\"" << number_list(table.slew_index, seconds_per_unit) << "\");\n"
        << pad << "    index_2 (\"" << number_list(table.load_index, farads_per_unit) << "\");\n"
        << pad << "    values (";
    for (Eigen::Index row = 0; row < values.rows(); ++row) {
        if (row) out << ", \\\n" << pad << "        ";
        out << '"';
        for (Eigen::Index column = 0; column < values.cols(); ++column)
            out << (column ? ", " : "") << format_number(values(row, column) / seconds_per_unit);
        out << '"';
    }
    out << ");\n" << pad << "}\n";
}

void write_pg_pins(std::ostream& out) {
    struct PgPin {
        const char* name;
        const char* type;
        bool device_layer;
    };
    const PgPin pins[] = {
        {"VGND", "primary_ground", false},
        {"VNB", "pwell", true},
        {"VPB", "nwell", true},
        {"VPWR", "primary_power", false},
    };
    for (const auto& pin : pins) {
        out << "        pg_pin (\"" << pin.name << "\") {\n"
            << "            pg_type : " << pin.type << ";\n";
        if (pin.device_layer) out << "            physical_connection : device_layer;\n";
        out << "            voltage_name : \"" << pin.name << "\";\n"
            << "        }\n";
    }
}

void write_cell(std::ostream& out, const LibertyCell& cell, const Templates& templates) {
    out << "\n    cell (\"" << cell.name << "\") {\n"
        << "        area : " << format_number(cell.area) << ";\n"
        << "        cell_leakage_power : " << format_number(cell.cell_leakage_power) << ";\n";
    for (const auto& state : cell.leakage)
        out << "        leakage_power () {\n"
            << "            when : \"" << state.when << "\";\n"
            << "            value : " << format_number(state.value_nw) << ";\n"
            << "        }\n";
    write_pg_pins(out);

    for (const auto& pin : cell.pins) {
        out << "        pin (\"" << pin.name << "\") {\n"
            << "            direction : " << pin.direction << ";\n"
            << "            related_power_pin : \"" << pin.related_power_pin << "\";\n"
            << "            related_ground_pin : \"" << pin.related_ground_pin << "\";\n";
        if (pin.direction == "input") {
            out << "            capacitance : " << format_number(pin.capacitance / farads_per_unit) << ";\n"
                << "            rise_capacitance : " << format_number(pin.rise_capacitance / farads_per_unit) << ";\n"
                << "            fall_capacitance : " << format_number(pin.fall_capacitance / farads_per_unit) << ";\n"
                << "            max_transition : " << format_number(pin.max_transition / seconds_per_unit) << ";\n"
                << "        }\n";
            continue;
        }
        out << "            function : \"" << pin.function << "\";\n"
            << "            max_capacitance : " << format_number(pin.max_capacitance / farads_per_unit) << ";\n"
            << "            max_transition : " << format_number(pin.max_transition / seconds_per_unit) << ";\n";
        for (const auto& arc : pin.arcs) {
            out << "            timing () {\n"
                << "                related_pin : \"" << arc.related_pin << "\";\n"
                << "                timing_sense : " << arc.timing_sense << ";\n"
                << "                timing_type : " << arc.timing_type << ";\n";
            if (!arc.when.empty()) out << "                when : \"" << arc.when << "\";\n";
            if (arc.has_rise) {
                write_table(out, "cell_rise", templates.name(arc.rise), arc.rise, arc.rise.delay);
                write_table(out, "rise_transition", templates.name(arc.rise), arc.rise, arc.rise.slew);
            }
            if (arc.has_fall) {
                write_table(out, "cell_fall", templates.name(arc.fall), arc.fall, arc.fall.delay);
                write_table(out, "fall_transition", templates.name(arc.fall), arc.fall, arc.fall.slew);
            }
            out << "            }\n";
        }
        out << "        }\n";
    }
    out << "    }\n";
}

}  // namespace

// ==== writer ==================================================================
std::string write_liberty(const std::string& library_name, const LibertyHeader& header, const Corner& corner,
                          const std::vector<LibertyCell>& cells, const std::string& generator_line) {
    // arguments
    check_text(library_name, "library name");
    if (generator_line.size() < 4 || generator_line.compare(0, 2, "/*") != 0 ||
        generator_line.compare(generator_line.size() - 2, 2, "*/") != 0 ||
        generator_line.find("*/") != generator_line.size() - 2 || generator_line.find('\n') != std::string::npos)
        throw Error("Liberty writer: generator line must be a single /* ... */ comment");
    check_unit(header.time_unit, "1ns", "time_unit");
    check_unit(header.voltage_unit, "1V", "voltage_unit");
    check_unit(header.leakage_power_unit, "1nW", "leakage_power_unit");
    check_unit(header.current_unit, "1mA", "current_unit");
    check_unit(header.pulling_resistance_unit, "1kohm", "pulling_resistance_unit");
    check_unit(header.capacitive_load_unit, "1,pf", "capacitive_load_unit");
    if (header.operating_conditions_name != corner.name)
        throw Error("Liberty writer: kit header is for '" + header.operating_conditions_name + "', corner is '" +
                    corner.name + "'");
    check_positive(corner.vdd, "corner supply");
    check_positive(header.default_max_transition, "default_max_transition");
    if (!(header.slew_derate_from_library > 0.0)) throw Error("Liberty writer: slew derate must be positive");
    if (cells.empty()) throw Error("Liberty writer: no cells");

    std::set<std::string> cell_names;
    Templates templates;
    for (const auto& cell : cells) {
        check_cell(cell);
        if (!cell_names.insert(cell.name).second) throw Error("Liberty writer: cell " + cell.name + " repeats");
        for (const auto& pin : cell.pins)
            for (const auto& arc : pin.arcs) {
                if (arc.has_rise) templates.add(arc.rise);
                if (arc.has_fall) templates.add(arc.fall);
            }
    }

    // library header
    std::ostringstream out;
    out << generator_line << "\n"
        << "library (\"" << library_name << "\") {\n"
        << "    technology (cmos);\n"
        << "    delay_model : table_lookup;\n"
        << "    time_unit : \"1ns\";\n"
        << "    voltage_unit : \"1V\";\n"
        << "    leakage_power_unit : \"1nW\";\n"
        << "    current_unit : \"1mA\";\n"
        << "    pulling_resistance_unit : \"1kohm\";\n"
        << "    capacitive_load_unit (1, pf);\n"
        << "    nom_process : " << format_number(header.nom_process) << ";\n"
        << "    nom_temperature : " << format_number(header.nom_temperature) << ";\n"
        << "    nom_voltage : " << format_number(header.nom_voltage) << ";\n"
        << "    input_threshold_pct_rise : " << format_number(header.input_threshold_pct_rise) << ";\n"
        << "    input_threshold_pct_fall : " << format_number(header.input_threshold_pct_fall) << ";\n"
        << "    output_threshold_pct_rise : " << format_number(header.output_threshold_pct_rise) << ";\n"
        << "    output_threshold_pct_fall : " << format_number(header.output_threshold_pct_fall) << ";\n"
        << "    slew_lower_threshold_pct_rise : " << format_number(header.slew_lower_threshold_pct_rise) << ";\n"
        << "    slew_lower_threshold_pct_fall : " << format_number(header.slew_lower_threshold_pct_fall) << ";\n"
        << "    slew_upper_threshold_pct_rise : " << format_number(header.slew_upper_threshold_pct_rise) << ";\n"
        << "    slew_upper_threshold_pct_fall : " << format_number(header.slew_upper_threshold_pct_fall) << ";\n"
        << "    slew_derate_from_library : " << format_number(header.slew_derate_from_library) << ";\n"
        << "    default_max_transition : " << format_number(header.default_max_transition) << ";\n"
        << "    voltage_map (VPWR, " << format_number(corner.vdd) << ");\n"
        << "    voltage_map (VGND, 0);\n"
        << "    voltage_map (VNB, 0);\n"
        << "    voltage_map (VPB, " << format_number(corner.vdd) << ");\n"
        << "    operating_conditions (\"" << corner.name << "\") {\n"
        << "        process : " << format_number(header.nom_process) << ";\n"
        << "        temperature : " << format_number(corner.temp) << ";\n"
        << "        voltage : " << format_number(corner.vdd) << ";\n"
        << "        tree_type : balanced_tree;\n"
        << "    }\n"
        << "    default_operating_conditions : \"" << corner.name << "\";\n";
    templates.write(out);

    // cells
    for (const auto& cell : cells) write_cell(out, cell, templates);
    out << "}\n";
    return out.str();
}

}  // namespace sds
