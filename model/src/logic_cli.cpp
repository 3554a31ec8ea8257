#include "ashvel_model/cli.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/sequencer.hpp"
#include "ashvel_model/tuning.hpp"
#include "ashvel_model/window.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <sstream>
#include <vector>

namespace ashvel_model {

namespace {

constexpr int reference_ratio = 24;
constexpr long cold_start_limit = 10000;  // 40 us, against about 18 us planned
constexpr long hop_limit = 5000;          // 20 us
constexpr long hold_cycles = 400;
constexpr int flag_cycles = 16;

std::string number(double value, const char* format = "%.3f")
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

int code_of(int ratio) { return ratio - 16; }

bool locked(const Step& s) { return s.status.inj_lock || s.status.fallback; }

// CASE RECORD
class Cases {
public:
    Cases(std::ostream& out, std::ostream& err) : out_(out), err_(err) {}

    void begin(const std::string& corner, const std::string& name)
    {
        name_ = corner + " " + name;
        ++cases_;
        failed_ = false;
    }

    // One check of the case; a failure is printed and counted, and the case goes on
    bool check(bool ok, const std::string& what)
    {
        if (!ok) {
            ++failures_;
            failed_ = true;
            err_ << "FAIL " << name_ << ": " << what << "\n";
        }
        return ok;
    }

    void note(const std::string& text) { err_ << "note: " << name_ << ": " << text << "\n"; }

    void end() { err_ << (failed_ ? "case failed: " : "case passed: ") << name_ << "\n"; }

    void print() const
    {
        out_ << "failures = " << failures_ << "\n";
        out_ << "cases = " << cases_ << "\n";
    }

    int failures() const { return failures_; }

private:
    std::ostream& out_;
    std::ostream& err_;
    std::string name_;
    int cases_ = 0, failures_ = 0;
    bool failed_ = false;
};

// A loop started from reset and set to ratio during its bias wait
struct Started {
    long cycles = -1;  // from reset release to inj_lock or fallback, -1 when neither came
};

Started cold_start(ControlledLoop& loop, int ratio, long limit = cold_start_limit)
{
    for (int k = 0; k < 8; ++k)
        loop.step();
    if (ratio != reference_ratio)
        loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(ratio)));
    Started started;
    const long cycles = loop.run_until(locked, limit);
    started.cycles = cycles < 0 ? -1 : cycles + 8;
    return started;
}

// Holds for `cycles`, failing the case on any cycle where the predicate does not hold
bool holds(ControlledLoop& loop, long cycles, const std::function<bool(const Step&)>& keep)
{
    for (long k = 0; k < cycles; ++k)
        if (!keep(loop.step()))
            return false;
    return true;
}

// Hop from the present lock to ratio; returns the cycles from the write to inj_lock, or -1
long hop(ControlledLoop& loop, int ratio, long limit = hop_limit)
{
    loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(ratio)));
    // The write lands on the next rising edge, and the status falls a cycle later
    loop.step();
    loop.step();
    const long cycles = loop.run_until([](const Step& s) { return s.status.inj_lock || s.status.cal_fail; }, limit);
    if (cycles < 0 || loop.last().status.cal_fail)
        return -1;
    return cycles + 2;
}

bool in_lock_at(ControlledLoop& loop, const Params& params, int ratio)
{
    const Step& s = loop.last();
    return s.codes.mc == code_of(ratio) && s.record.div_count == 1 && std::isfinite(s.record.error_s) &&
           std::fabs(s.record.error_s) < 0.5 / (ratio * params.fref_hz);
}

std::string microseconds(long cycles, const Params& params) { return number(cycles / params.fref_hz * 1e6) + " us"; }

// Injection enable rule: at every cycle where inj_en rises, the 16 cycles before held the flag with
// the pump running
class EnableWatch {
public:
    void see(const Step& s)
    {
        if (s.codes.inj_en && !last_inj_)
            violations_ += flag_run_ < flag_cycles;
        flag_run_ = s.codes.pump_en && s.record.phase_lock ? flag_run_ + 1 : 0;
        last_inj_ = s.codes.inj_en;
    }
    int violations() const { return violations_; }

private:
    int flag_run_ = 0, violations_ = 0;
    bool last_inj_ = false;
};

// WINDOW MONITOR

constexpr long monitor_period = 64;

MonitorThresholds thresholds_of(const Params& params) { return {params.monitor_low_v, params.monitor_high_v}; }

bool inside(const MonitorThresholds& window, double vc1_v) { return vc1_v >= window.low_v && vc1_v <= window.high_v; }

// The corner's parameters with the ring's rows of one temperature end
Params at_temperature(const Params& params, double temp_c)
{
    Params copy = params;
    copy.tuning = tuning_rows_at(params, temp_c);
    copy.temp_c = temp_c;
    return copy;
}

std::string degrees(double temp_c) { return number(temp_c, "%.0f") + " C"; }

// Settles in lock and holds until four monitor samples more have passed; false when the lock ends
bool settle_in_lock(ControlledLoop& loop, long limit = hop_limit)
{
    if (loop.run_until([](const Step& s) { return s.status.inj_lock || s.status.cal_fail; }, limit) < 0 ||
        !loop.last().status.inj_lock)
        return false;
    return holds(loop, 6 * monitor_period, [](const Step& s) { return s.status.inj_lock; });
}

// Injection lock that holds with no loss of lock, at N fref with a small detector error
void check_held_lock(Cases& cases, ControlledLoop& loop, const Params& params, int ratio, const std::string& prefix = "")
{
    cases.check(holds(loop, hold_cycles, [](const Step& s) { return s.status.inj_lock && !s.status.lol; }),
                prefix + "inj_lock did not hold for " + std::to_string(hold_cycles) + " cycles");
    cases.check(in_lock_at(loop, params, ratio), prefix + "the loop is not at N fref with a small detector error");
}

// CASES

void case_cold_start(Cases& cases, const Params& params, int ratio, int& trim_at_24, int& band_at_24)
{
    cases.begin(params.corner, "cold start to injection lock at N = " + std::to_string(ratio));
    ControlledLoop loop(params);
    EnableWatch watch;
    for (int k = 0; k < 8; ++k)
        watch.see(loop.step());
    if (ratio != reference_ratio)
        loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(ratio)));
    bool inj_before_lock = false;
    const long cycles = loop.run_until(
        [&](const Step& s) {
            watch.see(s);
            inj_before_lock |= s.codes.inj_en && s.status.phase != Phase::injection_test && !s.status.lock;
            return locked(s);
        },
        cold_start_limit);
    if (cases.check(cycles > 0, "neither inj_lock nor fallback within " + microseconds(cold_start_limit, params))) {
        cases.check(loop.last().status.inj_lock, "ended in fallback, not injection lock");
        cases.note("cold start " + microseconds(cycles + 8, params) + ", band " +
                   std::to_string(loop.logic().read(Register::band)) + ", trim " +
                   std::to_string(loop.logic().read(Register::trim)) + ", SLOPE " +
                   std::to_string(loop.logic().read(Register::slope)));
        check_held_lock(cases, loop, params, ratio);
    }
    cases.check(watch.violations() == 0, "inj_en rose without 16 cycles of the phase-lock flag");
    cases.check(!inj_before_lock, "inj_en outside the injection steps");
    if (ratio == reference_ratio) {
        trim_at_24 = loop.logic().read(Register::trim);
        band_at_24 = loop.logic().read(Register::band);
    }
    cases.end();
}

// A count whose mean lies near a whole number reads either side of it by the divider's phase when its
// window opens, so the same ring is started at phases spread over one divider period
void case_cold_start_phases(Cases& cases, const Params& params, int ratio)
{
    constexpr int phases = 20;
    cases.begin(params.corner, "cold start at N = " + std::to_string(ratio) + " from " + std::to_string(phases) +
                                   " phases of the ring");
    std::string bands;
    for (int k = 0; k < phases; ++k) {
        const std::string which = "phase " + std::to_string(k) + "/" + std::to_string(phases);
        ControlledLoop loop(params);
        loop.loop().delay_ring(static_cast<double>(k) * ratio / phases);
        const long cycles = cold_start(loop, ratio).cycles;
        const Status status = loop.last().status;
        const int band = loop.logic().read(Register::band);
        bands += (k > 0 ? ", " : "") + std::to_string(band) + (status.cal_fail ? " cal_fail" : status.fallback ? " fallback" : "");
        if (!cases.check(cycles > 0 && status.inj_lock,
                         which + ": " + (cycles < 0 ? "neither inj_lock nor fallback" : status.cal_fail ? "cal_fail" : "fallback") +
                             " on band " + std::to_string(band)))
            continue;
        check_held_lock(cases, loop, params, ratio, which + ": ");
    }
    cases.note("band by phase " + bands);
    cases.end();
}

void case_hops(Cases& cases, const Params& params)
{
    for (const auto& [from, to] : {std::pair<int, int>{16, 30}, std::pair<int, int>{30, 16}}) {
        cases.begin(params.corner, "hop from N = " + std::to_string(from) + " to " + std::to_string(to));
        ControlledLoop loop(params);
        if (cases.check(cold_start(loop, from).cycles > 0 && loop.last().status.inj_lock, "no injection lock at the start")) {
            holds(loop, 50, [](const Step&) { return true; });
            const long cycles = hop(loop, to);
            if (cases.check(cycles > 0, "no injection lock within " + microseconds(hop_limit, params) + " of the write")) {
                cases.note("hop " + microseconds(cycles, params) + ", band " + std::to_string(loop.logic().read(Register::band)));
                cases.check(holds(loop, hold_cycles, [](const Step& s) { return s.status.inj_lock; }), "inj_lock did not hold");
                cases.check(in_lock_at(loop, params, to), "the loop is not at the new N fref");
            }
        }
        cases.end();
    }
}

void case_dead_injector(Cases& cases, Params params)
{
    cases.begin(params.corner, "dead injector ends in fallback");
    for (InjectionPoint& point : params.injection)
        point.advance_s = 0;
    ControlledLoop loop(params);
    bool ever_inj_lock = false;
    long cycles = loop.run_until(
        [&](const Step& s) {
            ever_inj_lock |= s.status.inj_lock;
            return s.status.fallback;
        },
        cold_start_limit);
    if (cases.check(cycles > 0, "fallback not set")) {
        cases.check(!loop.last().status.cal_fail && loop.last().status.lock, "not locked in fallback");
        cases.check(holds(loop, hold_cycles,
                          [&](const Step& s) {
                              ever_inj_lock |= s.status.inj_lock;
                              return s.status.fallback && !s.codes.inj_en;
                          }),
                    "fallback or injection off did not hold");
    }
    cases.check(!ever_inj_lock, "inj_lock was reported");
    cases.end();
}

void case_band_search_fails(Cases& cases, Params params)
{
    // Every band is slowed so that the fastest, at the pump's limit 50 mV above the window, runs at
    // 0.85 of 7.5 GHz
    cases.begin(params.corner, "band search that cannot succeed at N = 30");
    const double fastest_hz = Tuning(params.tuning).extended_curve(0).frequency(0.50);
    for (TuningPoint& point : params.tuning)
        point.freq_hz *= 0.85 * 30 * params.fref_hz / fastest_hz;
    ControlledLoop loop(params);
    const long cycles = cold_start(loop, 30).cycles;
    if (cases.check(cycles > 0 && loop.last().status.cal_fail, "cal_fail not set within " + microseconds(cold_start_limit, params))) {
        cases.note("cal_fail at " + microseconds(cycles, params) + ", band held " +
                   std::to_string(loop.logic().read(Register::band)));
        cases.check(holds(loop, 4 * hold_cycles,
                          [](const Step& s) {
                              return s.status.cal_fail && s.status.fallback && !s.status.inj_lock &&
                                     s.status.phase == Phase::held && s.codes.pump_en && !s.codes.inj_en;
                          }),
                    "cal_fail did not hold with the loop in fallback");
    }
    cases.end();
}

void case_divider_slip(Cases& cases, const Params& params)
{
    cases.begin(params.corner, "divider edge a ring period off after the count");
    ControlledLoop loop(params);
    EnableWatch watch;
    long tracking = 0;
    bool slipped = false, late = false;
    double slip_error = 0;
    const long cycles = loop.run_until(
        [&](const Step& s) {
            watch.see(s);
            tracking = s.status.phase == Phase::tracking ? tracking + 1 : 0;
            // Two count windows of 64 cycles and their handshakes have passed by cycle 136
            if (!slipped && tracking == 136) {
                slipped = true;
                late = s.codes.inj_en || s.status.lock;
                loop.loop().slip_divider(1);
            } else if (slipped && slip_error == 0 && std::isfinite(s.record.error_s))
                slip_error = s.record.error_s;
            return s.status.inj_lock || s.status.fallback;
        },
        cold_start_limit);
    cases.check(slipped && !late, "the slip did not come between the counts and the enable");
    cases.check(std::fabs(slip_error) > 0.5 / (24 * params.fref_hz), "the slip did not move the divider edge a ring period");
    cases.check(watch.violations() == 0, "inj_en rose without 16 cycles of the phase-lock flag after the slip");
    cases.check(cycles > 0 && loop.last().status.inj_lock, "no injection lock after the slip was pulled in");
    cases.end();
}

void case_flag_while_pump_off(Cases& cases, const Params& params)
{
    cases.begin(params.corner, "phase-lock flag ignored while pump_en is low");
    ControlledLoop loop(params);
    loop.logic().force_flag_while_pump_off(true);
    long test_end = -1, inj_lock_at = -1;
    bool in_test = false;
    loop.run_until(
        [&](const Step& s) {
            if (s.status.phase == Phase::injection_test && !s.codes.pump_en)
                in_test = true;
            else if (in_test && s.codes.pump_en && test_end < 0)
                test_end = loop.cycle();
            if (s.status.inj_lock && inj_lock_at < 0)
                inj_lock_at = loop.cycle();
            return s.status.inj_lock || s.status.fallback;
        },
        cold_start_limit);
    cases.check(inj_lock_at > 0, "no injection lock");
    cases.check(test_end > 0 && inj_lock_at - test_end >= flag_cycles,
                "inj_lock came " + std::to_string(inj_lock_at - test_end) + " cycles after the pump's return");
    cases.end();
}

void case_reference_step(Cases& cases, const Params& params)
{
    cases.begin(params.corner, "loss of lock from a reference step restarts calibration");
    ControlledLoop loop(params);
    if (cases.check(cold_start(loop, reference_ratio).cycles > 0 && loop.last().status.inj_lock, "no injection lock before the step")) {
        holds(loop, 50, [](const Step&) { return true; });
        const int band_before = loop.logic().read(Register::band);
        // 20% above fref is past the fine range left above the lock point
        loop.loop().set_reference_period(1 / (1.20 * params.fref_hz), loop.cycle() + 1);
        bool lol = false, recounted = false;
        const long cycles = loop.run_until(
            [&](const Step& s) {
                lol |= s.status.lol;
                recounted |= s.status.phase == Phase::bands;
                return recounted && (s.status.inj_lock || s.status.cal_fail);
            },
            2 * cold_start_limit);
        cases.check(lol, "lol was never set");
        cases.check(recounted, "the band table was not counted again");
        if (cases.check(cycles > 0 && loop.last().status.inj_lock, "no injection lock after the recount")) {
            const int band_after = loop.logic().read(Register::band);
            cases.note("band " + std::to_string(band_before) + " before, " + std::to_string(band_after) + " after, relocked in " +
                       microseconds(cycles, params));
            cases.check(band_after < band_before, "the band did not move faster");
        }
    }
    cases.end();
}

void case_div_clk_stopped(Cases& cases, const Params& params)
{
    // Every count then reads zero, so lock is lost, the table reads zero and no band can reach
    cases.begin(params.corner, "div_clk stopped in lock");
    ControlledLoop loop(params);
    if (cases.check(cold_start(loop, reference_ratio).cycles > 0 && loop.last().status.inj_lock, "no injection lock")) {
        holds(loop, 30, [](const Step&) { return true; });
        loop.logic().stop_div_clk(true);
        bool lol = false;
        const long cycles = loop.run_until(
            [&](const Step& s) {
                lol |= s.status.lol;
                return s.status.cal_fail;
            },
            cold_start_limit);
        cases.check(lol, "lol was never set");
        if (cases.check(cycles > 0, "cal_fail not set within " + microseconds(cold_start_limit, params)))
            cases.note("cal_fail " + microseconds(cycles, params) + " after div_clk stopped");
    }
    cases.end();
}

void case_overrides(Cases& cases, const Params& params)
{
    cases.begin(params.corner, "band and trim overrides");
    ControlledLoop loop(params);
    if (cases.check(cold_start(loop, reference_ratio).cycles > 0 && loop.last().status.inj_lock, "no injection lock")) {
        const int band = loop.logic().read(Register::band);
        loop.logic().write(Register::band, static_cast<std::uint8_t>(band));
        loop.step();
        loop.logic().write(Register::ctrl, ctrl_enable | ctrl_band_override);
        loop.step();
        loop.step();
        if (cases.check(loop.run_until([](const Step& s) { return s.status.inj_lock || s.status.cal_fail; }, hop_limit) > 0 &&
                            loop.last().status.inj_lock,
                        "no injection lock on the overridden band")) {
            cases.check(loop.last().codes.band == band, "the overridden band is not in use");
        }

        // A band far too fast for N cannot track, and the override holds it in cal_fail
        loop.logic().write(Register::band, 0);
        loop.step();
        loop.step();
        const long failed = loop.run_until([](const Step& s) { return s.status.cal_fail || s.status.inj_lock; }, hop_limit);
        cases.check(failed > 0 && loop.last().status.cal_fail && loop.last().codes.band == 0,
                    "band 0 by override did not end in cal_fail on band 0");

        loop.logic().write(Register::trim, 12);
        loop.step();
        loop.logic().write(Register::ctrl, ctrl_enable | ctrl_trim_override);
        loop.step();
        loop.step();
        if (cases.check(loop.run_until([](const Step& s) { return s.status.inj_lock || s.status.cal_fail; }, hop_limit) > 0 &&
                            loop.last().status.inj_lock,
                        "no injection lock with the trim overridden")) {
            cases.check(loop.last().codes.trim == 12 && loop.logic().read(Register::trim) == 12, "trim 12 is not in use");
        }
    }
    cases.end();
}

void case_override_from_reset(Cases& cases, const Params& params, int band_at_24)
{
    // The table is counted under the override too, so that the pick is right once it ends
    cases.begin(params.corner, "band override from reset, then released");
    ControlledLoop loop(params);
    for (int k = 0; k < 4; ++k)
        loop.step();
    const int held = band_at_24 + 1;
    loop.logic().write(Register::band, static_cast<std::uint8_t>(held));
    loop.step();
    loop.logic().write(Register::ctrl, ctrl_enable | ctrl_band_override);
    const long cycles = loop.run_until([](const Step& s) { return s.status.inj_lock || s.status.cal_fail; }, cold_start_limit);
    if (cases.check(cycles > 0 && loop.last().status.inj_lock && loop.last().codes.band == held,
                    "no injection lock on band " + std::to_string(held) + " by override")) {
        loop.logic().write(Register::ctrl, ctrl_enable);
        loop.step();
        loop.step();
        bool recounted = false;
        const long hop = loop.run_until(
            [&](const Step& s) {
                recounted |= s.status.phase == Phase::bands;
                return s.status.inj_lock || s.status.cal_fail;
            },
            hop_limit);
        cases.check(hop > 0 && loop.last().status.inj_lock, "no injection lock after the override was released");
        cases.check(!recounted, "the table counted under the override was not usable, so the hop counted it again");
        // The hop's check count can read one away from the table's, which steps one band, and the
        // band it lands on must still hold the lock point between the monitor's thresholds
        cases.check(std::abs(loop.last().codes.band - band_at_24) <= 1,
                    "band " + std::to_string(loop.last().codes.band) + " after the release against " +
                        std::to_string(band_at_24) + " from a cold start");
        if (settle_in_lock(loop))
            cases.check(inside(thresholds_of(params), loop.last().record.vc1_v),
                        "the lock point " + number(loop.last().record.vc1_v, "%.4f") +
                            " V after the release is outside the thresholds");
        else
            cases.check(false, "injection lock did not hold after the release");
    }
    cases.end();
}

void case_modes(Cases& cases, Params params)
{
    cases.begin(params.corner, "fallback-only and injection-only modes");
    {
        ControlledLoop loop(params);
        loop.step();
        loop.step();
        loop.step();
        loop.logic().write(Register::ctrl, ctrl_enable | ctrl_fallback_only);
        bool injected = false;
        const long cycles = loop.run_until(
            [&](const Step& s) {
                injected |= s.codes.inj_en;
                return locked(s);
            },
            cold_start_limit);
        cases.check(cycles > 0 && loop.last().status.fallback && loop.last().status.lock && !loop.last().status.cal_fail,
                    "fallback-only mode did not lock in fallback");
        cases.check(holds(loop, hold_cycles, [&](const Step& s) { return !s.codes.inj_en && !s.status.inj_lock; }) && !injected,
                    "fallback-only mode enabled injection");
    }
    {
        ControlledLoop loop(params);
        loop.step();
        loop.step();
        loop.step();
        loop.logic().write(Register::ctrl, ctrl_enable | ctrl_injection_only);
        const long cycles = loop.run_until([](const Step& s) { return s.status.inj_lock || s.status.cal_fail; }, cold_start_limit);
        cases.check(cycles > 0 && loop.last().status.inj_lock, "injection-only mode did not reach injection lock");
    }
    {
        for (InjectionPoint& point : params.injection)
            point.advance_s = 0;
        ControlledLoop loop(params);
        loop.step();
        loop.step();
        loop.step();
        loop.logic().write(Register::ctrl, ctrl_enable | ctrl_injection_only);
        const long cycles = loop.run_until([](const Step& s) { return s.status.inj_lock || s.status.cal_fail || s.status.fallback; },
                                           cold_start_limit);
        cases.check(cycles > 0 && loop.last().status.cal_fail && !loop.last().status.inj_lock && loop.last().codes.inj_en,
                    "injection-only mode with a dead injector did not hold injection in cal_fail");
    }
    cases.end();
}

void case_ncode_refused(Cases& cases, const Params& params)
{
    cases.begin(params.corner, "NCODE 15 refused");
    ControlledLoop loop(params);
    if (cases.check(cold_start(loop, reference_ratio).cycles > 0 && loop.last().status.inj_lock, "no injection lock")) {
        loop.logic().write(Register::ncode, 15);
        cases.check(holds(loop, hold_cycles, [](const Step& s) { return s.status.inj_lock && s.codes.mc == 8; }),
                    "the write of 15 disturbed the lock at N = 24");
        cases.check(loop.logic().read(Register::ncode) == 8, "NCODE does not read the old code");
    }
    cases.end();
}

void case_write_during_cold_start(Cases& cases, const Params& params, int trim_at_24)
{
    cases.begin(params.corner, "NCODE writes during the band table and the slope count");
    ControlledLoop loop(params);
    bool wrote_table = false, wrote_slope = false;
    const long cycles = loop.run_until(
        [&](const Step& s) {
            if (!wrote_table && s.status.phase == Phase::bands && loop.cycle() > 1000) {
                wrote_table = true;
                loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(18)));
            }
            if (!wrote_slope && s.status.phase == Phase::slope && loop.cycle() > 3000) {
                wrote_slope = true;
                loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(28)));
            }
            return wrote_slope && (s.status.inj_lock || s.status.fallback);
        },
        cold_start_limit);
    cases.check(wrote_table && wrote_slope, "the writes did not land in the table and slope steps");
    if (cases.check(cycles > 0 && loop.last().status.inj_lock, "no injection lock after the writes")) {
        cases.check(in_lock_at(loop, params, 28), "the loop is not at N = 28");
        cases.check(loop.logic().read(Register::trim) == trim_at_24,
                    "trim " + std::to_string(loop.logic().read(Register::trim)) + " against " + std::to_string(trim_at_24) +
                        " from a cold start without writes");
    }
    cases.end();
}

void case_reset_in_hop(Cases& cases, const Params& params)
{
    cases.begin(params.corner, "reset in the middle of a hop");
    ControlledLoop loop(params);
    if (cases.check(cold_start(loop, reference_ratio).cycles > 0 && loop.last().status.inj_lock, "no injection lock")) {
        loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(16)));
        holds(loop, 100, [](const Step&) { return true; });
        cases.check(!loop.last().status.inj_lock, "the hop was not under way at the reset");
        loop.logic().set_reset(true);
        const bool quiet = holds(loop, 4, [](const Step& s) {
            return !s.codes.pump_en && !s.codes.inj_en && !s.codes.kick && s.codes.preset == 0 && !s.status.lock;
        });
        cases.check(quiet, "the analog controls were not off in reset");
        loop.logic().set_reset(false);
        const long cycles = loop.run_until(locked, cold_start_limit);
        cases.check(cycles > 0 && loop.last().status.inj_lock && in_lock_at(loop, params, reference_ratio),
                    "no cold start to injection lock at the reset code");
    }
    cases.end();
}

void case_table_drift(Cases& cases, const Params& params)
{
    for (double scale : {0.96, 0.90}) {
        cases.begin(params.corner, "hop on a stale band table, ring at " + number(scale, "%.2f") + " of its calibration");
        ControlledLoop loop(params);
        if (cases.check(cold_start(loop, reference_ratio).cycles > 0 && loop.last().status.inj_lock, "no injection lock")) {
            loop.loop().set_ring_scale(scale);
            holds(loop, 200, [](const Step&) { return true; });
            bool recounted = false;
            loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(20)));
            loop.step();
            loop.step();
            const long cycles = loop.run_until(
                [&](const Step& s) {
                    recounted |= s.status.phase == Phase::bands;
                    return s.status.inj_lock || s.status.cal_fail;
                },
                hop_limit + cold_start_limit);
            if (cases.check(cycles > 0 && loop.last().status.inj_lock, "no injection lock after the hop")) {
                cases.check(in_lock_at(loop, params, 20), "the loop is not at N = 20");
                cases.note("hop " + microseconds(cycles + 2, params) + (recounted ? ", table counted again" : ", table rescaled") +
                           ", band " + std::to_string(loop.logic().read(Register::band)));
            }
        }
        cases.end();
    }
}

// The ring's rows move from one temperature end to the other over ramp_s, from a lock at `ratio`, as a
// temperature swing would carry them, and the loop then settles
struct Drift {
    bool started = false, failed = false, settled = false;
    int hops = 0;
    bool disarmed = false;
    double lowest_v = 1, highest_v = 0, end_v = 0;
    int end_band = 0;
    double longest_hop_s = 0;  // monitor flag to injection lock
};

Drift run_drift(ControlledLoop& loop, const Params& params, double to_c, double ramp_s, int ratio, int hop_to)
{
    Drift drift;
    loop.loop().set_drift(tuning_at(params, to_c));
    drift.started = cold_start(loop, ratio).cycles > 0 && loop.last().status.inj_lock;
    if (!drift.started)
        return drift;
    holds(loop, 100, [](const Step&) { return true; });
    if (hop_to > 0)
        loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(hop_to)));
    const long ramp = std::lround(ramp_s * params.fref_hz);
    long trigger = -1;
    const auto watch = [&](const Step& s) {
        drift.failed |= s.status.cal_fail;
        if (s.status.inj_lock) {
            drift.lowest_v = std::min(drift.lowest_v, s.record.vc1_v);
            drift.highest_v = std::max(drift.highest_v, s.record.vc1_v);
            if (trigger >= 0)
                drift.longest_hop_s = std::max(drift.longest_hop_s, (loop.cycle() - trigger) / params.fref_hz);
            trigger = -1;
        }
        const int counted = loop.logic().monitor().hops;
        if (counted != drift.hops) {
            drift.hops = counted;
            trigger = loop.cycle();
        }
        return true;
    };
    for (long k = 1; k <= ramp; ++k) {
        loop.loop().set_drift_weight(static_cast<double>(k) / ramp);
        watch(loop.step());
    }
    drift.settled = loop.run_until([&](const Step& s) { watch(s); return s.status.inj_lock || s.status.cal_fail; },
                                   2 * hop_limit) > 0 &&
                    loop.last().status.inj_lock &&
                    holds(loop, 6 * monitor_period, [&](const Step& s) { watch(s); return s.status.inj_lock; });
    const Monitor monitor = loop.logic().monitor();
    drift.disarmed = monitor.disarmed;
    drift.end_v = loop.last().record.vc1_v;
    drift.end_band = loop.last().codes.band;
    return drift;
}

void case_drift(Cases& cases, const Params& params, double from_c, double to_c, double ramp_s, bool hop_during)
{
    const MonitorThresholds window = thresholds_of(params);
    cases.begin(params.corner, "ring drift from " + degrees(from_c) + " to " + degrees(to_c) + " in " +
                                   number(ramp_s * 1e6, "%.0f") + " us" + (hop_during ? ", with a hop to N = 20 at its start" : ""));
    ControlledLoop loop(at_temperature(params, from_c), window);
    const int ratio = hop_during ? 20 : reference_ratio;
    const Drift drift = run_drift(loop, params, to_c, ramp_s, reference_ratio, hop_during ? ratio : 0);
    if (cases.check(drift.started, "no injection lock before the drift")) {
        cases.check(!drift.failed, "cal_fail during the drift");
        if (!hop_during)
            cases.check(drift.hops > 0, "the drift never carried the lock point to a threshold");
        if (cases.check(drift.settled, "no injection lock held after the drift")) {
            cases.check(inside(window, drift.end_v), "the lock point " + number(drift.end_v, "%.4f") + " V is outside the thresholds");
            cases.check(in_lock_at(loop, params, ratio), "the loop is not at N fref");
        }
        cases.check(!drift.disarmed, "the monitor disarmed itself");
        cases.note(std::to_string(drift.hops) + " monitor hops, lock point in lock " + number(drift.lowest_v, "%.4f") + " to " +
                   number(drift.highest_v, "%.4f") + " V against thresholds " + number(window.low_v, "%.4f") + " and " +
                   number(window.high_v, "%.4f") + " V, ending at " + number(drift.end_v, "%.4f") + " V on band " +
                   std::to_string(drift.end_band) + ", longest monitor hop " + number(drift.longest_hop_s * 1e6) + " us");
    }
    cases.end();
}

// Thresholds at the landing point of a band pick, just under the lock point (high) or just over it (low).
// The re-pick counts the faster or the slower band. It comes back to its own band and disarms the
// monitor, or moves one band, and when that band lands outside the thresholds too the next flag is of
// the other side and disarms it. Neither may hop more than once.
void case_threshold_at_landing(Cases& cases, const Params& params)
{
    for (const bool high : {true, false}) {
        cases.begin(params.corner, std::string(high ? "high" : "low") + " threshold at the landing point of a band pick");
        ControlledLoop loop(params, thresholds_of(params));
        if (cases.check(cold_start(loop, reference_ratio).cycles > 0 && settle_in_lock(loop), "no injection lock")) {
            const int band = loop.last().codes.band;
            const double vc1 = loop.last().record.vc1_v;
            loop.logic().set_monitor(high ? MonitorThresholds{thresholds_of(params).low_v, vc1 - 2e-3}
                                          : MonitorThresholds{vc1 + 2e-3, thresholds_of(params).high_v});
            holds(loop, 20000, [](const Step&) { return true; });
            const Monitor monitor = loop.logic().monitor();
            cases.check(monitor.hops == 1, std::to_string(monitor.hops) + " monitor hops in 80 us, against one");
            cases.check(loop.last().status.inj_lock, "not in injection lock after the hop");
            cases.check(monitor.disarmed || loop.last().codes.band != band, "back on band " + std::to_string(band) +
                                                                                " with the monitor armed");
            cases.note("lock point " + number(vc1, "%.4f") + " V on band " + std::to_string(band) + ", after the hop " +
                       number(loop.last().record.vc1_v, "%.4f") + " V on band " + std::to_string(loop.last().codes.band) +
                       (monitor.disarmed ? ", monitor disarmed" : ""));
            if (monitor.disarmed) {
                loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(reference_ratio)));
                loop.step();
                loop.step();
                cases.check(!loop.logic().monitor().disarmed, "an NCODE write did not rearm the monitor");
            }
        }
        cases.end();
    }
}

// Under band override and in cal_fail the monitor takes no sample
void case_monitor_disarmed(Cases& cases, const Params& params, int band_at_24)
{
    cases.begin(params.corner, "monitor disarmed under band override and in cal_fail");
    {
        // One band faster than the pick puts the lock point below the low threshold
        ControlledLoop loop(params, thresholds_of(params));
        for (int k = 0; k < 4; ++k)
            loop.step();
        loop.logic().write(Register::band, static_cast<std::uint8_t>(band_at_24 - 1));
        loop.step();
        loop.logic().write(Register::ctrl, ctrl_enable | ctrl_band_override);
        loop.run_until([](const Step& s) { return s.status.inj_lock || s.status.cal_fail; }, cold_start_limit);
        holds(loop, 20 * monitor_period, [](const Step&) { return true; });
        cases.note("band " + std::to_string(band_at_24 - 1) + " by override, lock point " +
                   number(loop.last().record.vc1_v, "%.4f") + " V");
        cases.check(loop.logic().monitor_samples() == 0 && loop.logic().monitor().hops == 0,
                    "the monitor sampled or hopped under band override");
    }
    {
        Params slow = params;
        const double fastest_hz = Tuning(slow.tuning).extended_curve(0).frequency(0.50);
        for (TuningPoint& point : slow.tuning)
            point.freq_hz *= 0.85 * 30 * slow.fref_hz / fastest_hz;
        ControlledLoop loop(slow, thresholds_of(params));
        const long cycles = cold_start(loop, 30).cycles;
        if (cases.check(cycles > 0 && loop.last().status.cal_fail, "cal_fail not set")) {
            holds(loop, 20 * monitor_period, [](const Step&) { return true; });
            cases.check(loop.logic().monitor_samples() == 0 && loop.logic().monitor().hops == 0,
                        "the monitor sampled or hopped in cal_fail");
        }
    }
    cases.end();
}

// vc_low on every other sample never makes four in a row
void case_flag_toggles(Cases& cases, const Params& params)
{
    cases.begin(params.corner, "vc_low toggling on single samples");
    ControlledLoop loop(params, thresholds_of(params));
    if (cases.check(cold_start(loop, reference_ratio).cycles > 0 && settle_in_lock(loop), "no injection lock")) {
        const long before = loop.logic().monitor_samples();
        loop.logic().toggle_vc_low(true);
        cases.check(holds(loop, 100 * monitor_period, [](const Step& s) { return s.status.inj_lock; }),
                    "injection lock was lost");
        cases.check(loop.logic().monitor_samples() - before >= 99, "the monitor took fewer than 99 samples");
        cases.check(loop.logic().monitor().hops == 0, "a toggling flag started a monitor hop");
    }
    cases.end();
}

// Every N from 16 to 30 in turn, each lock point between the thresholds and no monitor hop after it
void case_hops_inside(Cases& cases, const Params& params)
{
    const MonitorThresholds window = thresholds_of(params);
    cases.begin(params.corner, "NCODE hops to every N land between the thresholds");
    ControlledLoop loop(params, window);
    if (cases.check(cold_start(loop, 16).cycles > 0 && settle_in_lock(loop), "no injection lock at N = 16")) {
        double lowest = 1, highest = 0;
        for (int ratio = 16; ratio <= 30; ++ratio) {
            if (ratio != 16 && !cases.check(hop(loop, ratio) > 0 && settle_in_lock(loop), "no injection lock at N = " + std::to_string(ratio)))
                continue;
            const double vc1 = loop.last().record.vc1_v;
            lowest = std::min(lowest, vc1);
            highest = std::max(highest, vc1);
            cases.check(inside(window, vc1), "N = " + std::to_string(ratio) + " landed at " + number(vc1, "%.4f") + " V");
        }
        cases.check(loop.logic().monitor().hops == 0, "a monitor hop followed an NCODE hop");
        cases.note("lock points " + number(lowest, "%.4f") + " to " + number(highest, "%.4f") + " V between " +
                   number(window.low_v, "%.4f") + " and " + number(window.high_v, "%.4f") + " V");
    }
    cases.end();
}

// Every ordered pair of codes once, as one closed walk (Hierholzer on the complete digraph)
std::vector<int> every_pair_walk(int count, int start)
{
    std::vector<std::vector<int>> left(count);
    for (int a = 0; a < count; ++a)
        for (int b = count - 1; b >= 0; --b)
            if (b != a)
                left[a].push_back(b);
    std::vector<int> stack{start}, walk;
    while (!stack.empty()) {
        const int at = stack.back();
        if (left[at].empty()) {
            walk.push_back(at);
            stack.pop_back();
        } else {
            stack.push_back(left[at].back());
            left[at].pop_back();
        }
    }
    std::reverse(walk.begin(), walk.end());
    return walk;
}

}  // namespace

int run_logic(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.empty() || std::any_of(arguments.begin(), arguments.end(),
                                         [](const std::string& word) { return word.rfind("--", 0) == 0; })) {
        err << "usage: ashvel_model logic PARAMS...\n";
        return 2;
    }
    Cases cases(out, err);
    try {
        // Every file is read before the first case runs
        std::vector<Params> corners;
        for (const std::string& path : arguments)
            corners.push_back(read_params(path));
        for (const Params& params : corners) {
            int trim_at_24 = -1, band_at_24 = -1;
            for (int ratio : {24, 16, 30})
                case_cold_start(cases, params, ratio, trim_at_24, band_at_24);
            for (int ratio : {24, 16, 30})
                case_cold_start_phases(cases, params, ratio);
            case_hops(cases, params);
            case_dead_injector(cases, params);
            case_band_search_fails(cases, params);
            case_divider_slip(cases, params);
            case_flag_while_pump_off(cases, params);
            case_reference_step(cases, params);
            case_div_clk_stopped(cases, params);
            case_overrides(cases, params);
            case_override_from_reset(cases, params, band_at_24);
            case_modes(cases, params);
            case_ncode_refused(cases, params);
            case_write_during_cold_start(cases, params, trim_at_24);
            case_reset_in_hop(cases, params);
            case_table_drift(cases, params);

            // WINDOW MONITOR
            const std::vector<double> ends = temperatures(params);
            const double cold = ends.front(), hot = ends.back();
            for (double ramp_s : {1e-3, 10e-6}) {
                case_drift(cases, params, hot, cold, ramp_s, false);
                case_drift(cases, params, cold, hot, ramp_s, false);
            }
            case_drift(cases, params, hot, cold, 10e-6, true);
            case_threshold_at_landing(cases, params);
            case_monitor_disarmed(cases, params, band_at_24);
            case_flag_toggles(cases, params);
            case_hops_inside(cases, params);
        }
    } catch (const std::exception& error) {
        err << "ashvel_model logic: " << error.what() << "\n";
        return 2;
    }
    cases.print();
    return 0;
}

int run_hops(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.size() != 1) {
        err << "usage: ashvel_model hops PARAMS\n";
        return 2;
    }
    try {
        const Params params = read_params(arguments[0]);
        auto loop = std::make_unique<ControlledLoop>(params);
        const Started started = cold_start(*loop, 16);
        if (started.cycles < 0 || !loop->last().status.inj_lock)
            throw ParamsError("the cold start at N = 16 did not reach injection lock");
        err << "note: cold start to injection lock at N = 16 took " << microseconds(started.cycles, params) << "\n";

        // A monitor hop that follows a hop is part of it, so each hop is held for six monitor samples
        const std::vector<int> walk = every_pair_walk(15, 0);
        long worst = 0, total = 0, failed = 0, chained = 0;
        std::pair<int, int> worst_pair{0, 0};
        for (std::size_t k = 1; k < walk.size(); ++k) {
            holds(*loop, 50, [](const Step&) { return true; });
            const int hops_before = loop->logic().monitor().hops;
            long cycles = hop(*loop, 16 + walk[k]);
            if (cycles > 0) {
                long held = 0;
                holds(*loop, 6 * monitor_period, [&](const Step&) {
                    ++held;
                    return loop->logic().monitor().hops == hops_before;
                });
                if (loop->logic().monitor().hops != hops_before) {
                    ++chained;
                    const long again = loop->run_until([](const Step& s) { return s.status.inj_lock || s.status.cal_fail; }, hop_limit);
                    cycles = again > 0 && loop->last().status.inj_lock ? cycles + held + again : -1;
                }
            }
            if (cycles < 0) {
                ++failed;
                err << "note: the hop from N = " << 16 + walk[k - 1] << " to " << 16 + walk[k]
                    << " did not reach injection lock within " << microseconds(hop_limit, params) << "\n";
                // Back to a lock from a fresh start, so that the next pair starts as the others do
                loop = std::make_unique<ControlledLoop>(params);
                cold_start(*loop, 16 + walk[k]);
                continue;
            }
            total += cycles;
            if (cycles > worst) {
                worst = cycles;
                worst_pair = {16 + walk[k - 1], 16 + walk[k]};
            }
        }
        const long hops = static_cast<long>(walk.size()) - 1;
        double worst_us = failed > 0 ? hop_limit / params.fref_hz * 1e6 : worst / params.fref_hz * 1e6;

        // MONITOR HOPS
        // A swing over the corner's temperature range in 1 ms, both ways, at N = 16, 23 and 30
        const std::vector<double> ends = temperatures(params);
        double monitor_worst_s = 0;
        int monitor_hops = 0, monitor_failed = 0;
        for (int ratio : {16, 23, 30})
            for (const auto& [from, to] : {std::pair<double, double>{ends.front(), ends.back()}, {ends.back(), ends.front()}}) {
                ControlledLoop drifting(at_temperature(params, from), thresholds_of(params));
                const Drift drift = run_drift(drifting, params, to, 1e-3, ratio, 0);
                if (!drift.started || drift.failed || !drift.settled || drift.disarmed) {
                    ++monitor_failed;
                    err << "note: the 1 ms swing from " << degrees(from) << " to " << degrees(to) << " at N = " << ratio
                        << " did not end in injection lock with the monitor armed\n";
                }
                monitor_hops += drift.hops;
                monitor_worst_s = std::max(monitor_worst_s, drift.longest_hop_s);
            }
        if (monitor_failed > 0)
            worst_us = hop_limit / params.fref_hz * 1e6;
        worst_us = std::max(worst_us, monitor_worst_s * 1e6);
        out << "hop_us = " << number(worst_us) << "\n";
        err << "note: monitor hops in 1 ms swings over " << degrees(ends.front()) << " to " << degrees(ends.back())
            << " both ways at N = 16, 23 and 30: " << monitor_hops << " hops, longest " << number(monitor_worst_s * 1e6)
            << " us from the fourth flag to injection lock\n";
        err << "note: " << chained << " of " << hops << " NCODE hops were followed by a monitor hop\n";
        if (failed > 0)
            err << "note: hop_us is the time-out, since " << failed << " of " << hops << " hops never reached injection lock\n";
        err << "note: hop_us over " << hops << " ordered pairs of N codes from injection lock to injection lock, "
            << "band search included; worst " << microseconds(worst, params) << " from N = " << worst_pair.first << " to "
            << worst_pair.second << ", mean " << microseconds(total / std::max(1L, hops - failed), params) << "\n";
    } catch (const std::exception& error) {
        err << "ashvel_model hops: " << error.what() << "\n";
        return 2;
    }
    return 0;
}

int run_trace(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.size() != 3) {
        err << "usage: ashvel_model trace PARAMS START_N HOP_N\n";
        return 2;
    }
    try {
        const Params params = read_params(arguments[0], Needs::loop);
        const auto ratio = [](const std::string& word) {
            std::size_t used = 0;
            int value = 0;
            try {
                value = std::stoi(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size() || used == 0 || value < lowest_ratio || value > highest_ratio)
                throw std::invalid_argument("N must be a whole number from 16 to 30, not \"" + word + "\"");
            return value;
        };
        const int start = ratio(arguments[1]), target = ratio(arguments[2]);

        // One line a reference cycle: cold start to injection lock, 100 cycles, the hop, 200 cycles
        out << "# generated by ashvel_model trace from " << arguments[0] << "\n";
        out << "time_us vctrl_v band mc phase lock inj_lock fallback error_ps\n";
        ControlledLoop loop(params);
        const auto print = [&](const Step& s) {
            out << number(loop.time_s() * 1e6, "%.4f") << " " << number(s.record.vctrl_v, "%.5f") << " " << s.codes.band << " "
                << s.codes.mc << " " << static_cast<int>(s.status.phase) << " " << s.status.lock << " " << s.status.inj_lock << " "
                << s.status.fallback << " " << number(std::isfinite(s.record.error_s) ? s.record.error_s * 1e12 : 0.0, "%.2f")
                << "\n";
            return false;
        };
        for (int k = 0; k < 8; ++k)
            print(loop.step());
        if (start != reference_ratio)
            loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(start)));
        if (loop.run_until([&](const Step& s) { print(s); return s.status.inj_lock || s.status.cal_fail; }, cold_start_limit) < 0 ||
            !loop.last().status.inj_lock)
            throw ParamsError("the cold start did not reach injection lock");
        for (int k = 0; k < 100; ++k)
            print(loop.step());
        loop.logic().write(Register::ncode, static_cast<std::uint8_t>(code_of(target)));
        for (int k = 0; k < 2; ++k)
            print(loop.step());
        if (loop.run_until([&](const Step& s) { print(s); return s.status.inj_lock || s.status.cal_fail; }, hop_limit) < 0 ||
            !loop.last().status.inj_lock)
            throw ParamsError("the hop did not reach injection lock");
        for (int k = 0; k < 200; ++k)
            print(loop.step());
    } catch (const std::exception& error) {
        err << "ashvel_model trace: " << error.what() << "\n";
        return 2;
    }
    return 0;
}

}  // namespace ashvel_model
