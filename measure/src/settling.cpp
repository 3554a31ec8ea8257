#include "ashvel/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <numeric>

namespace ashvel {

namespace {

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// Least-squares a and b of y = a + b z
void fit_line(const std::vector<double>& z, const std::vector<double>& y, double& a, double& b, double& residual)
{
    const double count = static_cast<double>(z.size());
    const double z_mean = std::accumulate(z.begin(), z.end(), 0.0) / count;
    const double y_mean = std::accumulate(y.begin(), y.end(), 0.0) / count;
    double szz = 0.0;
    double szy = 0.0;
    for (std::size_t i = 0; i < z.size(); ++i) {
        szz += (z[i] - z_mean) * (z[i] - z_mean);
        szy += (z[i] - z_mean) * (y[i] - y_mean);
    }
    b = szz > 0.0 ? szy / szz : 0.0;
    a = y_mean - b * z_mean;
    residual = 0.0;
    for (std::size_t i = 0; i < z.size(); ++i)
        residual += (y[i] - a - b * z[i]) * (y[i] - a - b * z[i]);
}

}  // namespace

Deviation step_deviation(const EdgeList& step_reference, const EdgeList& step_divider,
                         const EdgeList& base_reference, const EdgeList& base_divider)
{
    const std::vector<double> step_errors = phase_errors_ps(step_reference, step_divider);
    const std::vector<double> base_errors = phase_errors_ps(base_reference, base_divider);
    Deviation result;
    result.cycles = std::min(step_errors.size(), base_errors.size());
    if (result.cycles < 3)
        throw InputError(step_reference.origin + ": " + std::to_string(result.cycles) +
                         " detector edges in common with the run without the step, at least 3 are needed");
    result.first_ps = step_errors.front() - base_errors.front();
    result.last_ps = step_errors[result.cycles - 1] - base_errors[result.cycles - 1];
    if (std::abs(result.first_ps) < 0.01)
        throw InputError(step_reference.origin + ": the first error is within 0.01 ps of the run without the step, "
                         "so no step was applied");
    result.removed = (result.first_ps - result.last_ps) / result.first_ps;
    return result;
}

std::vector<double> cycle_means(const Trace& trace, const EdgeList& reference_in)
{
    require_edges(reference_in, 2, "the cycle means of " + trace.column);
    std::vector<double> means;
    std::size_t i = 0;
    for (std::size_t cycle = 0; cycle + 1 < reference_in.time.size(); ++cycle) {
        const double start = reference_in.time[cycle];
        const double stop = reference_in.time[cycle + 1];
        if (trace.time.empty() || trace.time.front() > start || trace.time.back() < stop)
            throw InputError(trace.path + ": " + trace.column + " does not span reference cycle " +
                             std::to_string(cycle));
        while (i + 1 < trace.time.size() && trace.time[i + 1] <= start)
            ++i;
        double area = 0.0;
        for (std::size_t k = i; k + 1 < trace.time.size() && trace.time[k] < stop; ++k) {
            const double t0 = std::max(trace.time[k], start);
            const double t1 = std::min(trace.time[k + 1], stop);
            if (t1 <= t0)
                continue;
            const double span = trace.time[k + 1] - trace.time[k];
            const auto at = [&](double t) {
                return trace.value[k] + (trace.value[k + 1] - trace.value[k]) * (t - trace.time[k]) / span;
            };
            area += 0.5 * (at(t0) + at(t1)) * (t1 - t0);
        }
        means.push_back(area / (stop - start));
    }
    return means;
}

double slope_per_cycle(const std::vector<double>& values)
{
    if (values.size() < 2)
        throw InputError("a slope needs at least 2 values, got " + std::to_string(values.size()));
    std::vector<double> index(values.size());
    std::iota(index.begin(), index.end(), 0.0);
    double a;
    double b;
    double residual;
    fit_line(index, values, a, b, residual);
    return b;
}

SlowModeFit fit_slow_mode(const std::vector<double>& errors_ps, const std::vector<double>& vctrl, std::size_t from,
                          ModeSignal signal)
{
    const std::size_t count = std::min(errors_ps.size(), vctrl.size());
    if (count < from + 8)
        throw InputError("the slow-mode fit needs at least 8 cycles from cycle " + std::to_string(from) + ", got " +
                         std::to_string(count > from ? count - from : 0));
    const std::vector<double> e(errors_ps.begin() + static_cast<std::ptrdiff_t>(from),
                                errors_ps.begin() + static_cast<std::ptrdiff_t>(count));
    const std::vector<double> v(vctrl.begin() + static_cast<std::ptrdiff_t>(from),
                                vctrl.begin() + static_cast<std::ptrdiff_t>(count));

    // The ratio a cycle comes from one signal, over a grid fine in the time constant, and the other
    // takes the same ratio. In fallback the errors carry the mode cleanly while vctrl hardly moves, and
    // with injection on vctrl carries it.
    const std::vector<double>& carrier = signal == ModeSignal::errors ? e : v;
    const double carrier_mean = std::accumulate(carrier.begin(), carrier.end(), 0.0) / static_cast<double>(carrier.size());
    if (std::all_of(carrier.begin(), carrier.end(), [&](double value) { return value == carrier_mean; }))
        throw InputError(std::string(signal == ModeSignal::errors ? "the errors do" : "vctrl does") +
                         " not move, so there is no slow mode to fit");

    SlowModeFit best;
    double best_residual = std::numeric_limits<double>::infinity();
    for (double tau = 2.0; tau <= 20000.0; tau *= 1.01) {
        const double ratio = std::exp(-1.0 / tau);
        std::vector<double> z(e.size());
        for (std::size_t k = 0; k < z.size(); ++k)
            z[k] = std::pow(ratio, static_cast<double>(k));
        double a_e, b_e, residual_e, a_v, b_v, residual_v;
        fit_line(z, e, a_e, b_e, residual_e);
        fit_line(z, v, a_v, b_v, residual_v);
        const double residual = signal == ModeSignal::errors ? residual_e : residual_v;
        if (residual < best_residual) {
            best_residual = residual;
            best.final_error_ps = a_e;
            best.final_vctrl = a_v;
            best.ratio = ratio;
            best.tau_cycles = tau;
        }
    }
    if (best.tau_cycles >= 19000.0)
        throw InputError(std::string(signal == ModeSignal::errors ? "the errors show" : "vctrl shows") +
                         " no slow mode within 20000 cycles");
    best.cycles = e.size();
    return best;
}

InjectionSettling decide_injection_settled(const EdgeList& reference_in, const EdgeList& reference,
                                           const EdgeList& divider, const std::vector<double>& vctrl_means,
                                           const LockOptions& options, std::optional<double> fallback_ps,
                                           double error_ps, double rate_v)
{
    if (!(error_ps > 0.0) || !(rate_v > 0.0))
        throw InputError("the injection settling rule needs a positive error window and vctrl rate, got " +
                         number_text(error_ps) + " ps and " + number_text(rate_v) + " V");
    InjectionSettling result;
    result.halves = decide_settling(reference_in, reference, divider, options);
    if (vctrl_means.size() < options.settle_cycles)
        throw InputError("the vctrl rate needs " + std::to_string(options.settle_cycles) + " cycle means, got " +
                         std::to_string(vctrl_means.size()));
    result.vctrl_rate = slope_per_cycle(std::vector<double>(
        vctrl_means.end() - static_cast<std::ptrdiff_t>(options.settle_cycles), vctrl_means.end()));
    result.settled = result.halves.settled && result.halves.phase_ok && std::abs(result.vctrl_rate) < rate_v;
    if (fallback_ps) {
        result.error_gap_ps = result.halves.mean_ps - *fallback_ps;
        result.settled = result.settled && std::abs(result.error_gap_ps) <= error_ps;
    }
    return result;
}

double law_ghz(const std::vector<LawPoint>& law, double vctrl)
{
    if (law.size() < 2)
        throw InputError("a law needs at least 2 points, got " + std::to_string(law.size()));
    for (std::size_t i = 0; i + 1 < law.size(); ++i)
        if (vctrl >= law[i].vctrl && vctrl <= law[i + 1].vctrl)
            return law[i].ghz + (law[i + 1].ghz - law[i].ghz) * (vctrl - law[i].vctrl) / (law[i + 1].vctrl - law[i].vctrl);
    throw InputError("vctrl " + number_text(vctrl) + " V lies outside the law's span " + number_text(law.front().vctrl) +
                     " to " + number_text(law.back().vctrl) + " V");
}

RingLaw ring_law(const std::vector<LawPoint>& shape, const std::vector<LawPoint>& core, double target_ghz, double near)
{
    const auto rising = [](const std::vector<LawPoint>& points, const std::string& what) {
        for (std::size_t i = 0; i + 1 < points.size(); ++i)
            if (!(points[i + 1].vctrl > points[i].vctrl) || !(points[i + 1].ghz > points[i].ghz))
                throw InputError(what + " does not rise with vctrl between " + number_text(points[i].vctrl) + " and " +
                                 number_text(points[i + 1].vctrl) + " V");
    };
    if (shape.size() < 3 || core.empty())
        throw InputError("the ring law needs at least 3 shape points and 1 core point, got " +
                         std::to_string(shape.size()) + " and " + std::to_string(core.size()));
    rising(shape, "the ring's shape");

    RingLaw law;
    double sum = 0.0;
    for (const LawPoint& point : core)
        sum += point.ghz / law_ghz(shape, point.vctrl);
    law.scale = sum / static_cast<double>(core.size());

    for (const LawPoint& point : shape) {
        const bool covered = std::any_of(core.begin(), core.end(),
                                         [&](const LawPoint& own) { return std::abs(own.vctrl - point.vctrl) < near; });
        if (!covered)
            law.points.push_back({point.vctrl, point.ghz * law.scale});
    }
    law.points.insert(law.points.end(), core.begin(), core.end());
    std::sort(law.points.begin(), law.points.end(),
              [](const LawPoint& a, const LawPoint& b) { return a.vctrl < b.vctrl; });
    rising(law.points, "the ring law");

    for (std::size_t i = 0; i + 1 < law.points.size(); ++i) {
        const LawPoint& a = law.points[i];
        const LawPoint& b = law.points[i + 1];
        if ((a.ghz - target_ghz) * (b.ghz - target_ghz) <= 0.0) {
            law.lock_vctrl = a.vctrl + (target_ghz - a.ghz) * (b.vctrl - a.vctrl) / (b.ghz - a.ghz);
            return law;
        }
    }
    throw InputError("the ring law does not reach " + number_text(target_ghz) + " GHz between " +
                     number_text(law.points.front().ghz) + " and " + number_text(law.points.back().ghz) + " GHz");
}

}  // namespace ashvel
