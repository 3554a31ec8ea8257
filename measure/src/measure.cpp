#include "ashvel/measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <iterator>
#include <numeric>

namespace ashvel {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

std::string format_value(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// Least-squares slope of y against x.
double fitted_slope(const std::vector<double>& x, const std::vector<double>& y)
{
    const double count = static_cast<double>(x.size());
    const double x_mean = std::accumulate(x.begin(), x.end(), 0.0) / count;
    const double y_mean = std::accumulate(y.begin(), y.end(), 0.0) / count;
    double sxy = 0.0;
    double sxx = 0.0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        sxy += (x[i] - x_mean) * (y[i] - y_mean);
        sxx += (x[i] - x_mean) * (x[i] - x_mean);
    }
    return sxy / sxx;
}

// Index range of edges inside [start, stop).
std::pair<std::size_t, std::size_t> edges_within(const std::vector<double>& edges, double start, double stop)
{
    const auto first = std::lower_bound(edges.begin(), edges.end(), start);
    const auto last = std::lower_bound(edges.begin(), edges.end(), stop);
    return {static_cast<std::size_t>(first - edges.begin()), static_cast<std::size_t>(last - edges.begin())};
}

}  // namespace

// EDGES

EdgeList find_edges(const Trace& trace, double threshold, Slope slope)
{
    EdgeList edges;
    const bool rising = slope == Slope::rising;
    edges.origin = trace.path;
    if (!trace.line.empty())
        edges.origin += ":" + std::to_string(trace.line.front()) + "-" + std::to_string(trace.line.back());
    edges.origin += ": " + std::string(rising ? "rising" : "falling") + " edges of " + trace.column + " at " +
                    format_value(threshold) + " V";

    const std::vector<double>& t = trace.time;
    const std::vector<double>& v = trace.value;
    for (std::size_t i = 1; i < v.size(); ++i) {
        const bool was_high = v[i - 1] >= threshold;
        const bool is_high = v[i] >= threshold;
        if (was_high == is_high || is_high != rising)
            continue;
        edges.time.push_back(t[i - 1] + (threshold - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]));
    }
    return edges;
}

void require_edges(const EdgeList& edges, std::size_t count, const std::string& purpose)
{
    if (edges.time.size() < count)
        throw InputError(edges.origin + ": found " + std::to_string(edges.time.size()) + ", " + purpose +
                         " needs at least " + std::to_string(count));
}

// DETECTOR WINDOW

EdgeList window_edges(const EdgeList& reference, double from)
{
    EdgeList window{{}, reference.origin + " from " + format_value(from) + " s"};
    std::copy_if(reference.time.begin(), reference.time.end(), std::back_inserter(window.time),
                 [&](double edge) { return edge >= from; });
    if (window.time.size() < 3)
        return window;

    std::vector<double> gaps;
    for (std::size_t i = 1; i < window.time.size(); ++i)
        gaps.push_back(window.time[i] - window.time[i - 1]);
    std::vector<double> sorted = gaps;
    std::nth_element(sorted.begin(), sorted.begin() + static_cast<std::ptrdiff_t>(sorted.size() / 2), sorted.end());
    const double period = sorted[sorted.size() / 2];
    for (std::size_t i = 0; i < gaps.size(); ++i) {
        if (gaps[i] >= 1.5 * period || gaps[i] <= 0.5 * period)
            throw InputError(window.origin + ": edges at " + format_value(window.time[i]) + " and " +
                             format_value(window.time[i + 1]) + " s are " + format_value(gaps[i] / period) +
                             " periods apart, so an edge is " + (gaps[i] >= 1.5 * period ? "missing" : "extra") +
                             " inside the window");
    }
    return window;
}

// PERIOD, FREQUENCY AND DUTY

std::vector<double> periods(const EdgeList& rising, std::size_t skip)
{
    require_edges(rising, skip + 2, "the period after " + std::to_string(skip) + " skipped edges");
    std::vector<double> result;
    for (std::size_t i = skip + 1; i < rising.time.size(); ++i)
        result.push_back(rising.time[i] - rising.time[i - 1]);
    return result;
}

double mean_frequency(const EdgeList& rising, std::size_t skip)
{
    require_edges(rising, skip + 2, "the frequency after " + std::to_string(skip) + " skipped edges");
    const std::vector<double>& t = rising.time;
    return static_cast<double>(t.size() - 1 - skip) / (t.back() - t[skip]);
}

double duty_cycle_pct(const EdgeList& rising, const EdgeList& falling, std::size_t skip)
{
    require_edges(rising, skip + 2, "the duty cycle after " + std::to_string(skip) + " skipped edges");
    const std::vector<double>& r = rising.time;
    const std::vector<double>& f = falling.time;
    double high = 0.0;
    for (std::size_t i = skip; i + 1 < r.size(); ++i) {
        const auto fall = std::upper_bound(f.begin(), f.end(), r[i]);
        if (fall == f.end() || *fall >= r[i + 1])
            throw InputError(falling.origin + ": no falling edge between the rising edges at " +
                             format_value(r[i]) + " s and " + format_value(r[i + 1]) + " s");
        high += *fall - r[i];
    }
    return 100.0 * high / (r.back() - r[skip]);
}

// CYCLE COUNTS AND PHASE ERROR

std::vector<int> counts_per_cycle(const EdgeList& reference, const EdgeList& output)
{
    require_edges(reference, 2, "a cycle count");
    const std::vector<double>& r = reference.time;
    const std::vector<double>& o = output.time;

    // A window edge on the reference edge itself miscounts whenever an output edge drifts across
    // it, as after a phase step. Every window is moved back to half an output period from the
    // output edges near the last reference edge, and never past that reference edge.
    double shift = 0.0;
    if (o.size() >= 2) {
        std::vector<double> spacing = periods(output, 0);
        const auto middle = spacing.begin() + static_cast<std::ptrdiff_t>(spacing.size() / 2);
        std::nth_element(spacing.begin(), middle, spacing.end());
        const double period = *middle;
        const auto after = std::lower_bound(o.begin(), o.end(), r.back());
        const double offset = ((after == o.end()) ? o.back() : *after) - period / 2 - r.back();
        if (period > 0.0)
            shift = offset - period * (std::floor(offset / period) + 1.0);
    }

    std::vector<int> counts;
    for (std::size_t i = 0; i + 1 < r.size(); ++i) {
        const auto range = edges_within(o, r[i] + shift, r[i + 1] + shift);
        counts.push_back(static_cast<int>(range.second - range.first));
    }
    return counts;
}

std::vector<double> phase_errors_ps(const EdgeList& reference, const EdgeList& divider)
{
    require_edges(reference, 1, "the phase error");
    require_edges(divider, 1, "the phase error");
    const std::vector<double>& d = divider.time;
    std::vector<double> errors;
    for (double edge : reference.time) {
        const auto after = std::lower_bound(d.begin(), d.end(), edge);
        double nearest;
        if (after == d.end())
            nearest = d.back();
        else if (after == d.begin())
            nearest = *after;
        else
            nearest = (*after - edge < edge - *(after - 1)) ? *after : *(after - 1);
        errors.push_back((nearest - edge) / ps);
    }
    return errors;
}

// LOCK DECISION

namespace {

// Detector errors of the reference edges that fall in the last `cycles` cycles of reference_in. The
// detector reference lags reference_in by its buffer, so the window is taken on reference_in and is
// half open.
std::vector<double> last_errors_ps(const EdgeList& reference_in, const EdgeList& reference, const EdgeList& divider,
                                   std::size_t cycles)
{
    const std::vector<double>& r = reference_in.time;
    const double start = r[r.size() - 1 - cycles];
    const double stop = r.back();
    const std::vector<double> errors = phase_errors_ps(reference, divider);
    std::vector<double> window;
    for (std::size_t i = 0; i < reference.time.size(); ++i)
        if (reference.time[i] >= start && reference.time[i] < stop)
            window.push_back(errors[i]);
    if (window.size() < cycles)
        throw InputError(reference.origin + ": found " + std::to_string(window.size()) + " inside the last " +
                         std::to_string(cycles) + " cycles of the reference input, one a cycle is needed");
    return window;
}

double mean_of(std::vector<double>::const_iterator first, std::vector<double>::const_iterator last)
{
    return std::accumulate(first, last, 0.0) / static_cast<double>(last - first);
}

}  // namespace

LockResult decide_settling(const EdgeList& reference_in, const EdgeList& reference, const EdgeList& divider,
                           const LockOptions& options)
{
    if (options.cycles == 0 || options.settle_cycles < 2)
        throw InputError("the lock window needs at least 1 cycle and the settling rule at least 2");
    const std::size_t needed = std::max(options.cycles, options.settle_cycles);
    require_edges(reference_in, needed + 1, "the lock decision over " + std::to_string(needed) + " cycles");
    LockResult result;

    result.window_errors_ps = last_errors_ps(reference_in, reference, divider, options.cycles);
    const std::vector<double>& window = result.window_errors_ps;
    result.mean_ps = mean_of(window.begin(), window.end());
    const auto [lowest, highest] = std::minmax_element(window.begin(), window.end());
    result.span_ps = *highest - *lowest;
    result.deviation_ps = std::max(*highest - result.mean_ps, result.mean_ps - *lowest);
    result.phase_ok = result.deviation_ps <= options.window_ps;

    const std::vector<double> settle = last_errors_ps(reference_in, reference, divider, options.settle_cycles);
    const auto middle = settle.begin() + static_cast<std::ptrdiff_t>(settle.size() / 2);
    result.first_half_ps = mean_of(settle.begin(), middle);
    result.second_half_ps = mean_of(middle, settle.end());
    result.settled = std::abs(result.first_half_ps - result.second_half_ps) <= options.settle_ps;
    return result;
}

LockResult decide_lock(const EdgeList& reference_in, const EdgeList& output,
                       const EdgeList& reference, const EdgeList& divider,
                       const LockOptions& options)
{
    LockResult result = decide_settling(reference_in, reference, divider, options);
    const std::vector<int> counts = counts_per_cycle(reference_in, output);
    result.last_counts.assign(counts.end() - static_cast<std::ptrdiff_t>(options.cycles), counts.end());
    result.counts_ok = std::all_of(result.last_counts.begin(), result.last_counts.end(),
                                   [&](int count) { return count == options.n; });
    result.locked = result.counts_ok && result.phase_ok && result.settled;
    return result;
}

// PHASE STEP FROM LOCK

StepResult decide_step(const LoopRun& stepped, const LoopRun& against, int n, double applied_ps,
                       std::optional<double> model_removed)
{
    if (!(std::abs(applied_ps) >= 0.01))
        throw InputError("the applied step must be at least 0.01 ps in size");
    StepResult result;
    std::vector<int> counts;
    for (const LoopRun* run : {&stepped, &against}) {
        require_edges(run->reference_in, 3, "the phase step check");
        const std::vector<int> run_counts = counts_per_cycle(run->reference_in, run->output);
        counts.insert(counts.end(), run_counts.begin(), run_counts.end());
    }
    result.counts_ok = std::all_of(counts.begin(), counts.end(), [&](int count) { return count == n; });
    const auto [fewest, most] = std::minmax_element(counts.begin(), counts.end());
    result.count_least = *fewest;
    result.count_most = *most;

    const std::vector<double> step_errors = phase_errors_ps(stepped.reference, stepped.divider);
    const std::vector<double> base_errors = phase_errors_ps(against.reference, against.divider);
    result.cycles = std::min(step_errors.size(), base_errors.size());
    if (result.cycles < 3)
        throw InputError(stepped.reference.origin + ": " + std::to_string(result.cycles) +
                         " detector edges in common with the run without the step, the check needs at least 3");
    std::vector<double> deviation(result.cycles);
    for (std::size_t k = 0; k < result.cycles; ++k)
        deviation[k] = step_errors[k] - base_errors[k];

    result.first_deviation_ps = deviation.front();
    result.last_deviation_ps = deviation.back();
    if (std::abs(result.first_deviation_ps) < 0.01)
        throw InputError(stepped.reference.origin + ": the first error is within 0.01 ps of the run without the step, "
                         "so no step was applied");
    result.first_shrink = (applied_ps - deviation[0]) / applied_ps;
    result.removed = (deviation.front() - deviation.back()) / deviation.front();
    result.corrected = result.removed > 0.0 && result.removed < 2.0;
    if (model_removed) {
        if (!(*model_removed > 0.0))
            throw InputError("the phase model removes " + format_value(*model_removed) +
                             " of the step, so no correction can be asked of the transistors");
        result.corrected = result.corrected && result.removed >= 0.5 * *model_removed;
    }
    return result;
}

// INJECTION STRENGTH

InjectionFit fit_injection(const std::vector<double>& errors_ps)
{
    if (errors_ps.size() < 4)
        throw InputError("the injection fit needs at least 4 detector errors, got " + std::to_string(errors_ps.size()));

    // Successive differences fall by (1 - beta) each cycle
    std::vector<double> step;
    for (std::size_t k = 1; k < errors_ps.size(); ++k)
        step.push_back(errors_ps[k] - errors_ps[k - 1]);
    double product = 0.0;
    double square = 0.0;
    for (std::size_t k = 1; k < step.size(); ++k) {
        product += step[k] * step[k - 1];
        square += step[k - 1] * step[k - 1];
    }
    if (!(square > 0.0))
        throw InputError("the detector errors do not move, so the injection strength is undefined");
    const double ratio = product / square;
    if (!(ratio > -1.0 && ratio < 1.0))
        throw InputError("the detector errors do not converge (ratio " + format_value(ratio) + " a cycle)");

    InjectionFit fit;
    fit.beta = 1.0 - ratio;
    fit.steady_ps = errors_ps.back() + step.back() * ratio / (1.0 - ratio);
    fit.cycles = errors_ps.size();
    return fit;
}

// INJECTION ACTING

double first_cycle_shrink(const EdgeList& reference, const EdgeList& divider)
{
    require_edges(reference, 2, "the first-cycle shrink");
    const std::vector<double> errors = phase_errors_ps(reference, divider);
    if (errors[0] == 0.0)
        throw InputError(reference.origin + ": the first phase error is zero, so the shrink is undefined");
    return (errors[0] - errors[1]) / errors[0];
}

ActingResult injection_acting(const EdgeList& injection_reference, const EdgeList& injection_divider,
                              const EdgeList& pump_reference, const EdgeList& pump_divider,
                              double margin)
{
    ActingResult result;
    result.shrink_injection = first_cycle_shrink(injection_reference, injection_divider);
    result.shrink_pump = first_cycle_shrink(pump_reference, pump_divider);
    result.acting = result.shrink_injection - result.shrink_pump >= margin;
    return result;
}

// REFERENCE SPUR

SpurResult measure_spur(const EdgeList& reference_in, const EdgeList& output,
                        double fref, std::size_t window_periods)
{
    if (window_periods < 2)
        throw InputError("the spur window needs at least 2 reference periods");
    if (!(fref > 0.0))
        throw InputError("the reference frequency must be positive");
    require_edges(reference_in, window_periods + 1, "the spur over " + std::to_string(window_periods) + " periods");

    const std::vector<double>& r = reference_in.time;
    const std::size_t first_cycle = r.size() - 1 - window_periods;
    const auto range = edges_within(output.time, r[first_cycle], r.back());
    std::vector<double> t(output.time.begin() + static_cast<std::ptrdiff_t>(range.first),
                          output.time.begin() + static_cast<std::ptrdiff_t>(range.second));

    // Straight-line fit t = a + k*T and the deviation from it
    std::vector<double> k(t.size());
    std::iota(k.begin(), k.end(), 0.0);
    if (t.size() < 2 * window_periods)
        throw InputError(output.origin + ": found " + std::to_string(t.size()) + " in the last " +
                         std::to_string(window_periods) + " reference periods, the spur needs at least 2 a period");
    const double period = fitted_slope(k, t);
    const double offset = std::accumulate(t.begin(), t.end(), 0.0) / static_cast<double>(t.size()) -
                          period * static_cast<double>(t.size() - 1) / 2.0;
    std::vector<double> deviation(t.size());
    for (std::size_t i = 0; i < t.size(); ++i)
        deviation[i] = t[i] - (offset + k[i] * period);

    // Component at fref
    std::complex<double> sum = 0.0;
    for (std::size_t i = 0; i < t.size(); ++i)
        sum += deviation[i] * std::polar(1.0, -2.0 * pi * fref * t[i]);
    SpurResult result;
    result.output_period = period;
    result.amplitude = 2.0 / static_cast<double>(t.size()) * std::abs(sum);
    result.spur_dbc = 20.0 * std::log10(pi * result.amplitude / period);

    // Drift per reference cycle and the settling rule
    std::vector<double> drift;
    for (std::size_t cycle = first_cycle; cycle + 1 < r.size(); ++cycle) {
        const auto edges = edges_within(t, r[cycle], r[cycle + 1]);
        if (edges.second - edges.first < 2)
            throw InputError(output.origin + ": fewer than 2 in the reference cycle from " +
                             format_value(r[cycle]) + " s, so its drift is undefined");
        const std::vector<double> x(t.begin() + static_cast<std::ptrdiff_t>(edges.first),
                                    t.begin() + static_cast<std::ptrdiff_t>(edges.second));
        const std::vector<double> y(deviation.begin() + static_cast<std::ptrdiff_t>(edges.first),
                                    deviation.begin() + static_cast<std::ptrdiff_t>(edges.second));
        drift.push_back(fitted_slope(x, y) / fref);
    }
    const std::size_t half = drift.size() / 2;
    result.drift_first = std::accumulate(drift.begin(), drift.begin() + static_cast<std::ptrdiff_t>(half), 0.0) /
                         static_cast<double>(half);
    result.drift_second = std::accumulate(drift.begin() + static_cast<std::ptrdiff_t>(half), drift.end(), 0.0) /
                          static_cast<double>(drift.size() - half);
    result.settled = std::abs(result.drift_first - result.drift_second) <
                     0.1 * std::max(std::abs(result.drift_first), std::abs(result.drift_second));
    return result;
}

}  // namespace ashvel
