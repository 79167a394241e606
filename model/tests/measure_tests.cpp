// ------------------------------------------------------------------------------------------------
// measure_tests: known answers of the measuring library
// ------------------------------------------------------------------------------------------------

#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "measure/measure.hpp"

using namespace fracn::measure;

TEST_CASE("a missing raw file throws") {
    CHECK_THROWS(read_raw("/nonexistent/missing.raw"));
}
