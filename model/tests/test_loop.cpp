#include "ashvel_model/loop.hpp"
#include "loop_support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <vector>

using namespace ashvel_model;
using Catch::Approx;

namespace {

constexpr double ps = 1e-12;
constexpr double beta = 0.35;

using loop_support::locked_codes;
using loop_support::lock_vctrl;

std::vector<CycleRecord> run(Loop& loop, const Codes& codes, int cycles)
{
    std::vector<CycleRecord> records;
    for (int k = 0; k < cycles; ++k)
        records.push_back(loop.cycle(codes));
    return records;
}

// Detector error with the counted n1 fall at the injector gate
double zero_lag_error(const Params& p, double f)
{
    return p.ref_inj_delay_s + p.retimer_clock_cycles / f + p.retimer_delay_s - p.ref_pfd_delay_s;
}

}  // namespace

TEST_CASE("the placed start gives the asked error in the first cycle")
{
    const Params params = loop_support::synthetic_params(beta);
    const Codes codes = locked_codes(false);
    const double v = lock_vctrl(params);
    for (double error : {-40 * ps, 0.0, 20 * ps}) {
        Loop loop(params, codes, {v, v, v});
        loop.place_error(codes, error);
        CHECK(loop.cycle(codes).error_s == Approx(error).margin(1e-17));
    }
}

TEST_CASE("fallback locks from a 20 ps error to the detector's balance point")
{
    const Params params = loop_support::synthetic_params(beta);
    const Codes codes = locked_codes(false);
    const double v = lock_vctrl(params);
    Loop loop(params, codes, {v, v, v});
    loop.place_error(codes, 20 * ps);
    const std::vector<CycleRecord> records = run(loop, codes, 800);

    // The error falls within ten cycles with the pump's sign, then settles with one divider edge a cycle
    CHECK(records[10].error_s < 0.6 * records[0].error_s);
    for (const CycleRecord& record : records)
        CHECK(record.div_count == 1);
    CHECK(records.back().error_s == Approx(params.pfd_balance_s).margin(0.02 * ps));
    CHECK(records.back().phase_lock);
    CHECK(std::fabs(records.back().vctrl_v - records[records.size() - 2].vctrl_v) < 1e-9);
    CHECK(loop.ring_frequency() == Approx(24 * params.fref_hz).epsilon(1e-6));
}

TEST_CASE("injection locks from a 20 ps error, with the ring drifting by beta m / (1 - beta) a cycle")
{
    const Params params = loop_support::synthetic_params(beta);
    const Codes codes = locked_codes(true);
    const double v = lock_vctrl(params);
    Loop loop(params, codes, {v, v, v});
    loop.place_error(codes, 20 * ps);
    const std::vector<CycleRecord> records = run(loop, codes, 6000);

    // The first pulse alone removes beta of the lag
    CHECK(records[0].error_s < 20 * ps - 0.8 * beta * (20 * ps - zero_lag_error(params, loop.ring_frequency())));
    for (const CycleRecord& record : records)
        CHECK(record.div_count == 1);
    CHECK(records.back().error_s == Approx(params.pfd_balance_s).margin(0.02 * ps));
    CHECK(records.back().phase_lock);

    // The tracking loop holds the detector at balance, so the free-running ring drifts by D a cycle
    const double f = loop.ring_frequency();
    const double m = zero_lag_error(params, f) - params.pfd_balance_s;
    const double drift = 24 / f - 1 / params.fref_hz;
    CHECK(drift == Approx(-beta * m / (1 - beta)).epsilon(0.01));
}

TEST_CASE("with the pump held the injection-locked error moves by the expected drift")
{
    const Params params = loop_support::synthetic_params(beta);
    Codes codes = locked_codes(true);
    codes.pump_en = false;
    const double v = lock_vctrl(params);

    // Drift D a cycle holds a lag of D / beta, and the error sits D (1 - beta) / beta from zero lag
    std::vector<double> drifts;
    for (double offset : {-0.3e-3, 0.0, 0.4e-3}) {
        const double start = v + offset;
        Loop loop(params, codes, {start, start, start});
        loop.place_error(codes, 0);
        const std::vector<CycleRecord> records = run(loop, codes, 200);
        const double f = loop.ring_frequency();
        const double drift = 24 / f - 1 / params.fref_hz;
        CHECK(records.back().vctrl_v == Approx(start).margin(1e-12));
        CHECK(records.back().error_s ==
              Approx(zero_lag_error(params, f) + drift * (1 - beta) / beta).margin(0.005 * ps));
        CHECK(!records.back().phase_lock);  // the flag is not valid with the pump held
        drifts.push_back(drift);
    }
    CHECK(drifts.front() > 0.5 * ps);
    CHECK(drifts.back() < -1 * ps);
}

TEST_CASE("a free-running ring moves the error by its drift and is counted in 64-cycle windows")
{
    const Params params = loop_support::synthetic_params(beta);
    Codes codes = locked_codes(false);
    codes.pump_en = false;
    const double v = lock_vctrl(params) + 8e-3;
    Loop loop(params, codes, {v, v, v});
    loop.place_error(codes, 0);
    const std::vector<CycleRecord> records = run(loop, codes, 3 * 64);
    const double f = loop.ring_frequency();
    const double drift = 24 / f - 1 / params.fref_hz;
    CHECK(records[5].error_s - records[4].error_s == Approx(drift).epsilon(1e-6));
    for (int window = 1; window < 3; ++window) {
        int count = 0;
        for (int k = 64 * window; k < 64 * (window + 1); ++k)
            count += records[k].div_count;
        CHECK(std::fabs(count - 64 * f / (24 * params.fref_hz)) <= 1);
    }
}

TEST_CASE("the phase-lock flag follows the detector's window")
{
    const Params params = loop_support::synthetic_params(beta);
    const Codes codes = locked_codes(false);
    const double v = lock_vctrl(params);
    const double late = params.lock_threshold_late_s, early = params.lock_threshold_early_s;
    for (double error : {late - 1 * ps, late + 1 * ps, -early + 1 * ps, -early - 1 * ps}) {
        Loop loop(params, codes, {v, v, v});
        loop.place_error(codes, error);
        const CycleRecord record = loop.cycle(codes);
        CHECK(record.phase_lock == (error > -early && error < late));
    }
}

TEST_CASE("a reference step moves the error by the step, and a new divider code moves the count")
{
    const Params params = loop_support::synthetic_params(beta);
    Codes codes = locked_codes(false);
    const double v = lock_vctrl(params);
    Loop loop(params, codes, {v, v, v});
    loop.set_reference_step(10 * ps, 3);
    loop.place_error(codes, params.pfd_balance_s);
    const std::vector<CycleRecord> records = run(loop, codes, 4);
    CHECK(records[3].error_s - records[2].error_s == Approx(-10 * ps).margin(0.05 * ps));

    // N = 25 runs the divider slower, so a window counts less until the pump pulls the ring up
    codes.mc = 9;
    codes.pump_en = false;
    int count = 0;
    for (const CycleRecord& record : run(loop, codes, 64))
        count += record.div_count;
    CHECK(std::fabs(count - 64 * 24.0 / 25.0) <= 1);
}

TEST_CASE("the preset holds vctrl with the pump off and the sampled ring level toggles with the drift")
{
    const Params params = loop_support::synthetic_params(beta);
    Codes codes = locked_codes(false);
    codes.pump_en = false;
    codes.preset = 3;
    const double v = params.preset_mid_v;
    Loop loop(params, codes, {v, v, v});
    loop.place_error(codes, 0);
    const std::vector<CycleRecord> records = run(loop, codes, 100);
    CHECK(records.back().vctrl_v == Approx(params.preset_high_v).margin(1e-6));
    int changes = 0;
    for (std::size_t k = 1; k < records.size(); ++k)
        changes += records[k].inj_seen != records[k - 1].inj_seen;
    CHECK(changes > 4);
}

TEST_CASE("from the mid preset the pump pulls the loop in and the flag sets")
{
    const Params params = loop_support::synthetic_params(beta);
    Codes codes = locked_codes(false);
    codes.pump_en = false;
    codes.preset = 2;
    const double v = 0.30;
    Loop loop(params, codes, {v, v, v});
    run(loop, codes, 64);
    CHECK(loop.filter_state().vctrl == Approx(params.preset_mid_v).margin(0.5e-3));

    // N fref sits 0.8% above the band's mid-preset frequency
    codes.preset = 0;
    codes.pump_en = true;
    const std::vector<CycleRecord> records = run(loop, codes, 400);
    CHECK(std::fabs(records[0].error_s) > 30 * ps);
    int count = 0;
    for (int k = 400 - 64; k < 400; ++k)
        count += records[k].div_count;
    CHECK(count == 64);
    for (int k = 400 - 16; k < 400; ++k)
        CHECK(records[k].phase_lock);
    CHECK(records.back().vctrl_v == Approx(lock_vctrl(params)).margin(0.1e-3));
}

TEST_CASE("a copied loop runs on alone after its source is gone")
{
    const Params params = loop_support::synthetic_params(beta);
    const Codes codes = locked_codes(true);
    const double v = lock_vctrl(params);
    Loop reference(params, codes, {v, v, v});
    reference.place_error(codes, 10 * ps);
    Loop copy = [&] {
        const Loop source = reference;
        return Loop(source);
    }();
    for (int k = 0; k < 20; ++k)
        CHECK(copy.cycle(codes).error_s == reference.cycle(codes).error_s);
}

TEST_CASE("a reference period step spaces the edges by the new period from its cycle on")
{
    const Params params = loop_support::synthetic_params(beta);
    Reference reference(params);
    reference.set_period_step(4.1e-9, 10);
    reference.set_step(10 * ps, 12);
    CHECK(reference.period() == 4e-9);
    CHECK(reference.edge(14) - reference.edge(10) == Approx(4 * 4.1e-9 + 10 * ps));
    CHECK(reference.falling(9) - reference.edge(9) == Approx(2e-9));
    CHECK(reference.falling(10) - reference.edge(10) == Approx(2.05e-9));

    Codes codes = locked_codes(false);
    codes.pump_en = false;
    const double v = lock_vctrl(params);
    Loop loop(params, codes, {v, v, v});
    loop.set_reference_period(4.1e-9, 10);
    loop.place_error(codes, 0);
    const std::vector<CycleRecord> records = run(loop, codes, 14);
    CHECK(records[10].t_ref_s - records[9].t_ref_s == Approx(4e-9));
    for (int k = 11; k < 14; ++k)
        CHECK(records[k].t_ref_s - records[k - 1].t_ref_s == Approx(4.1e-9));
}

TEST_CASE("every divider edge of a cycle is recorded in order inside the cycle")
{
    const Params params = loop_support::synthetic_params(beta);
    Codes codes = locked_codes(false);
    codes.pump_en = false;
    const double v = lock_vctrl(params) + 30e-3;
    Loop loop(params, codes, {v, v, v});
    loop.place_error(codes, 0);
    const double half = 0.5 / params.fref_hz;
    int doubles = 0;
    for (const CycleRecord& record : run(loop, codes, 200)) {
        REQUIRE(record.div_edges_s.size() == static_cast<std::size_t>(record.div_count));
        for (std::size_t i = 0; i < record.div_edges_s.size(); ++i) {
            CHECK(record.div_edges_s[i] >= record.t_ref_s - half);
            CHECK(record.div_edges_s[i] < record.t_ref_s + half);
            if (i > 0)
                CHECK(record.div_edges_s[i] > record.div_edges_s[i - 1]);
        }
        doubles += record.div_count == 2;
    }
    CHECK(doubles > 0);
}

TEST_CASE("a divider slip delays the next divider edge by one ring period and keeps the ring's phase")
{
    const Params params = loop_support::synthetic_params(beta);
    Codes codes = locked_codes(false);
    codes.pump_en = false;
    const double v = lock_vctrl(params);
    Loop loop(params, codes, {v, v, v});
    loop.place_error(codes, 0);
    run(loop, codes, 2);
    Loop unslipped = loop;
    loop.slip_divider(1);

    const double ring_period = 1 / loop.ring_frequency();
    for (int k = 0; k < 3; ++k) {
        const CycleRecord slipped = loop.cycle(codes), kept = unslipped.cycle(codes);
        CHECK(slipped.error_s - kept.error_s == Approx(ring_period).margin(1 * ps));
        CHECK(slipped.output_phase_cycles == Approx(kept.output_phase_cycles).margin(1e-9));
    }
}
