#pragma once

#include "ashvel_model/loop.hpp"
#include "ashvel_model/params.hpp"

#include <cstdint>
#include <memory>
#include <optional>
#include <vector>

namespace ashvel_model {

// Register addresses of ashvel_ctrl
enum class Register : std::uint8_t { ctrl = 0, ncode = 1, band = 2, trim = 3, status = 4, slope = 5, mon = 6 };

// CTRL fields
constexpr std::uint8_t ctrl_enable = 0x01;
constexpr std::uint8_t ctrl_fallback_only = 0x02;
constexpr std::uint8_t ctrl_injection_only = 0x04;
constexpr std::uint8_t ctrl_band_override = 0x08;
constexpr std::uint8_t ctrl_trim_override = 0x10;

// STATUS phase field
enum class Phase { off = 0, bias = 1, bands = 2, slope = 3, hop = 4, tracking = 5, injection_test = 6, held = 7 };

struct Status {
    bool lock = false, inj_lock = false, fallback = false, cal_fail = false, lol = false;
    Phase phase = Phase::off;
};

// MON fields
struct Monitor {
    bool enable = false, low = false, high = false, disarmed = false;
    int hops = 0;  // saturates at 15
};

// The window monitor's comparators on vc1, as the logic sees them
struct MonitorThresholds {
    double low_v = 0, high_v = 0;
};

// The Verilated ashvel_ctrl, driven on the edges of one loop cycle at a time
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool asserted);

    // Holds phase_lock high whenever pump_en is low, as a start-up edge of the reference path can
    void force_flag_while_pump_off(bool force) { force_flag_ = force; }

    // Gives the logic no div_clk edges, as a divider that stopped would
    void stop_div_clk(bool stop) { stop_div_clk_ = stop; }

    // Comparators decide on vc1 at each rising mon_clk and hold their flags until the next
    void set_monitor(const MonitorThresholds& thresholds) { thresholds_ = thresholds; }
    // A vc_low that toggles on every sample whatever vc1 is, as a comparator at its threshold with noise would
    void toggle_vc_low(bool toggle) { toggle_low_ = toggle; }
    long monitor_samples() const { return samples_; }

    // Written at the next rising reference edge
    void write(Register address, std::uint8_t value);
    std::uint8_t read(Register address);

    // The analog codes as the core sees them between two falling reference edges
    Codes codes() const;
    bool bias_en() const;
    Status status();
    Monitor monitor();

    // Edges of one loop cycle in time order: div_clk edges, the rising reference edge with the
    // previous cycle's inj_seen, the falling edge, then this cycle's phase_lock
    void run_cycle(const CycleRecord& record, double falling_s);

private:
    struct Model;
    std::unique_ptr<Model> model_;
    std::optional<std::pair<Register, std::uint8_t>> write_;
    bool force_flag_ = false, stop_div_clk_ = false;
    MonitorThresholds thresholds_;
    bool toggle_low_ = false, mon_clk_ = false;
    long samples_ = 0;
};

// One reference cycle of the loop and its logic, with what a bench needs to check
struct Step {
    CycleRecord record;
    Codes codes;  // applied over the cycle
    Status status;
};

// The loop model under ashvel_ctrl, from power-up with the filter discharged
class ControlledLoop {
public:
    explicit ControlledLoop(const Params& params, int reset_cycles = 4);
    ControlledLoop(const Params& params, const MonitorThresholds& thresholds, int reset_cycles = 4);

    const Step& step();
    const Step& last() const { return last_; }
    long cycle() const { return loop_.cycles(); }
    double time_s() const { return loop_.time(); }

    Loop& loop() { return loop_; }
    Logic& logic() { return logic_; }

    // Runs until the predicate holds after a cycle or the limit passes; returns the cycles run or -1
    template <class Predicate>
    long run_until(Predicate done, long limit_cycles);

private:
    Logic logic_;
    Loop loop_;
    Step last_;
};

template <class Predicate>
long ControlledLoop::run_until(Predicate done, long limit_cycles)
{
    for (long k = 1; k <= limit_cycles; ++k)
        if (done(step()))
            return k;
    return -1;
}

// The calibration that the logic makes at cold start at one N
struct LogicCalibration {
    bool locked = false;
    int band = 0;
    int slope_code = 0;
    int trim = 0;
    double kvco_f_per_v = 0;  // slope code over the nominal preset span
    double cold_start_s = 0;
};

// Cold start at N = ratio with the logic, until injection lock or fallback
LogicCalibration logic_calibration(const Params& params, int ratio, long limit_cycles = 20000);

}  // namespace ashvel_model
