#include "ashvel/placement.hpp"

#include "ashvel/measure.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace ashvel {

namespace {

// Rows of exactly `columns` numbers
std::vector<std::vector<double>> number_rows(const std::string& text, const std::string& path, std::size_t columns)
{
    std::istringstream input(text);
    return parse_rows(input, path, columns, true);
}

std::string number_text(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

// SECANT

std::vector<SecantPoint> parse_secant_points(const std::string& text, const std::string& path)
{
    std::vector<SecantPoint> points;
    for (const auto& row : number_rows(text, path, 2))
        points.push_back({row[0], row[1]});
    if (points.size() != 2)
        throw InputError(path + ": expected two points, found " + std::to_string(points.size()));
    return points;
}

Secant secant_vctrl(const SecantPoint& first, const SecantPoint& second, double target)
{
    if (second.error == first.error)
        return {second.vctrl, true};
    const double slope = (second.vctrl - first.vctrl) / (second.error - first.error);
    return {second.vctrl - (second.error - target) * slope, false};
}

// HELD RUNS

HeldStart held_start(double lock_vctrl, double lock_error_ps, double below_vctrl, double below_error_ps,
                     double fallback_ps)
{
    if (below_error_ps == lock_error_ps)
        throw InputError("the held runs at " + number_text(lock_vctrl) + " and " + number_text(below_vctrl) +
                         " V give the same error, " + number_text(lock_error_ps) + " ps");
    HeldStart start;
    start.slope_v_per_ps = (below_vctrl - lock_vctrl) / (below_error_ps - lock_error_ps);
    start.start_vctrl = lock_vctrl + (fallback_ps - lock_error_ps) * start.slope_v_per_ps;
    return start;
}

// PHASE MODEL FIT

std::vector<FitPass> parse_fit_passes(const std::string& text, const std::string& path)
{
    std::vector<FitPass> passes;
    for (const auto& row : number_rows(text, path, 5)) {
        if (row[0] != std::floor(row[0]) || std::abs(row[0]) > 1e9)
            throw InputError(path + ": pass " + number_text(row[0]) + " is not a whole number");
        passes.push_back({static_cast<long long>(row[0]), row[1], row[2], row[3], row[4]});
    }
    if (passes.empty())
        throw InputError(path + ": no fit passes");
    return passes;
}

FitStep next_fit_step(const std::vector<FitPass>& passes, const FitTarget& target)
{
    if (passes.empty())
        throw InputError("no fit passes");
    if (!(target.beta > 0.0))
        throw InputError("the target beta " + number_text(target.beta) + " is not positive");
    for (const FitPass& pass : passes)
        if (!(pass.correction > 0.0))
            throw InputError("pass " + std::to_string(pass.pass) + " has correction " + number_text(pass.correction) +
                             ", which is not positive");
    const FitPass& last = passes.back();
    if (!(last.beta > 0.0))
        throw InputError("the last pass (" + std::to_string(last.pass) + ") has beta " + number_text(last.beta) +
                         ", which is not positive");

    FitStep step;
    const double ratio = last.beta / target.beta;
    step.close = ratio > 0.95 && ratio < 1.05 && std::abs(last.steady_ps - target.steady_ps) < 2.5;

    // Correction scaled by the beta ratio, or from the log-log secant when its slope is plausible
    step.next_correction = last.correction * target.beta / last.beta;
    if (passes.size() >= 2) {
        const FitPass& before = passes[passes.size() - 2];
        if (before.beta > 0.0 && before.beta != last.beta && before.correction != last.correction) {
            const double slope = (std::log(last.beta) - std::log(before.beta)) /
                                 (std::log(last.correction) - std::log(before.correction));
            if (slope > 0.3 && slope < 5.0) {
                step.next_correction =
                    std::exp(std::log(last.correction) + (std::log(target.beta) - std::log(last.beta)) / slope);
                step.by_secant = true;
            }
        }
    }

    step.next_divider_phase = last.divider_phase + (target.steady_ps - last.steady_ps) * 1e-12 * target.frequency_hz;

    // Nearest beta in relative terms, the first of equals
    double nearest = std::abs(passes[0].beta / target.beta - 1.0);
    for (std::size_t i = 1; i < passes.size(); ++i) {
        const double distance = std::abs(passes[i].beta / target.beta - 1.0);
        if (distance < nearest) {
            nearest = distance;
            step.best = i;
        }
    }
    return step;
}

// DIVIDER EDGE

double scaled_edge_s(double edge_s, double from_hz, double to_hz)
{
    if (!(from_hz > 0.0) || !(to_hz > 0.0))
        throw InputError("frequencies must be positive, got " + number_text(from_hz) + " and " + number_text(to_hz) +
                         " Hz");
    return edge_s * from_hz / to_hz;
}

// BAND SEARCH

int next_band(const BandRun& current, double target_ghz, int neighbour, const std::optional<BandRun>& previous)
{
    const auto check = [](const BandRun& run) {
        if (run.band < 0 || run.band > last_band)
            throw InputError("band " + std::to_string(run.band) + " is outside 0 to " + std::to_string(last_band));
        if (!(run.ghz > 0.0))
            throw InputError("band " + std::to_string(run.band) + " has frequency " + number_text(run.ghz) +
                             " GHz, which is not positive");
    };
    check(current);
    if (previous)
        check(*previous);
    if (!(target_ghz > 0.0))
        throw InputError("the target " + number_text(target_ghz) + " GHz is not positive");

    double slope = default_period_slope_ns;
    if (previous && previous->band != current.band) {
        const double measured =
            (1.0 / previous->ghz - 1.0 / current.ghz) / static_cast<double>(previous->band - current.band);
        if (measured > 0.0)
            slope = measured;
    }

    // Rounded half away from zero and clamped as a double, since a flat slope can throw the guess far off
    double guess = std::round(current.band + (1.0 / target_ghz - 1.0 / current.ghz) / slope);
    if (guess == current.band)
        guess = neighbour;
    return static_cast<int>(std::clamp(guess, 0.0, static_cast<double>(last_band)));
}

}  // namespace ashvel
