#include "ashvel_model/window.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>

namespace ashvel_model {

namespace {

constexpr int slope_window_cycles = 1024;
constexpr double grid_step_v = 1e-3;

double nan() { return std::numeric_limits<double>::quiet_NaN(); }

// Grid points of the window, 0.200 to 0.450 V
std::vector<double> grid(const Params& params)
{
    std::vector<double> points;
    for (int k = 0; window_bottom_v + k * grid_step_v <= window_top_v(params) + 1e-9; ++k)
        points.push_back(window_bottom_v + k * grid_step_v);
    return points;
}

// Every band the rule can choose for some N at some temperature end
std::set<int> service_bands(const Params& params, const BandRule& rule)
{
    std::set<int> bands;
    for (double temp : temperatures(params)) {
        const Tuning tuning = tuning_at(params, temp);
        for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio)
            for (int band : choosable_bands(band_table(params, tuning, ratio), rule.margin))
                bands.insert(band);
    }
    return bands;
}

}  // namespace

double window_top_v(const Params& params) { return 0.45 * params.vdd_v / 0.665; }

std::vector<double> temperatures(const Params& params)
{
    std::set<double> found{params.temp_c};
    for (const TemperatureTuning& row : params.tuning_at)
        found.insert(row.temp_c);
    return {found.begin(), found.end()};
}

std::vector<TuningPoint> tuning_rows_at(const Params& params, double temp_c)
{
    if (temp_c == params.temp_c)
        return params.tuning;
    std::vector<TuningPoint> points;
    for (const TemperatureTuning& row : params.tuning_at)
        if (row.temp_c == temp_c)
            points.push_back(row.point);
    if (points.empty())
        throw ParamsError("no tuning rows at " + std::to_string(temp_c) + " C");
    return points;
}

Tuning tuning_at(const Params& params, double temp_c) { return Tuning(tuning_rows_at(params, temp_c)); }

SlopeTrim slope_trim(const Params& params, const Tuning& tuning, const BandRule& rule)
{
    SlopeTrim result;
    result.band = chosen_band(band_table(params, tuning, calibration_ratio), rule.margin);
    if (result.band < 0)
        return result;
    const int mid = frequency_count(tuning.frequency(result.band, params.preset_mid_v), calibration_ratio,
                                    params.fref_hz, slope_window_cycles);
    const int high = frequency_count(tuning.frequency(result.band, params.preset_high_v), calibration_ratio,
                                     params.fref_hz, slope_window_cycles);
    // The logic's divider rounds by carrying half of mid in the numerator and saturates at 255
    result.slope_code = high > mid ? std::min(255, (1024 * (high - mid) + mid / 2) / mid) : 0;
    int best = std::numeric_limits<int>::max();
    result.trim = 15;
    for (int t = 1; t <= 15 && result.slope_code > 0; ++t) {
        const int error = std::abs(t * result.slope_code - rule.trim_product);
        if (error < best) {
            best = error;
            result.trim = t;
        }
    }
    return result;
}

std::vector<CalibratedTrim> rule_trims(const Params& params, const BandRule& rule)
{
    std::vector<CalibratedTrim> trims;
    for (double temp : temperatures(params)) {
        const SlopeTrim cal = slope_trim(params, tuning_at(params, temp), rule);
        if (cal.band < 0)
            throw ParamsError("no band is chosen for the slope count at " + std::to_string(temp) + " C");
        trims.push_back({cal.trim, temp});
    }
    return trims;
}

std::vector<ServicePoint> service_points(const Params& params, const BandRule& rule,
                                         const std::vector<CalibratedTrim>& trims)
{
    const std::vector<double> temps = temperatures(params);
    const std::set<int> bands = service_bands(params, rule);
    const FilterValues filter = filter_of(params);
    const double low_hz = lowest_ratio * params.fref_hz, high_hz = highest_ratio * params.fref_hz;

    std::vector<ServicePoint> points;
    for (double temp_ring : temps) {
        const Tuning tuning = tuning_at(params, temp_ring);
        for (int band : bands) {
            if (!tuning.has_band(band))
                continue;
            for (double vctrl : grid(params)) {
                const double freq = tuning.frequency(band, vctrl);
                if (freq < low_hz || freq > high_hz)
                    continue;
                for (const CalibratedTrim& trim : trims) {
                    ServicePoint point;
                    point.temp_cal_c = trim.temp_c;
                    point.temp_ring_c = temp_ring;
                    point.band = band;
                    point.trim = trim.trim;
                    point.vctrl_v = vctrl;
                    point.kvco_f_per_v = tuning.slope(band, vctrl) / freq;
                    point.icp_a = pump_current(params, trim.trim, vctrl);
                    // Icp Kvco / N depends on Kvco/f alone at the lock point, so N is taken as 24
                    point.figures = loop_figures(
                        {filter, point.icp_a, point.kvco_f_per_v * calibration_ratio * params.fref_hz,
                         calibration_ratio, params.fref_hz});
                    points.push_back(point);
                }
            }
        }
    }
    return points;
}

std::vector<Landing> landings(const Params& params, const BandRule& rule)
{
    std::vector<Landing> found;
    for (double temp : temperatures(params)) {
        const Tuning tuning = tuning_at(params, temp);
        for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio)
            for (int band : choosable_bands(band_table(params, tuning, ratio), rule.margin)) {
                const double vctrl = tuning.vctrl_at(band, ratio * params.fref_hz);
                if (!std::isnan(vctrl))
                    found.push_back({temp, ratio, band, vctrl});
            }
    }
    return found;
}

bool meets(const LoopFigures& figures, const WindowLimits& limits)
{
    return figures.bandwidth_hz >= limits.bandwidth_min_hz && figures.bandwidth_hz <= limits.bandwidth_max_hz &&
           figures.phase_margin_deg >= limits.phase_margin_min_deg;
}

void figures_between(const std::vector<ServicePoint>& points, double low_v, double high_v, WindowRoom& room)
{
    bool first = true;
    for (const ServicePoint& point : points) {
        if (point.vctrl_v < low_v - 1e-9 || point.vctrl_v > high_v + 1e-9)
            continue;
        if (first || point.figures.bandwidth_hz < room.lowest_bandwidth.figures.bandwidth_hz)
            room.lowest_bandwidth = point;
        if (first || point.figures.bandwidth_hz > room.highest_bandwidth.figures.bandwidth_hz)
            room.highest_bandwidth = point;
        if (first || point.figures.phase_margin_deg < room.least_margin.figures.phase_margin_deg)
            room.least_margin = point;
        first = false;
    }
    if (first)
        throw ParamsError("no lock point in service lies between the thresholds");
}

WindowRoom window_room(const Params& params, const BandRule& rule, const WindowLimits& limits)
{
    const std::vector<ServicePoint> points = service_points(params, rule, rule_trims(params, rule));
    const std::vector<Landing> landed = landings(params, rule);
    if (landed.empty())
        throw ParamsError("no band pick lands in the window");

    WindowRoom room;
    room.lowest_landing = *std::min_element(landed.begin(), landed.end(),
                                            [](const Landing& a, const Landing& b) { return a.vctrl_v < b.vctrl_v; });
    room.highest_landing = *std::max_element(
        landed.begin(), landed.end(), [](const Landing& a, const Landing& b) { return a.vctrl_v < b.vctrl_v; });

    // The span of grid points around the landings in which every point meets the rows
    std::map<long, bool> good;
    for (const ServicePoint& point : points) {
        const long key = std::lround(point.vctrl_v / grid_step_v);
        const auto found = good.find(key);
        const bool ok = meets(point.figures, limits);
        good[key] = found == good.end() ? ok : found->second && ok;
    }
    const long start = std::lround(0.5 * (room.lowest_landing.vctrl_v + room.highest_landing.vctrl_v) / grid_step_v);
    room.rows_low_v = room.rows_high_v = nan();
    if (good.count(start) == 0 || !good[start])
        return room;
    long low = start, high = start;
    while (good.count(low - 1) && good[low - 1])
        --low;
    while (good.count(high + 1) && good[high + 1])
        ++high;
    room.rows_low_v = low * grid_step_v;
    room.rows_high_v = high * grid_step_v;
    figures_between(points, room.rows_low_v, room.rows_high_v, room);
    return room;
}

}  // namespace ashvel_model
