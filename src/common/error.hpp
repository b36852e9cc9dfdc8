// ------------------------------------------------------------------------------
// error.hpp    the tool's one exception type
// ------------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace sds {

class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace sds
