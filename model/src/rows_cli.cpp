#include "ashvel_model/calibration.hpp"
#include "ashvel_model/cli.hpp"
#include "ashvel_model/linear.hpp"
#include "ashvel_model/noise.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/response.hpp"
#include "ashvel_model/sequencer.hpp"
#include "ashvel_model/tuning.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <optional>
#include <sstream>

namespace ashvel_model {

namespace {

constexpr int fallback_per_decade = 100;
// Every offset of the measured transfers is a run of the time-domain loop, so they are asked for at a
// tenth of the analytic grid and integrated as power laws between points
constexpr int injection_per_decade = 10;

struct Case {
    LockPoint lock;
    int trim = 0;
    double icp_a = 0;
    LoopFigures figures;
};

std::string number(double value, const char* format = "%.4f")
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

std::string describe(const Case& loop_case)
{
    const LockPoint& lock = loop_case.lock;
    return "N = " + std::to_string(lock.ratio) + ", band " + std::to_string(lock.band) + ", vctrl " +
           number(lock.vctrl_v) + " V, Kvco/f " + number(lock.kvco_f_per_v, "%.3f") + " per volt, trim " +
           std::to_string(loop_case.trim) + " (Icp " + number(loop_case.icp_a * 1e6, "%.2f") + " uA)";
}

Case run_case(const Params& params, const LockPoint& lock, int trim)
{
    Case loop_case;
    loop_case.lock = lock;
    loop_case.trim = trim;
    loop_case.icp_a = pump_current(params, trim, lock.vctrl_v);
    loop_case.figures =
        loop_figures({filter_of(params), loop_case.icp_a, lock.kvco_hz_per_v, lock.ratio, params.fref_hz});
    return loop_case;
}

// The band is kept after calibration while drift moves the curve, so that N fref is met low in the
// window. Kvco/f there is taken from the corner's own curve at that vctrl.
LockPoint drifted_lock(const Params& params, const Tuning& tuning, int band, int ratio)
{
    LockPoint lock;
    lock.band = band;
    lock.ratio = ratio;
    lock.freq_hz = ratio * params.fref_hz;
    lock.vctrl_v = std::max(0.25 * params.vdd_v / 0.70, tuning.lowest_vctrl(band));
    lock.kvco_f_per_v = tuning.slope(band, lock.vctrl_v) / tuning.frequency(band, lock.vctrl_v);
    lock.kvco_hz_per_v = lock.kvco_f_per_v * lock.freq_hz;
    return lock;
}

std::string jitter_note(const char* name, const Jitter& jitter)
{
    std::ostringstream note;
    note << "note: " << name << " is an estimate from simulated sensitivities and device noise, flicker from "
         << "BSIM-CMG defaults, largest source " << source_names[jitter.largest] << " ("
         << number(jitter.by_source_s[jitter.largest] * 1e12) << " ps alone), by source";
    for (std::size_t k = 0; k < source_count; ++k)
        note << " " << source_names[k] << " " << number(jitter.by_source_s[k] * 1e12);
    note << " ps\n";
    return note.str();
}

void write_rows(std::ostream& table, const char* mode, const std::vector<OutputPoint>& spectrum)
{
    for (const OutputPoint& point : spectrum) {
        table << mode << " " << number(point.offset_hz, "%.6e");
        for (double value : point.psd)
            table << " " << number(value, "%.6e");
        table << " " << number(point.total(), "%.6e") << "\n";
    }
}

std::vector<TransferPoint> sorted_by_offset(std::vector<TransferPoint> transfers)
{
    std::sort(transfers.begin(), transfers.end(),
              [](const TransferPoint& a, const TransferPoint& b) { return a.offset_hz < b.offset_hz; });
    return transfers;
}

}  // namespace

int run_rows(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    std::string params_path, table_path;
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        if (arguments[i] == "--noise-table" && i + 1 < arguments.size())
            table_path = arguments[++i];
        else if (params_path.empty() && arguments[i].rfind("--", 0) != 0)
            params_path = arguments[i];
        else {
            err << "usage: ashvel_model rows PARAMS [--noise-table FILE]\n";
            return 2;
        }
    }
    if (params_path.empty()) {
        err << "usage: ashvel_model rows PARAMS [--noise-table FILE]\n";
        return 2;
    }

    int status = 0;
    try {
        const Params params = read_params(params_path);
        const Tuning tuning(params.tuning);

        // SLOPE CALIBRATION
        // The logic's own cold start at N = 24 sets the trim that every hop keeps
        const LogicCalibration slope = logic_calibration(params, calibration_ratio);
        if (!slope.locked)
            throw ParamsError("the logic's cold start at N = " + std::to_string(calibration_ratio) + " did not lock");
        err << "note: the logic counts the slope once, at cold start, on band " << slope.band << " chosen for N = "
            << calibration_ratio << ", SLOPE " << slope.slope_code << " (Kvco/f " << number(slope.kvco_f_per_v, "%.4f")
            << " per volt over the nominal preset span), trim " << slope.trim
            << ", and every hop takes this stored Kvco/f\n";

        // BANDWIDTH AND MARGIN
        std::optional<Case> lowest, highest, least_margin, drift_bandwidth, drift_margin;
        std::vector<int> uncovered;
        for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
            int used = 0;
            for (int band : choosable_bands(band_table(params, tuning, ratio))) {
                const LockPoint lock = lock_point(params, tuning, band, ratio);
                if (std::isnan(lock.vctrl_v)) {
                    err << "note: band " << band << " can be chosen for N = " << ratio
                        << " but never reaches N fref inside its rows, so the sequencer would set cal_fail there\n";
                    continue;
                }
                ++used;
                const Case locked = run_case(params, lock, slope.trim);
                if (!lowest || locked.figures.bandwidth_hz < lowest->figures.bandwidth_hz)
                    lowest = locked;
                if (!highest || locked.figures.bandwidth_hz > highest->figures.bandwidth_hz)
                    highest = locked;
                if (!least_margin || locked.figures.phase_margin_deg < least_margin->figures.phase_margin_deg)
                    least_margin = locked;

                const Case drifted = run_case(params, drifted_lock(params, tuning, band, ratio), slope.trim);
                if (!drift_bandwidth || drifted.figures.bandwidth_hz < drift_bandwidth->figures.bandwidth_hz)
                    drift_bandwidth = drifted;
                if (!drift_margin || drifted.figures.phase_margin_deg < drift_margin->figures.phase_margin_deg)
                    drift_margin = drifted;
            }
            if (used == 0)
                uncovered.push_back(ratio);
        }
        if (!uncovered.empty()) {
            std::string list;
            for (int ratio : uncovered)
                list += (list.empty() ? "" : ", ") + std::to_string(ratio);
            throw ParamsError("no band of the tuning rows can lock at N = " + list);
        }
        out << "bandwidth_low_mhz = " << number(lowest->figures.bandwidth_hz / 1e6) << "\n";
        out << "bandwidth_high_mhz = " << number(highest->figures.bandwidth_hz / 1e6) << "\n";
        out << "phase_margin_deg = " << number(least_margin->figures.phase_margin_deg) << "\n";
        err << "note: bandwidth_low_mhz at " << describe(*lowest) << "\n";
        err << "note: bandwidth_high_mhz at " << describe(*highest) << "\n";
        err << "note: phase_margin_deg at " << describe(*least_margin) << ", crossover "
            << number(least_margin->figures.crossover_hz / 1e6) << " MHz, peaking "
            << number(least_margin->figures.peaking_db, "%.2f") << " dB\n";
        err << "note: drift case, not a row: with the band and the calibrated trim kept and the lock point "
            << "pushed down to the low preset, the lowest bandwidth is "
            << number(drift_bandwidth->figures.bandwidth_hz / 1e6) << " MHz ("
            << number(drift_bandwidth->figures.phase_margin_deg) << " deg) at " << describe(*drift_bandwidth);
        const bool same_case = drift_margin->lock.ratio == drift_bandwidth->lock.ratio &&
                               drift_margin->lock.band == drift_bandwidth->lock.band;
        if (!same_case)
            err << ", and the lowest phase margin " << number(drift_margin->figures.phase_margin_deg) << " deg at "
                << describe(*drift_margin);
        err << "\n";

        // NOISE OPERATING POINT
        const int ratio = static_cast<int>(std::lround(params.noise_carrier_hz / params.fref_hz));
        if (std::abs(ratio * params.fref_hz - params.noise_carrier_hz) > 1e-6 * params.noise_carrier_hz)
            throw ParamsError("the noise carrier is not a whole multiple of fref");
        const int band = chosen_band(band_table(params, tuning, ratio));
        if (band < 0)
            throw ParamsError("no band is chosen for the noise carrier at N = " + std::to_string(ratio));
        const LockPoint lock = lock_point(params, tuning, band, ratio);
        if (std::isnan(lock.vctrl_v))
            throw ParamsError("band " + std::to_string(band) + " never reaches the noise carrier");
        const Case noise_case = run_case(params, lock, slope.trim);
        const Operating operating{band, ratio, slope.trim, lock.vctrl_v};

        // FALLBACK JITTER
        const LoopGain loop{filter_of(params), noise_case.icp_a, lock.kvco_hz_per_v, ratio, params.fref_hz};
        const auto fallback = output_spectrum(
            params, fallback_transfers(loop, params.noise_carrier_hz,
                                       log_offsets(jitter_low_hz, jitter_high_hz, fallback_per_decade)));
        const Jitter fallback_jitter = integrate_jitter(fallback, params.noise_carrier_hz);
        out << "jitter_fallback_ps = " << number(fallback_jitter.total_s * 1e12) << "\n";
        err << jitter_note("jitter_fallback_ps", fallback_jitter);
        err << "note: the jitter is taken at " << describe(noise_case) << ", carrier "
            << number(params.noise_carrier_hz / 1e9, "%.3f") << " GHz, 10 kHz to 125 MHz\n";

        std::ofstream table;
        if (!table_path.empty()) {
            table.open(table_path);
            if (!table)
                throw ParamsError(table_path + ": cannot be written");
            table << "# generated by ashvel_model rows from " << params_path << "\n";
            table << "mode offset_hz";
            for (const char* name : source_names)
                table << " " << name;
            table << " total\n";
            write_rows(table, "fallback", fallback);
        }

        // INJECTION JITTER
        try {
            const auto measured = sorted_by_offset(measured_transfers(
                params, operating, true, log_offsets(jitter_low_hz, jitter_high_hz, injection_per_decade)));
            const auto injection = output_spectrum(params, measured);
            const Jitter injection_jitter = integrate_jitter(injection, params.noise_carrier_hz);
            out << "jitter_injection_ps = " << number(injection_jitter.total_s * 1e12) << "\n";
            err << jitter_note("jitter_injection_ps", injection_jitter);
            if (table.is_open())
                write_rows(table, "injection", injection);
        } catch (const std::exception& error) {
            err << "ashvel_model rows: jitter_injection_ps cannot be made from the transfers of the "
                << "injection-locked loop: " << error.what() << "\n";
            status = 2;
        }
        if (table.is_open() && !table.flush()) {
            err << "ashvel_model rows: " << table_path << ": write failed\n";
            status = 2;
        }
    } catch (const std::exception& error) {
        err << "ashvel_model rows: " << error.what() << "\n";
        return 2;
    }
    return status;
}

}  // namespace ashvel_model
