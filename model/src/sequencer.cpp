#include "ashvel_model/sequencer.hpp"

#include "Vashvel_ctrl.h"
#include "verilated.h"

#include <algorithm>

namespace ashvel_model {

namespace {

// Preset span from mid to high at the nominal supply, which the logic's SLOPE code is counted over
constexpr double nominal_preset_span_v = 0.075;

}  // namespace

struct Logic::Model {
    VerilatedContext context;
    Vashvel_ctrl top{&context};
};

Logic::Logic() : model_(std::make_unique<Model>())
{
    Vashvel_ctrl& top = model_->top;
    top.ref_clk = 0;
    top.div_clk = 0;
    top.reg_we = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.inj_seen = 0;
    top.phase_lock = 0;
    top.vc_low = 0;
    top.vc_high = 0;

    // Verilator starts every flop at zero, the synchronised resets among them, and the asynchronous
    // resets act only on a falling edge. The resets are released over a few clocks and then asserted.
    top.rst_n = 1;
    top.eval();
    for (int k = 0; k < 3; ++k) {
        top.ref_clk = 1;
        top.div_clk = 1;
        top.eval();
        top.ref_clk = 0;
        top.div_clk = 0;
        top.eval();
    }
    top.rst_n = 0;
    top.eval();
}

Logic::~Logic() { model_->top.final(); }

void Logic::set_reset(bool asserted)
{
    model_->top.rst_n = asserted ? 0 : 1;
    model_->top.eval();
}

void Logic::write(Register address, std::uint8_t value) { write_ = std::make_pair(address, value); }

std::uint8_t Logic::read(Register address)
{
    model_->top.reg_addr = static_cast<std::uint8_t>(address);
    model_->top.eval();
    return model_->top.reg_rdata;
}

Codes Logic::codes() const
{
    const Vashvel_ctrl& top = model_->top;
    Codes codes;
    codes.band = top.band;
    codes.trim = top.trim;
    codes.mc = top.mc;
    codes.pump_en = top.pump_en;
    codes.inj_en = top.inj_en;
    codes.preset = top.preset;
    codes.kick = top.pump_kick;
    return codes;
}

bool Logic::bias_en() const { return model_->top.bias_en; }

Status Logic::status()
{
    const std::uint8_t value = read(Register::status);
    Status status;
    status.lock = value & 0x01;
    status.inj_lock = value & 0x02;
    status.fallback = value & 0x04;
    status.cal_fail = value & 0x08;
    status.lol = value & 0x10;
    status.phase = static_cast<Phase>(value >> 5);
    return status;
}

Monitor Logic::monitor()
{
    const std::uint8_t value = read(Register::mon);
    Monitor monitor;
    monitor.enable = value & 0x01;
    monitor.low = value & 0x02;
    monitor.high = value & 0x04;
    monitor.disarmed = value & 0x08;
    monitor.hops = value >> 4;
    return monitor;
}

void Logic::run_cycle(const CycleRecord& record, double falling_s)
{
    Vashvel_ctrl& top = model_->top;
    const auto div_edge = [this, &top] {
        if (stop_div_clk_)
            return;
        top.div_clk = 1;
        top.eval();
        top.div_clk = 0;
        top.eval();
    };

    std::size_t next = 0;
    while (next < record.div_edges_s.size() && record.div_edges_s[next] < record.t_ref_s)
        ++next, div_edge();

    // RISING REFERENCE EDGE
    if (write_) {
        top.reg_we = 1;
        top.reg_addr = static_cast<std::uint8_t>(write_->first);
        top.reg_wdata = write_->second;
    }
    top.ref_clk = 1;
    top.eval();
    if (write_) {
        top.reg_we = 0;
        write_.reset();
    }
    top.inj_seen = record.inj_seen;
    top.eval();

    for (; next < record.div_edges_s.size(); ++next)
        if (record.div_edges_s[next] < falling_s)
            div_edge();

    // FALLING REFERENCE EDGE
    top.ref_clk = 0;
    top.eval();
    top.phase_lock = record.phase_lock || (force_flag_ && !top.pump_en);
    top.eval();

    // WINDOW MONITOR
    // mon_clk rose on this falling edge; vc1 is taken at the cycle's reference edge, a quarter period
    // earlier, which C1 makes the same to well under a millivolt
    if (top.mon_clk && !mon_clk_) {
        ++samples_;
        top.vc_low = toggle_low_ ? !top.vc_low : record.vc1_v < thresholds_.low_v;
        top.vc_high = record.vc1_v > thresholds_.high_v;
        top.eval();
    }
    mon_clk_ = top.mon_clk;
    if (!top.bias_en) {
        top.vc_low = 0;
        top.vc_high = 0;
    }
}

// LOOP WITH ITS LOGIC

ControlledLoop::ControlledLoop(const Params& params, int reset_cycles)
    : ControlledLoop(params, MonitorThresholds{params.monitor_low_v, params.monitor_high_v}, reset_cycles)
{
}

ControlledLoop::ControlledLoop(const Params& params, const MonitorThresholds& thresholds, int reset_cycles)
    : loop_(params, Codes(), FilterState())
{
    logic_.set_monitor(thresholds);
    logic_.set_reset(true);
    for (int k = 0; k < reset_cycles; ++k)
        step();
    logic_.set_reset(false);
}

const Step& ControlledLoop::step()
{
    last_.codes = logic_.codes();
    last_.record = loop_.cycle(last_.codes);
    logic_.run_cycle(last_.record, loop_.time());
    last_.status = logic_.status();
    return last_;
}

LogicCalibration logic_calibration(const Params& params, int ratio, long limit_cycles)
{
    ControlledLoop loop(params);
    loop.logic().write(Register::ncode, static_cast<std::uint8_t>(ratio - 16));
    const long start = loop.cycle();
    const long cycles = loop.run_until([](const Step& s) { return s.status.inj_lock || s.status.fallback; }, limit_cycles);

    LogicCalibration calibration;
    calibration.locked = cycles > 0 && !loop.last().status.cal_fail;
    calibration.band = loop.logic().read(Register::band);
    calibration.slope_code = loop.logic().read(Register::slope);
    calibration.trim = loop.logic().read(Register::trim);
    calibration.kvco_f_per_v = calibration.slope_code / 1024.0 / nominal_preset_span_v;
    calibration.cold_start_s = (loop.cycle() - start) / params.fref_hz;
    return calibration;
}

}  // namespace ashvel_model
