// ------------------------------------------------------------------------------
// number.hpp    number text for decks, views and messages
// ------------------------------------------------------------------------------
#pragma once

#include <string>

namespace sds {

// General format (printf %g) with 1 to 17 significant digits. A zero of
// either sign is written "0" and a NaN "nan"; infinities keep their sign.
std::string format_number(double value, int digits = 10);

// Fixed format (printf %f) with 0 to 20 decimals. A value that rounds to
// zero is written without a minus sign, and a NaN as "nan".
std::string format_fixed(double value, int decimals);

}  // namespace sds
