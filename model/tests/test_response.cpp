#include "ashvel_model/response.hpp"
#include "ashvel_model/ring.hpp"
#include "loop_support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <complex>
#include <vector>

using namespace ashvel_model;
using Catch::Approx;

namespace {

constexpr double pi = 3.14159265358979323846;

const std::vector<double> offsets = {1e4, 1.2e5, 5.3e5, 2e6, 8e7, 1.25e8};

Operating operating(const Params& params)
{
    Operating op;
    op.band = 12;
    op.ratio = 24;
    op.trim = 8;
    op.vctrl_v = Ring(params).tuning().vctrl_at(12, 24 * params.fref_hz);
    return op;
}

// Continuous-time loop gain Icp Kvco Z / (N s) exp(-s T / 2) at the lock point
std::complex<double> loop_gain(const Params& p, const Operating& op, double offset_hz)
{
    const std::complex<double> s(0, 2 * pi * offset_hz);
    const std::complex<double> y1 = s * p.c1_f / (1.0 + s * p.r1_ohm * p.c1_f);
    const std::complex<double> y3 = s * p.c3_f / (1.0 + s * p.r2_ohm * p.c3_f);
    const std::complex<double> z = 1.0 / (s * p.c2_f + y1 + y3) / (1.0 + s * p.r2_ohm * p.c3_f);
    const double icp = 2.75e-6 * op.trim * (1 + 0.02 * (op.vctrl_v - 0.325));
    const double kvco = Ring(p).tuning().slope(op.band, op.vctrl_v);
    return icp * kvco * z / (static_cast<double>(op.ratio) * s) * std::exp(-s / (2 * p.fref_hz));
}

}  // namespace

TEST_CASE("fallback transfers: the ring passes above the bandwidth and is held below it")
{
    const Params params = loop_support::synthetic_params();
    const Operating op = operating(params);
    const std::vector<TransferPoint> points = measured_transfers(params, op, false, offsets);
    REQUIRE(points.size() == offsets.size());

    CHECK(points[4].ring == Approx(1.0).margin(0.05));
    CHECK(points[5].ring == Approx(1.0).margin(0.05));
    CHECK(points[1].ring < 1e-3);
    for (std::size_t i = 1; i < 4; ++i)
        CHECK(points[i].ring > 10 * points[i - 1].ring);

    // Well inside the bandwidth the sampled loop is the continuous one
    for (std::size_t i = 0; i < 3; ++i) {
        const std::complex<double> g = loop_gain(params, op, offsets[i]);
        CHECK(points[i].ring == Approx(std::norm(1.0 / (1.0 + g))).epsilon(0.03));
    }

    // The output follows the detector's inputs at low offsets, and the injector reaches nothing
    const double carrier = 2 * pi * 24 * params.fref_hz;
    CHECK(points[0].ref_pfd == Approx(carrier * carrier).epsilon(0.01));
    for (const TransferPoint& point : points) {
        CHECK(point.div_pfd == Approx(point.ref_pfd).epsilon(0.01));
        CHECK(point.ref_inj == 0);
        CHECK(point.pump > 0);
        CHECK(point.resistor1 > 0);
        CHECK(point.resistor2 > 0);
    }
    CHECK(points[5].resistor1 < points[3].resistor1);
}

TEST_CASE("injection transfers: the injector holds the ring inside its own bandwidth")
{
    const Params params = loop_support::synthetic_params();
    const Operating op = operating(params);
    const std::vector<double> some = {2e6};
    const TransferPoint fallback = measured_transfers(params, op, false, some)[0];
    const TransferPoint injection = measured_transfers(params, op, true, some)[0];
    CHECK(injection.ring < 0.2 * fallback.ring);
    const double carrier = 2 * pi * 24 * params.fref_hz;
    CHECK(injection.ref_inj > 0.3 * carrier * carrier);
    CHECK(injection.ref_inj + injection.ref_pfd > 0.5 * carrier * carrier);
}

// Each pulse removes beta of the phase, x(k+1) = (1 - beta) x(k) + the ring's phase over the cycle, so
// at fref/2 the ring reaches the output with 4 / (2 - beta)^2
TEST_CASE("injection transfers: the ring at fref/2 follows the one-pulse correction")
{
    const double beta = 0.35;
    const Params params = loop_support::synthetic_params(beta);
    const TransferPoint point = measured_transfers(params, operating(params), true, {0.5 * params.fref_hz})[0];
    CHECK(point.ring == Approx(4 / ((2 - beta) * (2 - beta))).epsilon(0.02));
}

TEST_CASE("offsets outside (0, fref/2] are refused")
{
    const Params params = loop_support::synthetic_params();
    CHECK_THROWS_AS(measured_transfers(params, operating(params), false, {2e8}), ParamsError);
    CHECK_THROWS_AS(measured_transfers(params, operating(params), false, {0.0}), ParamsError);
}

TEST_CASE("the injection transfers fail where the settled lag lies outside the injection rows")
{
    Params p = loop_support::synthetic_params();
    p.ref_pfd_delay_s -= 60e-12;
    CHECK_THROWS_AS(measured_transfers(p, operating(p), true, {1e6}), ParamsError);
    CHECK_NOTHROW(measured_transfers(p, operating(p), false, {1e6}));
}
