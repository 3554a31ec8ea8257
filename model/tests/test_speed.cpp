#include "ashvel_model/loop.hpp"
#include "ashvel_model/response.hpp"
#include "loop_support.hpp"

#include <catch2/catch_test_macros.hpp>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <vector>

using namespace ashvel_model;

namespace {

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string figure(const char* format, double value)
{
    char text[96];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

}  // namespace

// The transistor loop takes about 15 s of CPU a reference cycle, and the model must be 1e4 times faster
TEST_CASE("the loop runs a reference cycle in well under 0.1 ms")
{
    const Params params = loop_support::synthetic_params();
    const Codes codes = loop_support::locked_codes(true);
    const double v = loop_support::lock_vctrl(params);
    Loop loop(params, codes, {v, v, v});
    loop.place_error(codes, 20e-12);
    const int cycles = 20000;
    const auto start = std::chrono::steady_clock::now();
    double sum = 0;
    for (int k = 0; k < cycles; ++k)
        sum += loop.cycle(codes).error_s;
    const double per_cycle = seconds_since(start) / cycles;
    std::cout << figure("model: %.2f us a reference cycle, injection on\n", per_cycle * 1e6);
    CHECK(std::isfinite(sum));
    CHECK(per_cycle < 1.5e-3);
    CHECK(per_cycle < 0.1e-3);
}

TEST_CASE("the measured transfers take a few seconds for 20 offsets")
{
    const Params params = loop_support::synthetic_params();
    Operating op;
    op.band = 12;
    op.ratio = 24;
    op.vctrl_v = Ring(params).tuning().vctrl_at(12, 24 * params.fref_hz);
    std::vector<double> offsets;
    for (int i = 0; i < 20; ++i)
        offsets.push_back(1e4 * std::pow(125e6 / 1e4, i / 19.0));
    const auto start = std::chrono::steady_clock::now();
    const std::vector<TransferPoint> points = measured_transfers(params, op, true, offsets);
    const double elapsed = seconds_since(start);
    std::cout << figure("model: %.2f s for the transfers at 20 offsets, injection on\n", elapsed);
    CHECK(points.size() == 20);
    CHECK(elapsed < 10);
}
