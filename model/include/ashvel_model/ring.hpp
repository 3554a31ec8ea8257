#pragma once

#include "ashvel_model/filter.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/tuning.hpp"

#include <vector>

namespace ashvel_model {

// Ring phase in cycles. n1 falls at every whole phase and is high while frac(phase) >= 0.5.
class Ring {
public:
    explicit Ring(const Params& params);

    void select(int band);
    int band() const { return band_; }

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

private:
    Tuning tuning_;
    TuningCurve curve_;  // the selected band's, held by value so that a copied ring reads its own
    int band_ = -1;
    double modulation_hz_ = 0, omega_ = 0, modulation_phase_ = 0;
};

}  // namespace ashvel_model
