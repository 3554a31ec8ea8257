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

// N output edges per reference cycle, the first 30 ps after each reference edge
std::vector<double> output_edges(std::size_t cycles, std::size_t n)
{
    std::vector<double> times;
    for (std::size_t cycle = 0; cycle < cycles; ++cycle)
        for (std::size_t k = 0; k < n; ++k)
            times.push_back(static_cast<double>(cycle) * reference_period + 30 * ps +
                            static_cast<double>(k) * reference_period / static_cast<double>(n));
    return times;
}

}  // namespace

TEST_CASE("counts per reference cycle with one missing edge", "[counts]")
{
    const auto reference = support::edges(support::train(0.0, reference_period, 5));
    std::vector<double> output = output_edges(4, 24);
    output.erase(output.begin() + 2 * 24 + 7);

    CHECK(ashvel::counts_per_cycle(reference, support::edges(output)) == std::vector<int>{24, 24, 23, 24});
    CHECK(ashvel::counts_per_cycle(reference, support::edges(output_edges(4, 48))) ==
          std::vector<int>{48, 48, 48, 48});

    // Reference and output exchanged: the windows move back by 1.86 ns, so the edge at 0 is taken too
    const auto swapped = ashvel::counts_per_cycle(support::edges(output_edges(4, 24)), reference);
    CHECK(std::count(swapped.begin(), swapped.end(), 1) == 4);
    CHECK(std::count(swapped.begin(), swapped.end(), 0) == static_cast<long>(swapped.size()) - 4);
}

TEST_CASE("an output edge that drifts across the reference edge is counted once", "[counts]")
{
    // As after a phase step in fallback: the output edge nearest each reference edge moves from
    // 6 ps before it to 17 ps after it over ten cycles
    const auto reference = support::edges(support::train(1 * ns, reference_period, 11));
    std::vector<double> output;
    for (std::size_t cycle = 0; cycle < 11; ++cycle) {
        const double drift = (-6.0 + 2.3 * static_cast<double>(cycle)) * ps;
        for (int k = -12; k < 12; ++k)
            output.push_back(reference.time[cycle] + drift + k * reference_period / 24.0);
    }
    std::sort(output.begin(), output.end());
    CHECK(ashvel::counts_per_cycle(reference, support::edges(output)) == std::vector<int>(10, 24));

    // A slip still shows
    output.erase(output.begin() + 5 * 24 + 3);
    const std::vector<int> slipped = ashvel::counts_per_cycle(reference, support::edges(output));
    CHECK(std::count(slipped.begin(), slipped.end(), 23) == 1);
    CHECK(std::count(slipped.begin(), slipped.end(), 24) == 9);
}

TEST_CASE("counts need two reference edges", "[counts][input]")
{
    CHECK_THROWS_WITH(ashvel::counts_per_cycle(support::edges({0.0}, "ref edges"), support::edges(output_edges(1, 24))),
                      ContainsSubstring("ref edges") && ContainsSubstring("found 1"));
}

TEST_CASE("phase error of +7 ps and -7 ps", "[phase]")
{
    const std::vector<double> reference = support::train(100 * ps, reference_period, 6);
    std::vector<double> late;
    std::vector<double> early;
    for (double time : reference) {
        late.push_back(time + 7 * ps);
        early.push_back(time - 7 * ps);
    }

    for (double error : ashvel::phase_errors_ps(support::edges(reference), support::edges(late)))
        CHECK(error == Approx(7.0).margin(1e-9));
    for (double error : ashvel::phase_errors_ps(support::edges(reference), support::edges(early)))
        CHECK(error == Approx(-7.0).margin(1e-9));

    // Reference and divider exchanged flips the sign
    for (double error : ashvel::phase_errors_ps(support::edges(late), support::edges(reference)))
        CHECK(error == Approx(-7.0).margin(1e-9));
    CHECK(ashvel::phase_errors_ps(support::edges(reference), support::edges(late)).size() == reference.size());
}

TEST_CASE("phase error takes the nearest divider edge on either side", "[phase]")
{
    const auto reference = support::edges({1 * ns, 5 * ns});
    const auto late = ashvel::phase_errors_ps(reference, support::edges({1 * ns - 10 * ps, 1 * ns + 7 * ps, 5 * ns + 9 * ps}));
    REQUIRE(late.size() == 2);
    CHECK(late[0] == Approx(7.0).margin(1e-6));
    CHECK(late[1] == Approx(9.0).margin(1e-6));

    const auto early = ashvel::phase_errors_ps(reference, support::edges({1 * ns - 7 * ps, 1 * ns + 10 * ps, 5 * ns - 9 * ps}));
    REQUIRE(early.size() == 2);
    CHECK(early[0] == Approx(-7.0).margin(1e-6));
    CHECK(early[1] == Approx(-9.0).margin(1e-6));
}

TEST_CASE("phase error from sampled detector inputs", "[phase]")
{
    const std::vector<double> reference = support::train(200 * ps, reference_period, 4);
    std::vector<double> divider;
    for (double time : reference)
        divider.push_back(time + 7 * ps);
    const std::string path = support::write_wave(
        "phase.txt", {support::pulse_trace(reference, 0.5, "v(ref_pfd)"), support::pulse_trace(divider, 0.5, "v(div_pfd)")});
    const ashvel::Waveform wave = ashvel::read_waveform(path);
    const auto errors = ashvel::phase_errors_ps(
        ashvel::find_edges(wave.trace("v(ref_pfd)"), support::threshold, ashvel::Slope::rising),
        ashvel::find_edges(wave.trace("v(div_pfd)"), support::threshold, ashvel::Slope::rising));
    REQUIRE(errors.size() == 4);
    for (double error : errors)
        CHECK(error == Approx(7.0).margin(1e-4));
}

TEST_CASE("phase error needs reference and divider edges", "[phase][input]")
{
    CHECK_THROWS_WITH(ashvel::phase_errors_ps(support::edges({1 * ns}), support::edges({}, "div edges")),
                      ContainsSubstring("div edges") && ContainsSubstring("found 0"));
    CHECK_THROWS_AS(ashvel::phase_errors_ps(support::edges({}), support::edges({1 * ns})), ashvel::InputError);
}
