#include "ashvel_model/linear.hpp"

#include <algorithm>
#include <cmath>
#include <functional>

namespace ashvel_model {

namespace {

using Complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;

Complex laplace(double freq_hz) { return {0.0, 2 * pi * freq_hz}; }

// Admittances of the three branches from vcp to ground
struct Branches {
    Complex first, second, third;
    Complex total() const { return first + second + third; }
};

Branches branches(const FilterValues& filter, double freq_hz)
{
    const Complex s = laplace(freq_hz);
    return {s * filter.c1_f / (1.0 + s * filter.r1_ohm * filter.c1_f), s * filter.c2_f,
            s * filter.c3_f / (1.0 + s * filter.r2_ohm * filter.c3_f)};
}

Complex output_pole(const FilterValues& filter, double freq_hz)
{
    return 1.0 / (1.0 + laplace(freq_hz) * filter.r2_ohm * filter.c3_f);
}

// First frequency of a log scan from 1 kHz to 1 GHz at which the test turns true, refined by bisection
double first_crossing(const std::function<bool(double)>& crossed, const char* what)
{
    constexpr int per_decade = 100;
    double below = 1e3;
    if (crossed(below))
        throw ParamsError(std::string(what) + " is already crossed at 1 kHz");
    for (int step = 1; step <= 6 * per_decade; ++step) {
        double above = 1e3 * std::pow(10.0, static_cast<double>(step) / per_decade);
        if (crossed(above)) {
            for (int k = 0; k < 60; ++k) {
                const double middle = std::sqrt(below * above);
                (crossed(middle) ? above : below) = middle;
            }
            return std::sqrt(below * above);
        }
        below = above;
    }
    throw ParamsError(std::string(what) + " is not crossed below 1 GHz");
}

}  // namespace

// FILTER

FilterValues filter_of(const Params& params)
{
    return {params.r1_ohm, params.c1_f, params.c2_f, params.r2_ohm, params.c3_f};
}

std::complex<double> filter_impedance(const FilterValues& filter, double freq_hz)
{
    return output_pole(filter, freq_hz) / branches(filter, freq_hz).total();
}

std::complex<double> resistor1_gain(const FilterValues& filter, double freq_hz)
{
    const Branches y = branches(filter, freq_hz);
    return y.first / y.total() * output_pole(filter, freq_hz);
}

std::complex<double> resistor2_gain(const FilterValues& filter, double freq_hz)
{
    const Branches y = branches(filter, freq_hz);
    return (y.first + y.second) / y.total() * output_pole(filter, freq_hz);
}

// LOOP GAIN

std::complex<double> open_loop(const LoopGain& loop, double freq_hz)
{
    const Complex s = laplace(freq_hz);
    const double period = 1 / loop.fref_hz;
    return loop.icp_a * loop.kvco_hz_per_v * filter_impedance(loop.filter, freq_hz) / (static_cast<double>(loop.ratio) * s) *
           std::exp(-s * period / 2.0);
}

std::complex<double> closed_loop(const LoopGain& loop, double freq_hz)
{
    const Complex gain = open_loop(loop, freq_hz);
    return gain / (1.0 + gain);
}

LoopFigures loop_figures(const LoopGain& loop)
{
    LoopFigures figures;
    figures.crossover_hz =
        first_crossing([&](double f) { return std::abs(open_loop(loop, f)) < 1.0; }, "unity loop gain");

    // arg G is summed from its factors, because it passes -180 degrees above the crossover and the
    // principal value of the product would wrap there
    const double lag_rad = pi * figures.crossover_hz / loop.fref_hz;
    const double phase_rad = std::arg(filter_impedance(loop.filter, figures.crossover_hz)) - pi / 2 - lag_rad;
    figures.phase_margin_deg = 180.0 + phase_rad * 180.0 / pi;

    figures.bandwidth_hz = first_crossing(
        [&](double f) { return std::abs(closed_loop(loop, f)) < 1.0 / std::sqrt(2.0); }, "the -3 dB point");

    double peak = 0;
    for (int step = 0; step <= 600; ++step) {
        const double f = figures.bandwidth_hz * std::pow(10.0, -3.0 + step / 200.0);
        peak = std::max(peak, std::abs(closed_loop(loop, f)));
    }
    figures.peaking_db = 20 * std::log10(peak);
    return figures;
}

}  // namespace ashvel_model
