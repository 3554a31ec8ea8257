#include "ashvel/pump.hpp"

#include "ashvel/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <istream>
#include <map>
#include <numeric>
#include <regex>
#include <set>

namespace ashvel {

namespace {

std::string at_line(const std::string& path, int line)
{
    return path + ":" + std::to_string(line) + ": ";
}

std::string fixed(double value)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.6f", value);
    const std::string printed = text;
    return printed.find_first_not_of("-0.") == std::string::npos && printed[0] == '-' ? printed.substr(1) : printed;
}

std::ifstream open_input(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw InputError(path + ": cannot open");
    return input;
}

double mean_charge(const ChargePoint& point, std::size_t from)
{
    if (point.charge_fc.size() <= from)
        throw InputError("point " + point.label + " has " + std::to_string(point.charge_fc.size()) +
                         " cycles of charge, more than " + std::to_string(from) + " are needed");
    const auto first = point.charge_fc.begin() + static_cast<std::ptrdiff_t>(from);
    return std::accumulate(first, point.charge_fc.end(), 0.0) / static_cast<double>(point.charge_fc.end() - first);
}

}  // namespace

// BALANCE POINT

std::vector<ChargePoint> parse_charge_points(std::istream& input, const std::string& path)
{
    static const std::regex error_line(R"(^\s*error_([a-z0-9]+)_ps\s*=\s*(\S+)\s*$)");
    static const std::regex charge_line(R"(^\s*charge_([a-z0-9]+)_([0-9]+)_fc\s*=\s*(\S+)\s*$)");
    std::map<std::string, double> errors;
    std::map<std::string, std::map<std::size_t, double>> charges;

    std::string text;
    int line = 0;
    std::smatch match;
    while (std::getline(input, text)) {
        ++line;
        double value;
        if (std::regex_match(text, match, error_line)) {
            if (!parse_number(match[2], value))
                throw InputError(at_line(path, line) + "'" + match[2].str() + "' is not a number");
            if (!errors.emplace(match[1], value).second)
                throw InputError(at_line(path, line) + "second error for point " + match[1].str());
        } else if (std::regex_match(text, match, charge_line)) {
            if (!parse_number(match[3], value))
                throw InputError(at_line(path, line) + "'" + match[3].str() + "' is not a number");
            const std::size_t cycle = std::stoul(match[2]);
            if (!charges[match[1]].emplace(cycle, value).second)
                throw InputError(at_line(path, line) + "second charge for point " + match[1].str() + " cycle " +
                                 match[2].str());
        }
    }

    std::vector<ChargePoint> points;
    for (const auto& [label, error] : errors) {
        const auto found = charges.find(label);
        if (found == charges.end())
            throw InputError(path + ": point " + label + " has an error and no charge");
        ChargePoint point{label, error, {}};
        for (const auto& [cycle, charge] : found->second) {
            if (cycle != point.charge_fc.size())
                throw InputError(path + ": point " + label + " has no charge for cycle " +
                                 std::to_string(point.charge_fc.size()));
            point.charge_fc.push_back(charge);
        }
        points.push_back(point);
    }
    for (const auto& [label, cycles] : charges)
        if (errors.count(label) == 0)
            throw InputError(path + ": point " + label + " has charges and no error");
    return points;
}

Balance balance_point(const std::vector<ChargePoint>& points, std::size_t from)
{
    if (points.size() < 2)
        throw InputError("the balance point needs at least two offsets, found " + std::to_string(points.size()));
    std::vector<std::pair<double, double>> curve;
    for (const ChargePoint& point : points)
        curve.emplace_back(point.error_ps, mean_charge(point, from));
    std::sort(curve.begin(), curve.end());
    for (std::size_t i = 1; i < curve.size(); ++i)
        if (curve[i].first - curve[i - 1].first < 0.01)
            throw InputError("two offsets within 0.01 ps of each other give no slope");

    // Nearest pair across zero, or else the two points nearest zero charge
    std::size_t low = curve.size();
    for (std::size_t i = 0; i + 1 < curve.size(); ++i)
        if (curve[i].second <= 0.0 && curve[i + 1].second > 0.0)
            low = i;
    Balance result;
    result.bracketed = low < curve.size();
    if (!result.bracketed)
        low = curve.front().second > 0.0 ? 0 : curve.size() - 2;
    const auto& [x0, q0] = curve[low];
    const auto& [x1, q1] = curve[low + 1];
    const double slope = (q1 - q0) / (x1 - x0);
    if (!(slope > 0.0))
        throw InputError("the charge does not rise with the divider's lag (" + fixed(q0) + " fC at " + fixed(x0) +
                         " ps, " + fixed(q1) + " fC at " + fixed(x1) + " ps)");
    result.balance_ps = x0 - q0 / slope;
    result.slope_ua = slope * 1e3;
    return result;
}

// TAIL OF A RUN

double tail_final_ps(const std::vector<double>& errors_ps, std::size_t from, double clamp_ps)
{
    if (errors_ps.size() < from + 6)
        throw InputError("the tail fit needs at least 6 errors from cycle " + std::to_string(from) + ", found " +
                         std::to_string(errors_ps.size() > from ? errors_ps.size() - from : 0));
    const std::vector<double> y(errors_ps.begin() + static_cast<std::ptrdiff_t>(from), errors_ps.end());
    const double n = static_cast<double>(y.size());
    double best_error = -1.0;
    double final_ps = 0.0;
    for (int step = 0; step <= 39; ++step) {
        const double ratio = 0.80 + 0.005 * step;
        double sz = 0, szz = 0, sy = 0, szy = 0;
        for (std::size_t k = 0; k < y.size(); ++k) {
            const double z = std::pow(ratio, static_cast<double>(k));
            sz += z;
            szz += z * z;
            sy += y[k];
            szy += z * y[k];
        }
        const double determinant = n * szz - sz * sz;
        if (determinant <= 0.0)
            continue;
        const double a = (szz * sy - sz * szy) / determinant;
        const double b = (n * szy - sz * sy) / determinant;
        double squares = 0.0;
        for (std::size_t k = 0; k < y.size(); ++k) {
            const double e = y[k] - a - b * std::pow(ratio, static_cast<double>(k));
            squares += e * e;
        }
        if (best_error < 0.0 || squares < best_error) {
            best_error = squares;
            final_ps = a;
        }
    }
    if (best_error < 0.0)
        throw InputError("no ratio gave a tail fit");
    return std::clamp(final_ps, y.back() - clamp_ps, y.back() + clamp_ps);
}

// STATISTICS OVER SEEDS

std::vector<SeedValue> parse_seed_values(std::istream& input, const std::string& path)
{
    std::vector<SeedValue> values;
    std::set<std::string> seen;
    std::string text;
    int line = 0;
    while (std::getline(input, text)) {
        ++line;
        const std::vector<std::string> fields = split_fields(text);
        if (fields.empty())
            continue;
        SeedValue row;
        if (fields.size() != 2 || !parse_number(fields[1], row.value))
            throw InputError(at_line(path, line) + "expected 'SEED VALUE', found '" + text + "'");
        row.seed = fields[0];
        if (!seen.insert(row.seed).second)
            throw InputError(at_line(path, line) + "seed " + row.seed + " is listed twice");
        values.push_back(row);
    }
    return values;
}

SeedSummary summarize_seeds(const std::vector<SeedValue>& values)
{
    if (values.size() < 2)
        throw InputError("statistics over seeds need at least two values, found " + std::to_string(values.size()));
    SeedSummary summary;
    summary.count = values.size();
    double sum = 0.0;
    for (const SeedValue& row : values)
        sum += row.value;
    summary.mean = sum / static_cast<double>(values.size());
    double squares = 0.0;
    double farthest = -1.0;
    for (const SeedValue& row : values) {
        const double distance = std::abs(row.value - summary.mean);
        squares += distance * distance;
        if (distance > farthest) {
            farthest = distance;
            summary.worst_seed = row.seed;
            summary.worst_value = row.value;
        }
    }
    summary.sigma = std::sqrt(squares / static_cast<double>(values.size() - 1));
    summary.mean_plus_3_sigma = std::abs(summary.mean) + 3.0 * summary.sigma;
    return summary;
}

// COMMANDS

PumpFigures balance_figures(const std::string& log, std::size_t from, double around_ps)
{
    if (!(around_ps > 0.0))
        throw InputError("the offsets around the balance need a positive distance");
    std::ifstream input = open_input(log);
    const std::vector<ChargePoint> points = parse_charge_points(input, log);
    const Balance balance = balance_point(points, from);
    PumpFigures figures = {
        {"balance_ps", fixed(balance.balance_ps)},
        {"charge_slope_ua", fixed(balance.slope_ua)},
        {"bracketed", std::to_string(balance.bracketed ? 1 : 0)},
        {"around_low_ps", fixed(balance.balance_ps - around_ps)},
        {"around_high_ps", fixed(balance.balance_ps + around_ps)},
    };
    for (const ChargePoint& point : points) {
        figures.emplace_back("offset_" + point.label + "_ps", fixed(point.error_ps));
        figures.emplace_back("charge_" + point.label + "_fc", fixed(mean_charge(point, from)));
    }
    return figures;
}

PumpFigures tail_figures(const std::string& wave, const std::string& reference, const std::string& divider,
                         double threshold, std::size_t from)
{
    const Waveform waveform = read_waveform(wave);
    const std::vector<double> errors =
        phase_errors_ps(find_edges(waveform.trace(reference), threshold, Slope::rising),
                        find_edges(waveform.trace(divider), threshold, Slope::rising));
    const double final_ps = tail_final_ps(errors, from);
    return {{"tail_final_ps", fixed(final_ps)}, {"last_error_ps", fixed(errors.back())}};
}

PumpFigures seed_figures(const std::string& table, std::size_t count)
{
    std::ifstream input = open_input(table);
    const std::vector<SeedValue> values = parse_seed_values(input, table);
    if (values.size() != count)
        throw InputError(table + ": " + std::to_string(values.size()) + " seeds, " + std::to_string(count) +
                         " expected");
    const SeedSummary summary = summarize_seeds(values);
    return {
        {"seeds", std::to_string(summary.count)},
        {"mean", fixed(summary.mean)},
        {"sigma", fixed(summary.sigma)},
        {"mean_plus_3_sigma", fixed(summary.mean_plus_3_sigma)},
        {"worst_seed", summary.worst_seed},
        {"worst_value", fixed(summary.worst_value)},
    };
}

}  // namespace ashvel
