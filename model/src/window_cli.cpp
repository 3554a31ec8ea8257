#include "ashvel_model/cli.hpp"
#include "ashvel_model/window.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>

namespace ashvel_model {

namespace {

std::string number(double value, const char* format = "%.4f")
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

std::string describe(const ServicePoint& point)
{
    return "vctrl " + number(point.vctrl_v) + " V, band " + std::to_string(point.band) + ", ring at " +
           number(point.temp_ring_c, "%.0f") + " C, trim " + std::to_string(point.trim) + " counted at " +
           number(point.temp_cal_c, "%.0f") + " C, Kvco/f " + number(point.kvco_f_per_v, "%.3f") +
           " per volt, Icp " + number(point.icp_a * 1e6, "%.2f") + " uA";
}

std::string describe(const Landing& landing)
{
    return number(landing.vctrl_v) + " V (N = " + std::to_string(landing.ratio) + ", band " +
           std::to_string(landing.band) + ", ring at " + number(landing.temp_c, "%.0f") + " C)";
}

}  // namespace

// ashvel_model window PARAMS [--margin COUNTS] [--product P] [--tolerance MV] [--drift MV] [--low RATIO --high RATIO]
// Prints where the rows hold over every lock point in service, where a band pick lands, the room
// between them at each end, and the threshold span that leaves the tolerance and drift on both sides.
int run_window(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const char* usage = "usage: ashvel_model window PARAMS [--margin COUNTS] [--product P] [--tolerance MV] [--drift MV] "
                        "[--low RATIO --high RATIO]\n";
    std::string path;
    BandRule rule;
    double tolerance_v = monitor_tolerance_v, drift_v = monitor_drift_v, low_ratio = 0, high_ratio = 0;
    try {
        for (std::size_t i = 0; i < arguments.size(); ++i) {
            const std::string& word = arguments[i];
            if (word.rfind("--", 0) == 0 && i + 1 < arguments.size()) {
                const double value = std::stod(arguments[++i]);
                if (word == "--margin")
                    rule.margin = static_cast<int>(value);
                else if (word == "--product")
                    rule.trim_product = static_cast<int>(value);
                else if (word == "--tolerance")
                    tolerance_v = value * 1e-3;
                else if (word == "--drift")
                    drift_v = value * 1e-3;
                else if (word == "--low")
                    low_ratio = value;
                else if (word == "--high")
                    high_ratio = value;
                else
                    throw std::invalid_argument(word);
            } else if (path.empty() && word.rfind("--", 0) != 0)
                path = word;
            else
                throw std::invalid_argument(word);
        }
    } catch (const std::exception&) {
        err << usage;
        return 2;
    }
    if (path.empty() || (low_ratio > 0) != (high_ratio > 0)) {
        err << usage;
        return 2;
    }

    try {
        const Params params = read_params(path);
        // Thresholds are held to the window as the rows command holds the file's own
        const double in_low = low_ratio * params.vdd_v - tolerance_v - drift_v;
        const double in_high = high_ratio * params.vdd_v + tolerance_v + drift_v;
        if (low_ratio > 0 && !(in_low > window_bottom_v && in_high < window_top_v(params) && in_low < in_high))
            throw std::invalid_argument("--low " + number(low_ratio) + " and --high " + number(high_ratio) +
                                        " put the thresholds at " + number(low_ratio * params.vdd_v) + " and " +
                                        number(high_ratio * params.vdd_v) + " V, which with their tolerance and drift " +
                                        "do not lie inside the window, " + number(window_bottom_v, "%.2f") + " to " +
                                        number(window_top_v(params)) + " V");

        // The figures are held back until every one is made, so that a file that fails prints none
        std::ostringstream figures;
        for (double temp : temperatures(params)) {
            const SlopeTrim cal = slope_trim(params, tuning_at(params, temp), rule);
            figures << "slope_at_" << number(temp, "%.0f") << "c = band " << cal.band << " SLOPE " << cal.slope_code
                << " trim " << cal.trim << "\n";
        }
        const WindowRoom room = window_room(params, rule, {});
        figures << "landing_low_v = " << number(room.lowest_landing.vctrl_v) << "\n";
        figures << "landing_high_v = " << number(room.highest_landing.vctrl_v) << "\n";
        err << "note: lowest landing " << describe(room.lowest_landing) << ", highest "
            << describe(room.highest_landing) << "\n";
        if (std::isnan(room.rows_low_v)) {
            figures << "rows_low_v = nan\nrows_high_v = nan\n";
            err << "note: the rows fail between the landings\n";
            out << figures.str();
            return 0;
        }
        figures << "rows_low_v = " << number(room.rows_low_v) << "\n";
        figures << "rows_high_v = " << number(room.rows_high_v) << "\n";
        const double need = 2 * (tolerance_v + drift_v);
        const double room_low = room.lowest_landing.vctrl_v - room.rows_low_v;
        const double room_high = room.rows_high_v - room.highest_landing.vctrl_v;
        figures << "room_low_mv = " << number(room_low * 1e3, "%.1f") << "\n";
        figures << "room_high_mv = " << number(room_high * 1e3, "%.1f") << "\n";
        figures << "room_needed_mv = " << number(need * 1e3, "%.1f") << "\n";
        // Span of nominal thresholds that keeps the tolerance and the drift on both sides
        const double low_from = room.rows_low_v + tolerance_v + drift_v;
        const double low_to = room.lowest_landing.vctrl_v - tolerance_v - drift_v;
        const double high_from = room.highest_landing.vctrl_v + tolerance_v + drift_v;
        const double high_to = room.rows_high_v - tolerance_v - drift_v;
        figures << "threshold_low_span = " << number(low_from) << " " << number(low_to) << " V, ratio "
            << number(low_from / params.vdd_v) << " " << number(low_to / params.vdd_v) << "\n";
        figures << "threshold_high_span = " << number(high_from) << " " << number(high_to) << " V, ratio "
            << number(high_from / params.vdd_v) << " " << number(high_to / params.vdd_v) << "\n";
        if (low_ratio > 0 && high_ratio > 0) {
            // Every lock point between the thresholds less their tolerance and one period of drift
            WindowRoom between;
            figures_between(service_points(params, rule, rule_trims(params, rule)), in_low, in_high, between);
            figures << "thresholds_v = " << number(low_ratio * params.vdd_v) << " " << number(high_ratio * params.vdd_v) << "\n";
            figures << "in_service_bandwidth_mhz = " << number(between.lowest_bandwidth.figures.bandwidth_hz / 1e6) << " "
                << number(between.highest_bandwidth.figures.bandwidth_hz / 1e6) << "\n";
            figures << "in_service_margin_deg = " << number(between.least_margin.figures.phase_margin_deg, "%.2f") << "\n";
            figures << "landing_room_mv = " << number((room.lowest_landing.vctrl_v - low_ratio * params.vdd_v) * 1e3, "%.1f")
                << " " << number((high_ratio * params.vdd_v - room.highest_landing.vctrl_v) * 1e3, "%.1f") << "\n";
        }
        err << "note: rows between " << number(room.rows_low_v) << " and " << number(room.rows_high_v)
            << " V: bandwidth " << number(room.lowest_bandwidth.figures.bandwidth_hz / 1e6) << " MHz at "
            << describe(room.lowest_bandwidth) << "; " << number(room.highest_bandwidth.figures.bandwidth_hz / 1e6)
            << " MHz at " << describe(room.highest_bandwidth) << "; margin "
            << number(room.least_margin.figures.phase_margin_deg, "%.2f") << " deg at "
            << describe(room.least_margin) << "\n";
        out << figures.str();
    } catch (const std::exception& error) {
        err << "ashvel_model window: " << error.what() << "\n";
        return 2;
    }
    return 0;
}

}  // namespace ashvel_model
