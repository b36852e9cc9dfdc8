// ------------------------------------------------------------------------------
// template.hpp    deck templates with {{name}} placeholders
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace sds {

// ==== values ==================================================================
struct TemplateScope;

// Entries of each repeated block, by block name.
using TemplateBlocks = std::map<std::string, std::vector<TemplateScope>>;

// One entry of a block: its own values and the lists of blocks nested in it.
struct TemplateScope {
    std::map<std::string, std::string> values;
    TemplateBlocks blocks;
};

// ==== rendering ===============================================================
// Replaces every {{name}} by its value. {{#name}} ... {{/name}} is rendered
// once per entry of the list `name`, in order, and not at all for an empty
// list, so a list of one empty entry works as a switch. Blocks nest.
//
// Inside a block a name is looked up in the entry first and then outward,
// so the outer values (vdd, stop time) are visible in every entry. An entry
// that gives a name already given outside it throws, because silent
// shadowing would hide a wrong value.
//
// A block tag alone on its line, blanks aside, takes the whole line with it,
// so the tags can stand on lines of their own between SPICE lines. A tag
// inside a line repeats only the text between the tags.
//
// A placeholder without a value, with an empty value or left unclosed, a
// block without its list, a block not closed and an end tag without its
// block throw sds::Error naming it. Values and lists that the text does not
// use are allowed, and substituted text is not scanned again.
std::string render_template(const std::string& text, const std::map<std::string, std::string>& values,
                            const TemplateBlocks& blocks = {});

// Text of decks/NAME.sp in the source tree.
std::string load_deck_template(const std::string& name);

}  // namespace sds
