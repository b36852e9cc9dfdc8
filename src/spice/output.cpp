// ------------------------------------------------------------------------------
// output.cpp    ngspice log scan and wrdata tables
// ------------------------------------------------------------------------------
#include "spice/output.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <string>

#include "common/error.hpp"
#include "common/number.hpp"

namespace sds {

namespace {

const char* const blanks = " \t\r\f\v";

std::string trim(const std::string& text) {
    size_t first = text.find_first_not_of(blanks);
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(blanks) - first + 1);
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string quoted(const std::string& line) {
    const size_t limit = 160;
    if (line.size() <= limit) return "'" + line + "'";
    return "'" + line.substr(0, limit) + "...'";
}

bool is_failure_line(const std::string& line) {
    std::string text = lower(trim(line));
    if (text.rfind("error", 0) == 0) return true;
    for (const char* marker : {"error:", "aborted", "timestep too small", "gmin stepping failed",
                               "source stepping failed", "singular matrix", "not available"})
        if (text.find(marker) != std::string::npos) return true;
    return false;
}

bool looks_numeric(char c) {
    return std::isdigit(static_cast<unsigned char>(c)) || c == '+' || c == '-' || c == '.';
}

// nan, inf or infinity, signed or not, possibly with something stuck to it
bool names_non_finite(const std::string& token) {
    std::string word = lower(token);
    if (!word.empty() && (word[0] == '+' || word[0] == '-')) word.erase(0, 1);
    for (const char* name : {"infinity", "nan", "inf"}) {
        size_t length = std::char_traits<char>::length(name);
        if (word.compare(0, length, name) != 0) continue;
        return word.size() == length || !std::isalpha(static_cast<unsigned char>(word[length]));
    }
    return false;
}

}  // namespace

// ==== log scan ================================================================
bool parse_number(const std::string& token, double& value) {
    if (token.empty()) return false;
    const char* start = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(start, &end);
    return end == start + token.size();
}

OutputScan scan_output(const std::string& text) {
    OutputScan scan;
    std::istringstream in(text);
    std::string raw;
    while (std::getline(in, raw)) {
        std::string line = trim(raw);
        if (line.empty()) continue;
        if (line == "SDS_END") scan.end_marker = true;
        if (is_failure_line(line)) {
            scan.problems.push_back(quoted(line));
            continue;
        }

        // name = number
        size_t equals = line.find('=');
        if (equals == std::string::npos || equals == 0) continue;
        std::string name = trim(line.substr(0, equals));
        if (name.empty() || name.find_first_of(blanks) != std::string::npos) continue;
        std::istringstream rest(line.substr(equals + 1));
        std::string token;
        if (!(rest >> token)) continue;

        double value = 0.0;
        bool parsed = parse_number(token, value);
        if (!parsed && !looks_numeric(token[0]) && !names_non_finite(token)) continue;
        if (!parsed) {
            scan.problems.push_back("value of " + name + " does not parse: " + quoted(line));
            continue;
        }
        if (!std::isfinite(value)) {
            scan.problems.push_back("value of " + name + " is not finite: " + quoted(line));
            continue;
        }
        scan.values[name] = value;
    }
    return scan;
}

// ==== tables ==================================================================
Table parse_table(const std::string& text, const std::string& name, double span) {
    Table rows;
    std::istringstream in(text);
    std::string raw;
    size_t line_number = 0;
    while (std::getline(in, raw)) {
        ++line_number;
        std::string line = trim(raw);
        if (line.empty()) continue;

        std::vector<double> row;
        std::istringstream tokens(line);
        std::string token;
        while (tokens >> token) {
            double value = 0.0;
            if (!parse_number(token, value))
                throw Error("table " + name + " line " + std::to_string(line_number) +
                            " does not parse as numbers: " + quoted(line));
            if (!std::isfinite(value))
                throw Error("table " + name + " line " + std::to_string(line_number) +
                            " holds a value that is not finite: " + quoted(line));
            row.push_back(value);
        }
        if (!rows.empty() && row.size() != rows.front().size())
            throw Error("table " + name + " line " + std::to_string(line_number) + " has " +
                        std::to_string(row.size()) + " columns where the first row has " +
                        std::to_string(rows.front().size()));
        rows.push_back(std::move(row));
    }
    check_table(rows, name, span);
    return rows;
}

void check_table(const Table& rows, const std::string& name, double span) {
    if (rows.empty() || rows.front().empty()) throw Error("table " + name + " is empty");
    for (size_t n = 0; n < rows.size(); ++n) {
        if (rows[n].size() != rows.front().size())
            throw Error("table " + name + " row " + std::to_string(n + 1) + " has " +
                        std::to_string(rows[n].size()) + " columns where the first row has " +
                        std::to_string(rows.front().size()));
        for (double value : rows[n])
            if (!std::isfinite(value))
                throw Error("table " + name + " row " + std::to_string(n + 1) +
                            " holds a value that is not finite");
    }

    if (span > 0.0) {
        double reach = rows.front().front();
        for (const auto& row : rows) reach = std::max(reach, row.front());
        if (reach < span * (1.0 - 1e-3))
            throw Error("table " + name + " reaches " + format_number(reach, 6) + ", short of the span " +
                        format_number(span, 6));
    }
}

}  // namespace sds
