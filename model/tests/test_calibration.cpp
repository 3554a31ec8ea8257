#include "ashvel_model/calibration.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <map>
#include <vector>

using namespace ashvel_model;
using Catch::Approx;

namespace {

constexpr double carrier = 24 * 250e6;

// Bands on a straight law f = F (1 + k (v - 0.325)), with F set so that the mid-preset count at N = 24
// is the given whole number and a little more
Params linear_corner(const std::map<int, int>& mid_counts, double kvco_f_per_v)
{
    Params p;
    p.fref_hz = 250e6;
    p.vdd_v = 0.7;
    p.preset_low_v = 0.25;
    p.preset_mid_v = 0.325;
    p.preset_high_v = 0.40;
    for (const auto& [band, count] : mid_counts) {
        const double mid = carrier * (count + 0.3) / 64;
        for (double v : {0.20, 0.325, 0.45})
            p.tuning.push_back({band, v, mid * (1 + kvco_f_per_v * (v - 0.325))});
    }
    for (int trim = 1; trim <= 15; ++trim) {
        p.icp.push_back({trim, 0.20, 2.80e-6 * trim, 2.70e-6 * trim});
        p.icp.push_back({trim, 0.45, 2.70e-6 * trim, 2.60e-6 * trim});
    }
    return p;
}

}  // namespace

// COUNTS

TEST_CASE("a count holds the whole div_clk cycles of its window", "[calibration]")
{
    CHECK(frequency_count(carrier, 24, 250e6, 64) == 64);
    CHECK(frequency_count(carrier * 0.999, 24, 250e6, 64) == 63);
    CHECK(frequency_count(carrier * 1.0155, 24, 250e6, 64) == 64);
    CHECK(frequency_count(carrier * 1.0157, 24, 250e6, 64) == 65);
    CHECK(frequency_count(carrier, 24, 250e6, 1024) == 1024);
    CHECK(frequency_count(carrier, 16, 250e6, 64) == 96);
}

TEST_CASE("the band table counts every band at the mid preset", "[calibration]")
{
    const Params p = linear_corner({{10, 70}, {11, 66}, {12, 62}}, 1.0);
    const auto table = band_table(p, Tuning(p.tuning), 24);
    CHECK(table == std::map<int, int>{{10, 70}, {11, 66}, {12, 62}});
}

// BAND RULE

TEST_CASE("with no margin the band rule takes the band at most one below the target under a neighbour at the target", "[calibration]")
{
    CHECK(chosen_band({{10, 70}, {11, 66}, {12, 62}, {13, 58}}, 0) == 12);

    // Design review case: band 11 reads exactly 64 and band 12 reads 60
    CHECK(chosen_band({{10, 68}, {11, 64}, {12, 60}, {13, 56}}, 0) == 12);
    CHECK(chosen_band({{10, 68}, {11, 65}, {12, 63}, {13, 59}}, 0) == 12);

    // The fastest band of the table has no neighbour to read, and a table that stays above the target fails
    CHECK(chosen_band({{12, 62}, {13, 58}}, 0) == 12);
    CHECK(chosen_band({{10, 80}, {11, 75}, {12, 70}}, 0) == -1);
}

TEST_CASE("the logic's margin of two counts moves the pick to the band at most 61 under a neighbour at 62", "[calibration]")
{
    CHECK(band_margin == 2);
    CHECK(chosen_band({{10, 70}, {11, 66}, {12, 62}, {13, 58}}) == 13);
    CHECK(chosen_band({{10, 68}, {11, 64}, {12, 61}, {13, 57}}) == 12);
    CHECK(chosen_band({{10, 66}, {11, 62}, {12, 59}, {13, 55}}) == 12);
    CHECK(chosen_band({{10, 80}, {11, 75}, {12, 62}}) == -1);
}

TEST_CASE("the one-count set adds the neighbours that one count either way can pick", "[calibration]")
{
    // Counts far from the edges leave one band
    CHECK(choosable_bands({{10, 70}, {11, 66}, {12, 62}, {13, 58}}, 0) == std::vector<int>{12});

    // The faster band reads the target itself, so it can read 63
    CHECK(choosable_bands({{10, 68}, {11, 64}, {12, 60}, {13, 56}}, 0) == std::vector<int>{11, 12});

    // The chosen band reads 63, so its slower neighbour can see it read 64
    CHECK(choosable_bands({{10, 68}, {11, 67}, {12, 63}, {13, 59}}, 0) == std::vector<int>{12, 13});

    // Both edges at once
    CHECK(choosable_bands({{10, 68}, {11, 64}, {12, 63}, {13, 59}}, 0) == std::vector<int>{11, 12, 13});

    // The same edges two counts lower under the logic's margin
    CHECK(choosable_bands({{10, 66}, {11, 62}, {12, 61}, {13, 57}}) == std::vector<int>{11, 12, 13});
}

// LOCK POINT

TEST_CASE("the lock point and its slope come from the band's curve at N fref", "[calibration]")
{
    const Params p = linear_corner({{11, 66}, {12, 62}}, 1.1);
    const Tuning tuning(p.tuning);
    const LockPoint lock = lock_point(p, tuning, 12, 24);
    const double mid = carrier * 62.3 / 64;
    CHECK(lock.freq_hz == Approx(carrier));
    CHECK(lock.vctrl_v == Approx(0.325 + (carrier / mid - 1) / 1.1).epsilon(1e-9));
    CHECK(lock.kvco_hz_per_v == Approx(1.1 * mid).epsilon(1e-6));
    CHECK(lock.kvco_f_per_v == Approx(1.1 * mid / carrier).epsilon(1e-6));

    // Band 11 at N = 30 would need vctrl far below its rows
    CHECK(std::isnan(lock_point(p, tuning, 11, 30).vctrl_v));
}

TEST_CASE("the pump current is the mean of up and down, linear in vctrl", "[calibration]")
{
    const Params p = linear_corner({{12, 62}}, 1.0);
    CHECK(pump_current(p, 8, 0.20) == Approx(8 * 2.75e-6));
    CHECK(pump_current(p, 8, 0.45) == Approx(8 * 2.65e-6));
    CHECK(pump_current(p, 5, 0.325) == Approx(5 * 2.70e-6));
    CHECK(pump_current(p, 5, 0.10) == Approx(5 * 2.75e-6));
    CHECK_THROWS_AS(pump_current(p, 16, 0.325), ParamsError);
}
