#include "ashvel_model/filter.hpp"
#include "ashvel_model/loop.hpp"
#include "ashvel_model/ring.hpp"
#include "loop_support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <complex>

using namespace ashvel_model;
using Catch::Approx;

namespace {

constexpr double r1 = 5e3, c1 = 40e-12, c2 = 1e-12, r2 = 5e3, c3 = 0.5e-12, tau = 26e-9;

// Node equations of the filter, stepped by classical Runge-Kutta at 10 fs
FilterState integrate(FilterState x, double t0, double dt, const FilterDrive& drive)
{
    auto slope = [&](const FilterState& v, double t) {
        std::array<double, 3> i = drive.current_a;
        for (int k = 0; k < 3; ++k)
            i[k] += (drive.ripple_a[k] * std::polar(1.0, drive.omega * t)).real();
        if (drive.preset) {
            i[0] += c1 / tau * (drive.preset_v - v.vc1);
            i[1] += c2 / tau * (drive.preset_v - v.vcp);
        }
        const double i1 = (v.vcp - v.vc1) / r1, i2 = (v.vcp - v.vctrl) / r2;
        return FilterState{(i[0] + i1) / c1, (i[1] - i1 - i2) / c2, (i[2] + i2) / c3};
    };
    auto plus = [](const FilterState& a, const FilterState& b, double h) {
        return FilterState{a.vc1 + h * b.vc1, a.vcp + h * b.vcp, a.vctrl + h * b.vctrl};
    };
    const int steps = static_cast<int>(std::lround(dt / 10e-15));
    const double h = dt / steps;
    double t = t0;
    for (int n = 0; n < steps; ++n, t += h) {
        const FilterState k1 = slope(x, t);
        const FilterState k2 = slope(plus(x, k1, h / 2), t + h / 2);
        const FilterState k3 = slope(plus(x, k2, h / 2), t + h / 2);
        const FilterState k4 = slope(plus(x, k3, h), t + h);
        x.vc1 += h / 6 * (k1.vc1 + 2 * k2.vc1 + 2 * k3.vc1 + k4.vc1);
        x.vcp += h / 6 * (k1.vcp + 2 * k2.vcp + 2 * k3.vcp + k4.vcp);
        x.vctrl += h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl);
    }
    return x;
}

void check_close(const FilterState& a, const FilterState& b, double volts)
{
    CHECK(std::fabs(a.vc1 - b.vc1) < volts);
    CHECK(std::fabs(a.vcp - b.vcp) < volts);
    CHECK(std::fabs(a.vctrl - b.vctrl) < volts);
}

}  // namespace

TEST_CASE("the filter's exact solution matches a fine integration of its node equations")
{
    const Filter filter(r1, c1, c2, r2, c3, tau);
    const FilterState start{0.331, 0.352, 0.318};
    const double t0 = 7.3e-9;

    FilterDrive pulse;
    pulse.current_a[1] = 22e-6;
    check_close(filter.advance(start, t0, 3e-9, pulse), integrate(start, t0, 3e-9, pulse), 1e-9);

    FilterDrive preset;
    preset.preset = true;
    preset.preset_v = 0.40;
    preset.current_a[1] = -5e-6;
    check_close(filter.advance(start, t0, 40e-9, preset), integrate(start, t0, 40e-9, preset), 1e-9);

    // Series sources in R1 and R2 at 37 MHz, as the measured transfers drive them
    FilterDrive ripple;
    ripple.omega = 2 * M_PI * 37e6;
    ripple.ripple_a = {std::polar(2e-6, 0.4), std::polar(-2e-6, 0.4) + std::polar(-1e-6, -1.1), std::polar(1e-6, -1.1)};
    check_close(filter.advance(start, t0, 20e-9, ripple), integrate(start, t0, 20e-9, ripple), 1e-9);

    const FilterSegment segment = filter.segment(start, t0, pulse);
    CHECK(segment.vctrl(1.3e-9) == Approx(integrate(start, t0, 1.3e-9, pulse).vctrl).margin(1e-9));
}

TEST_CASE("without the preset the filter keeps its charge and settles to equal voltages")
{
    const Filter filter(r1, c1, c2, r2, c3, tau);
    const FilterState start{0.331, 0.352, 0.318};
    const double before = filter.total_charge(start);

    FilterDrive idle;
    const FilterState settled = filter.advance(start, 0, 20e-6, idle);
    CHECK(filter.total_charge(settled) == Approx(before).epsilon(1e-12));
    CHECK(settled.vc1 == Approx(settled.vctrl).margin(1e-12));
    CHECK(settled.vcp == Approx(before / (c1 + c2 + c3)).epsilon(1e-12));

    // Charge from the pump, a pulse and then a long quiet interval
    FilterDrive pulse;
    pulse.current_a[1] = 22e-6;
    FilterState x = filter.advance(start, 0, 30e-12, pulse);
    x = filter.advance(x, 30e-12, 4e-9, idle);
    CHECK(filter.total_charge(x) == Approx(before + 22e-6 * 30e-12).epsilon(1e-12));
}

TEST_CASE("the preset pulls vcp and vc1 to its voltage within its settling time")
{
    const Params params = loop_support::synthetic_params();
    const Filter filter(params);
    FilterDrive preset;
    preset.preset = true;
    preset.preset_v = params.preset_high_v;
    const FilterState start{params.preset_mid_v, params.preset_mid_v, params.preset_mid_v};
    const FilterState settled = filter.advance(start, 0, params.preset_settle_s, preset);
    const double step = params.preset_high_v - params.preset_mid_v;
    CHECK(std::fabs(params.preset_high_v - settled.vc1) < 0.12 * step);
    CHECK(std::fabs(params.preset_high_v - settled.vcp) < 0.12 * step);
    CHECK(std::fabs(params.preset_high_v - settled.vctrl) < 0.15 * step);
    CHECK(filter.advance(start, 0, 1e-6, preset).vctrl == Approx(params.preset_high_v).margin(1e-9));
}

TEST_CASE("the kick moves vctrl by its charge over the filter's capacitance and gives it back")
{
    const Params params = loop_support::synthetic_params();
    Codes codes;
    codes.band = 12;
    const double v = params.preset_mid_v;
    Loop loop(params, codes, {v, v, v});
    codes.kick = true;
    CycleRecord record;
    for (int k = 0; k < 400; ++k)
        record = loop.cycle(codes);
    const double total = params.c1_f + params.c2_f + params.c3_f;
    CHECK(record.vctrl_v - v == Approx(-params.kick_charge_c / total).epsilon(1e-4));
    codes.kick = false;
    for (int k = 0; k < 400; ++k)
        record = loop.cycle(codes);
    CHECK(record.vctrl_v == Approx(v).margin(1e-9));
}

TEST_CASE("the ring follows the tuning curve and integrates the filter's trajectory")
{
    const Params params = loop_support::synthetic_params();
    Ring ring(params);
    ring.select(12);
    for (double v : {0.19, 0.23, 0.3, 0.3368, 0.41, 0.46})
        CHECK(ring.frequency(v) == Approx(ring.tuning().frequency(12, v)).epsilon(1e-13));

    // Phase over 3 ns of pump current from an unsettled filter, against a fine rectangle sum. Where
    // vctrl crosses a tuning point the cubic's curvature steps and the quadrature loses order.
    const Filter filter(params);
    FilterDrive pulse;
    pulse.current_a[1] = 22e-6;
    auto fine_sum = [&](const FilterSegment& segment) {
        double sum = 0;
        const int steps = 300000;
        for (int n = 0; n < steps; ++n)
            sum += ring.frequency(segment.vctrl((n + 0.5) * 3e-9 / steps)) * 3e-9 / steps;
        return sum;
    };
    const FilterSegment segment = filter.segment({0.36, 0.40, 0.35}, 0, pulse);
    CHECK(ring.phase_gain(segment, 0, 3e-9) == Approx(fine_sum(segment)).epsilon(1e-10));
    const FilterSegment crossing = filter.segment({0.31, 0.35, 0.30}, 0, pulse);
    CHECK(ring.phase_gain(crossing, 0, 3e-9) == Approx(fine_sum(crossing)).epsilon(2e-9));

    const double s = ring.time_to(segment, 0, 10.0, 3e-9);
    CHECK(ring.phase_gain(segment, 0, s) == Approx(10.0).epsilon(1e-13));
}
