#pragma once

#include "ashvel_model/calibration.hpp"
#include "ashvel_model/linear.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/tuning.hpp"

#include <map>
#include <vector>

namespace ashvel_model {

// The tracking window of vc1 in service: where the bandwidth and margin rows hold over every lock point
// that the loop can hold, where a band pick can land, and the monitor's thresholds between them
// (architecture, Operation, "Window room").

// The corner's temperature ends: temp_c and every temperature of the tuning_at rows
std::vector<double> temperatures(const Params& params);

// f(band, vctrl) at one temperature end, and its rows
Tuning tuning_at(const Params& params, double temp_c);
std::vector<TuningPoint> tuning_rows_at(const Params& params, double temp_c);

// The band rule and its calibration, with what the logic takes as its parameters
struct BandRule {
    int margin = band_margin;      // band b when its count is at most 63 - margin and band b-1's at least 64 - margin
    int trim_product = ashvel_model::trim_product;  // trim nearest to trim_product / SLOPE
};

// The thresholds' tolerance at 3 sigma and the drift of one monitor period (four samples at the
// fastest drift in service, 0.1 C/us at 3 mV/C), on both sides of each threshold
constexpr double monitor_tolerance_v = 5e-3;
constexpr double monitor_drift_v = 1e-3;

// A trim and the temperature end at which the slope count set it
struct CalibratedTrim {
    int trim = 0;
    double temp_c = 0;
};

// The cold-start slope count on the band chosen for N = 24 at the mid and high presets over 1024 cycles,
// SLOPE = round(1024 (high - mid) / mid), and the trim nearest to trim_product / SLOPE, as ashvel_ctrl
// makes them
struct SlopeTrim {
    int band = -1;
    int slope_code = 0;
    int trim = 0;
};
SlopeTrim slope_trim(const Params& params, const Tuning& tuning, const BandRule& rule);

// One lock point in service and its loop figures
struct ServicePoint {
    double temp_cal_c = 0, temp_ring_c = 0;
    int band = 0, trim = 0;
    double vctrl_v = 0, kvco_f_per_v = 0, icp_a = 0;
    LoopFigures figures;
};

// Landing point of a band pick: a choosable band's lock point for one N at one temperature
struct Landing {
    double temp_c = 0;
    int ratio = 0, band = 0;
    double vctrl_v = 0;
};

struct WindowLimits {
    double bandwidth_min_hz = 3e6, bandwidth_max_hz = 8e6, phase_margin_min_deg = 50;
};

struct WindowRoom {
    // Lowest and highest vctrl of the span, in 1 mV steps, inside which every lock point meets the rows,
    // NaN when no vctrl does
    double rows_low_v = 0, rows_high_v = 0;
    Landing lowest_landing, highest_landing;
    // Worst figures over every lock point inside [low, high], set by figures_between
    ServicePoint lowest_bandwidth, highest_bandwidth, least_margin;
};

// The window's ends: 0.20 V, and the pump's compliance of 0.45 V at 0.665 V, which grows with the supply
constexpr double window_bottom_v = 0.20;
double window_top_v(const Params& params);

// Every lock point in service at vctrl, from the window's bottom to its top in 1 mV steps: each trim
// given, the ring at either temperature end, and every band that the band rule can choose for some N at
// some end, where its frequency lies in N = 16 to 30
std::vector<ServicePoint> service_points(const Params& params, const BandRule& rule,
                                         const std::vector<CalibratedTrim>& trims);

// The trims of the rule's own slope count at each temperature end
std::vector<CalibratedTrim> rule_trims(const Params& params, const BandRule& rule);

// Every landing of a band pick over N = 16 to 30 at both temperature ends, each count read up to one
// high or low
std::vector<Landing> landings(const Params& params, const BandRule& rule);

bool meets(const LoopFigures& figures, const WindowLimits& limits);

WindowRoom window_room(const Params& params, const BandRule& rule, const WindowLimits& limits);

// Worst figures over the service points with vctrl in [low_v, high_v]
void figures_between(const std::vector<ServicePoint>& points, double low_v, double high_v, WindowRoom& room);

}  // namespace ashvel_model
