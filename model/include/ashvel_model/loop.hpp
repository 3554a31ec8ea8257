#pragma once

#include "ashvel_model/detector.hpp"
#include "ashvel_model/filter.hpp"
#include "ashvel_model/injector.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/preset.hpp"
#include "ashvel_model/pump.hpp"
#include "ashvel_model/reference.hpp"
#include "ashvel_model/ring.hpp"

#include <limits>
#include <vector>

namespace ashvel_model {

// Inputs of the analog core, as the logic drives them between reference cycles
struct Codes {
    int band = 0;
    int trim = 8;
    int mc = 8;  // N = 16 + mc
    bool pump_en = false;
    bool inj_en = false;
    int preset = 0;  // 0 off, 1 low, 2 mid, 3 high
    bool kick = false;
};

// One reference cycle, from the falling reference edge before t_ref to the one after it
struct CycleRecord {
    long cycle = 0;
    double t_ref_s = 0;
    double error_s = std::numeric_limits<double>::quiet_NaN();  // nearest div_pfd less ref_pfd
    double vctrl_v = 0;                                          // at t_ref
    double vc1_v = 0;                                            // at t_ref
    bool phase_lock = false;                                     // read at t_ref + T/2
    bool inj_seen = false;
    int div_count = 0;                // div_clk edges in the cycle
    std::vector<double> div_edges_s;  // their times, in order
    double output_phase_cycles = 0;   // ring phase at t_ref less N for every earlier reference cycle
    double injection_lag_s = std::numeric_limits<double>::quiet_NaN();  // at this cycle's pulse
    bool injection_measured = true;  // that lag lies inside the injection rows

    // Work of the cycle
    int events = 0;   // taken from the queue, and the divider counts
    long pieces = 0;  // of the ring phase integral
};

// Small sinusoidal source for the measured transfers, amplitude cos(omega t + phase)
enum class Source { none, ring, ref_inj, ref_pfd, div_pfd, pump, resistor1, resistor2 };

struct Perturbation {
    Source source = Source::none;
    double amplitude = 0;  // Hz of ring frequency, s of timing, A into vcp or V in series with R1 or R2
    double omega = 0;
    double phase = 0;
};

class Loop {
public:
    // Starts at the falling reference edge before reference cycle 0, with the ring's divider count
    // due at retimer_clock_cycles of phase
    Loop(const Params& params, const Codes& codes, const FilterState& filter);

    CycleRecord cycle(const Codes& codes);

    // Ring phase such that the next cycle's divider edge, with the injector held off for that cycle
    // alone, comes error_s after ref_pfd. Returns the trial cycles it ran, at most 8.
    int place_error(const Codes& codes, double error_s);

    void set_reference_step(double step_s, long cycle) { reference_.set_step(step_s, cycle); }
    void set_reference_period(double period_s, long cycle) { reference_.set_period_step(period_s, cycle); }
    void set_perturbation(const Perturbation& perturbation);

    // The divider swallows extra ring cycles, which delays its next edge but not the ring's own phase
    void slip_divider(int ring_cycles);

    // Sets the ring's phase back, divider count and all, as a ring started that much later would be
    void delay_ring(double ring_cycles);

    void set_ring_scale(double scale) { ring_.set_scale(scale); }
    void set_drift(const Tuning& other) { ring_.set_drift(other); }
    void set_drift_weight(double weight) { ring_.set_drift_weight(weight); }

    double time() const { return t_; }
    long cycles() const { return cycle_; }
    int ratio() const { return ratio_; }
    const FilterState& filter_state() const { return x_; }
    double ring_frequency() const { return ring_.frequency(x_.vctrl); }
    const Ring& ring() const { return ring_; }
    const Filter& filter() const { return filter_; }
    double balance_charge_c() const { return detector_.balance_charge_c(); }

private:
    enum class Kind { end, reference, gate, seen, ref_pfd, div_pfd, reset };
    struct Event {
        double t;
        Kind kind;
    };

    void apply(const Codes& codes);
    FilterDrive drive() const;
    bool advance(double t_end);
    void count_divider();
    void inject();
    void schedule(double t, Kind kind) { events_.push_back({t, kind}); }
    double timing(Source source, double t) const;

    Filter filter_;
    Ring ring_;
    Reference reference_;
    Pump pump_;
    Detector detector_;
    Injector injector_;
    Preset preset_;
    double retimer_cycles_, retimer_delay_s_;

    Codes codes_;
    int ratio_;
    FilterState x_;
    double t_;
    double phase_;  // ring phase less turns_ (the retimer is clocked at retimer_cycles_)
    long long turns_ = 0, ideal_turns_ = 0;
    long cycle_ = 0;
    std::vector<Event> events_;
    Perturbation perturbation_;

    // Filled while a cycle runs
    CycleRecord record_;
    double ref_pfd_at_ = 0;
    double nearest_ = std::numeric_limits<double>::infinity();
};

}  // namespace ashvel_model
