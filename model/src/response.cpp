#include "ashvel_model/response.hpp"

#include <string>

#include "ashvel_model/injector.hpp"
#include "ashvel_model/loop.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

namespace ashvel_model {

namespace {

constexpr double pi = 3.14159265358979323846;

// Amplitude of every source, each about 0.2 ps of timing at the detector
constexpr double timing_amplitude_s = 0.2e-12;
constexpr double current_amplitude_a = 1e-9;

constexpr long shortest_window = 256;
constexpr long fallback_settle_cycles = 1500;
constexpr long settle_cycles_per_slow_mode = 8;

struct Window {
    long cycles;
    double omega;
};

// A whole number of periods, at least shortest_window reference cycles long. Above the lowest offsets
// the window is chosen from up to four times that length so that the offset moves least (a few parts
// in 1e5) to the nearest frequency with an exact window.
Window window_for(double offset_hz, double period_s)
{
    const double per_cycle = offset_hz * period_s;
    if (per_cycle * shortest_window <= 1) {
        const long cycles = std::lround(1 / per_cycle);
        return {cycles, 2 * pi / (static_cast<double>(cycles) * period_s)};
    }
    long best_cycles = shortest_window, best_periods = 1;
    double best_miss = 1;
    for (long cycles = shortest_window; cycles <= 4 * shortest_window; ++cycles) {
        const long periods = std::max(1L, std::lround(per_cycle * static_cast<double>(cycles)));
        const double miss = std::fabs(static_cast<double>(periods) / static_cast<double>(cycles) - per_cycle);
        if (miss < best_miss) {
            best_miss = miss;
            best_cycles = cycles;
            best_periods = periods;
        }
    }
    return {best_cycles, 2 * pi * static_cast<double>(best_periods) / (static_cast<double>(best_cycles) * period_s)};
}

std::vector<Source> sources()
{
    return {Source::ring, Source::ref_inj, Source::ref_pfd, Source::div_pfd, Source::pump, Source::resistor1,
            Source::resistor2};
}

double amplitude(Source source, const Params& params, double f0, double omega)
{
    switch (source) {
    case Source::ring:
        return omega * timing_amplitude_s * f0;
    case Source::pump:
        return current_amplitude_a;
    case Source::resistor1:
        return current_amplitude_a * params.r1_ohm;
    case Source::resistor2:
        return current_amplitude_a * params.r2_ohm;
    default:
        return timing_amplitude_s;
    }
}

// Source amplitude in the unit of its PSD: rad of free-running phase, s, A or V
double input_size(Source source, double amplitude_value, double omega)
{
    return source == Source::ring ? 2 * pi * amplitude_value / omega : amplitude_value;
}

double& gain_of(TransferPoint& point, Source source)
{
    switch (source) {
    case Source::ring:
        return point.ring;
    case Source::ref_inj:
        return point.ref_inj;
    case Source::ref_pfd:
        return point.ref_pfd;
    case Source::div_pfd:
        return point.div_pfd;
    case Source::pump:
        return point.pump;
    case Source::resistor1:
        return point.resistor1;
    default:
        return point.resistor2;
    }
}

// Slow mode of the injection-locked loop in reference cycles, beta / ((1 - beta) Icp Kvco / (f0 C1))
long injection_settle_cycles(const Params& params, const Loop& loop, const Codes& codes)
{
    const Injector injector(params);
    const double beta = (injector.advance_s(5e-12) - injector.advance_s(-5e-12)) / 10e-12;
    const Pump pump(params);
    const double v = loop.filter_state().vctrl;
    const double icp = pump.up_a(codes.trim, v);
    const double f0 = loop.ring().frequency(v);
    const double kvco = loop.ring().tuning().slope(codes.band, v);
    const double rate = icp * kvco / (f0 * params.c1_f);
    if (!(beta > 0 && beta < 1 && rate > 0))
        return fallback_settle_cycles;
    const double cycles = beta / ((1 - beta) * rate) * params.fref_hz;
    return std::max(fallback_settle_cycles, static_cast<long>(settle_cycles_per_slow_mode * cycles));
}

}  // namespace

std::vector<TransferPoint> measured_transfers(const Params& params, const Operating& operating, bool injection,
                                              const std::vector<double>& offsets_hz, long* cycles_run)
{
    const double period = 1 / params.fref_hz;
    Codes codes;
    codes.band = operating.band;
    codes.trim = operating.trim;
    codes.mc = operating.ratio - 16;
    codes.pump_en = true;
    codes.inj_en = injection;

    // SETTLED LOCK
    const double v = operating.vctrl_v;
    Loop settled(params, codes, {v, v, v});
    long cycles = settled.place_error(codes, params.pfd_balance_s);
    const long settle = injection ? injection_settle_cycles(params, settled, codes) : fallback_settle_cycles;
    CycleRecord last;
    for (long k = 0; k < 4 * settle; ++k)
        last = settled.cycle(codes);
    cycles += 4 * settle;
    if (injection && !last.injection_measured)
        throw ParamsError("the injection-locked lag settles at " + std::to_string(last.injection_lag_s * 1e12) +
                          " ps, outside the injection rows, so the model's injection does not hold the ring there");
    const double f0 = settled.ring_frequency();

    std::vector<Window> windows;
    long longest = 0;
    for (double offset : offsets_hz) {
        if (!(offset > 0 && offset <= 0.5 * params.fref_hz * (1 + 1e-9)))
            throw ParamsError("offset " + std::to_string(offset) + " Hz is outside (0, fref/2]");
        windows.push_back(window_for(offset, period));
        longest = std::max(longest, settle + windows.back().cycles);
    }

    // UNPERTURBED RUN
    // Subtracted sample by sample, so what is left of the settled loop's own motion cancels exactly
    std::vector<double> baseline;
    {
        Loop run = settled;
        for (long k = 0; k < longest; ++k)
            baseline.push_back(run.cycle(codes).output_phase_cycles);
        cycles += longest;
    }

    // LOCK-IN AT EACH OFFSET
    // At exactly fref/2 a cosine alone shows one phase, so a sine run is added and the two make the
    // response to a complex exponential
    std::vector<TransferPoint> points;
    for (std::size_t i = 0; i < offsets_hz.size(); ++i) {
        const Window window = windows[i];
        const bool nyquist = 2 * window.omega * period / (2 * pi) > 1 - 1e-9;
        TransferPoint point;
        point.offset_hz = offsets_hz[i];
        for (Source source : sources()) {
            // With the injector off its instant reaches nothing
            if (source == Source::ref_inj && !injection)
                continue;
            const double size = amplitude(source, params, f0, window.omega);
            std::complex<double> response = 0;
            for (int quadrature = 0; quadrature < (nyquist ? 2 : 1); ++quadrature) {
                Loop run = settled;
                run.set_perturbation({source, size, window.omega, quadrature == 0 ? 0.0 : -pi / 2});
                std::complex<double> sum = 0;
                const long length = settle + window.cycles;
                for (long k = 0; k < length; ++k) {
                    const CycleRecord record = run.cycle(codes);
                    if (k < settle)
                        continue;
                    const double phase_rad = 2 * pi * (record.output_phase_cycles - baseline[k]);
                    sum += phase_rad * std::polar(1.0, -window.omega * record.t_ref_s);
                }
                cycles += length;
                sum /= static_cast<double>(window.cycles);
                if (nyquist)
                    response += quadrature == 0 ? sum : std::complex<double>(0, 1) * sum;
                else
                    response = 2.0 * sum;
            }
            const double input = input_size(source, size, window.omega);
            gain_of(point, source) = std::norm(response) / (input * input);
        }
        points.push_back(point);
    }
    if (cycles_run)
        *cycles_run = cycles;
    return points;
}

}  // namespace ashvel_model
