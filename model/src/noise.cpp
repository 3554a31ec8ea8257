#include "ashvel_model/noise.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>

namespace ashvel_model {

namespace {

constexpr double pi = 3.14159265358979323846;

double power_law(double f1, double s1, double f2, double s2, double f)
{
    if (s1 > 0 && s2 > 0)
        return s1 * std::pow(f / f1, std::log(s2 / s1) / std::log(f2 / f1));
    return s1 + (s2 - s1) * (f - f1) / (f2 - f1);
}

double segment_integral(double f1, double s1, double f2, double s2)
{
    if (!(s1 > 0 && s2 > 0))
        return 0.5 * (s1 + s2) * (f2 - f1);
    const double slope = std::log(s2 / s1) / std::log(f2 / f1);
    if (std::abs(slope + 1) < 1e-9)
        return s1 * f1 * std::log(f2 / f1);
    return s1 * f1 / (slope + 1) * (std::pow(f2 / f1, slope + 1) - 1);
}

}  // namespace

// SOURCES

const std::array<const char*, source_count> source_names = {"ring",    "ref_inj",   "ref_pfd",  "div_pfd",
                                                            "pump",    "resistor1", "resistor2"};

BySource transfer_values(const TransferPoint& point)
{
    return {point.ring, point.ref_inj, point.ref_pfd, point.div_pfd, point.pump, point.resistor1, point.resistor2};
}

double interpolate_psd(const std::vector<NoisePoint>& rows, double offset_hz)
{
    if (rows.empty())
        throw ParamsError("a noise source has no rows");
    std::vector<NoisePoint> sorted = rows;
    std::sort(sorted.begin(), sorted.end(), [](const NoisePoint& a, const NoisePoint& b) { return a.offset_hz < b.offset_hz; });
    for (std::size_t i = 0; i < sorted.size(); ++i) {
        if (!(sorted[i].offset_hz > 0))
            throw ParamsError("a noise row has an offset of zero or below");
        if (i > 0 && sorted[i].offset_hz == sorted[i - 1].offset_hz)
            throw ParamsError("two noise rows of one source share an offset");
    }
    if (sorted.size() == 1)
        return sorted[0].psd;

    std::size_t i = 0;
    if (offset_hz >= sorted.back().offset_hz)
        i = sorted.size() - 2;
    else if (offset_hz > sorted.front().offset_hz)
        i = static_cast<std::size_t>(std::upper_bound(sorted.begin(), sorted.end(), offset_hz,
                                                      [](double f, const NoisePoint& p) { return f < p.offset_hz; }) -
                                     sorted.begin()) -
            1;
    return power_law(sorted[i].offset_hz, sorted[i].psd, sorted[i + 1].offset_hz, sorted[i + 1].psd, offset_hz);
}

BySource source_psd(const Params& params, double offset_hz)
{
    const double kelvin = params.temp_c + 273.15;
    return {interpolate_psd(params.noise_ring, offset_hz),
            interpolate_psd(params.noise_ref_inj, offset_hz),
            interpolate_psd(params.noise_ref_pfd, offset_hz),
            interpolate_psd(params.noise_div_pfd, offset_hz),
            interpolate_psd(params.noise_pump, offset_hz) * params.pfd_reset_s * params.fref_hz,
            4 * boltzmann_j_per_k * kelvin * params.r1_ohm,
            4 * boltzmann_j_per_k * kelvin * params.r2_ohm};
}

// TRANSFERS

std::vector<double> log_offsets(double low_hz, double high_hz, int per_decade)
{
    const int steps = std::max(1, static_cast<int>(std::ceil(std::log10(high_hz / low_hz) * per_decade)));
    std::vector<double> offsets;
    for (int k = 0; k <= steps; ++k)
        offsets.push_back(low_hz * std::pow(high_hz / low_hz, static_cast<double>(k) / steps));
    offsets.back() = high_hz;
    return offsets;
}

std::vector<TransferPoint> fallback_transfers(const LoopGain& loop, double carrier_hz,
                                              const std::vector<double>& offsets_hz)
{
    const double carrier_rad = 2 * pi * carrier_hz;
    const double period = 1 / loop.fref_hz;
    std::vector<TransferPoint> transfers;
    for (double f : offsets_hz) {
        const std::complex<double> gain = open_loop(loop, f);
        const double closed = std::norm(gain / (1.0 + gain));
        const double open = 1 / std::norm(1.0 + gain);

        // FilterValues noise reaches vctrl directly and the ring's phase through Kvco / (j f)
        const double vco = loop.kvco_hz_per_v * loop.kvco_hz_per_v / (f * f) * open;

        TransferPoint point;
        point.offset_hz = f;
        point.ring = open;
        point.ref_inj = 0;
        point.ref_pfd = closed * carrier_rad * carrier_rad;
        point.div_pfd = closed * carrier_rad * carrier_rad;
        point.pump = closed * std::pow(carrier_rad * period / loop.icp_a, 2);
        point.resistor1 = std::norm(resistor1_gain(loop.filter, f)) * vco;
        point.resistor2 = std::norm(resistor2_gain(loop.filter, f)) * vco;
        transfers.push_back(point);
    }
    return transfers;
}

// COMBINATION

double OutputPoint::total() const { return std::accumulate(psd.begin(), psd.end(), 0.0); }

std::vector<OutputPoint> output_spectrum(const Params& params, const std::vector<TransferPoint>& transfers)
{
    std::vector<OutputPoint> spectrum;
    for (const TransferPoint& transfer : transfers) {
        const BySource gain = transfer_values(transfer);
        const BySource source = source_psd(params, transfer.offset_hz);
        OutputPoint point;
        point.offset_hz = transfer.offset_hz;
        for (std::size_t k = 0; k < source_count; ++k)
            point.psd[k] = gain[k] * source[k];
        spectrum.push_back(point);
    }
    return spectrum;
}

double integrate_psd(const std::vector<double>& offsets_hz, const std::vector<double>& psd, double low_hz,
                     double high_hz)
{
    if (offsets_hz.size() != psd.size() || offsets_hz.size() < 2)
        throw ParamsError("a spectrum needs at least two points with one value each");
    for (std::size_t i = 1; i < offsets_hz.size(); ++i)
        if (!(offsets_hz[i] > offsets_hz[i - 1]))
            throw ParamsError("the offsets of a spectrum must rise");
    const double slack = 1e-9;
    if (offsets_hz.front() > low_hz * (1 + slack) || offsets_hz.back() < high_hz * (1 - slack))
        throw ParamsError("the spectrum does not cover the integration band");

    double sum = 0;
    for (std::size_t i = 0; i + 1 < offsets_hz.size(); ++i) {
        const double f1 = offsets_hz[i], f2 = offsets_hz[i + 1];
        const double a = std::max(f1, low_hz), b = std::min(f2, high_hz);
        if (b <= a)
            continue;
        const double sa = power_law(f1, psd[i], f2, psd[i + 1], a);
        const double sb = power_law(f1, psd[i], f2, psd[i + 1], b);
        sum += segment_integral(a, sa, b, sb);
    }
    return sum;
}

Jitter integrate_jitter(const std::vector<OutputPoint>& spectrum, double carrier_hz, double low_hz,
                        double high_hz)
{
    std::vector<double> offsets, values;
    for (const OutputPoint& point : spectrum)
        offsets.push_back(point.offset_hz);

    Jitter jitter;
    const double carrier_rad = 2 * pi * carrier_hz;
    double phase_total = 0;
    for (std::size_t k = 0; k < source_count; ++k) {
        values.clear();
        for (const OutputPoint& point : spectrum)
            values.push_back(point.psd[k]);
        const double phase = integrate_psd(offsets, values, low_hz, high_hz);
        phase_total += phase;
        jitter.by_source_s[k] = std::sqrt(std::max(phase, 0.0)) / carrier_rad;
        if (jitter.by_source_s[k] > jitter.by_source_s[jitter.largest])
            jitter.largest = k;
    }
    jitter.total_s = std::sqrt(std::max(phase_total, 0.0)) / carrier_rad;
    return jitter;
}

}  // namespace ashvel_model
