#include "ashvel_model/tuning.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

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

Tuning::Tuning(const std::vector<TuningPoint>& points)
{
    std::map<int, std::vector<std::pair<double, double>>> rows;
    for (const auto& point : points)
        rows[point.band].push_back({point.vctrl_v, point.freq_hz});
    for (auto& [band, row] : rows) {
        std::sort(row.begin(), row.end());
        if (row.size() < 2)
            throw ParamsError("tuning of band " + std::to_string(band) + " has fewer than two points");
        Curve curve;
        for (std::size_t i = 0; i < row.size(); ++i) {
            if (i > 0 && row[i].first <= row[i - 1].first)
                throw ParamsError("tuning of band " + std::to_string(band) + " repeats vctrl " +
                                  std::to_string(row[i].first));
            curve.v.push_back(row[i].first);
            curve.f.push_back(row[i].second);
        }
        curve.d = monotone_slopes(curve.v, curve.f);
        curves_[band] = curve;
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

const Tuning::Curve& Tuning::curve(int band) const
{
    const auto found = curves_.find(band);
    if (found == curves_.end())
        throw ParamsError("no tuning rows for band " + std::to_string(band));
    return found->second;
}

double Tuning::frequency(int band, double vctrl_v) const
{
    const Curve& c = curve(band);
    const std::size_t n = c.v.size();
    if (vctrl_v <= c.v[0])
        return c.f[0] + c.d[0] * (vctrl_v - c.v[0]);
    if (vctrl_v >= c.v[n - 1])
        return c.f[n - 1] + c.d[n - 1] * (vctrl_v - c.v[n - 1]);
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(c.v.begin(), c.v.end(), vctrl_v) - c.v.begin()) - 1;
    const double h = c.v[i + 1] - c.v[i];
    const double t = (vctrl_v - c.v[i]) / h;
    const double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
    const double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
    return h00 * c.f[i] + h10 * h * c.d[i] + h01 * c.f[i + 1] + h11 * h * c.d[i + 1];
}

double Tuning::slope(int band, double vctrl_v) const
{
    const Curve& c = curve(band);
    const std::size_t n = c.v.size();
    if (vctrl_v <= c.v[0])
        return c.d[0];
    if (vctrl_v >= c.v[n - 1])
        return c.d[n - 1];
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(c.v.begin(), c.v.end(), vctrl_v) - c.v.begin()) - 1;
    const double h = c.v[i + 1] - c.v[i];
    const double t = (vctrl_v - c.v[i]) / h;
    const double d00 = 6 * t * t - 6 * t, d10 = 3 * t * t - 4 * t + 1;
    const double d01 = -6 * t * t + 6 * t, d11 = 3 * t * t - 2 * t;
    return (d00 * c.f[i] + d01 * c.f[i + 1]) / h + d10 * c.d[i] + d11 * c.d[i + 1];
}

double Tuning::vctrl_at(int band, double freq_hz) const
{
    const Curve& c = curve(band);
    const std::size_t n = c.v.size();
    for (std::size_t i = 0; i + 1 < n; ++i) {
        const double low = std::min(c.f[i], c.f[i + 1]), high = std::max(c.f[i], c.f[i + 1]);
        if (freq_hz < low || freq_hz > high)
            continue;
        double a = c.v[i], b = c.v[i + 1];
        const bool rising = c.f[i + 1] >= c.f[i];
        for (int k = 0; k < 80; ++k) {
            const double m = 0.5 * (a + b);
            if ((frequency(band, m) < freq_hz) == rising)
                a = m;
            else
                b = m;
        }
        return 0.5 * (a + b);
    }
    return std::numeric_limits<double>::quiet_NaN();
}

double Tuning::lowest_vctrl(int band) const { return curve(band).v.front(); }

double Tuning::highest_vctrl(int band) const { return curve(band).v.back(); }

}  // namespace ashvel_model
