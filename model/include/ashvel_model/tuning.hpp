#pragma once

#include "ashvel_model/params.hpp"

#include <map>
#include <vector>

namespace ashvel_model {

// f(band, vctrl) of one corner, a monotone cubic through each band's points so that the local slope
// is continuous. Outside a band's points the end segments are extended linearly.
class Tuning {
public:
    explicit Tuning(const std::vector<TuningPoint>& points);

    bool has_band(int band) const;
    std::vector<int> bands() const;
    double frequency(int band, double vctrl_v) const;
    double slope(int band, double vctrl_v) const;  // Hz per volt
    // vctrl at which the band runs at freq_hz, or NaN where it never does inside its points
    double vctrl_at(int band, double freq_hz) const;
    double lowest_vctrl(int band) const;
    double highest_vctrl(int band) const;

private:
    struct Curve {
        std::vector<double> v, f, d;
    };
    const Curve& curve(int band) const;
    std::map<int, Curve> curves_;
};

}  // namespace ashvel_model
