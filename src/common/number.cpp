// ------------------------------------------------------------------------------
// number.cpp    number text for decks, views and messages
// ------------------------------------------------------------------------------
#include "common/number.hpp"

#include <cmath>
#include <cstdio>
#include <vector>

#include "common/error.hpp"

namespace sds {

namespace {

std::string printed(const char* pattern, int precision, double value) {
    if (std::isnan(value)) return "nan";

    // %f of a large value runs to hundreds of characters
    int length = std::snprintf(nullptr, 0, pattern, precision, value);
    if (length <= 0) throw Error("number formatting failed");
    std::vector<char> text(static_cast<size_t>(length) + 1);
    std::snprintf(text.data(), text.size(), pattern, precision, value);
    std::string result(text.data());

    if (result[0] == '-' && result.find_first_not_of("-0.") == std::string::npos) result.erase(0, 1);
    return result;
}

}  // namespace

std::string format_number(double value, int digits) {
    if (digits < 1 || digits > 17)
        throw Error("number formatting: " + std::to_string(digits) + " significant digits, expected 1 to 17");
    return printed("%.*g", digits, value);
}

std::string format_fixed(double value, int decimals) {
    if (decimals < 0 || decimals > 20)
        throw Error("number formatting: " + std::to_string(decimals) + " decimals, expected 0 to 20");
    return printed("%.*f", decimals, value);
}

}  // namespace sds
