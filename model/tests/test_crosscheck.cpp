#include "ashvel_model/calibration.hpp"
#include "ashvel_model/linear.hpp"
#include "ashvel_model/loop.hpp"
#include "ashvel_model/tuning.hpp"

#include "loop_support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <complex>
#include <iostream>
#include <vector>

using namespace ashvel_model;

namespace {

// Closed-loop output over reference phase from the response to a small reference step, through the
// transform of its increments
std::complex<double> step_transfer(const std::vector<double>& response, double freq_hz, double period_s)
{
    std::complex<double> sum = 0;
    for (std::size_t k = 0; k < response.size(); ++k) {
        const double increment = response[k] - (k ? response[k - 1] : 0.0);
        sum += increment * std::polar(1.0, -2 * M_PI * freq_hz * period_s * static_cast<double>(k));
    }
    return sum;
}

}  // namespace

TEST_CASE("a small reference step in the time-domain loop gives the linear loop's bandwidth and margin")
{
    const Params params = loop_support::synthetic_params();
    const Codes codes = loop_support::locked_codes(false);
    const double vctrl = loop_support::lock_vctrl(params);
    Loop settled(params, codes, {vctrl, vctrl, vctrl});
    settled.place_error(codes, params.pfd_balance_s);
    for (int k = 0; k < 1500; ++k)
        settled.cycle(codes);

    // STEP AND BASE RUNS
    const double step_s = 0.5e-12;
    const long start = settled.cycles();
    Loop stepped = settled;
    stepped.set_reference_step(step_s, start);
    Loop base = settled;
    // The detector error falls by the step at once and returns to zero as the output follows, so one
    // less the error over the step is the output's step response
    std::vector<double> response;
    for (int k = 0; k < 4096; ++k) {
        const double error = stepped.cycle(codes).error_s - base.cycle(codes).error_s;
        response.push_back(1 + error / step_s);
    }
    REQUIRE(std::fabs(response.front()) < 0.1);
    REQUIRE(std::fabs(response.back() - 1) < 1e-3);

    // -3 dB OF THE STEP'S TRANSFER
    const double period = 1 / params.fref_hz;
    double bandwidth = 0, peak = 0;
    for (double f = 1e5; f < 40e6; f *= 1.002) {
        const double gain = std::abs(step_transfer(response, f, period));
        peak = std::max(peak, gain);
        if (gain < std::sqrt(0.5)) {
            bandwidth = f;
            break;
        }
    }

    const LoopGain linear{filter_of(params), pump_current(params, 8, vctrl),
                          Tuning(params.tuning).slope(12, vctrl), 24, params.fref_hz};
    const LoopFigures figures = loop_figures(linear);
    std::cout << "crosscheck: step bandwidth " << bandwidth / 1e6 << " MHz, peaking " << 20 * std::log10(peak)
              << " dB; linear " << figures.bandwidth_hz / 1e6 << " MHz, " << figures.peaking_db << " dB, "
              << figures.phase_margin_deg << " deg\n";
    CHECK(bandwidth == Catch::Approx(figures.bandwidth_hz).epsilon(0.1));
    CHECK(20 * std::log10(peak) == Catch::Approx(figures.peaking_db).margin(1.0));
}
