#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using support::ns;
using support::ps;

namespace {

struct Detector {
    ashvel::EdgeList reference;
    ashvel::EdgeList divider;
};

// Detector inputs whose phase error runs through the given values, one per reference cycle
Detector detector(const std::vector<double>& errors_ps)
{
    Detector result;
    for (std::size_t i = 0; i < errors_ps.size(); ++i) {
        const double time = 1 * ns + static_cast<double>(i) * 4 * ns;
        result.reference.time.push_back(time);
        result.divider.time.push_back(time + errors_ps[i] * ps);
    }
    return result;
}

ashvel::ActingResult acting(const Detector& injection, const Detector& pump)
{
    return ashvel::injection_acting(injection.reference, injection.divider, pump.reference, pump.divider);
}

}  // namespace

TEST_CASE("first-cycle shrink of known errors", "[acting]")
{
    const Detector run = detector({20.0, 8.0, 3.0});
    CHECK(ashvel::first_cycle_shrink(run.reference, run.divider) == Approx(0.6).epsilon(1e-9));

    // A negative start shrinks the same way
    const Detector negative = detector({-20.0, -8.0, -3.0});
    CHECK(ashvel::first_cycle_shrink(negative.reference, negative.divider) == Approx(0.6).epsilon(1e-9));

    // Growth is a negative shrink
    const Detector growing = detector({20.0, 30.0});
    CHECK(ashvel::first_cycle_shrink(growing.reference, growing.divider) == Approx(-0.5).epsilon(1e-9));
}

TEST_CASE("injection is acting when its shrink leads by 0.3", "[acting]")
{
    const ashvel::ActingResult result = acting(detector({20.0, 8.0, 2.0}), detector({20.0, 18.0, 16.0}));
    CHECK(result.shrink_injection == Approx(0.6).epsilon(1e-9));
    CHECK(result.shrink_pump == Approx(0.1).epsilon(1e-9));
    CHECK(result.acting);
}

TEST_CASE("injection is not acting when its lead is short or the runs are exchanged", "[acting]")
{
    const ashvel::ActingResult short_lead = acting(detector({20.0, 14.0, 9.0}), detector({20.0, 18.0, 16.0}));
    CHECK(short_lead.shrink_injection == Approx(0.3).epsilon(1e-9));
    CHECK_FALSE(short_lead.acting);

    const ashvel::ActingResult exchanged = acting(detector({20.0, 18.0, 16.0}), detector({20.0, 8.0, 2.0}));
    CHECK(exchanged.shrink_injection == Approx(0.1).epsilon(1e-9));
    CHECK_FALSE(exchanged.acting);
}

TEST_CASE("acting fails on a zero start or a single cycle", "[acting][input]")
{
    const Detector zero = detector({0.0, 8.0});
    CHECK_THROWS_WITH(ashvel::first_cycle_shrink(zero.reference, zero.divider), ContainsSubstring("zero"));
    const Detector single = detector({20.0});
    CHECK_THROWS_WITH(ashvel::first_cycle_shrink(single.reference, single.divider),
                      ContainsSubstring("found 1") && ContainsSubstring("at least 2"));
}
