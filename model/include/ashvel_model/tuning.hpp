#pragma once

#include "ashvel_model/params.hpp"

#include <map>
#include <vector>

namespace ashvel_model {

constexpr int band_codes = 32;  // band 0 is the fastest

// One band's f(vctrl), a monotone cubic through its points so that the local slope is continuous.
// Outside the points the end segments are extended linearly.
class TuningCurve {
public:
    TuningCurve() = default;
    TuningCurve(std::vector<double> vctrl_v, std::vector<double> freq_hz);

    double frequency(double vctrl_v) const;
    double slope(double vctrl_v) const;  // Hz per volt
    const std::vector<double>& vctrl_points() const { return v_; }
    TuningCurve scaled(double factor) const;

private:
    std::size_t segment(double vctrl_v) const;
    std::vector<double> v_, f_, d_;
};

// f(band, vctrl) of one corner
class Tuning {
public:
    explicit Tuning(const std::vector<TuningPoint>& points);

    bool has_band(int band) const;
    std::vector<int> bands() const;
    const TuningCurve& curve(int band) const;
    // Any band code. Past the measured ends the band step continues geometrically from the end pair.
    TuningCurve extended_curve(int band) const;
    double frequency(int band, double vctrl_v) const { return curve(band).frequency(vctrl_v); }
    double slope(int band, double vctrl_v) const { return curve(band).slope(vctrl_v); }
    // vctrl at which the band runs at freq_hz, or NaN where it never does inside its points
    double vctrl_at(int band, double freq_hz) const;
    double lowest_vctrl(int band) const { return curve(band).vctrl_points().front(); }
    double highest_vctrl(int band) const { return curve(band).vctrl_points().back(); }

private:
    std::map<int, TuningCurve> curves_;
};

}  // namespace ashvel_model
