#include "ashvel_model/loop.hpp"
#include "ashvel_model/response.hpp"
#include "loop_support.hpp"

#include <catch2/catch_test_macros.hpp>

#include <algorithm>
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

// The limits are counts of work, so that a loaded machine cannot fail them, and the times are printed
// for information alone.

// The transistor loop takes about 15 s of CPU a reference cycle, and the model must be 1e4 times faster.
// A locked cycle takes 8 events (reference, gate, seen, ref_pfd, the divider count, div_pfd, reset and
// end) and 17.4 pieces on average, 44 at most (make -C model test, 2026-12-24). A mean of 24 fails pieces
// of half the length, and 64 leaves room for a few Newton steps more where rounding differs. At under
// 0.25 us a piece on that day, 64 pieces stay far inside 1.5 ms.
TEST_CASE("a locked reference cycle takes at most 8 events and 64 pieces of the phase integral, 24 on average")
{
    const Params params = loop_support::synthetic_params();
    const Codes codes = loop_support::locked_codes(true);
    const double v = loop_support::lock_vctrl(params);
    Loop loop(params, codes, {v, v, v});
    loop.place_error(codes, 20e-12);
    const int cycles = 20000;
    int most_events = 0;
    long most_pieces = 0, pieces = 0;
    double sum = 0;
    const auto start = std::chrono::steady_clock::now();
    for (int k = 0; k < cycles; ++k) {
        const CycleRecord record = loop.cycle(codes);
        sum += record.error_s;
        most_events = std::max(most_events, record.events);
        most_pieces = std::max(most_pieces, record.pieces);
        pieces += record.pieces;
    }
    const double per_cycle = seconds_since(start) / cycles;
    const double mean_pieces = static_cast<double>(pieces) / cycles;
    std::cout << figure("model: %.2f us a reference cycle, injection on (information only)\n", per_cycle * 1e6);
    std::cout << figure("model: %.2f pieces a reference cycle on average", mean_pieces) << ", " << most_pieces
              << " at most, and " << most_events << " events at most\n";
    CHECK(std::isfinite(sum));
    CHECK(most_events <= 8);
    CHECK(most_pieces <= 64);
    CHECK(mean_pieces <= 24);
}

// The 20 offsets take 895060 reference cycles (make -C model test, 2026-12-24), most of them in the
// whole-period windows of the offsets under 1 MHz and in each run's injection settling. 1e6 cycles take
// about 3 s at the 2.7 to 3.1 us a cycle of that day's runs, and an eighth more cycles fails the test.
TEST_CASE("the measured transfers run at most 1e6 reference cycles for 20 offsets")
{
    const Params params = loop_support::synthetic_params();
    Operating op;
    op.band = 12;
    op.ratio = 24;
    op.vctrl_v = Ring(params).tuning().vctrl_at(12, 24 * params.fref_hz);
    std::vector<double> offsets;
    for (int i = 0; i < 20; ++i)
        offsets.push_back(1e4 * std::pow(125e6 / 1e4, i / 19.0));
    long cycles = 0;
    const auto start = std::chrono::steady_clock::now();
    const std::vector<TransferPoint> points = measured_transfers(params, op, true, offsets, &cycles);
    const double elapsed = seconds_since(start);
    std::cout << "model: " << cycles << " reference cycles for the transfers at 20 offsets, injection on\n";
    std::cout << figure("model: %.2f s for them (information only)\n", elapsed);
    CHECK(points.size() == 20);
    CHECK(cycles <= 1000000);
}
