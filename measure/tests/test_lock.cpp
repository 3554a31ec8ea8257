#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using support::ns;
using support::ps;

namespace {

constexpr double reference_period = 4 * ns;
constexpr std::size_t run_cycles = 20;

// A locked run at N = 24: the detector reference lags the reference input by 50 ps and
// the divider follows it by a constant error.
struct Run {
    std::vector<double> reference_in = support::train(0.0, reference_period, run_cycles + 1);
    std::vector<double> output;
    std::vector<double> reference;
    std::vector<double> divider;

    explicit Run(double error_ps, std::size_t n = 24)
    {
        for (std::size_t cycle = 0; cycle < run_cycles; ++cycle)
            for (std::size_t k = 0; k < n; ++k)
                output.push_back(reference_in[cycle] + 30 * ps +
                                 static_cast<double>(k) * reference_period / static_cast<double>(n));
        for (double time : reference_in) {
            reference.push_back(time + 50 * ps);
            divider.push_back(time + 50 * ps + error_ps * ps);
        }
    }

    ashvel::LockResult decide(int n = 24) const
    {
        ashvel::LockOptions options;
        options.n = n;
        return ashvel::decide_lock(support::edges(reference_in), support::edges(output),
                                   support::edges(reference), support::edges(divider), options);
    }
};

}  // namespace

TEST_CASE("lock holds with a constant 3 ps error", "[lock]")
{
    const ashvel::LockResult result = Run(3.0).decide();
    CHECK(result.locked);
    CHECK(result.mean_ps == Approx(3.0).margin(1e-6));
    CHECK(result.span_ps == Approx(0.0).margin(1e-6));
    CHECK(result.window_errors_ps.size() == 16);
    CHECK(result.last_counts == std::vector<int>(16, 24));
}

TEST_CASE("lock fails with one cycle of 25 counts", "[lock]")
{
    Run run(3.0);
    run.output.push_back(run.reference_in[12] + 10 * ps);
    std::sort(run.output.begin(), run.output.end());
    const ashvel::LockResult result = run.decide();
    CHECK_FALSE(result.locked);
    CHECK_FALSE(result.counts_ok);
    CHECK(result.phase_ok);
    CHECK(result.last_counts.at(12 - (run_cycles - 16)) == 25);
}

TEST_CASE("lock fails with one cycle of 23 counts", "[lock]")
{
    Run run(3.0);
    run.output.erase(run.output.begin() + 18 * 24 + 5);
    CHECK_FALSE(run.decide().locked);
}

TEST_CASE("lock ignores a miscount before the last 16 cycles", "[lock]")
{
    Run run(3.0);
    run.output.erase(run.output.begin() + 2 * 24 + 5);
    CHECK(run.decide().locked);
}

TEST_CASE("lock fails with the wrong N or a halved output period", "[lock]")
{
    CHECK_FALSE(Run(3.0).decide(12).locked);
    CHECK_FALSE(Run(3.0, 48).decide(24).locked);
    CHECK(Run(3.0, 48).decide(48).locked);
}

TEST_CASE("lock fails with a 12 ps excursion in either direction", "[lock]")
{
    for (double excursion : {12.0, -12.0}) {
        Run run(3.0);
        run.divider[15] += excursion * ps;
        const ashvel::LockResult result = run.decide();
        CHECK_FALSE(result.locked);
        CHECK(result.counts_ok);
        CHECK(result.span_ps == Approx(12.0).margin(1e-6));
        CHECK(result.deviation_ps == Approx(12.0 * 15 / 16).margin(1e-6));
    }
}

TEST_CASE("lock holds with a 4 ps ripple and ignores an excursion before the window", "[lock]")
{
    Run run(3.0);
    for (std::size_t i = 0; i < run.divider.size(); ++i)
        run.divider[i] += (i % 2 == 0 ? 4.0 : -4.0) * ps;
    run.divider[1] += 30 * ps;
    const ashvel::LockResult result = run.decide();
    CHECK(result.locked);
    CHECK(result.span_ps == Approx(8.0).margin(1e-6));
}

TEST_CASE("lock fails with a 6 ps ripple", "[lock]")
{
    Run run(3.0);
    for (std::size_t i = 0; i < run.divider.size(); ++i)
        run.divider[i] += (i % 2 == 0 ? 6.0 : -6.0) * ps;
    CHECK_FALSE(run.decide().locked);
}

TEST_CASE("lock needs one more reference edge than cycles", "[lock][input]")
{
    Run run(3.0);
    ashvel::LockOptions options;
    options.cycles = 21;
    CHECK_THROWS_WITH(ashvel::decide_lock(support::edges(run.reference_in, "ref_in edges"), support::edges(run.output),
                                          support::edges(run.reference), support::edges(run.divider), options),
                      ContainsSubstring("ref_in edges") && ContainsSubstring("found 21") &&
                          ContainsSubstring("at least 22"));
}
