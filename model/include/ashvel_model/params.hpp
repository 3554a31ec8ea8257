#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace ashvel_model {

struct ParamsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct TuningPoint {
    int band;
    double vctrl_v;
    double freq_hz;
};

struct TemperatureTuning {
    double temp_c;
    TuningPoint point;
};

struct IcpPoint {
    int trim;
    double vctrl_v;
    double up_a;
    double dn_a;
};

struct InjectionPoint {
    double lag_s;      // free-running n1 fall less the injection gate's rise
    double advance_s;  // how much earlier the n1 fall comes after one pulse
};

struct MismatchPoint {
    double freq_hz;
    double mismatch_s;
};

struct NoisePoint {
    double offset_hz;
    double psd;
};

// One corner's measured blocks. Every field is required in the file, see doc/model.rst.
struct Params {
    std::string corner;
    double vdd_v = 0, temp_c = 0, res_scale = 0, cap_scale = 0, fref_hz = 0;

    // LOOP FILTER
    double r1_ohm = 0, c1_f = 0, c2_f = 0, r2_ohm = 0, c3_f = 0;

    // RING
    std::vector<TuningPoint> tuning;             // at temp_c
    std::vector<TemperatureTuning> tuning_at;     // the ends of the temperature range other than temp_c

    // PRESET
    double preset_low_v = 0, preset_mid_v = 0, preset_high_v = 0, preset_settle_s = 0;

    // WINDOW MONITOR
    double monitor_low_v = 0, monitor_high_v = 0;  // thresholds on vc1

    // PUMP
    std::vector<IcpPoint> icp;
    double pump_leakage_a = 0;
    double kick_charge_c = 0;

    // DETECTOR
    double pfd_reset_s = 0, pfd_balance_s = 0;
    double lock_threshold_early_s = 0, lock_threshold_late_s = 0;

    // INJECTOR AND PATHS
    std::vector<InjectionPoint> injection;
    double inj_pulse_s = 0, inj_seen_delay_s = 0;
    double ref_inj_delay_s = 0, ref_pfd_delay_s = 0;
    double retimer_clock_cycles = 0, retimer_delay_s = 0;
    std::vector<MismatchPoint> path_mismatch;

    // NOISE
    double noise_carrier_hz = 0;
    std::vector<NoisePoint> noise_ring;     // free-running phase noise, rad^2/Hz single-sided
    std::vector<NoisePoint> noise_ref_inj;  // injection instant, s^2/Hz
    std::vector<NoisePoint> noise_ref_pfd;  // ref_pfd edge, s^2/Hz
    std::vector<NoisePoint> noise_div_pfd;  // div_pfd edge from divider and retimer, s^2/Hz
    std::vector<NoisePoint> noise_pump;     // pump output current while on, A^2/Hz
};

// What a reader needs: every key, or all but the noise rows and the tuning at the other temperature
// end (the loop bench's step runs, which measure neither)
enum class Needs { everything, loop };

// Throws ParamsError naming the file and line on an unparsed line, an unknown or repeated scalar key,
// a malformed row, a missing key or a number out of its range (a passive or delay of zero or below, a
// band or trim that is not a code, a voltage outside the supply, a band whose frequency does not rise
// strictly with vctrl, a table that repeats its abscissa). The whole file is checked before it is returned.
Params read_params(const std::string& path, Needs needs = Needs::everything);
Params parse_params(const std::string& text, const std::string& origin, Needs needs = Needs::everything);

}  // namespace ashvel_model
