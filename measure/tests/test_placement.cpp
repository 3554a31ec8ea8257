#include "ashvel/placement.hpp"
#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <fstream>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

using support::Outcome;
using support::run;

std::string written(const std::string& name, const std::string& text)
{
    const std::string path = support::scratch_file(name);
    std::ofstream(path) << text;
    return path;
}

Outcome fit_next(const std::string& passes, const std::string& beta, const std::string& steady_ps,
                 const std::string& frequency_hz)
{
    return run({"fit-next", "--beta", beta, "--steady-ps", steady_ps, "--frequency-hz", frequency_hz,
                written("fit_passes.txt", passes)});
}

Outcome band_guess(std::vector<std::string> arguments)
{
    arguments.insert(arguments.begin(), "band-guess");
    return run(arguments);
}

}  // namespace

// SECANT

TEST_CASE("secant places vctrl where the line reaches the target", "[placement]")
{
    // Slope -5 mV a ps through the two points
    const std::string points = written("secant.txt", "0.30 4.0\n0.31 2.0\n");
    Outcome outcome = run({"secant", "--target", "3", points});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "vctrl_v = 0.305000\n");
    CHECK(outcome.err.empty());

    outcome = run({"secant", "--target", "0", points});
    CHECK(outcome.out == "vctrl_v = 0.320000\n");

    // Blank lines carry no point
    outcome = run({"secant", "--target", "3", written("secant_blank.txt", "\n0.30 4.0\n\n0.31 2.0\n\n")});
    CHECK(outcome.out == "vctrl_v = 0.305000\n");
}

TEST_CASE("secant keeps the second point when both errors are equal", "[placement]")
{
    const Outcome outcome = run({"secant", "--target", "3", written("secant_flat.txt", "0.30 2.5\n0.31 2.5\n")});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "vctrl_v = 0.310000\n");
    CHECK_THAT(outcome.err, ContainsSubstring("note:"));

    const ashvel::Secant secant = ashvel::secant_vctrl({0.30, 2.5}, {0.31, 2.5}, 3.0);
    CHECK(secant.flat);
    CHECK(secant.vctrl == 0.31);
}

TEST_CASE("secant refuses a garbled or short points file", "[placement][input]")
{
    const std::string garbled = written("secant_garbled.txt", "0.30 4.0\n0.31 two\n");
    Outcome outcome = run({"secant", "--target", "3", garbled});
    CHECK(outcome.status == 2);
    CHECK(outcome.out.empty());
    CHECK_THAT(outcome.err, ContainsSubstring(garbled + ":2"));

    outcome = run({"secant", "--target", "3", written("secant_wide.txt", "0.30 4.0 1\n0.31 2.0\n")});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring(":1"));

    outcome = run({"secant", "--target", "3", written("secant_one.txt", "0.30 4.0\n")});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("two points"));

    outcome = run({"secant", "--target", "3", written("secant_three.txt", "0.30 4.0\n0.31 2.0\n0.32 1.0\n")});
    CHECK(outcome.status == 2);

    outcome = run({"secant", "--target", "3", support::case_file("no_such_points.txt")});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("cannot open"));

    outcome = run({"secant", written("secant_ok.txt", "0.30 4.0\n0.31 2.0\n")});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("--target"));
}

// HELD RUNS

TEST_CASE("held runs give the slope and the start vctrl", "[placement]")
{
    // 2 mV lower moves the error 2 ps up, so -1 mV a ps, and 1 ps more error is 1 mV lower
    Outcome outcome = run({"held", "--lock-v", "0.3", "--lock-error-ps", "4", "--below-v", "0.298",
                           "--below-error-ps", "6", "--fallback-ps", "5"});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "held_slope_v_per_ps = -1.000000e-03\nstart_vctrl_v = 0.299000\n");

    // Fallback at the lock run's error starts at the lock point
    outcome = run({"held", "--lock-v", "0.3", "--lock-error-ps", "4", "--below-v", "0.298", "--below-error-ps", "6",
                   "--fallback-ps", "4"});
    CHECK(outcome.out == "held_slope_v_per_ps = -1.000000e-03\nstart_vctrl_v = 0.300000\n");

    const ashvel::HeldStart start = ashvel::held_start(0.3, 4.0, 0.298, 2.0, 0.0);
    CHECK(start.slope_v_per_ps == Approx(1e-3));
    CHECK(start.start_vctrl == Approx(0.296));
}

TEST_CASE("held runs with equal errors fail", "[placement][input]")
{
    Outcome outcome = run({"held", "--lock-v", "0.3", "--lock-error-ps", "4", "--below-v", "0.298",
                           "--below-error-ps", "4", "--fallback-ps", "5"});
    CHECK(outcome.status == 2);
    CHECK(outcome.out.empty());
    CHECK_THAT(outcome.err, ContainsSubstring("same error"));

    outcome = run({"held", "--lock-v", "0.3", "--lock-error-ps", "4", "--below-v", "0.298", "--below-error-ps",
                   "nan", "--fallback-ps", "5"});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("not a number"));

    outcome = run({"held", "--lock-v", "0.3", "--lock-error-ps", "4", "--below-v", "0.298", "--below-error-ps", "6",
                   "--fallback-ps", "5", "extra.txt"});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("no file"));
}

// PHASE MODEL FIT

TEST_CASE("fit-next scales the correction by the beta ratio after one pass", "[placement]")
{
    // 1.1e13 * 0.55 / 0.44, and 0.1 + 1 ps * 7.5 GHz
    const Outcome outcome = fit_next("0 1.1e13 0.1 0.44 -3.0\n", "0.55", "-2.0", "7.5e9");
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "close = 0\n"
                         "next_correction = 1.375000e+13\n"
                         "next_divider_phase = 0.107500\n"
                         "best_pass = 0\n"
                         "best_beta = 0.440000\n"
                         "best_steady_ps = -3.000000\n");
}

TEST_CASE("fit-next takes the log-log secant of the last two passes", "[placement]")
{
    // Beta goes as the square of the correction, so half the beta takes 1/sqrt(2) of the correction
    const Outcome outcome = fit_next("0 4e12 0.1 0.25 1.0\n1 8e12 0.2 1.0 4.0\n", "0.5", "3.0", "5e9");
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "close = 0\n"
                         "next_correction = 5.656854e+12\n"
                         "next_divider_phase = 0.195000\n"
                         "best_pass = 0\n"
                         "best_beta = 0.250000\n"
                         "best_steady_ps = 1.000000\n");

    const auto passes = ashvel::parse_fit_passes("0 4e12 0.1 0.25 1.0\n1 8e12 0.2 1.0 4.0\n", "inline.txt");
    const ashvel::FitStep step = ashvel::next_fit_step(passes, {0.5, 3.0, 5e9});
    CHECK(step.by_secant);
    CHECK(step.next_correction == Approx(8e12 / std::sqrt(2.0)));
}

TEST_CASE("fit-next closes on beta and the steady error together", "[placement]")
{
    Outcome outcome = fit_next("0 1e13 0.1 0.3 0.0\n1 2e13 0.1 0.52 3.0\n", "0.5", "1.0", "7.5e9");
    CHECK(outcome.out.rfind("close = 1\n", 0) == 0);
    CHECK_THAT(outcome.out, ContainsSubstring("best_pass = 1\n"));

    // Beta inside 5% but the steady error 2.6 ps away
    outcome = fit_next("0 1e13 0.1 0.3 0.0\n1 2e13 0.1 0.52 3.6\n", "0.5", "1.0", "7.5e9");
    CHECK(outcome.out.rfind("close = 0\n", 0) == 0);

    // Steady error matched but beta 6% high
    outcome = fit_next("0 1e13 0.1 0.3 0.0\n1 2e13 0.1 0.53 1.0\n", "0.5", "1.0", "7.5e9");
    CHECK(outcome.out.rfind("close = 0\n", 0) == 0);
}

TEST_CASE("fit-next falls back to the beta ratio when the secant is implausible", "[placement]")
{
    // Log-log slope ln(1.04) / ln(2), about 0.06
    Outcome outcome = fit_next("0 4e12 0.1 0.25 1.0\n1 8e12 0.1 0.26 1.0\n", "0.5", "1.0", "5e9");
    CHECK_THAT(outcome.out, ContainsSubstring("next_correction = 1.538462e+13\n"));

    // Log-log slope ln(100) / ln(2), about 6.6
    outcome = fit_next("0 4e12 0.1 0.01 1.0\n1 8e12 0.1 1.0 1.0\n", "0.5", "1.0", "5e9");
    CHECK_THAT(outcome.out, ContainsSubstring("next_correction = 4.000000e+12\n"));

    // Equal corrections, and a pass with no beta before the last
    outcome = fit_next("0 8e12 0.1 0.25 1.0\n1 8e12 0.1 1.0 1.0\n", "0.5", "1.0", "5e9");
    CHECK_THAT(outcome.out, ContainsSubstring("next_correction = 4.000000e+12\n"));
    outcome = fit_next("0 4e12 0.1 0.0 1.0\n1 8e12 0.1 1.0 1.0\n", "0.5", "1.0", "5e9");
    CHECK_THAT(outcome.out, ContainsSubstring("next_correction = 4.000000e+12\n"));

    // Both betas 0.5 away from 1 in relative terms, and the first one is kept
    outcome = fit_next("3 1e12 0.1 0.5 2.0\n4 3e12 0.1 1.5 7.0\n", "1", "1.0", "5e9");
    CHECK_THAT(outcome.out, ContainsSubstring("next_correction = 2.000000e+12\n"));
    CHECK_THAT(outcome.out, ContainsSubstring("best_pass = 3\nbest_beta = 0.500000\nbest_steady_ps = 2.000000\n"));
}

TEST_CASE("fit-next refuses garbled passes", "[placement][input]")
{
    Outcome outcome = fit_next("0 1.1e13 0.1 0.44 -3.0\n1 1.3e13 0.1 0.50\n", "0.55", "-2.0", "7.5e9");
    CHECK(outcome.status == 2);
    CHECK(outcome.out.empty());
    CHECK_THAT(outcome.err, ContainsSubstring("fit_passes.txt:2"));

    outcome = fit_next("0 1.1e13 0.1 beta -3.0\n", "0.55", "-2.0", "7.5e9");
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("fit_passes.txt:1"));

    outcome = fit_next("0.5 1.1e13 0.1 0.44 -3.0\n", "0.55", "-2.0", "7.5e9");
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("whole number"));

    outcome = fit_next("\n", "0.55", "-2.0", "7.5e9");
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("no fit passes"));

    outcome = fit_next("0 1.1e13 0.1 0.44 -3.0\n1 1.3e13 0.1 0.0 -3.0\n", "0.55", "-2.0", "7.5e9");
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("not positive"));

    outcome = fit_next("0 -1.1e13 0.1 0.44 -3.0\n", "0.55", "-2.0", "7.5e9");
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("correction"));

    outcome = fit_next("0 1.1e13 0.1 0.44 -3.0\n", "0", "-2.0", "7.5e9");
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("target beta"));
}

// DIVIDER EDGE

TEST_CASE("edge-scale moves the divider edge with the frequency ratio", "[placement]")
{
    // 5 ns * 7.5 / 7.4
    Outcome outcome = run({"edge-scale", "--edge-s", "5e-9", "--from-hz", "7.5e9", "--to-hz", "7.4e9"});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "edge_s = 5.067568e-09\n");

    outcome = run({"edge-scale", "--edge-s", "5e-9", "--from-hz", "7.5e9", "--to-hz", "7.5e9"});
    CHECK(outcome.out == "edge_s = 5.000000e-09\n");
    outcome = run({"edge-scale", "--edge-s", "0", "--from-hz", "7.5e9", "--to-hz", "7.4e9"});
    CHECK(outcome.out == "edge_s = 0.000000e+00\n");
}

TEST_CASE("edge-scale refuses a frequency that is not positive", "[placement][input]")
{
    Outcome outcome = run({"edge-scale", "--edge-s", "5e-9", "--from-hz", "7.5e9", "--to-hz", "0"});
    CHECK(outcome.status == 2);
    CHECK(outcome.out.empty());
    CHECK_THAT(outcome.err, ContainsSubstring("positive"));

    outcome = run({"edge-scale", "--edge-s", "5e-9", "--from-hz", "-7.5e9", "--to-hz", "7.4e9"});
    CHECK(outcome.status == 2);
    outcome = run({"edge-scale", "--edge-s", "5e-9", "--from-hz", "7.5GHz", "--to-hz", "7.4e9"});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("not a number"));
}

// BAND SEARCH

TEST_CASE("band-guess steps by the period slope", "[placement]")
{
    // Default 7.3 ps a code: 1/7.5 - 1/7.2 ns is 0.76 codes faster
    Outcome outcome = band_guess({"--band", "12", "--ghz", "7.2", "--target-ghz", "7.5", "--neighbour", "11"});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "band = 11\n");

    // Bands 10 and 11 differ by 1/6.9 - 1/7 ns, and the target is 4.6 such steps faster than band 10
    outcome = band_guess({"--band", "10", "--ghz", "7.0", "--target-ghz", "7.5", "--neighbour", "9", "--previous", "11",
                          "--previous-ghz", "6.9"});
    CHECK(outcome.out == "band = 5\n");

    // A previous band that is faster gives no slope, and the default gives 1.3 codes
    outcome = band_guess({"--band", "10", "--ghz", "7.0", "--target-ghz", "7.5", "--neighbour", "9", "--previous", "11",
                          "--previous-ghz", "7.1"});
    CHECK(outcome.out == "band = 9\n");
    outcome = band_guess({"--band", "10", "--ghz", "7.0", "--target-ghz", "7.5", "--neighbour", "9", "--previous", "10",
                          "--previous-ghz", "6.9"});
    CHECK(outcome.out == "band = 9\n");
}

TEST_CASE("band-guess takes the neighbour for no step and stays within the bands", "[placement]")
{
    // An eighth of a code rounds to the band itself
    Outcome outcome = band_guess({"--band", "12", "--ghz", "7.45", "--target-ghz", "7.5", "--neighbour", "11"});
    CHECK(outcome.out == "band = 11\n");

    outcome = band_guess({"--band", "1", "--ghz", "4.0", "--target-ghz", "7.5", "--neighbour", "0"});
    CHECK(outcome.out == "band = 0\n");
    outcome = band_guess({"--band", "30", "--ghz", "9.0", "--target-ghz", "7.5", "--neighbour", "31"});
    CHECK(outcome.out == "band = 31\n");
    outcome = band_guess({"--band", "0", "--ghz", "7.49", "--target-ghz", "7.5", "--neighbour", "-1"});
    CHECK(outcome.out == "band = 0\n");

    // A nearly flat measured slope sends the guess far off
    outcome = band_guess({"--band", "20", "--ghz", "5.0", "--target-ghz", "7.5", "--neighbour", "19", "--previous",
                          "21", "--previous-ghz", "4.9999999"});
    CHECK(outcome.out == "band = 0\n");
}

TEST_CASE("band-guess refuses bad bands and frequencies", "[placement][input]")
{
    Outcome outcome = band_guess({"--band", "32", "--ghz", "7.2", "--target-ghz", "7.5", "--neighbour", "31"});
    CHECK(outcome.status == 2);
    CHECK(outcome.out.empty());
    CHECK_THAT(outcome.err, ContainsSubstring("outside"));

    outcome = band_guess({"--band", "12", "--ghz", "0", "--target-ghz", "7.5", "--neighbour", "11"});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("not positive"));

    outcome = band_guess({"--band", "12.5", "--ghz", "7.2", "--target-ghz", "7.5", "--neighbour", "11"});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("whole number"));

    outcome = band_guess({"--band", "12", "--ghz", "7.2", "--target-ghz", "7.5", "--neighbour", "11", "--previous",
                          "13"});
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("--previous-ghz"));

    outcome = band_guess({"--band", "12", "--ghz", "7.2", "--target-ghz", "7.5", "--neighbour", "11", "--previous",
                          "13", "--previous-ghz", "-7"});
    CHECK(outcome.status == 2);
}
