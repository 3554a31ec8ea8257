#include "ashvel_model/ring.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace ashvel_model {

namespace {

// Longest part of one quadrature, and at most half the fastest filter mode's time constant
constexpr double longest_piece_s = 0.5e-9;

}  // namespace

Ring::Ring(const Params& params) : tuning_(params.tuning) { select(tuning_.bands().front()); }

void Ring::select(int band)
{
    curve_ = tuning_.extended_curve(band);
    band_ = band;

    // The linear extension reaches zero far below the rows and would stall the ring's phase
    floor_hz_ = 0.25 * curve_.frequency(curve_.vctrl_points().front());
    if (!other_.empty()) {
        other_curve_ = other_.front().extended_curve(band);
        other_floor_hz_ = 0.25 * other_curve_.frequency(other_curve_.vctrl_points().front());
    }
}

void Ring::set_drift(const Tuning& other)
{
    other_.assign(1, other);
    select(band_);
}

void Ring::set_modulation(double delta_hz, double omega, double phase)
{
    modulation_hz_ = delta_hz;
    omega_ = omega;
    modulation_phase_ = phase;
}

double Ring::frequency(double vctrl_v) const { return law(vctrl_v); }

double Ring::frequency(double vctrl_v, double t) const
{
    return law(vctrl_v) + (modulation_hz_ != 0 ? modulation_hz_ * std::cos(omega_ * t + modulation_phase_) : 0.0);
}

double Ring::phase_gain(const FilterSegment& segment, double t0, double s) const
{
    if (s <= 0)
        return 0;
    const double piece = std::min(longest_piece_s, 0.5 / segment.fastest_rate());
    const int pieces = std::max(1, static_cast<int>(std::ceil(s / piece)));
    pieces_ += pieces;
    double gain = segment.integrate(s, pieces, [this](double v) { return law(v); });
    if (modulation_hz_ != 0)
        gain += modulation_hz_ * (std::sin(omega_ * (t0 + s) + modulation_phase_) - std::sin(omega_ * t0 + modulation_phase_)) / omega_;
    return gain;
}

double Ring::time_to(const FilterSegment& segment, double t0, double phase, double limit) const
{
    // Newton steps on the gained phase, bracketed by [0, limit]
    double low = 0, high = limit;
    double s = std::clamp(phase / frequency(segment.vctrl(0), t0), 0.0, limit);
    for (int iteration = 0; iteration < 30; ++iteration) {
        const double miss = phase_gain(segment, t0, s) - phase;
        if (miss > 0)
            high = s;
        else
            low = s;
        const double step = miss / frequency(segment.vctrl(s), t0 + s);
        double next = s - step;
        if (next <= low || next >= high)
            next = 0.5 * (low + high);
        if (std::fabs(next - s) < 1e-19)
            return next;
        s = next;
    }
    return s;
}

bool Ring::n1_high(double phase) { return phase - std::floor(phase) >= 0.5; }

}  // namespace ashvel_model
