#include "ashvel_model/calibration.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/sequencer.hpp"
#include "ashvel_model/tuning.hpp"
#include "ashvel_model/window.hpp"

#include "loop_support.hpp"

#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <string>

using namespace ashvel_model;

namespace {

constexpr int ratio = 24;
constexpr long cold_start_limit = 10000;

std::string tt_params() { return std::string(CASES_DIR) + "/../../model/params/tt.params"; }

bool settled(const Step& s) { return s.status.inj_lock || s.status.fallback; }

// Divider edges of the ring over one long count window at the reference ratio
int long_count(const Params& params, int band, double vctrl_v)
{
    const double freq_hz = Tuning(params.tuning).frequency(band, vctrl_v);
    return static_cast<int>(std::floor(1024 * freq_hz / (ratio * params.fref_hz)));
}

// SLOPE as the logic divides it, rounded by half of the mid count
int slope_of(int mid, int high) { return (1024 * (high - mid) + mid / 2) / mid; }

int nearest_trim(int slope)
{
    int best = 1;
    for (int t = 2; t <= 15; ++t)
        if (std::abs(t * slope - trim_product) < std::abs(best * slope - trim_product))
            best = t;
    return best;
}

}  // namespace

// RESET

TEST_CASE("The logic holds the analog core off in reset", "[sequencer]")
{
    Logic logic;
    const Codes codes = logic.codes();
    CHECK_FALSE(codes.pump_en);
    CHECK_FALSE(codes.inj_en);
    CHECK_FALSE(codes.kick);
    CHECK(codes.preset == 0);
    CHECK(codes.trim == 8);
    CHECK(codes.mc == 8);
    CHECK(codes.band == 16);
    CHECK_FALSE(logic.bias_en());

    const Status status = logic.status();
    CHECK(status.phase == Phase::off);
    CHECK_FALSE(status.lock);
    CHECK_FALSE(status.fallback);
}

// COLD START

TEST_CASE("SLOPE and trim at cold start follow the ring's mid and high counts", "[sequencer]")
{
    for (const Params& params : {loop_support::synthetic_params(), read_params(tt_params(), Needs::loop)}) {
        const LogicCalibration calibration = logic_calibration(params, ratio);
        INFO(params.corner << " band " << calibration.band << ", SLOPE " << calibration.slope_code << ", trim "
                           << calibration.trim);
        REQUIRE(calibration.locked);
        REQUIRE(calibration.band == 12);

        // Either edge of the window can move a count by one
        const int mid = long_count(params, calibration.band, params.preset_mid_v);
        const int high = long_count(params, calibration.band, params.preset_high_v);
        int lowest = 255, highest = 0;
        for (int dm = -1; dm <= 1; ++dm)
            for (int dh = -1; dh <= 1; ++dh) {
                lowest = std::min(lowest, slope_of(mid + dm, high + dh));
                highest = std::max(highest, slope_of(mid + dm, high + dh));
            }
        CHECK(calibration.slope_code >= lowest);
        CHECK(calibration.slope_code <= highest);
        CHECK(calibration.trim == nearest_trim(calibration.slope_code));
    }
}

TEST_CASE("A cold start on the synthetic corner ends in injection lock on band 12", "[sequencer]")
{
    ControlledLoop loop(loop_support::synthetic_params());
    REQUIRE(loop.run_until(settled, cold_start_limit) > 0);
    REQUIRE(loop.last().status.inj_lock);

    // Held lock
    for (int k = 0; k < 200; ++k) {
        const Step& s = loop.step();
        INFO("cycle " << loop.cycle());
        REQUIRE(s.status.inj_lock);
        REQUIRE(s.codes.mc == 8);
        REQUIRE(s.codes.band == 12);
        REQUIRE(s.record.div_count == 1);
    }
    CHECK(loop.logic().read(Register::band) == 12);
}

// WINDOW MONITOR

TEST_CASE("In lock the monitor samples once every 64 cycles, and MON shows its flags", "[sequencer]")
{
    const Params params = loop_support::synthetic_params();
    ControlledLoop loop(params);
    REQUIRE(loop.run_until(settled, cold_start_limit) > 0);
    REQUIRE(loop.last().status.inj_lock);
    const long before = loop.logic().monitor_samples();
    for (int k = 0; k < 640; ++k)
        loop.step();
    CHECK(loop.logic().monitor_samples() - before == 10);
    Monitor monitor = loop.logic().monitor();
    CHECK(monitor.enable);
    CHECK_FALSE(monitor.low);
    CHECK_FALSE(monitor.high);
    CHECK(monitor.hops == 0);

    // A low threshold above the lock point flags every sample, and the fourth starts a hop
    const double vc1 = loop.last().record.vc1_v;
    loop.logic().set_monitor({vc1 + 0.01, params.monitor_high_v});
    bool hopped = false;
    for (int k = 0; k < 5 * 64 && !hopped; ++k)
        hopped = loop.step().status.phase == Phase::hop;
    CHECK(hopped);
    monitor = loop.logic().monitor();
    CHECK(monitor.low);
    CHECK(monitor.hops == 1);

    // Disabled in MON, the monitor takes no sample
    ControlledLoop quiet(params);
    REQUIRE(quiet.run_until(settled, cold_start_limit) > 0);
    quiet.logic().write(Register::mon, 0);
    for (int k = 0; k < 640; ++k)
        quiet.step();
    CHECK_FALSE(quiet.logic().monitor().enable);
    CHECK(quiet.logic().monitor_samples() <= 1);
}

// The tool reads each count exactly, while the logic's window can read one count off, so a SLOPE near a
// tie between two trims can land on either
TEST_CASE("The window tool's slope count sets the trim that the logic sets at each temperature end, within one code", "[sequencer]")
{
    for (const Params& params : {loop_support::synthetic_params(), read_params(tt_params())}) {
        for (const CalibratedTrim& end : rule_trims(params, BandRule())) {
            Params at_end = params;
            at_end.tuning = tuning_rows_at(params, end.temp_c);
            const LogicCalibration calibration = logic_calibration(at_end, ratio);
            INFO(params.corner << " at " << end.temp_c << " C");
            REQUIRE(calibration.locked);
            CHECK(std::abs(calibration.trim - end.trim) <= 1);
        }
    }
}

// REGISTER WRITES

TEST_CASE("NCODE 15 is refused without a hop", "[sequencer]")
{
    ControlledLoop loop(loop_support::synthetic_params());
    REQUIRE(loop.run_until(settled, cold_start_limit) > 0);
    REQUIRE(loop.last().status.inj_lock);

    loop.logic().write(Register::ncode, 15);
    for (int k = 0; k < 300; ++k) {
        const Step& s = loop.step();
        INFO("cycle " << loop.cycle());
        REQUIRE(s.status.lock);
        REQUIRE(s.status.inj_lock);
        REQUIRE(s.codes.mc == 8);
    }
    CHECK(loop.logic().read(Register::ncode) == 8);
}

// LOSS OF LOCK

TEST_CASE("A ring past the reach of its vctrl sets lol and recounts the bands", "[sequencer]")
{
    ControlledLoop loop(loop_support::synthetic_params());
    REQUIRE(loop.run_until(settled, cold_start_limit) > 0);
    REQUIRE(loop.last().status.inj_lock);
    for (int k = 0; k < 50; ++k)
        loop.step();

    // At 1.10 the pump still pulls band 12 back to 6 GHz near 0.18 V, so the ring is scaled by 1.20,
    // which leaves it above 6.4 GHz at the pump's compliance limit.
    loop.loop().set_ring_scale(1.20);

    // One window in flight, then two full windows off by two or more, each with its handshakes
    const long cycles = loop.run_until([](const Step& s) { return s.status.lol; }, 1000);
    INFO("lol after " << cycles << " cycles");
    CHECK(cycles >= 64);
    CHECK(cycles <= 240);
    CHECK(loop.last().status.phase == Phase::bands);
    CHECK_FALSE(loop.last().status.lock);
    CHECK_FALSE(loop.last().status.inj_lock);
}

// DEAD INJECTOR

TEST_CASE("A dead injector ends in fallback", "[sequencer]")
{
    Params params = loop_support::synthetic_params();
    for (InjectionPoint& point : params.injection)
        point.advance_s = 0;

    ControlledLoop loop(params);
    bool inj_lock = false;
    const long cycles = loop.run_until(
        [&](const Step& s) {
            inj_lock |= s.status.inj_lock;
            return s.status.fallback;
        },
        cold_start_limit);
    REQUIRE(cycles > 0);
    CHECK(loop.last().status.lock);
    CHECK_FALSE(loop.last().status.cal_fail);

    for (int k = 0; k < 200; ++k) {
        const Step& s = loop.step();
        inj_lock |= s.status.inj_lock;
        REQUIRE(s.status.fallback);
        REQUIRE_FALSE(s.codes.inj_en);
    }
    CHECK_FALSE(inj_lock);
}
