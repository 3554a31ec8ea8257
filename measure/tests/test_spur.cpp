#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <functional>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using support::ps;

namespace {

constexpr double fref = 250e6;
constexpr double reference_period = 1 / fref;
constexpr std::size_t run_cycles = 40;

struct Run {
    ashvel::EdgeList reference_in;
    ashvel::EdgeList output;
};

// n output edges a reference cycle, drifting by drift(cycle) over each cycle and pulled back at every
// reference edge: a sawtooth in time error.
Run sawtooth(std::size_t n, const std::function<double(std::size_t)>& drift)
{
    Run run;
    run.reference_in.time = support::train(0.0, reference_period, run_cycles + 1);
    for (std::size_t cycle = 0; cycle < run_cycles; ++cycle)
        for (std::size_t k = 0; k < n; ++k) {
            const double share = static_cast<double>(k) / static_cast<double>(n);
            run.output.time.push_back(run.reference_in.time[cycle] + 30 * ps + share * reference_period +
                                      share * drift(cycle));
        }
    return run;
}

double expected_dbc(double fout, double drift)
{
    return 20 * std::log10(fout * drift);
}

}  // namespace

TEST_CASE("spur of a known sawtooth", "[spur]")
{
    const Run run = sawtooth(24, [](std::size_t) { return 1 * ps; });
    const ashvel::SpurResult result = ashvel::measure_spur(run.reference_in, run.output, fref);
    CHECK(result.settled);
    CHECK(result.drift_first == Approx(1 * ps).epsilon(0.01));
    CHECK(result.drift_second == Approx(1 * ps).epsilon(0.01));
    CHECK(1 / result.output_period == Approx(6e9).epsilon(1e-3));
    CHECK(result.spur_dbc == Approx(expected_dbc(6e9, 1 * ps)).margin(0.5));
}

TEST_CASE("spur grows 6 dB with twice the drift or twice the output frequency", "[spur]")
{
    const Run doubled = sawtooth(24, [](std::size_t) { return 2 * ps; });
    const ashvel::SpurResult twice = ashvel::measure_spur(doubled.reference_in, doubled.output, fref);
    CHECK(twice.settled);
    CHECK(twice.spur_dbc == Approx(expected_dbc(6e9, 2 * ps)).margin(0.5));

    const Run fast = sawtooth(48, [](std::size_t) { return 1 * ps; });
    const ashvel::SpurResult faster = ashvel::measure_spur(fast.reference_in, fast.output, fref);
    CHECK(1 / faster.output_period == Approx(12e9).epsilon(1e-3));
    CHECK(faster.spur_dbc == Approx(expected_dbc(12e9, 1 * ps)).margin(0.5));
}

TEST_CASE("spur drift keeps its sign", "[spur]")
{
    const Run run = sawtooth(24, [](std::size_t) { return -1 * ps; });
    const ashvel::SpurResult result = ashvel::measure_spur(run.reference_in, run.output, fref);
    CHECK(result.settled);
    CHECK(result.drift_first == Approx(-1 * ps).epsilon(0.01));
    CHECK(result.spur_dbc == Approx(expected_dbc(6e9, 1 * ps)).margin(0.5));
}

TEST_CASE("spur is not settled while the drift still changes", "[spur]")
{
    // Drift grows through the window, from about 0.5 ps to 1.5 ps a cycle
    const Run run = sawtooth(24, [](std::size_t cycle) { return (0.5 + static_cast<double>(cycle) / 32.0) * ps; });
    const ashvel::SpurResult result = ashvel::measure_spur(run.reference_in, run.output, fref);
    CHECK_FALSE(result.settled);
    CHECK(result.drift_first < result.drift_second);
    CHECK(result.drift_second - result.drift_first == Approx(0.5 * ps).epsilon(0.02));

    // The same growth in reverse
    const Run falling = sawtooth(24, [](std::size_t cycle) { return (1.75 - static_cast<double>(cycle) / 32.0) * ps; });
    const ashvel::SpurResult reverse = ashvel::measure_spur(falling.reference_in, falling.output, fref);
    CHECK_FALSE(reverse.settled);
    CHECK(reverse.drift_first > reverse.drift_second);
}

TEST_CASE("spur window uses the last periods only", "[spur]")
{
    // The drift settles at 1 ps after eight cycles at 3 ps
    const Run run = sawtooth(24, [](std::size_t cycle) { return (cycle < 8 ? 3.0 : 1.0) * ps; });
    const ashvel::SpurResult result = ashvel::measure_spur(run.reference_in, run.output, fref);
    CHECK(result.settled);
    CHECK(result.spur_dbc == Approx(expected_dbc(6e9, 1 * ps)).margin(0.5));
    CHECK_FALSE(ashvel::measure_spur(run.reference_in, run.output, fref, 40).settled);
}

TEST_CASE("spur needs the window and edges in every cycle", "[spur][input]")
{
    Run run = sawtooth(24, [](std::size_t) { return 1 * ps; });
    run.reference_in.origin = "ref_in edges";
    run.output.origin = "out edges";
    CHECK_THROWS_WITH(ashvel::measure_spur(run.reference_in, run.output, fref, 41),
                      ContainsSubstring("ref_in edges") && ContainsSubstring("at least 42"));

    Run sparse = run;
    sparse.output.time.resize(30 * 24 + 1);
    CHECK_THROWS_WITH(ashvel::measure_spur(sparse.reference_in, sparse.output, fref), ContainsSubstring("out edges"));
}
