#include "ashvel_model/linear.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <array>
#include <cmath>
#include <complex>

using namespace ashvel_model;
using Catch::Approx;
using Complex = std::complex<double>;

namespace {

constexpr double pi = 3.14159265358979323846;

const FilterValues first_cut{5e3, 40e-12, 1.0e-12, 5e3, 0.5e-12};

// Node voltages of vcp, vc1 and vctrl for currents injected into them, by Gaussian elimination on the
// nodal admittance matrix
std::array<Complex, 3> solve_nodes(const FilterValues& f, double freq_hz, std::array<Complex, 3> current)
{
    const Complex s(0, 2 * pi * freq_hz);
    const double g1 = 1 / f.r1_ohm, g2 = 1 / f.r2_ohm;
    std::array<std::array<Complex, 3>, 3> y = {{{g1 + g2 + s * f.c2_f, -g1, -g2},
                                                {-g1, g1 + s * f.c1_f, 0.0},
                                                {-g2, 0.0, g2 + s * f.c3_f}}};
    for (int pivot = 0; pivot < 3; ++pivot)
        for (int row = pivot + 1; row < 3; ++row) {
            const Complex factor = y[row][pivot] / y[pivot][pivot];
            for (int column = pivot; column < 3; ++column)
                y[row][column] -= factor * y[pivot][column];
            current[row] -= factor * current[pivot];
        }
    std::array<Complex, 3> v;
    for (int row = 2; row >= 0; --row) {
        Complex sum = current[row];
        for (int column = row + 1; column < 3; ++column)
            sum -= y[row][column] * v[column];
        v[row] = sum / y[row][row];
    }
    return v;
}

LoopGain first_cut_loop(double fref_hz = 250e6)
{
    return {first_cut, 22e-6, 0.7 * 24 * 250e6, 24, fref_hz};
}

}  // namespace

// FILTER

TEST_CASE("the filter transimpedance matches the nodal solution of the network", "[linear]")
{
    for (double f : {1e4, 3e5, 1e6, 4.7e6, 3e7, 2e8}) {
        const Complex expected = solve_nodes(first_cut, f, {1.0, 0.0, 0.0})[2];
        const Complex z = filter_impedance(first_cut, f);
        CHECK(z.real() == Approx(expected.real()).epsilon(1e-9).margin(1e-9 * std::abs(expected)));
        CHECK(z.imag() == Approx(expected.imag()).epsilon(1e-9).margin(1e-9 * std::abs(expected)));
    }

    // Far below the zero the three capacitors act as one, and far above the poles C3 alone is left
    const double total_f = first_cut.c1_f + first_cut.c2_f + first_cut.c3_f;
    CHECK(std::abs(filter_impedance(first_cut, 100.0)) == Approx(1 / (2 * pi * 100.0 * total_f)).epsilon(1e-4));
    CHECK(std::arg(filter_impedance(first_cut, 100.0)) == Approx(-pi / 2).margin(1e-3));
    CHECK(std::arg(filter_impedance(first_cut, 1e11)) == Approx(-pi).margin(0.01));
}

TEST_CASE("the resistor noise gains match the network with a source in series with each resistor", "[linear]")
{
    // A voltage e in series with a resistor R is a current e / R pushed around the branch
    const double g1 = 1 / first_cut.r1_ohm, g2 = 1 / first_cut.r2_ohm;
    for (double f : {1e5, 2e6, 5e7}) {
        const Complex through_r1 = solve_nodes(first_cut, f, {-g1, g1, 0.0})[2];
        const Complex through_r2 = solve_nodes(first_cut, f, {-g2, 0.0, g2})[2];
        CHECK(std::abs(resistor1_gain(first_cut, f)) == Approx(std::abs(through_r1)).epsilon(1e-9));
        CHECK(std::abs(resistor2_gain(first_cut, f)) == Approx(std::abs(through_r2)).epsilon(1e-9));
    }

    // Far below the zero the capacitors divide both sources, and above the R1 C2 pole R1's fades
    const double total_f = first_cut.c1_f + first_cut.c2_f + first_cut.c3_f;
    CHECK(std::abs(resistor1_gain(first_cut, 1e3)) == Approx(first_cut.c1_f / total_f).epsilon(1e-4));
    CHECK(std::abs(resistor2_gain(first_cut, 1e3)) == Approx((first_cut.c1_f + first_cut.c2_f) / total_f).epsilon(1e-4));
    CHECK(std::abs(resistor1_gain(first_cut, 3e8)) < 0.2);
}

// LOOP GAIN

TEST_CASE("a second-order loop gives the textbook bandwidth and margin", "[linear]")
{
    // R1 and C1 alone: G = wn^2 (1 + s tau) / s^2 with zeta = wn tau / 2 = 1/sqrt(2)
    const FilterValues plain{10e3, 100e-12, 0.0, 0.0, 0.0};
    const double tau = plain.r1_ohm * plain.c1_f;
    const double natural = std::sqrt(2.0) / tau;
    const double icp_a = 10e-6, ratio = 20;
    const double kvco = natural * natural * ratio * plain.c1_f / icp_a;
    const LoopGain loop{plain, icp_a, kvco, 20, 1e18};

    const double zeta = natural * tau / 2;
    const double bandwidth = natural * std::sqrt(1 + 2 * zeta * zeta + std::sqrt(std::pow(1 + 2 * zeta * zeta, 2) + 1));
    const double crossover = natural * std::sqrt(2 * zeta * zeta + std::sqrt(4 * std::pow(zeta, 4) + 1));
    const LoopFigures figures = loop_figures(loop);
    CHECK(figures.bandwidth_hz == Approx(bandwidth / (2 * pi)).epsilon(1e-6));
    CHECK(figures.crossover_hz == Approx(crossover / (2 * pi)).epsilon(1e-6));
    CHECK(figures.phase_margin_deg == Approx(std::atan(crossover * tau) * 180 / pi).epsilon(1e-6));
    CHECK(figures.phase_margin_deg == Approx(65.53).margin(0.01));
}

TEST_CASE("the sampling lag takes pi fc / fref from the margin and leaves the crossover", "[linear]")
{
    const LoopFigures without = loop_figures(first_cut_loop(1e18));
    const LoopFigures with = loop_figures(first_cut_loop());
    CHECK(with.crossover_hz == Approx(without.crossover_hz).epsilon(1e-9));
    CHECK(without.phase_margin_deg - with.phase_margin_deg == Approx(180 * with.crossover_hz / 250e6).epsilon(1e-6));
    CHECK(with.bandwidth_hz > without.bandwidth_hz);
}

TEST_CASE("the first cut crosses near 3 MHz with about 4.7 MHz of bandwidth and 62 degrees", "[linear]")
{
    // A dense scan of the same G gave 3.016 MHz, 4.647 MHz and 62.59 degrees
    const LoopFigures figures = loop_figures(first_cut_loop());
    CHECK(figures.crossover_hz == Approx(3.016e6).epsilon(2e-3));
    CHECK(figures.bandwidth_hz == Approx(4.647e6).epsilon(2e-3));
    CHECK(figures.phase_margin_deg == Approx(62.59).margin(0.05));
    CHECK(figures.peaking_db == Approx(1.62).margin(0.02));

    // Bandwidth follows loop gain, and a loop of half the gain is slower
    LoopGain weak = first_cut_loop();
    weak.icp_a /= 2;
    CHECK(loop_figures(weak).bandwidth_hz < 0.6 * figures.bandwidth_hz);
}

TEST_CASE("a loop without gain has no crossover and is refused", "[linear]")
{
    LoopGain dead = first_cut_loop();
    dead.icp_a = 1e-18;
    CHECK_THROWS_AS(loop_figures(dead), ParamsError);
}
