// ------------------------------------------------------------------------------
// template.hpp    deck templates with {{name}} placeholders
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace sds {

// Replaces every {{name}} by its value. A placeholder without a value, with
// an empty value or left unclosed throws sds::Error naming it. Values that the
// text does not use are allowed, and substituted text is not scanned again.
std::string render_template(const std::string& text,
                            const std::map<std::string, std::string>& values);

// Text of decks/NAME.sp in the source tree.
std::string load_deck_template(const std::string& name);

}  // namespace sds
