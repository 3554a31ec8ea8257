#include "ashvel_model/ring.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace ashvel_model {

namespace {

// Longest part of one quadrature, and at most half the fastest filter mode's time constant
constexpr double longest_piece_s = 0.5e-9;

}  // namespace

Ring::Ring(const Params& params) : tuning_(params.tuning)
{
    // The curve is the tuning's own Hermite cubic, rebuilt here from its values and slopes at the
    // measured points so that a lookup needs no search when vctrl stays in one segment.
    std::map<int, std::vector<double>> points;
    for (const TuningPoint& point : params.tuning)
        points[point.band].push_back(point.vctrl_v);
    for (auto& [band, volts] : points) {
        std::sort(volts.begin(), volts.end());
        Curve curve;
        for (double v : volts) {
            curve.v.push_back(v);
            curve.f.push_back(tuning_.frequency(band, v));
            curve.d.push_back(tuning_.slope(band, v));
        }
        index_[band] = curves_.size();
        curves_.push_back(curve);
    }
    select(index_.begin()->first);
}

void Ring::select(int band)
{
    const auto found = index_.find(band);
    if (found == index_.end())
        throw ParamsError("no tuning rows for band " + std::to_string(band));
    selected_ = found->second;
    band_ = band;
}

void Ring::set_modulation(double delta_hz, double omega, double phase)
{
    modulation_hz_ = delta_hz;
    omega_ = omega;
    modulation_phase_ = phase;
}

double Ring::law(double vctrl_v) const
{
    const Curve& c = curves_[selected_];
    const std::size_t n = c.v.size();
    if (vctrl_v <= c.v[0])
        return c.f[0] + c.d[0] * (vctrl_v - c.v[0]);
    if (vctrl_v >= c.v[n - 1])
        return c.f[n - 1] + c.d[n - 1] * (vctrl_v - c.v[n - 1]);
    std::size_t i = 0;
    while (vctrl_v >= c.v[i + 1])
        ++i;
    const double h = c.v[i + 1] - c.v[i];
    const double t = (vctrl_v - c.v[i]) / h;
    const double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
    const double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
    return h00 * c.f[i] + h10 * h * c.d[i] + h01 * c.f[i + 1] + h11 * h * c.d[i + 1];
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
