#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using ashvel::Slope;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using support::ps;

TEST_CASE("a ramp crossing is interpolated exactly", "[edges]")
{
    const ashvel::Waveform wave = ashvel::read_waveform(support::case_file("ramp.txt"));
    const ashvel::Trace up = wave.trace("v(up)");
    const ashvel::Trace down = wave.trace("v(down)");

    const ashvel::EdgeList rising = ashvel::find_edges(up, 0.35, Slope::rising);
    REQUIRE(rising.time.size() == 1);
    CHECK(rising.time[0] == Approx(500 * ps).margin(1e-21));
    CHECK(ashvel::find_edges(up, 0.35, Slope::falling).time.empty());

    // Halving the threshold halves the crossing time on this ramp
    CHECK(ashvel::find_edges(up, 0.175, Slope::rising).time.at(0) == Approx(250 * ps).margin(1e-21));

    // Within the first segment
    CHECK(ashvel::find_edges(up, 0.07, Slope::rising).time.at(0) == Approx(100 * ps).margin(1e-21));

    const ashvel::EdgeList falling = ashvel::find_edges(down, 0.35, Slope::falling);
    REQUIRE(falling.time.size() == 1);
    CHECK(falling.time[0] == Approx(500 * ps).margin(1e-21));
    CHECK(ashvel::find_edges(down, 0.35, Slope::rising).time.empty());
}

TEST_CASE("rising and falling crossings are told apart", "[edges]")
{
    const ashvel::Trace clock = support::clock_trace({100 * ps, 300 * ps}, {180 * ps, 380 * ps});
    const auto rising = ashvel::find_edges(clock, support::threshold, Slope::rising).time;
    const auto falling = ashvel::find_edges(clock, support::threshold, Slope::falling).time;
    REQUIRE(rising.size() == 2);
    REQUIRE(falling.size() == 2);
    CHECK(rising[0] == Approx(100 * ps).margin(1e-18));
    CHECK(rising[1] == Approx(300 * ps).margin(1e-18));
    CHECK(falling[0] == Approx(180 * ps).margin(1e-18));
    CHECK(falling[1] == Approx(380 * ps).margin(1e-18));
}

TEST_CASE("the edge list names its file, lines, column and threshold", "[edges]")
{
    const ashvel::Waveform wave = ashvel::read_waveform(support::case_file("ramp.txt"));
    const auto edges = ashvel::find_edges(wave.trace("v(up)"), 0.35, Slope::rising);
    CHECK_THAT(edges.origin, ContainsSubstring("ramp.txt:2-5") && ContainsSubstring("rising edges of v(up)") &&
                                 ContainsSubstring("0.35 V"));
}

TEST_CASE("mean frequency and periods of a known clock", "[frequency]")
{
    // Three slow start-up cycles of 250 ps, then 200 ps (5 GHz)
    std::vector<double> rising = {0.0, 250 * ps, 500 * ps};
    for (double time : support::train(750 * ps, 200 * ps, 10))
        rising.push_back(time);
    const auto clock = support::edges(rising);

    CHECK(ashvel::mean_frequency(clock, 3) == Approx(5e9).epsilon(1e-12));
    CHECK(ashvel::mean_frequency(clock, 0) < 4.9e9);

    const std::vector<double> periods = ashvel::periods(clock, 3);
    REQUIRE(periods.size() == 9);
    for (double period : periods)
        CHECK(period == Approx(200 * ps).epsilon(1e-12));
    CHECK(ashvel::periods(clock, 0).front() == Approx(250 * ps).epsilon(1e-12));

    // Half the period reads as twice the frequency
    CHECK(ashvel::mean_frequency(support::edges(support::train(0.0, 100 * ps, 10)), 0) ==
          Approx(10e9).epsilon(1e-12));
}

TEST_CASE("frequency of a sampled clock", "[frequency]")
{
    const auto clock = support::pulse_trace(support::train(100 * ps, 160 * ps, 12), 0.4, "v(out)");
    const auto rising = ashvel::find_edges(clock, support::threshold, Slope::rising);
    CHECK(ashvel::mean_frequency(rising, 2) == Approx(6.25e9).epsilon(1e-9));
}

TEST_CASE("duty cycle of a 40 percent clock", "[duty]")
{
    const auto clock = support::pulse_trace(support::train(100 * ps, 200 * ps, 8), 0.4, "v(out)");
    const auto rising = ashvel::find_edges(clock, support::threshold, Slope::rising);
    const auto falling = ashvel::find_edges(clock, support::threshold, Slope::falling);
    CHECK(ashvel::duty_cycle_pct(rising, falling, 0) == Approx(40.0).epsilon(1e-9));

    // Rising and falling exchanged read as the complement
    CHECK(ashvel::duty_cycle_pct(falling, rising, 0) == Approx(60.0).epsilon(1e-9));
}

TEST_CASE("duty cycle skips the start-up edges", "[duty]")
{
    // Two cycles at 50 percent, then 30 percent
    const std::vector<double> rising = support::train(100 * ps, 200 * ps, 8);
    std::vector<double> falling = {200 * ps, 400 * ps};
    for (std::size_t i = 2; i < rising.size(); ++i)
        falling.push_back(rising[i] + 60 * ps);
    const auto edges_up = support::edges(rising);
    const auto edges_down = support::edges(falling);
    CHECK(ashvel::duty_cycle_pct(edges_up, edges_down, 2) == Approx(30.0).epsilon(1e-9));
    CHECK(ashvel::duty_cycle_pct(edges_up, edges_down, 0) == Approx((2 * 100 + 5 * 60) / 1400.0 * 100).epsilon(1e-9));
}

TEST_CASE("too few edges fail naming the edges and the need", "[frequency][duty][input]")
{
    const auto clock = support::edges(support::train(0.0, 200 * ps, 4), "wave.txt:2-90: rising edges of v(out) at 0.35 V");
    CHECK_NOTHROW(ashvel::mean_frequency(clock, 2));
    CHECK_THROWS_WITH(ashvel::mean_frequency(clock, 3),
                      ContainsSubstring("wave.txt:2-90") && ContainsSubstring("found 4") &&
                          ContainsSubstring("at least 5"));
    CHECK_THROWS_AS(ashvel::periods(clock, 3), ashvel::InputError);
    CHECK_THROWS_AS(ashvel::duty_cycle_pct(clock, support::edges({}), 0), ashvel::InputError);
}
