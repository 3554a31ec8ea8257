#include "ashvel_model/tuning.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <utility>

namespace ashvel_model {

namespace {

// Fritsch-Carlson slopes, so that the curve never overshoots between measured points
std::vector<double> monotone_slopes(const std::vector<double>& v, const std::vector<double>& f)
{
    const std::size_t n = v.size();
    std::vector<double> secant(n - 1), d(n);
    for (std::size_t i = 0; i + 1 < n; ++i)
        secant[i] = (f[i + 1] - f[i]) / (v[i + 1] - v[i]);
    d[0] = secant[0];
    d[n - 1] = secant[n - 2];
    for (std::size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0) {
            d[i] = 0;
            continue;
        }
        const double w1 = 2 * (v[i + 1] - v[i]) + (v[i] - v[i - 1]);
        const double w2 = (v[i + 1] - v[i]) + 2 * (v[i] - v[i - 1]);
        d[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i]);
    }
    return d;
}

}  // namespace

TuningCurve::TuningCurve(std::vector<double> vctrl_v, std::vector<double> freq_hz)
    : v_(std::move(vctrl_v)), f_(std::move(freq_hz)), d_(monotone_slopes(v_, f_))
{
}

// Segment [v_i, v_i+1] holding vctrl, which lies inside the points
std::size_t TuningCurve::segment(double vctrl_v) const
{
    return static_cast<std::size_t>(std::upper_bound(v_.begin(), v_.end(), vctrl_v) - v_.begin()) - 1;
}

TuningCurve TuningCurve::scaled(double factor) const
{
    std::vector<double> f = f_;
    for (double& value : f)
        value *= factor;
    return TuningCurve(v_, std::move(f));
}

double TuningCurve::frequency(double vctrl_v) const
{
    const std::size_t n = v_.size();
    if (vctrl_v <= v_[0])
        return f_[0] + d_[0] * (vctrl_v - v_[0]);
    if (vctrl_v >= v_[n - 1])
        return f_[n - 1] + d_[n - 1] * (vctrl_v - v_[n - 1]);
    const std::size_t i = segment(vctrl_v);
    const double h = v_[i + 1] - v_[i];
    const double t = (vctrl_v - v_[i]) / h;
    const double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
    const double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
    return h00 * f_[i] + h10 * h * d_[i] + h01 * f_[i + 1] + h11 * h * d_[i + 1];
}

double TuningCurve::slope(double vctrl_v) const
{
    const std::size_t n = v_.size();
    if (vctrl_v <= v_[0])
        return d_[0];
    if (vctrl_v >= v_[n - 1])
        return d_[n - 1];
    const std::size_t i = segment(vctrl_v);
    const double h = v_[i + 1] - v_[i];
    const double t = (vctrl_v - v_[i]) / h;
    const double d00 = 6 * t * t - 6 * t, d10 = 3 * t * t - 4 * t + 1;
    const double d01 = -6 * t * t + 6 * t, d11 = 3 * t * t - 2 * t;
    return (d00 * f_[i] + d01 * f_[i + 1]) / h + d10 * d_[i] + d11 * d_[i + 1];
}

Tuning::Tuning(const std::vector<TuningPoint>& points)
{
    std::map<int, std::vector<std::pair<double, double>>> rows;
    for (const auto& point : points)
        rows[point.band].push_back({point.vctrl_v, point.freq_hz});
    for (auto& [band, row] : rows) {
        std::sort(row.begin(), row.end());
        if (row.size() < 2)
            throw ParamsError("tuning of band " + std::to_string(band) + " has fewer than two points");
        std::vector<double> v, f;
        for (std::size_t i = 0; i < row.size(); ++i) {
            if (i > 0 && row[i].first <= row[i - 1].first)
                throw ParamsError("tuning of band " + std::to_string(band) + " repeats vctrl " +
                                  std::to_string(row[i].first));
            v.push_back(row[i].first);
            f.push_back(row[i].second);
        }
        curves_[band] = TuningCurve(std::move(v), std::move(f));
    }
    if (curves_.empty())
        throw ParamsError("no tuning rows");
}

bool Tuning::has_band(int band) const { return curves_.count(band) > 0; }

std::vector<int> Tuning::bands() const
{
    std::vector<int> list;
    for (const auto& entry : curves_)
        list.push_back(entry.first);
    return list;
}

const TuningCurve& Tuning::curve(int band) const
{
    const auto found = curves_.find(band);
    if (found == curves_.end())
        throw ParamsError("no tuning rows for band " + std::to_string(band));
    return found->second;
}

TuningCurve Tuning::extended_curve(int band) const
{
    if (band < 0 || band >= band_codes)
        throw ParamsError("band " + std::to_string(band) + " is outside 0 to " + std::to_string(band_codes - 1));
    const int first = curves_.begin()->first, last = curves_.rbegin()->first;
    if (band >= first && band <= last)
        return curve(band);

    const int end = band < first ? first : last;
    const int inner = band < first ? first + 1 : last - 1;
    if (!has_band(inner))
        throw ParamsError("band " + std::to_string(band) + " cannot be extended without rows for band " +
                          std::to_string(inner));
    const std::vector<double>& v = curve(inner).vctrl_points();
    const double middle = v[(v.size() - 1) / 2];
    const double ratio = frequency(end, middle) / frequency(inner, middle);
    return curve(end).scaled(std::pow(ratio, std::abs(band - end)));
}

double Tuning::vctrl_at(int band, double freq_hz) const
{
    const TuningCurve& c = curve(band);
    const std::vector<double>& v = c.vctrl_points();
    for (std::size_t i = 0; i + 1 < v.size(); ++i) {
        const double fa = c.frequency(v[i]), fb = c.frequency(v[i + 1]);
        if (freq_hz < std::min(fa, fb) || freq_hz > std::max(fa, fb))
            continue;
        double a = v[i], b = v[i + 1];
        const bool rising = fb >= fa;
        for (int k = 0; k < 80; ++k) {
            const double m = 0.5 * (a + b);
            if ((c.frequency(m) < freq_hz) == rising)
                a = m;
            else
                b = m;
        }
        return 0.5 * (a + b);
    }
    return std::numeric_limits<double>::quiet_NaN();
}

}  // namespace ashvel_model
