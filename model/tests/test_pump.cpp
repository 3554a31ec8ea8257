#include "ashvel_model/pump.hpp"
#include "loop_support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

using namespace ashvel_model;
using Catch::Approx;

TEST_CASE("the up current falls to zero above the icp rows and the down current below them")
{
    const Params params = loop_support::synthetic_params();
    const Pump pump(params);
    const double highest = 0.45, lowest = 0.20;
    for (int trim : {1, 8, 15}) {
        CHECK(pump.up_a(trim, highest + 0.025) == Approx(0.5 * pump.up_a(trim, highest)));
        CHECK(pump.up_a(trim, highest + 0.060) == 0);
        CHECK(pump.dn_a(trim, highest + 0.060) == pump.dn_a(trim, highest));

        CHECK(pump.dn_a(trim, lowest - 0.025) == Approx(0.5 * pump.dn_a(trim, lowest)));
        CHECK(pump.dn_a(trim, lowest - 0.060) == 0);
        CHECK(pump.up_a(trim, lowest - 0.060) == pump.up_a(trim, lowest));
    }
}
