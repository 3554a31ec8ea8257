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
constexpr std::size_t run_cycles = 40;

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
    run.output.push_back(run.reference_in[32] + 10 * ps);
    std::sort(run.output.begin(), run.output.end());
    const ashvel::LockResult result = run.decide();
    CHECK_FALSE(result.locked);
    CHECK_FALSE(result.counts_ok);
    CHECK(result.phase_ok);
    CHECK(result.last_counts.at(32 - (run_cycles - 16)) == 25);
}

TEST_CASE("lock fails with one cycle of 23 counts", "[lock]")
{
    Run run(3.0);
    run.output.erase(run.output.begin() + 38 * 24 + 5);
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
        run.divider[35] += excursion * ps;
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
    options.cycles = 41;
    CHECK_THROWS_WITH(ashvel::decide_lock(support::edges(run.reference_in, "ref_in edges"), support::edges(run.output),
                                          support::edges(run.reference), support::edges(run.divider), options),
                      ContainsSubstring("ref_in edges") && ContainsSubstring("found 41") &&
                          ContainsSubstring("at least 42"));

    // The settling rule needs its own 32 cycles even when the lock window is shorter
    const Run short_run(3.0);
    std::vector<double> reference_in(short_run.reference_in.begin(), short_run.reference_in.begin() + 30);
    CHECK_THROWS_WITH(ashvel::decide_lock(support::edges(reference_in, "ref_in edges"), support::edges(short_run.output),
                                          support::edges(short_run.reference), support::edges(short_run.divider),
                                          ashvel::LockOptions()),
                      ContainsSubstring("found 30") && ContainsSubstring("at least 33"));
}

TEST_CASE("lock needs a settled loop", "[lock][settle]")
{
    // Error easing by 0.1 ps a cycle: inside the 5 ps window, but the halves of the last 32 cycles
    // differ by 1.6 ps
    Run easing(3.0);
    for (std::size_t i = 0; i < easing.divider.size(); ++i)
        easing.divider[i] -= 0.1 * static_cast<double>(i) * ps;
    const ashvel::LockResult result = easing.decide();
    CHECK(result.counts_ok);
    CHECK(result.phase_ok);
    CHECK_FALSE(result.settled);
    CHECK_FALSE(result.locked);
    CHECK(result.first_half_ps - result.second_half_ps == Approx(1.6).margin(1e-6));

    // The same drift the other way round also fails
    Run rising(3.0);
    for (std::size_t i = 0; i < rising.divider.size(); ++i)
        rising.divider[i] += 0.1 * static_cast<double>(i) * ps;
    CHECK_FALSE(rising.decide().settled);

    // A drift of 0.02 ps a cycle moves the halves by 0.32 ps, inside 0.5 ps
    Run slow(3.0);
    for (std::size_t i = 0; i < slow.divider.size(); ++i)
        slow.divider[i] += 0.02 * static_cast<double>(i) * ps;
    CHECK(slow.decide().locked);
}

TEST_CASE("settling decision without an output clock", "[lock][settle]")
{
    Run run(-2.0);
    ashvel::LockResult result = ashvel::decide_settling(support::edges(run.reference_in), support::edges(run.reference),
                                                        support::edges(run.divider), ashvel::LockOptions());
    CHECK(result.phase_ok);
    CHECK(result.settled);
    CHECK_FALSE(result.counts_ok);
    CHECK(result.mean_ps == Approx(-2.0).margin(1e-6));

    // A step of 0.6 ps between the two halves is not settled
    for (std::size_t i = run_cycles - 16; i < run.divider.size(); ++i)
        run.divider[i] += 0.6 * ps;
    result = ashvel::decide_settling(support::edges(run.reference_in), support::edges(run.reference),
                                     support::edges(run.divider), ashvel::LockOptions());
    CHECK_FALSE(result.settled);
    CHECK(result.second_half_ps - result.first_half_ps == Approx(0.6).margin(1e-6));
}
