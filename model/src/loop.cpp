#include "ashvel_model/loop.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

namespace ashvel_model {

namespace {

int ratio_of(int mc)
{
    if (mc < 0 || mc > 15)
        throw ParamsError("mc code " + std::to_string(mc) + " is outside 0 to 15");
    return 16 + mc;
}

}  // namespace

Loop::Loop(const Params& params, const Codes& codes, const FilterState& filter)
    : filter_(params),
      ring_(params),
      reference_(params),
      pump_(params),
      detector_(params, pump_),
      injector_(params),
      preset_(params),
      retimer_cycles_(params.retimer_clock_cycles),
      retimer_delay_s_(params.retimer_delay_s),
      codes_(codes),
      ratio_(ratio_of(codes.mc)),
      x_(filter),
      t_(reference_.edge(0) - 0.5 * reference_.period()),
      phase_(0)
{
    ring_.select(codes.band);
}

void Loop::set_perturbation(const Perturbation& perturbation)
{
    perturbation_ = perturbation;
    if (perturbation.source == Source::ring)
        ring_.set_modulation(perturbation.amplitude, perturbation.omega, perturbation.phase);
    else
        ring_.set_modulation(0, 0, 0);
}

double Loop::timing(Source source, double t) const
{
    if (perturbation_.source != source)
        return 0;
    return perturbation_.amplitude * std::cos(perturbation_.omega * t + perturbation_.phase);
}

// CODES
void Loop::apply(const Codes& codes)
{
    if (codes.band != codes_.band)
        ring_.select(codes.band);

    const int ratio = ratio_of(codes.mc);
    if (ratio != ratio_) {
        phase_ += ratio_ - ratio;
        turns_ -= ratio_ - ratio;
        ratio_ = ratio;
    }

    if (codes.kick != codes_.kick)
        x_.vc1 += (codes.kick ? -1 : 1) * pump_.kick_c() / filter_.c1();

    if (!codes.pump_en) {
        detector_.clear();
        events_.erase(std::remove_if(events_.begin(), events_.end(), [](const Event& e) { return e.kind == Kind::reset; }),
                      events_.end());
    }
    if (codes.trim < 1 || codes.trim > 15)
        throw ParamsError("trim code " + std::to_string(codes.trim) + " is outside 1 to 15");
    if (codes.preset < 0 || codes.preset > 3)
        throw ParamsError("preset code " + std::to_string(codes.preset) + " is outside 0 to 3");
    codes_ = codes;
}

FilterDrive Loop::drive() const
{
    FilterDrive d;
    if (codes_.pump_en) {
        double i = pump_.leakage_a();
        if (detector_.up())
            i += pump_.up_a(codes_.trim, x_.vctrl);
        if (detector_.dn())
            i -= pump_.dn_a(codes_.trim, x_.vctrl);
        if (detector_.up() && detector_.dn())
            i += detector_.balance_charge_c() / detector_.reset_s();
        d.current_a[1] = i;
    }
    if (codes_.preset != 0) {
        d.preset = true;
        d.preset_v = preset_.voltage(static_cast<PresetCode>(codes_.preset));
    }

    // NOISE SOURCES IN THE FILTER
    // A series source in R1 or R2 drives the branch current v / R from vcp into the far node
    if (perturbation_.source != Source::pump && perturbation_.source != Source::resistor1 &&
        perturbation_.source != Source::resistor2)
        return d;
    const std::complex<double> phasor = std::polar(perturbation_.amplitude, perturbation_.phase);
    switch (perturbation_.source) {
    case Source::pump:
        d.ripple_a[1] = phasor;
        break;
    case Source::resistor1:
        d.ripple_a[0] = phasor / filter_.r1();
        d.ripple_a[1] = -phasor / filter_.r1();
        break;
    case Source::resistor2:
        d.ripple_a[1] = -phasor / filter_.r2();
        d.ripple_a[2] = phasor / filter_.r2();
        break;
    default:
        return d;
    }
    d.omega = perturbation_.omega;
    return d;
}

// Moves to t_end unless the ring reaches the divider's count first, and says which
bool Loop::advance(double t_end)
{
    const double dt = t_end - t_;
    if (dt <= 0)
        return false;
    const FilterSegment segment = filter_.segment(x_, t_, drive());
    const double gain = ring_.phase_gain(segment, t_, dt);
    if (phase_ + gain < retimer_cycles_) {
        x_ = segment.state(dt);
        phase_ += gain;
        t_ = t_end;
        return false;
    }
    const double s = ring_.time_to(segment, t_, retimer_cycles_ - phase_, dt);
    x_ = segment.state(s);
    t_ += s;
    phase_ = retimer_cycles_;
    count_divider();
    return true;
}

// DIVIDER AND RETIMER
void Loop::count_divider()
{
    schedule(t_ + retimer_delay_s_ + timing(Source::div_pfd, t_), Kind::div_pfd);
    phase_ -= ratio_;
    turns_ += ratio_;
}

void Loop::slip_divider(int ring_cycles)
{
    if (ring_cycles < 0)
        throw ParamsError("the divider cannot slip by a negative count");
    phase_ -= ring_cycles;
    turns_ += ring_cycles;
}

void Loop::delay_ring(double ring_cycles)
{
    if (!(ring_cycles >= 0))
        throw ParamsError("the ring cannot be started earlier than its own start");
    phase_ -= ring_cycles;
}

// INJECTOR
void Loop::inject()
{
    const double f = ring_.frequency(x_.vctrl, t_);
    const double lag = Injector::nearest_lag_s(phase_, f);
    phase_ += injector_.advance_s(lag) * f;
    record_.injection_lag_s = lag;
    record_.injection_measured = injector_.measured(lag);

    // An advance past the retimer's clocking edge clocks it at the gate
    if (phase_ >= retimer_cycles_)
        count_divider();
}

CycleRecord Loop::cycle(const Codes& codes)
{
    apply(codes);
    if (phase_ >= retimer_cycles_)
        count_divider();

    // REFERENCE EDGES OF THE CYCLE
    const double t_ref = reference_.edge(cycle_);
    const double gate = reference_.gate(cycle_) + timing(Source::ref_inj, t_ref);
    ref_pfd_at_ = reference_.pfd(cycle_) + timing(Source::ref_pfd, t_ref);
    schedule(t_ref, Kind::reference);
    schedule(gate, Kind::gate);
    schedule(gate + injector_.seen_delay_s(), Kind::seen);
    schedule(ref_pfd_at_, Kind::ref_pfd);
    schedule(reference_.falling(cycle_), Kind::end);

    record_ = CycleRecord();
    record_.cycle = cycle_;
    record_.t_ref_s = t_ref;
    nearest_ = std::numeric_limits<double>::infinity();
    const long pieces_before = ring_.pieces();

    for (;;) {
        const auto next = std::min_element(events_.begin(), events_.end(),
                                           [](const Event& a, const Event& b) { return a.t < b.t; });
        ++record_.events;
        if (advance(next->t))
            continue;
        const Event event = *next;
        events_.erase(next);
        switch (event.kind) {
        case Kind::reference:
            record_.vctrl_v = x_.vctrl;
            record_.vc1_v = x_.vc1;
            record_.output_phase_cycles = static_cast<double>(turns_ - ideal_turns_) + phase_;
            ideal_turns_ += ratio_;
            break;
        case Kind::gate:
            if (codes_.inj_en)
                inject();
            break;
        case Kind::seen:
            record_.inj_seen = Ring::n1_high(phase_);
            break;
        case Kind::ref_pfd:
            if (codes_.pump_en) {
                if (detector_.reference_edge(t_))
                    schedule(detector_.reset_at(), Kind::reset);
            }
            break;
        case Kind::div_pfd:
            ++record_.div_count;
            record_.div_edges_s.push_back(t_);
            if (std::fabs(t_ - ref_pfd_at_) < std::fabs(nearest_))
                nearest_ = t_ - ref_pfd_at_;
            if (codes_.pump_en) {
                if (detector_.divider_edge(t_))
                    schedule(detector_.reset_at(), Kind::reset);
            }
            break;
        case Kind::reset:
            detector_.clear();
            break;
        case Kind::end:
            if (std::isfinite(nearest_))
                record_.error_s = nearest_;
            record_.phase_lock = codes_.pump_en && std::isfinite(nearest_) && detector_.in_lock_window(nearest_);
            record_.pieces = ring_.pieces() - pieces_before;
            ++cycle_;
            return record_;
        }
    }
}

int Loop::place_error(const Codes& codes, double error_s)
{
    Codes trial_codes = codes;
    trial_codes.inj_en = false;
    apply(codes);

    // First guess at the present frequency, then secant steps on a copy that runs the cycle
    const double crossing = reference_.pfd(cycle_) + error_s - retimer_delay_s_;
    const double f = ring_.frequency(x_.vctrl);
    phase_ = retimer_cycles_ - f * (crossing - t_);
    int trials = 0;
    while (trials < 8) {
        Loop trial = *this;
        const CycleRecord record = trial.cycle(trial_codes);
        ++trials;
        if (!std::isfinite(record.error_s))
            throw ParamsError("the placed divider edge fell outside its reference cycle");
        const double miss = record.error_s - error_s;
        if (std::fabs(miss) < 1e-18)
            break;
        phase_ += miss * f;
    }
    return trials;
}

}  // namespace ashvel_model
