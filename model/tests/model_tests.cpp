// ------------------------------------------------------------------------------------------------
// model_tests.cpp: loop model against closed forms
// ------------------------------------------------------------------------------------------------
#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "analysis.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

using namespace fracn::model;

namespace {

Params test_params() { return read_params(TEST_PARAMS); }

}  // namespace

// ------------------------------------------------------------------------------------------------
// Parameter file
// ------------------------------------------------------------------------------------------------

TEST_CASE("test parameter set reads")
{
    const Params params = test_params();
    CHECK(params.f_ref == doctest::Approx(125e6));
    CHECK(params.cp_vgrid.size() == 19);
    CHECK(params.ring_isf.size() == 32);
}
