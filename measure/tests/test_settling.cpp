#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using support::ns;
using support::ps;

namespace {

constexpr double period = 4 * ns;

// vctrl stepping by `rate` volts a cycle, sampled at the cycle ends and midway
ashvel::Trace ramp(double start, double rate, std::size_t cycles)
{
    ashvel::Trace trace;
    trace.path = "synthetic";
    trace.column = "vctrl";
    for (std::size_t k = 0; k <= 2 * cycles + 2; ++k) {
        trace.time.push_back(static_cast<double>(k) * period / 2);
        trace.value.push_back(start + rate * static_cast<double>(k) / 2);
        trace.line.push_back(static_cast<int>(k) + 2);
    }
    return trace;
}

// Reference input, detector reference 50 ps later, divider by the given errors
struct Detector {
    ashvel::EdgeList reference_in;
    ashvel::EdgeList reference;
    ashvel::EdgeList divider;

    explicit Detector(const std::vector<double>& errors_ps)
    {
        reference_in = support::edges(support::train(1 * ns, period, errors_ps.size() + 1));
        for (std::size_t k = 0; k < errors_ps.size(); ++k) {
            reference.time.push_back(reference_in.time[k] + 50 * ps);
            divider.time.push_back(reference_in.time[k] + 50 * ps + errors_ps[k] * ps);
        }
    }
};

std::vector<double> slow_errors(double final_ps, double start_ps, double tau, std::size_t count)
{
    std::vector<double> errors;
    for (std::size_t k = 0; k < count; ++k)
        errors.push_back(final_ps + (start_ps - final_ps) * std::exp(-static_cast<double>(k) / tau));
    return errors;
}

}  // namespace

TEST_CASE("cycle means of a ramp sit at the middle of each cycle", "[settling]")
{
    for (double rate : {2e-6, -3e-6}) {
        const ashvel::Trace trace = ramp(0.35, rate / period * period, 40);
        const std::vector<double> means = ashvel::cycle_means(trace, support::edges(support::train(0.0, period, 11)));
        REQUIRE(means.size() == 10);
        for (std::size_t k = 0; k < means.size(); ++k)
            CHECK(means[k] == Approx(0.35 + rate * (static_cast<double>(k) + 0.5)).margin(1e-12));
        CHECK(ashvel::slope_per_cycle(means) == Approx(rate).margin(1e-12));
    }
}

TEST_CASE("cycle means refuse a trace that does not span the cycles", "[settling][input]")
{
    const ashvel::Trace trace = ramp(0.35, 1e-6, 5);
    CHECK_THROWS_WITH(ashvel::cycle_means(trace, support::edges(support::train(0.0, period, 11))),
                      ContainsSubstring("does not span"));
    CHECK_THROWS_WITH(ashvel::slope_per_cycle({0.3}), ContainsSubstring("at least 2"));
}

TEST_CASE("the slow-mode fit finds the final error, vctrl and time constant", "[settling]")
{
    for (const auto& [tau, final_v, start_v, final_e, start_e] :
         {std::tuple{120.0, 0.3500, 0.3493, 0.47, 1.90}, std::tuple{400.0, 0.3312, 0.3320, -0.63, -3.10}}) {
        std::vector<double> vctrl;
        const std::vector<double> errors = slow_errors(final_e, start_e, tau, 90);
        for (std::size_t k = 0; k < 90; ++k)
            vctrl.push_back(final_v + (start_v - final_v) * std::exp(-static_cast<double>(k) / tau));
        const ashvel::SlowModeFit fit = ashvel::fit_slow_mode(errors, vctrl, 10, ashvel::ModeSignal::vctrl);
        CHECK(fit.tau_cycles == Approx(tau).epsilon(0.01));
        CHECK(fit.final_vctrl == Approx(final_v).margin(2e-6));
        CHECK(fit.final_error_ps == Approx(final_e).margin(0.02));
        CHECK(fit.cycles == 80);
    }
}

TEST_CASE("the slow-mode fit takes the mode from the errors when vctrl hardly moves", "[settling]")
{
    // Fallback at tt from the mid preset: the error decays from -50 ps with tau 40, vctrl sits still
    // but for a ripple of 10 uV
    const std::vector<double> errors = slow_errors(0.5, -50.0, 40.0, 80);
    std::vector<double> vctrl;
    for (std::size_t k = 0; k < 80; ++k)
        vctrl.push_back(0.3231 + (k % 2 ? 1e-5 : -1e-5));
    const ashvel::SlowModeFit fit = ashvel::fit_slow_mode(errors, vctrl, 30, ashvel::ModeSignal::errors);
    CHECK(fit.tau_cycles == Approx(40.0).epsilon(0.01));
    CHECK(fit.final_error_ps == Approx(0.5).margin(0.01));
    CHECK(fit.final_vctrl == Approx(0.3231).margin(2e-6));
}

TEST_CASE("the slow-mode fit refuses too few cycles or no mode", "[settling][input]")
{
    const std::vector<double> errors = slow_errors(0.5, 2.0, 100.0, 12);
    const std::vector<double> vctrl(12, 0.35);
    CHECK_THROWS_WITH(ashvel::fit_slow_mode(errors, vctrl, 10, ashvel::ModeSignal::vctrl), ContainsSubstring("at least 8"));
    std::vector<double> straight;
    for (std::size_t k = 0; k < 60; ++k)
        straight.push_back(0.35 + 1e-6 * static_cast<double>(k));
    std::vector<double> steady_errors;
    for (std::size_t k = 0; k < 60; ++k)
        steady_errors.push_back(0.5 + 0.01 * static_cast<double>(k));
    CHECK_THROWS_WITH(ashvel::fit_slow_mode(steady_errors, straight, 0, ashvel::ModeSignal::errors),
                      ContainsSubstring("no slow mode"));
    CHECK_THROWS_WITH(ashvel::fit_slow_mode(slow_errors(0.5, 2.0, 100.0, 60), straight, 0, ashvel::ModeSignal::vctrl),
                      ContainsSubstring("no slow mode"));
    CHECK_THROWS_WITH(ashvel::fit_slow_mode(std::vector<double>(60, 0.5), straight, 0, ashvel::ModeSignal::errors),
                      ContainsSubstring("do not move"));
}

TEST_CASE("an injection run is settled only near the fallback error with vctrl at rest", "[settling]")
{
    ashvel::LockOptions options;
    const Detector detector(slow_errors(0.60, 0.62, 50.0, 40));
    const std::vector<double> at_rest(40, 0.3224);

    ashvel::InjectionSettling result = ashvel::decide_injection_settled(
        detector.reference_in, detector.reference, detector.divider, at_rest, options, std::optional<double>(0.47), 0.3, 1e-6);
    CHECK(result.halves.settled);
    CHECK(result.error_gap_ps == Approx(0.1407).margin(0.001));
    CHECK(result.vctrl_rate == Approx(0.0).margin(1e-12));
    CHECK(result.settled);

    // The same run read against a fallback error 0.4 ps away, of either sign
    for (double fallback : {0.2, 1.0})
        CHECK_FALSE(ashvel::decide_injection_settled(detector.reference_in, detector.reference, detector.divider,
                                                     at_rest, options, std::optional<double>(fallback), 0.3, 1e-6)
                        .settled);

    // vctrl still moving 1.5 uV a cycle, up or down, with the halves rule passing
    for (double rate : {1.5e-6, -1.5e-6}) {
        std::vector<double> moving;
        for (std::size_t k = 0; k < 40; ++k)
            moving.push_back(0.3224 + rate * static_cast<double>(k));
        result = ashvel::decide_injection_settled(detector.reference_in, detector.reference, detector.divider, moving,
                                                  options, std::optional<double>(0.47), 0.3, 1e-6);
        CHECK(result.halves.settled);
        CHECK(result.vctrl_rate == Approx(rate).margin(1e-12));
        CHECK_FALSE(result.settled);
    }
}

TEST_CASE("a fallback run is settled without the error gap", "[settling]")
{
    ashvel::LockOptions options;
    const Detector detector(slow_errors(0.60, 0.62, 50.0, 40));
    const ashvel::InjectionSettling result = ashvel::decide_injection_settled(
        detector.reference_in, detector.reference, detector.divider, std::vector<double>(40, 0.3224), options,
        std::nullopt, 0.3, 1e-6);
    CHECK(result.settled);
    CHECK(result.error_gap_ps == 0.0);

    // Still moving: the halves rule passes, the vctrl rate does not
    std::vector<double> moving;
    for (std::size_t k = 0; k < 40; ++k)
        moving.push_back(0.3224 - 2e-6 * static_cast<double>(k));
    CHECK_FALSE(ashvel::decide_injection_settled(detector.reference_in, detector.reference, detector.divider, moving,
                                                 options, std::nullopt, 0.3, 1e-6)
                    .settled);
}

TEST_CASE("the injection settling rule refuses short or garbled input", "[settling][input]")
{
    ashvel::LockOptions options;
    const Detector detector(slow_errors(0.60, 0.62, 50.0, 40));
    CHECK_THROWS_WITH(ashvel::decide_injection_settled(detector.reference_in, detector.reference, detector.divider,
                                                       std::vector<double>(10, 0.3), options, std::optional<double>(0.47), 0.3, 1e-6),
                      ContainsSubstring("cycle means"));
    CHECK_THROWS_WITH(ashvel::decide_injection_settled(detector.reference_in, detector.reference, detector.divider,
                                                       std::vector<double>(40, 0.3), options, std::optional<double>(0.47), 0.0, 1e-6),
                      ContainsSubstring("positive"));
    const Detector short_run(slow_errors(0.60, 0.62, 50.0, 20));
    CHECK_THROWS(ashvel::decide_injection_settled(short_run.reference_in, short_run.reference, short_run.divider,
                                                  std::vector<double>(20, 0.3), options, std::optional<double>(0.47), 0.3, 1e-6));
}

TEST_CASE("the ring law scales the shape to the core's runs and finds the lock point", "[law]")
{
    const std::vector<ashvel::LawPoint> shape = {{0.20, 5.6}, {0.25, 5.7}, {0.325, 6.0}, {0.40, 6.5}, {0.45, 6.9}};
    const double low = 0.999 * (5.7 + 0.07 / 0.075 * 0.3);
    const double high = 0.999 * (6.0 + 0.005 / 0.075 * 0.5);
    for (const auto& core : {std::vector<ashvel::LawPoint>{{0.32, low}, {0.33, high}},
                             std::vector<ashvel::LawPoint>{{0.33, high}, {0.32, low}}}) {
        const ashvel::RingLaw law = ashvel::ring_law(shape, core, 6.0);
        CHECK(law.scale == Approx(0.999).margin(1e-9));
        REQUIRE(law.points.size() == 6);
        CHECK(law.points[0].ghz == Approx(5.6 * 0.999).margin(1e-9));
        CHECK(law.points[2].vctrl == Approx(0.32));
        CHECK(law.lock_vctrl == Approx(0.32 + (6.0 - low) / (high - low) * 0.01).margin(1e-9));
        CHECK(ashvel::law_ghz(law.points, law.lock_vctrl) == Approx(6.0).margin(1e-9));
    }
}

TEST_CASE("the ring law refuses a falling shape, a missed target or too few points", "[law][input]")
{
    const std::vector<ashvel::LawPoint> shape = {{0.20, 5.6}, {0.25, 5.7}, {0.325, 6.0}, {0.40, 6.5}, {0.45, 6.9}};
    std::vector<ashvel::LawPoint> falling = shape;
    falling[3].ghz = 5.9;
    CHECK_THROWS_WITH(ashvel::ring_law(falling, {{0.32, 5.97}}, 6.0), ContainsSubstring("does not rise"));
    CHECK_THROWS_WITH(ashvel::ring_law(shape, {{0.32, 5.97}}, 7.5), ContainsSubstring("does not reach"));
    CHECK_THROWS_WITH(ashvel::ring_law({{0.2, 5.6}, {0.3, 5.9}}, {{0.32, 5.97}}, 6.0), ContainsSubstring("at least 3"));
    CHECK_THROWS_WITH(ashvel::law_ghz(shape, 0.5), ContainsSubstring("outside"));
}

TEST_CASE("the fixed-point fit finds where a two-state loop settles", "[settling]")
{
    // A slow spiral and a plain decay, each about its own fixed point
    for (const auto& [a11, a12, a21, a22, e_star, v_star] :
         {std::tuple{0.95, 0.8, -0.0004, 0.99, 0.81, 0.371109}, std::tuple{0.6, 0.0, 0.0, 0.97, -1.17, 0.348342}}) {
        std::vector<double> errors = {-0.27};
        std::vector<double> vctrl = {v_star - 0.00002};
        for (int k = 0; k < 40; ++k) {
            const double de = errors.back() - e_star;
            const double dv = (vctrl.back() - v_star) * 1e3;
            errors.push_back(e_star + a11 * de + a12 * dv);
            vctrl.push_back(v_star + (a21 * de + a22 * dv) * 1e-3);
        }
        const ashvel::FixedPoint point = ashvel::fit_fixed_point(errors, vctrl, 4);
        CHECK(point.error_ps == Approx(e_star).margin(1e-6));
        CHECK(point.vctrl == Approx(v_star).margin(1e-9));
        CHECK(point.slowest < 1.0);
        CHECK(point.cycles == 37);
    }
}

TEST_CASE("the fixed-point fit refuses growing, frozen or short runs", "[settling][input]")
{
    std::vector<double> errors = {1.0};
    std::vector<double> vctrl = {0.35};
    for (int k = 0; k < 30; ++k) {
        errors.push_back(1.1 * errors.back() + 0.2 * (vctrl.back() - 0.35) * 1e3);
        vctrl.push_back(0.35 + 0.9 * (vctrl.back() - 0.35) + 1e-5 * errors.back());
    }
    CHECK_THROWS_WITH(ashvel::fit_fixed_point(errors, vctrl, 0), ContainsSubstring("grow"));
    CHECK_THROWS_WITH(ashvel::fit_fixed_point(std::vector<double>(30, 0.5), std::vector<double>(30, 0.35), 0),
                      ContainsSubstring("do not move"));

    // vctrl still: the errors alone, a decay towards 0.4 ps
    std::vector<double> decay;
    for (int k = 0; k < 30; ++k)
        decay.push_back(0.4 + 1.0 * std::pow(0.9, k));
    const ashvel::FixedPoint alone = ashvel::fit_fixed_point(decay, std::vector<double>(30, 0.35), 0);
    CHECK(alone.error_ps == Approx(0.4).margin(1e-6));
    CHECK(alone.slowest == Approx(0.9).margin(1e-6));
    CHECK_THROWS_WITH(ashvel::fit_fixed_point(std::vector<double>(10, 0.5), std::vector<double>(10, 0.35), 4),
                      ContainsSubstring("at least 8"));
}
