#include "ashvel/cli.hpp"
#include "ashvel/measure.hpp"
#include "ashvel/pump.hpp"
#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <fstream>
#include <sstream>

using ashvel::InputError;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// Charge of a pump of 22 uA that balances at -1.3 ps: 0.022 fC for each ps of divider lag
double pump_charge(double error_ps)
{
    return 0.022 * (error_ps + 1.3);
}

ashvel::ChargePoint point(const std::string& label, double error_ps)
{
    // Cycle 0 carries a start-up disturbance that the balance must leave out
    return {label, error_ps, {pump_charge(error_ps) + 0.5, pump_charge(error_ps) + 0.01, pump_charge(error_ps),
                              pump_charge(error_ps)}};
}

std::vector<ashvel::ChargePoint> parse(const std::string& text)
{
    std::istringstream input(text);
    return ashvel::parse_charge_points(input, "inline.log");
}

std::vector<ashvel::SeedValue> seeds(const std::string& text)
{
    std::istringstream input(text);
    return ashvel::parse_seed_values(input, "inline.txt");
}

std::string write_file(const std::string& name, const std::string& text)
{
    const std::string path = support::scratch_file(name);
    std::ofstream(path) << text;
    return path;
}

using support::Outcome;
using support::run;

}  // namespace

// BALANCE POINT

TEST_CASE("the balance point of a known pump is found between two offsets", "[pump]")
{
    const ashvel::Balance balance = ashvel::balance_point({point("a", -6.0), point("b", 6.0)}, 2);
    CHECK(balance.bracketed);
    CHECK(balance.balance_ps == Approx(-1.3).margin(1e-9));
    CHECK(balance.slope_ua == Approx(22.0).epsilon(1e-9));

    // From cycle 0 the start-up charge moves it
    CHECK(ashvel::balance_point({point("a", -6.0), point("b", 6.0)}, 0).balance_ps < -5.0);
}

TEST_CASE("a balance point beyond both offsets is extrapolated and flagged", "[pump]")
{
    for (const auto& [low, high] : {std::pair{2.0, 8.0}, std::pair{-12.0, -4.0}}) {
        const ashvel::Balance balance = ashvel::balance_point({point("b", high), point("a", low)}, 2);
        CHECK_FALSE(balance.bracketed);
        CHECK(balance.balance_ps == Approx(-1.3).margin(1e-9));
    }
}

TEST_CASE("of three offsets the pair across zero is used", "[pump]")
{
    // The far point has a bent charge, which would move a fit over all three
    ashvel::ChargePoint bent = point("c", 30.0);
    for (double& charge : bent.charge_fc)
        charge *= 2.0;
    const ashvel::Balance balance = ashvel::balance_point({bent, point("b", 4.0), point("a", -4.0)}, 2);
    CHECK(balance.bracketed);
    CHECK(balance.balance_ps == Approx(-1.3).margin(1e-9));
}

TEST_CASE("a charge that falls with the lag or equal offsets fail the balance", "[pump]")
{
    ashvel::ChargePoint a = point("a", -6.0);
    ashvel::ChargePoint b = point("b", 6.0);
    std::swap(a.charge_fc, b.charge_fc);
    CHECK_THROWS_WITH(ashvel::balance_point({a, b}, 2), ContainsSubstring("does not rise"));
    CHECK_THROWS_AS(ashvel::balance_point({point("a", 1.0), point("b", 1.0)}, 2), InputError);
    CHECK_THROWS_AS(ashvel::balance_point({point("a", 1.0)}, 2), InputError);
    CHECK_THROWS_WITH(ashvel::balance_point({point("a", -6.0), point("b", 6.0)}, 4), ContainsSubstring("cycles"));
}

TEST_CASE("charge points are read from a log", "[pump]")
{
    const auto points = parse("Circuit: pump charge\nerror_a_ps = -6.02\ncharge_a_0_fc = 1e-3\n"
                              "charge_a_1_fc = -0.25\nerror_b_ps = 5.98\ncharge_b_1_fc = 0.2\n"
                              "charge_b_0_fc = 0.3\nend_time_reached = 1.7e-08\n");
    REQUIRE(points.size() == 2);
    CHECK(points[0].label == "a");
    CHECK(points[0].error_ps == Approx(-6.02));
    CHECK(points[0].charge_fc == std::vector<double>{1e-3, -0.25});
    CHECK(points[1].charge_fc == std::vector<double>{0.3, 0.2});
}

TEST_CASE("a missing or garbled charge point fails", "[pump]")
{
    CHECK_THROWS_WITH(parse("error_a_ps = 1\n"), ContainsSubstring("no charge"));
    CHECK_THROWS_WITH(parse("charge_a_0_fc = 1\n"), ContainsSubstring("no error"));
    CHECK_THROWS_WITH(parse("error_a_ps = 1\ncharge_a_0_fc = 1\ncharge_a_2_fc = 1\n"),
                      ContainsSubstring("cycle 1"));
    CHECK_THROWS_WITH(parse("error_a_ps = 1x\ncharge_a_0_fc = 1\n"), ContainsSubstring("inline.log:1"));
    CHECK_THROWS_WITH(parse("error_a_ps = 1\nerror_a_ps = 2\n"), ContainsSubstring("second error"));
    CHECK(parse("nothing here\n").empty());
}

// TAIL OF A RUN

TEST_CASE("the tail fit finds the final value of a decaying error", "[pump]")
{
    std::vector<double> errors = {40.0, -30.0};  // left out by from = 2
    for (int k = 0; k < 30; ++k)
        errors.push_back(-2.0 + 5.0 * std::pow(0.9, k));
    CHECK(ashvel::tail_final_ps(errors, 2) == Approx(-2.0).margin(1e-6));

    std::vector<double> rising;
    for (int k = 0; k < 30; ++k)
        rising.push_back(3.0 - 4.0 * std::pow(0.95, k));
    CHECK(ashvel::tail_final_ps(rising, 0) == Approx(3.0).margin(1e-6));

    // Held within the clamp of the last error
    CHECK(ashvel::tail_final_ps(rising, 0, 0.5) == Approx(rising.back() + 0.5).margin(1e-9));
}

TEST_CASE("the tail fit needs six errors", "[pump]")
{
    CHECK_THROWS_AS(ashvel::tail_final_ps({1, 2, 3, 4, 5, 6, 7}, 2), InputError);
    CHECK_NOTHROW(ashvel::tail_final_ps({1, 2, 3, 4, 5, 6, 7}, 1));
}

// STATISTICS OVER SEEDS

TEST_CASE("seed statistics give |mean| + 3 sigma of a known set", "[pump]")
{
    const ashvel::SeedSummary summary = ashvel::summarize_seeds(seeds("1 1.0\n2 3.0\n3 -1.0\n4 5.0\n"));
    CHECK(summary.count == 4);
    CHECK(summary.mean == Approx(2.0));
    CHECK(summary.sigma == Approx(std::sqrt(20.0 / 3.0)));
    CHECK(summary.mean_plus_3_sigma == Approx(2.0 + 3.0 * std::sqrt(20.0 / 3.0)));

    const ashvel::SeedSummary negative = ashvel::summarize_seeds(seeds("1 -1.0\n2 -3.0\n3 1.0\n4 -5.0\n"));
    CHECK(negative.mean == Approx(-2.0));
    CHECK(negative.mean_plus_3_sigma == Approx(summary.mean_plus_3_sigma));
}

TEST_CASE("the worst seed is the one farthest from the mean in either order", "[pump]")
{
    // Mean 0.25: seed 7 is 3.75 below it, seed 9 is 2.75 above
    for (const std::string& table : {std::string("9 3.0\n7 -3.5\n5 1.0\n8 0.5\n"),
                                     std::string("7 -3.5\n9 3.0\n8 0.5\n5 1.0\n")}) {
        const ashvel::SeedSummary summary = ashvel::summarize_seeds(seeds(table));
        CHECK(summary.worst_seed == "7");
        CHECK(summary.worst_value == Approx(-3.5));
    }
    for (const std::string& table : {std::string("9 3.5\n7 -3.0\n5 -1.0\n8 -0.5\n"),
                                     std::string("7 -3.0\n8 -0.5\n5 -1.0\n9 3.5\n")}) {
        const ashvel::SeedSummary summary = ashvel::summarize_seeds(seeds(table));
        CHECK(summary.worst_seed == "9");
        CHECK(summary.worst_value == Approx(3.5));
    }
}

TEST_CASE("a garbled, repeated or short seed table fails", "[pump]")
{
    CHECK_THROWS_WITH(seeds("1 1.0\n2\n"), ContainsSubstring("inline.txt:2"));
    CHECK_THROWS_WITH(seeds("1 1.0\n2 nan\n"), ContainsSubstring("inline.txt:2"));
    CHECK_THROWS_WITH(seeds("1 1.0\n2 1.0 3\n"), ContainsSubstring("inline.txt:2"));
    CHECK_THROWS_WITH(seeds("1 1.0\n1 2.0\n"), ContainsSubstring("twice"));
    CHECK_THROWS_AS(ashvel::summarize_seeds(seeds("1 1.0\n")), InputError);
}

// COMMANDS

TEST_CASE("the balance, tail and seeds commands print their figures or fail", "[pump][cli]")
{
    const std::string log = write_file("pump_charge.log", "error_a_ps = -6\ncharge_a_0_fc = -0.1\n"
                                                          "charge_a_1_fc = -0.1\ncharge_a_2_fc = -0.11\n"
                                                          "error_b_ps = 6\ncharge_b_0_fc = 0.1\n"
                                                          "charge_b_1_fc = 0.1\ncharge_b_2_fc = 0.154\n");
    const Outcome balance = run({"balance", log});
    CHECK(balance.status == 0);
    CHECK_THAT(balance.out, ContainsSubstring("balance_ps = -1.000000\n"));
    CHECK_THAT(balance.out, ContainsSubstring("charge_slope_ua = 22.000000\n"));
    CHECK_THAT(balance.out, ContainsSubstring("bracketed = 1\n"));
    CHECK_THAT(balance.out, ContainsSubstring("around_low_ps = -4.000000\n"));
    CHECK_THAT(balance.out, ContainsSubstring("around_high_ps = 2.000000\n"));
    CHECK(run({"balance", "--around-ps", "0", log}).status == 2);

    const Outcome missing = run({"balance", support::scratch_file("no_such.log")});
    CHECK(missing.status == 2);
    CHECK(missing.out.empty());
    const Outcome garbled = run({"balance", write_file("pump_garbled.log", "error_a_ps = -6\ncharge_a_0_fc = x\n")});
    CHECK(garbled.status == 2);
    CHECK(garbled.out.empty());

    const std::string table = write_file("pump_seeds.txt", "1 1.0\n2 3.0\n3 -1.0\n4 5.0\n");
    const Outcome statistics = run({"seeds", "--count", "4", table});
    CHECK(statistics.status == 0);
    CHECK_THAT(statistics.out, ContainsSubstring("mean_plus_3_sigma = 9.745967\n"));
    const Outcome short_table = run({"seeds", "--count", "20", table});
    CHECK(short_table.status == 2);
    CHECK(short_table.out.empty());

    std::vector<double> reference = support::train(2 * support::ns, 4 * support::ns, 30);
    std::vector<double> divider;
    for (std::size_t k = 0; k < reference.size(); ++k)
        divider.push_back(reference[k] + (1.5 - 6.0 * std::pow(0.85, static_cast<double>(k))) * support::ps);
    const std::string wave = support::write_wave(
        "pump_tail.txt", {support::pulse_trace(reference, 0.5, "ref_pfd"), support::pulse_trace(divider, 0.5, "div_pfd")});
    const Outcome tail = run({"tail", "--ref", "ref_pfd", "--div", "div_pfd", "--threshold", "0.35", wave});
    CHECK(tail.status == 0);
    CHECK_THAT(tail.out, ContainsSubstring("tail_final_ps = 1.5"));
    const Outcome short_tail =
        run({"tail", "--ref", "ref_pfd", "--div", "div_pfd", "--threshold", "0.35", "--from", "26", wave});
    CHECK(short_tail.status == 2);
}
