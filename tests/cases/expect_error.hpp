// ------------------------------------------------------------------------------
// expect_error.hpp    test helper for calls that must throw
// ------------------------------------------------------------------------------
#pragma once

#include <gtest/gtest.h>

#include <string>

#include "common/error.hpp"

// The call must throw sds::Error whose message holds `part`.
template <typename Call>
void expect_error(Call call, const std::string& part) {
    try {
        call();
        ADD_FAILURE() << "no sds::Error, expected one naming '" << part << "'";
    } catch (const sds::Error& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos)
            << "message '" << error.what() << "' does not name '" << part << "'";
    }
}
