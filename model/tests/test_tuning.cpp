#include "ashvel_model/filter.hpp"
#include "ashvel_model/ring.hpp"
#include "ashvel_model/tuning.hpp"
#include "loop_support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>

using namespace ashvel_model;
using Catch::Approx;

namespace {

// Band 12 of the synthetic corner at its points, whose neighbours run 1.07 times faster or slower
double synthetic_band12(double v)
{
    const double x = v - 0.325;
    return 5.75e9 * (1 + 0.7 * x + 0.9 * x * x);
}

}  // namespace

TEST_CASE("a band past the measured rows continues the band step geometrically")
{
    const Params params = loop_support::synthetic_params();
    const Tuning tuning(params.tuning);
    const TuningCurve fastest = tuning.extended_curve(0);
    const TuningCurve slowest = tuning.extended_curve(31);
    for (double v : {0.20, 0.325, 0.45}) {
        CHECK(fastest.frequency(v) == Approx(std::pow(1.07, 12) * synthetic_band12(v)).epsilon(1e-12));
        CHECK(slowest.frequency(v) == Approx(std::pow(1.07, -19) * synthetic_band12(v)).epsilon(1e-12));
    }
    for (double v : {0.15, 0.27, 0.43, 0.5}) {
        CHECK(fastest.frequency(v) == Approx(std::pow(1.07, 11) * tuning.frequency(11, v)).epsilon(1e-12));
        CHECK(slowest.frequency(v) == Approx(std::pow(1.07, -18) * tuning.frequency(13, v)).epsilon(1e-12));
    }
    CHECK(tuning.extended_curve(12).frequency(0.3) == tuning.frequency(12, 0.3));
    CHECK(tuning.bands() == std::vector<int>{11, 12, 13});

    Ring ring(params);
    ring.select(0);
    CHECK(ring.band() == 0);
    CHECK(ring.frequency(0.325) == Approx(std::pow(1.07, 12) * synthetic_band12(0.325)).epsilon(1e-12));
}

TEST_CASE("a band in a gap of the rows, outside the codes or beside a single band is refused")
{
    Params params = loop_support::synthetic_params();
    const Tuning tuning(params.tuning);
    CHECK_THROWS_AS(tuning.extended_curve(32), ParamsError);
    CHECK_THROWS_AS(tuning.extended_curve(-1), ParamsError);
    CHECK_THROWS_AS(Ring(params).select(32), ParamsError);

    auto gap = params.tuning;
    gap.erase(std::remove_if(gap.begin(), gap.end(), [](const TuningPoint& p) { return p.band == 12; }), gap.end());
    CHECK_THROWS_AS(Tuning(gap).extended_curve(12), ParamsError);

    auto single = params.tuning;
    single.erase(std::remove_if(single.begin(), single.end(), [](const TuningPoint& p) { return p.band != 12; }),
                 single.end());
    CHECK_THROWS_AS(Tuning(single).extended_curve(0), ParamsError);
    CHECK(Tuning(single).extended_curve(12).frequency(0.25) == Approx(synthetic_band12(0.25)));
}

TEST_CASE("the ring's frequency holds at a quarter of the lowest point's far below the rows")
{
    // A steep band whose linear extension is negative at -1 V
    Params params = loop_support::synthetic_params();
    params.tuning = {{12, 0.20, 4e9}, {12, 0.45, 8e9}};
    Ring ring(params);
    ring.select(12);
    CHECK(ring.tuning().frequency(12, -1.0) < 0);
    CHECK(ring.frequency(-1.0) == Approx(1e9));
    CHECK(ring.frequency(-1.0, 3e-9) == Approx(1e9));
    CHECK(ring.frequency(0.3) == Approx(5.6e9));

    // vctrl held at -1 V for 2 ns gains two cycles
    const Filter filter(params);
    const FilterSegment held = filter.segment({-1.0, -1.0, -1.0}, 0, FilterDrive());
    CHECK(ring.phase_gain(held, 0, 2e-9) == Approx(2.0).epsilon(1e-9));
}
