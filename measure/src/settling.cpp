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

Agreement step_agreement(const std::vector<double>& transistor_step, const std::vector<double>& transistor_base,
                         const std::vector<double>& model_step, const std::vector<double>& model_base,
                         double applied_ps)
{
    if (!(applied_ps > 0.0))
        throw InputError("the step comparison needs a positive applied step, got " + number_text(applied_ps) + " ps");
    Agreement result;
    result.cycles = std::min({transistor_step.size(), transistor_base.size(), model_step.size(), model_base.size()});
    if (result.cycles < 3)
        throw InputError(std::to_string(result.cycles) +
                         " detector edges in common between the transistor and model runs, at least 3 are needed");
    for (std::size_t k = 0; k < result.cycles; ++k) {
        const double gap = std::abs((transistor_step[k] - transistor_base[k]) - (model_step[k] - model_base[k]));
        if (gap > result.largest_ps) {
            result.largest_ps = gap;
            result.worst_cycle = k;
        }
    }
    result.share = result.largest_ps / applied_ps;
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

FixedPoint fit_fixed_point(const std::vector<double>& errors_ps, const std::vector<double>& vctrl, std::size_t from)
{
    const std::size_t count = std::min(errors_ps.size(), vctrl.size());
    if (count < from + 8)
        throw InputError("the fixed-point fit needs at least 8 cycles from cycle " + std::to_string(from) + ", got " +
                         std::to_string(count > from ? count - from : 0));

    // States in ps and mV about their means, for a well-conditioned solve
    double e_mean = 0.0;
    double v_mean = 0.0;
    for (std::size_t k = from; k < count; ++k) {
        e_mean += errors_ps[k];
        v_mean += vctrl[k];
    }
    e_mean /= static_cast<double>(count - from);
    v_mean /= static_cast<double>(count - from);
    const auto e = [&](std::size_t k) { return errors_ps[k] - e_mean; };
    const auto v = [&](std::size_t k) { return (vctrl[k] - v_mean) * 1e3; };

    // A state that hardly moves (0.1 uV, 1 fs) carries no dynamics, and the other is fitted alone
    const auto [e_low, e_high] = std::minmax_element(errors_ps.begin() + static_cast<std::ptrdiff_t>(from),
                                                     errors_ps.begin() + static_cast<std::ptrdiff_t>(count));
    const auto [v_low, v_high] = std::minmax_element(vctrl.begin() + static_cast<std::ptrdiff_t>(from),
                                                     vctrl.begin() + static_cast<std::ptrdiff_t>(count));
    const bool e_still = *e_high - *e_low < 1e-3;
    const bool v_still = *v_high - *v_low < 1e-7;
    if (e_still && v_still)
        throw InputError("the errors and vctrl do not move, so no fixed point can be fitted");
    if (e_still || v_still) {
        const auto state = [&](std::size_t k) { return v_still ? e(k) : v(k); };
        double sx = 0.0, sy = 0.0, sxx = 0.0, sxy = 0.0;
        const double n = static_cast<double>(count - from - 1);
        for (std::size_t k = from; k + 1 < count; ++k) {
            sx += state(k);
            sy += state(k + 1);
            sxx += state(k) * state(k);
            sxy += state(k) * state(k + 1);
        }
        const double a = (n * sxy - sx * sy) / (n * sxx - sx * sx);
        const double b = (sy - a * sx) / n;
        if (!(std::abs(a) < 1.0))
            throw InputError("the fitted dynamics grow (ratio " + number_text(a) + "), so the run shows no fixed point");
        FixedPoint point;
        point.error_ps = e_mean + (v_still ? b / (1.0 - a) : 0.0);
        point.vctrl = v_mean + (v_still ? 0.0 : b / (1.0 - a) * 1e-3);
        point.slowest = std::abs(a);
        point.tau_cycles = -1.0 / std::log(point.slowest);
        point.cycles = count - from;
        return point;
    }

    // Normal equations for [e_k, v_k, 1] -> e_k+1 and v_k+1
    double m[3][3] = {};
    double r_e[3] = {};
    double r_v[3] = {};
    for (std::size_t k = from; k + 1 < count; ++k) {
        const double x[3] = {e(k), v(k), 1.0};
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j)
                m[i][j] += x[i] * x[j];
            r_e[i] += x[i] * e(k + 1);
            r_v[i] += x[i] * v(k + 1);
        }
    }
    const auto solve3 = [&](const double rhs[3], double out[3]) {
        double a[3][4];
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j)
                a[i][j] = m[i][j];
            a[i][3] = rhs[i];
        }
        for (int column = 0; column < 3; ++column) {
            int pivot = column;
            for (int row = column + 1; row < 3; ++row)
                if (std::abs(a[row][column]) > std::abs(a[pivot][column]))
                    pivot = row;
            if (!(std::abs(a[pivot][column]) > 1e-18))
                throw InputError("the errors and vctrl do not move independently, so no fixed point can be fitted");
            for (int j = 0; j < 4; ++j)
                std::swap(a[column][j], a[pivot][j]);
            for (int row = 0; row < 3; ++row) {
                if (row == column)
                    continue;
                const double factor = a[row][column] / a[column][column];
                for (int j = column; j < 4; ++j)
                    a[row][j] -= factor * a[column][j];
            }
        }
        for (int i = 0; i < 3; ++i)
            out[i] = a[i][3] / a[i][i];
    };
    double row_e[3];
    double row_v[3];
    solve3(r_e, row_e);
    solve3(r_v, row_v);

    // (I - A) x = b
    const double a11 = 1.0 - row_e[0];
    const double a12 = -row_e[1];
    const double a21 = -row_v[0];
    const double a22 = 1.0 - row_v[1];
    const double determinant = a11 * a22 - a12 * a21;
    if (!(std::abs(determinant) > 1e-12))
        throw InputError("the fitted dynamics have a pole at one, so the run shows no fixed point");
    FixedPoint point;
    point.error_ps = e_mean + (row_e[2] * a22 - a12 * row_v[2]) / determinant;
    point.vctrl = v_mean + (a11 * row_v[2] - a21 * row_e[2]) / determinant * 1e-3;

    // Eigenvalues of A
    const double trace = row_e[0] + row_v[1];
    const double product = row_e[0] * row_v[1] - row_e[1] * row_v[0];
    const double discriminant = trace * trace / 4.0 - product;
    point.slowest = discriminant >= 0.0 ? std::max(std::abs(trace / 2.0 + std::sqrt(discriminant)),
                                                   std::abs(trace / 2.0 - std::sqrt(discriminant)))
                                        : std::sqrt(product);
    if (!(point.slowest < 1.0))
        throw InputError("the fitted dynamics grow (largest eigenvalue " + number_text(point.slowest) +
                         "), so the run shows no fixed point");
    point.tau_cycles = -1.0 / std::log(point.slowest);
    point.cycles = count - from;
    return point;
}

}  // namespace ashvel
