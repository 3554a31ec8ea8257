#include "ashvel_model/noise.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <tuple>
#include <vector>

using namespace ashvel_model;
using Catch::Approx;

namespace {

constexpr double pi = 3.14159265358979323846;

const LoopGain first_cut{{5e3, 40e-12, 1.0e-12, 5e3, 0.5e-12}, 22e-6, 0.7 * 24 * 250e6, 24, 250e6};

std::vector<OutputPoint> single_source(const std::vector<double>& offsets, double (*psd)(double), std::size_t source)
{
    std::vector<OutputPoint> spectrum;
    for (double f : offsets) {
        OutputPoint point;
        point.offset_hz = f;
        point.psd[source] = psd(f);
        spectrum.push_back(point);
    }
    return spectrum;
}

Params quiet_corner()
{
    Params p;
    p.temp_c = 25;
    p.fref_hz = 250e6;
    p.pfd_reset_s = 33e-12;
    p.r1_ohm = 5e3;
    p.r2_ohm = 2e3;
    p.noise_ring = {{1e4, 1e-4}, {1e6, 1e-8}, {1e8, 1e-12}};
    p.noise_ref_inj = {{1e6, 3e-33}};
    p.noise_ref_pfd = {{1e5, 2e-32}, {1e6, 2e-33}};
    p.noise_div_pfd = {{1e6, 4e-33}};
    p.noise_pump = {{1e6, 8e-24}};
    return p;
}

}  // namespace

// INTERPOLATION

TEST_CASE("noise rows are interpolated log-log and extended by their end slopes", "[noise]")
{
    const std::vector<NoisePoint> rows = {{1e6, 1e-8}, {1e4, 1e-4}, {1e8, 1e-10}};
    CHECK(interpolate_psd(rows, 1e5) == Approx(1e-6).epsilon(1e-9));
    CHECK(interpolate_psd(rows, 1e7) == Approx(1e-9).epsilon(1e-9));
    CHECK(interpolate_psd(rows, 1e3) == Approx(1e-2).epsilon(1e-9));
    CHECK(interpolate_psd(rows, 1e9) == Approx(1e-11).epsilon(1e-9));
    CHECK(interpolate_psd({{1e6, 5e-33}}, 1e3) == Approx(5e-33));
}

TEST_CASE("noise rows without values, at a repeated offset or at zero offset are refused", "[noise]")
{
    CHECK_THROWS_AS(interpolate_psd({}, 1e6), ParamsError);
    CHECK_THROWS_AS(interpolate_psd({{1e6, 1e-8}, {1e6, 2e-8}}, 1e6), ParamsError);
    CHECK_THROWS_AS(interpolate_psd({{0.0, 1e-8}, {1e6, 2e-8}}, 1e6), ParamsError);
}

TEST_CASE("the sources give their rows, the gated pump current and 4kT R", "[noise]")
{
    const BySource s = source_psd(quiet_corner(), 1e6);
    CHECK(s[0] == Approx(1e-8));
    CHECK(s[1] == Approx(3e-33));
    CHECK(s[2] == Approx(2e-33));
    CHECK(s[3] == Approx(4e-33));
    CHECK(s[4] == Approx(8e-24 * 33e-12 * 250e6));
    CHECK(s[5] == Approx(4 * 1.380649e-23 * 298.15 * 5e3));
    CHECK(s[6] == Approx(4 * 1.380649e-23 * 298.15 * 2e3));
    CHECK(s[5] == Approx(8.234e-17).epsilon(1e-3));
}

// INTEGRATION

TEST_CASE("a power-law spectrum integrates exactly on a coarse grid", "[noise]")
{
    const std::vector<double> offsets = log_offsets(1e4, 125e6, 1);
    CHECK(offsets.front() == 1e4);
    CHECK(offsets.back() == 125e6);
    std::vector<double> falling, flicker, white;
    for (double f : offsets) {
        falling.push_back(1e4 / (f * f));
        flicker.push_back(1e-6 / f);
        white.push_back(2e-15);
    }
    CHECK(integrate_psd(offsets, falling, 1e4, 125e6) == Approx(1e4 * (1 / 1e4 - 1 / 125e6)).epsilon(1e-9));
    CHECK(integrate_psd(offsets, flicker, 1e4, 125e6) == Approx(1e-6 * std::log(125e6 / 1e4)).epsilon(1e-9));
    CHECK(integrate_psd(offsets, white, 1e4, 125e6) == Approx(2e-15 * (125e6 - 1e4)).epsilon(1e-9));

    // A wider grid is cut to the band
    const std::vector<double> wide = {1e3, 1e5, 1e9};
    CHECK(integrate_psd(wide, {1e-3, 1e-7, 1e-15}, 1e4, 125e6) ==
          Approx(1e3 * (1 / 1e4 - 1 / 125e6)).epsilon(1e-9));
}

TEST_CASE("a spectrum that misses part of the band or has falling offsets is refused", "[noise]")
{
    CHECK_THROWS_AS(integrate_psd({2e4, 125e6}, {1.0, 1.0}, 1e4, 125e6), ParamsError);
    CHECK_THROWS_AS(integrate_psd({1e4, 1e8}, {1.0, 1.0}, 1e4, 125e6), ParamsError);
    CHECK_THROWS_AS(integrate_psd({1e4, 1e6, 1e5, 125e6}, {1.0, 1.0, 1.0, 1.0}, 1e4, 125e6), ParamsError);
    CHECK_THROWS_AS(integrate_psd({1e4}, {1.0}, 1e4, 125e6), ParamsError);
}

TEST_CASE("jitter is the root of the integrated phase over 2 pi f0, and sources add in power", "[noise]")
{
    // A flat -100 dBc/Hz (2e-10 rad^2/Hz single-sided) over the band
    const auto flat = single_source(log_offsets(1e4, 125e6, 5), [](double) { return 2e-10; }, 0);
    const Jitter one = integrate_jitter(flat, 6e9);
    const double expected = std::sqrt(2e-10 * (125e6 - 1e4)) / (2 * pi * 6e9);
    CHECK(one.total_s == Approx(expected).epsilon(1e-9));
    CHECK(one.total_s == Approx(4.19e-12).epsilon(1e-3));
    CHECK(one.largest == 0);

    auto both = flat;
    for (auto& point : both)
        point.psd[4] = 4 * 2e-10;
    const Jitter two = integrate_jitter(both, 6e9);
    CHECK(two.largest == 4);
    CHECK(two.by_source_s[4] == Approx(2 * expected).epsilon(1e-9));
    CHECK(two.total_s == Approx(std::sqrt(5.0) * expected).epsilon(1e-9));

    // The larger source is found in either order
    for (const auto& [first, second, largest] : {std::tuple{4.0, 9.0, 5}, std::tuple{9.0, 4.0, 2}}) {
        auto pair = flat;
        for (auto& point : pair) {
            point.psd[2] = first * 2e-10;
            point.psd[5] = second * 2e-10;
        }
        CHECK(integrate_jitter(pair, 6e9).largest == static_cast<std::size_t>(largest));
    }
}

// FALLBACK TRANSFERS

TEST_CASE("the fallback transfers follow the reference inside the loop and the ring outside it", "[noise]")
{
    const double carrier_rad = 2 * pi * 6e9;
    const auto points = fallback_transfers(first_cut, 6e9, {1e3, 3e6, 1e9});
    const TransferPoint& inside = points[0];
    const TransferPoint& outside = points[2];

    CHECK(inside.ring < 1e-4);
    CHECK(inside.ref_pfd == Approx(carrier_rad * carrier_rad).epsilon(1e-3));
    CHECK(outside.ring == Approx(1.0).epsilon(1e-3));
    CHECK(outside.ref_pfd < 1e-4 * carrier_rad * carrier_rad);

    for (const TransferPoint& point : points) {
        CHECK(point.ref_inj == 0);
        CHECK(point.div_pfd == Approx(point.ref_pfd));
        // A pump current i is a detector error of i T / Icp
        CHECK(point.pump == Approx(point.ref_pfd * std::pow(4e-9 / 22e-6, 2)).epsilon(1e-9));
    }

    // R2's noise near the crossover, straight from the loop: Kvco v / (j f) through 1 / (1 + G)
    const std::complex<double> gain = open_loop(first_cut, 3e6);
    const double direct = std::norm(resistor2_gain(first_cut.filter, 3e6) * first_cut.kvco_hz_per_v / 3e6 / (1.0 + gain));
    CHECK(points[1].resistor2 == Approx(direct).epsilon(1e-9));
    CHECK(points[1].resistor1 > 0);
}

TEST_CASE("the spectrum multiplies every transfer by its own source", "[noise]")
{
    TransferPoint transfer;
    transfer.offset_hz = 1e6;
    transfer.ring = 0.5;
    transfer.ref_pfd = 1e20;
    transfer.resistor1 = 2.0;
    const auto spectrum = output_spectrum(quiet_corner(), {transfer});
    CHECK(spectrum[0].psd[0] == Approx(0.5e-8));
    CHECK(spectrum[0].psd[2] == Approx(2e-13));
    CHECK(spectrum[0].psd[5] == Approx(2 * 4 * 1.380649e-23 * 298.15 * 5e3));
    CHECK(spectrum[0].psd[3] == 0);
    CHECK(spectrum[0].total() == Approx(0.5e-8 + 2e-13 + 2 * 4 * 1.380649e-23 * 298.15 * 5e3));
}
