#pragma once

#include "ashvel_model/filter.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/tuning.hpp"

#include <algorithm>
#include <vector>

namespace ashvel_model {

// Ring phase in cycles. n1 falls at every whole phase and is high while frac(phase) >= 0.5.
class Ring {
public:
    explicit Ring(const Params& params);

    void select(int band);  // any code 0 to 31
    int band() const { return band_; }

    // Every band's frequency times scale, as supply or temperature drift after calibration moves it
    void set_scale(double scale) { scale_ = scale; }

    // Temperature drift: the law moves from the corner's own rows (weight 0) to those of the other end
    // (weight 1), blended linearly in frequency
    void set_drift(const Tuning& other);
    void set_drift_weight(double weight) { weight_ = weight; }

    // Frequency modulation of the free-running ring, delta_hz cos(omega t + phase)
    void set_modulation(double delta_hz, double omega, double phase);

    double frequency(double vctrl_v) const;
    double frequency(double vctrl_v, double t) const;

    // Phase gained over [t0, t0 + s] with vctrl following the segment
    double phase_gain(const FilterSegment& segment, double t0, double s) const;

    // Time after t0 at which the gained phase reaches `phase`, which must lie within [0, phase_gain(limit)]
    double time_to(const FilterSegment& segment, double t0, double phase, double limit) const;

    static bool n1_high(double phase);

    const Tuning& tuning() const { return tuning_; }

    // Pieces of the phase integral taken so far, Newton steps included
    long pieces() const { return pieces_; }

private:
    double law(double vctrl_v) const
    {
        const double own = std::max(curve_.frequency(vctrl_v), floor_hz_);
        if (weight_ == 0)
            return scale_ * own;
        return scale_ * ((1 - weight_) * own + weight_ * std::max(other_curve_.frequency(vctrl_v), other_floor_hz_));
    }

    Tuning tuning_;
    TuningCurve curve_;  // the selected band's, held by value so that a copied ring reads its own
    double floor_hz_ = 0;
    double scale_ = 1;
    std::vector<Tuning> other_;  // empty, or the other end's rows
    TuningCurve other_curve_;
    double other_floor_hz_ = 0, weight_ = 0;
    int band_ = -1;
    double modulation_hz_ = 0, omega_ = 0, modulation_phase_ = 0;
    mutable long pieces_ = 0;
};

}  // namespace ashvel_model
