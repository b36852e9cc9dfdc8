// ------------------------------------------------------------------------------
// test_views_complaint.cpp    warning and error lines in a tool's output
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "views/complaint.hpp"

TEST(ViewsComplaint, FirstWarningOrErrorInEitherOrder) {
    EXPECT_EQ(sds::first_complaint("ok\nWarning: a\nError: b\n", {}), "Warning: a");
    EXPECT_EQ(sds::first_complaint("ok\nERROR: b\nwarning: a\n", {}), "ERROR: b");
    EXPECT_EQ(sds::first_complaint("read 3 cells\nSPEF READ OK route 1e-13\n", {}), "");
}

TEST(ViewsComplaint, PathsAreBlankedButNotTheirLine) {
    std::vector<std::string> paths = {"/x/error_cases/a.spef"};
    EXPECT_EQ(sds::first_complaint("reading /x/error_cases/a.spef\n", paths), "");
    EXPECT_EQ(sds::first_complaint("/x/error_cases/a.spef line 3: warning\n", paths),
              "/x/error_cases/a.spef line 3: warning");
}

TEST(ViewsComplaint, LinesLoseTheirCarriageReturn) {
    std::vector<std::string> expected = {"a", "b", ""};
    EXPECT_EQ(sds::lines_of("a\r\nb\n\r\n"), expected);
}
