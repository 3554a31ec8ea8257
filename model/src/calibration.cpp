#include "ashvel_model/calibration.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace ashvel_model {

namespace {

int faster_count(const std::map<int, int>& counts, int band)
{
    const auto found = counts.find(band - 1);
    return found == counts.end() ? std::numeric_limits<int>::max() : found->second;
}

}  // namespace

// COUNTS

int frequency_count(double freq_hz, int ratio, double fref_hz, int window_cycles)
{
    if (ratio <= 0 || fref_hz <= 0)
        throw ParamsError("a count needs a positive N and fref");
    // The margin keeps an exact whole number of cycles from reading one low through rounding
    const double cycles = window_cycles * freq_hz / (ratio * fref_hz);
    return static_cast<int>(std::floor(cycles * (1 + 1e-12)));
}

std::map<int, int> band_table(const Params& params, const Tuning& tuning, int ratio)
{
    std::map<int, int> counts;
    for (int band : tuning.bands())
        counts[band] = frequency_count(tuning.frequency(band, params.preset_mid_v), ratio, params.fref_hz,
                                       band_window_cycles);
    return counts;
}

// BAND RULE

int chosen_band(const std::map<int, int>& counts, int margin)
{
    for (const auto& [band, count] : counts)
        if (count <= band_window_cycles - 1 - margin && faster_count(counts, band) >= band_window_cycles - margin)
            return band;
    return -1;
}

std::vector<int> choosable_bands(const std::map<int, int>& counts, int margin)
{
    std::vector<int> bands;
    for (const auto& [band, count] : counts) {
        const int faster = faster_count(counts, band);
        const bool faster_high =
            faster == std::numeric_limits<int>::max() || faster + 1 >= band_window_cycles - margin;
        if (count - 1 <= band_window_cycles - 1 - margin && faster_high)
            bands.push_back(band);
    }
    return bands;
}

// LOCK POINT

LockPoint lock_point(const Params& params, const Tuning& tuning, int band, int ratio)
{
    LockPoint point;
    point.band = band;
    point.ratio = ratio;
    point.freq_hz = ratio * params.fref_hz;
    point.vctrl_v = tuning.vctrl_at(band, point.freq_hz);
    if (std::isnan(point.vctrl_v)) {
        point.kvco_hz_per_v = point.kvco_f_per_v = std::numeric_limits<double>::quiet_NaN();
        return point;
    }
    point.kvco_hz_per_v = tuning.slope(band, point.vctrl_v);
    point.kvco_f_per_v = point.kvco_hz_per_v / point.freq_hz;
    return point;
}

// PUMP

double pump_current(const Params& params, int trim, double vctrl_v)
{
    std::vector<std::pair<double, double>> rows;
    for (const IcpPoint& point : params.icp)
        if (point.trim == trim)
            rows.push_back({point.vctrl_v, 0.5 * (point.up_a + point.dn_a)});
    if (rows.empty())
        throw ParamsError("no icp rows at trim " + std::to_string(trim));
    std::sort(rows.begin(), rows.end());
    if (vctrl_v <= rows.front().first)
        return rows.front().second;
    if (vctrl_v >= rows.back().first)
        return rows.back().second;
    const auto upper = std::upper_bound(rows.begin(), rows.end(), std::make_pair(vctrl_v, -1.0),
                                        [](const auto& a, const auto& b) { return a.first < b.first; });
    const auto lower = upper - 1;
    const double share = (vctrl_v - lower->first) / (upper->first - lower->first);
    return lower->second + share * (upper->second - lower->second);
}

}  // namespace ashvel_model
