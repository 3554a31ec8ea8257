#include "ashvel_model/calibration.hpp"
#include "ashvel_model/cli.hpp"
#include "ashvel_model/linear.hpp"
#include "ashvel_model/noise.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/response.hpp"
#include "ashvel_model/sequencer.hpp"
#include "ashvel_model/tuning.hpp"
#include "ashvel_model/window.hpp"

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

std::string describe(const ServicePoint& point)
{
    return "vctrl " + number(point.vctrl_v) + " V, band " + std::to_string(point.band) + ", ring at " +
           number(point.temp_ring_c, "%.0f") + " C, trim " + std::to_string(point.trim) + " set with the ring at " +
           number(point.temp_cal_c, "%.0f") + " C, Kvco/f " + number(point.kvco_f_per_v, "%.3f") + " per volt, Icp " +
           number(point.icp_a * 1e6, "%.2f") + " uA";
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

    // The figures are held back until the last is made, so that a file that fails late prints none. A
    // missing injection jitter alone still lets the others out, with exit status 2.
    std::ostringstream figures;
    int status = 0;
    try {
        const Params params = read_params(params_path);
        const Tuning tuning(params.tuning);

        // SLOPE CALIBRATION
        // The logic's own cold start at N = 24 sets the trim that every hop keeps. It is counted at
        // either temperature end, and the ring may then sit at the other.
        const LogicCalibration slope = logic_calibration(params, calibration_ratio);
        if (!slope.locked)
            throw ParamsError("the logic's cold start at N = " + std::to_string(calibration_ratio) + " did not lock");
        err << "note: the logic counts the slope once, at cold start, on band " << slope.band << " chosen for N = "
            << calibration_ratio << ", SLOPE " << slope.slope_code << " (Kvco/f " << number(slope.kvco_f_per_v, "%.4f")
            << " per volt over the nominal preset span), trim " << slope.trim
            << ", and every hop takes this stored Kvco/f\n";
        std::vector<CalibratedTrim> trims;
        for (double temp : temperatures(params)) {
            Params end_params = params;
            end_params.tuning = tuning_rows_at(params, temp);
            const LogicCalibration at_end = logic_calibration(end_params, calibration_ratio);
            if (!at_end.locked)
                throw ParamsError("the logic's cold start with the ring at " + number(temp, "%.0f") + " C did not lock");
            trims.push_back({at_end.trim, temp});
            err << "note: a cold start with the ring at " << number(temp, "%.0f") << " C counts SLOPE " << at_end.slope_code
                << " on band " << at_end.band << " and sets trim " << at_end.trim << "\n";
        }

        // BANDWIDTH AND MARGIN
        // Every lock point that the loop can hold in service: the window between the monitor's thresholds
        // widened by their tolerance and a monitor period of drift, every band the band rule can choose
        // for some N at either temperature end, each trim, and the ring at either end
        const BandRule rule;
        const double in_low = params.monitor_low_v - monitor_tolerance_v - monitor_drift_v;
        const double in_high = params.monitor_high_v + monitor_tolerance_v + monitor_drift_v;
        if (!(in_low > window_bottom_v && in_high < window_top_v(params) && in_low < in_high))
            throw ParamsError("the monitor's thresholds " + number(params.monitor_low_v) + " and " +
                              number(params.monitor_high_v) + " V with their tolerance do not lie inside the window");
        const std::vector<ServicePoint> points = service_points(params, rule, trims);
        WindowRoom service;
        figures_between(points, in_low, in_high, service);
        // Every N needs a band that lands at both temperature ends
        const std::vector<Landing> landed = landings(params, rule);
        std::vector<std::string> uncovered;
        for (double temp : temperatures(params)) {
            std::string missing;
            for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio)
                if (std::none_of(landed.begin(), landed.end(),
                                 [&](const Landing& l) { return l.temp_c == temp && l.ratio == ratio; }))
                    missing += (missing.empty() ? "" : ", ") + std::to_string(ratio);
            if (!missing.empty())
                uncovered.push_back(missing + " with the ring at " + number(temp, "%.0f") + " C");
        }
        if (!uncovered.empty()) {
            std::string list;
            for (const std::string& item : uncovered)
                list += (list.empty() ? "" : "; ") + item;
            throw ParamsError("no band of the tuning rows can lock at N = " + list);
        }
        const auto by_vctrl = [](const Landing& a, const Landing& b) { return a.vctrl_v < b.vctrl_v; };
        const Landing lowest_landing = *std::min_element(landed.begin(), landed.end(), by_vctrl);
        const Landing highest_landing = *std::max_element(landed.begin(), landed.end(), by_vctrl);

        figures << "bandwidth_low_mhz = " << number(service.lowest_bandwidth.figures.bandwidth_hz / 1e6) << "\n";
        figures << "bandwidth_high_mhz = " << number(service.highest_bandwidth.figures.bandwidth_hz / 1e6) << "\n";
        figures << "phase_margin_deg = " << number(service.least_margin.figures.phase_margin_deg) << "\n";
        err << "note: the rows are taken at every lock point in service, vctrl " << number(in_low) << " to "
            << number(in_high) << " V (thresholds " << number(params.monitor_low_v) << " and "
            << number(params.monitor_high_v) << " V, each widened by " << number(monitor_tolerance_v * 1e3, "%.0f")
            << " mV of tolerance and " << number(monitor_drift_v * 1e3, "%.0f") << " mV of drift), "
            << points.size() << " points over both temperature ends\n";
        err << "note: bandwidth_low_mhz at " << describe(service.lowest_bandwidth) << "\n";
        err << "note: bandwidth_high_mhz at " << describe(service.highest_bandwidth) << "\n";
        err << "note: phase_margin_deg at " << describe(service.least_margin) << ", crossover "
            << number(service.least_margin.figures.crossover_hz / 1e6) << " MHz, peaking "
            << number(service.least_margin.figures.peaking_db, "%.2f") << " dB\n";
        err << "note: window room: band picks land from " << number(lowest_landing.vctrl_v) << " V (N = "
            << lowest_landing.ratio << ", band " << lowest_landing.band << ", ring at "
            << number(lowest_landing.temp_c, "%.0f") << " C) to " << number(highest_landing.vctrl_v) << " V (N = "
            << highest_landing.ratio << ", band " << highest_landing.band << ", ring at "
            << number(highest_landing.temp_c, "%.0f") << " C), " << number((lowest_landing.vctrl_v - params.monitor_low_v) * 1e3, "%.1f")
            << " mV above the low threshold and " << number((params.monitor_high_v - highest_landing.vctrl_v) * 1e3, "%.1f")
            << " mV below the high one, against " << number((monitor_tolerance_v + monitor_drift_v) * 1e3, "%.0f") << " mV\n";

        // Drift with no monitor, down to the window's bottom, as a note of what the monitor prevents
        WindowRoom unmonitored;
        figures_between(points, window_bottom_v, in_high, unmonitored);
        err << "note: drift case, not a row: with no monitor the lock point can drift to the window's bottom at "
            << number(window_bottom_v, "%.2f") << " V, where the lowest bandwidth is "
            << number(unmonitored.lowest_bandwidth.figures.bandwidth_hz / 1e6) << " MHz at "
            << describe(unmonitored.lowest_bandwidth) << ", and the lowest phase margin "
            << number(unmonitored.least_margin.figures.phase_margin_deg) << " deg at " << describe(unmonitored.least_margin)
            << "\n";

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
        figures << "jitter_fallback_ps = " << number(fallback_jitter.total_s * 1e12) << "\n";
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
            figures << "jitter_injection_ps = " << number(injection_jitter.total_s * 1e12) << "\n";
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
    out << figures.str();
    return status;
}

}  // namespace ashvel_model
