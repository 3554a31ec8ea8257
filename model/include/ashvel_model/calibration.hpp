#pragma once

#include "ashvel_model/params.hpp"
#include "ashvel_model/tuning.hpp"

#include <map>
#include <vector>

namespace ashvel_model {

constexpr int band_window_cycles = 64;     // also the on-frequency target count
constexpr int lowest_ratio = 16;
constexpr int highest_ratio = 30;
constexpr int calibration_ratio = 24;      // N of the cold-start slope count

// ashvel_ctrl's BAND_MARGIN and TRIM_PRODUCT
constexpr int band_margin = 2;
constexpr int trim_product = 500;

// COUNTS

// Whole div_clk cycles in a window of reference cycles, floor(window f / (N fref))
int frequency_count(double freq_hz, int ratio, double fref_hz, int window_cycles);

// 64-cycle count of every band of the tuning at the mid preset, by band
std::map<int, int> band_table(const Params& params, const Tuning& tuning, int ratio);

// BAND RULE

// Band b is chosen when its count is at most 63 - margin and band b-1 counts at least 64 - margin. A
// faster neighbour that is not in the table is taken to count above the target, since the table stops
// only where the bands leave the range. Returns -1 when no band fires.
int chosen_band(const std::map<int, int>& counts, int margin = band_margin);

// Every band for which the rule fires with each count read up to one count high or low
std::vector<int> choosable_bands(const std::map<int, int>& counts, int margin = band_margin);

// LOCK POINT

struct LockPoint {
    int band = 0;
    int ratio = 0;
    double freq_hz = 0;
    double vctrl_v = 0;          // NaN where the band never reaches N fref inside its rows
    double kvco_hz_per_v = 0;    // local slope
    double kvco_f_per_v = 0;     // local slope over N fref
};

LockPoint lock_point(const Params& params, const Tuning& tuning, int band, int ratio);

// PUMP

// Mean of the up and down currents at a trim, linear in vctrl between the rows of that trim and held
// at the end rows outside them
double pump_current(const Params& params, int trim, double vctrl_v);

}  // namespace ashvel_model
