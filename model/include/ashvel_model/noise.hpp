#pragma once

#include "ashvel_model/linear.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/response.hpp"

#include <array>
#include <cstddef>
#include <string>
#include <vector>

namespace ashvel_model {

constexpr double jitter_low_hz = 1e4;
constexpr double jitter_high_hz = 125e6;
constexpr double boltzmann_j_per_k = 1.380649e-23;

// SOURCES

// In the order of the fields of TransferPoint
constexpr std::size_t source_count = 7;
using BySource = std::array<double, source_count>;
extern const std::array<const char*, source_count> source_names;

BySource transfer_values(const TransferPoint& point);

// Log-log interpolation between rows, and the end segments' slopes outside them. A segment with a
// value of zero or below is interpolated linearly.
double interpolate_psd(const std::vector<NoisePoint>& rows, double offset_hz);

// Spectrum of every source at one offset, in the unit its transfer takes. The pump's current noise
// flows only during the reset pulse, so its rows are scaled by pfd_reset_s fref. R1 and R2 give 4kT R.
BySource source_psd(const Params& params, double offset_hz);

// TRANSFERS

std::vector<double> log_offsets(double low_hz, double high_hz, int per_decade);

// Analytic transfers of the fallback loop to the output phase at the carrier. ref_inj is zero, since
// injection is off.
std::vector<TransferPoint> fallback_transfers(const LoopGain& loop, double carrier_hz,
                                              const std::vector<double>& offsets_hz);

// COMBINATION

struct OutputPoint {
    double offset_hz = 0;
    BySource psd{};  // rad^2/Hz at the output, single-sided
    double total() const;
};

std::vector<OutputPoint> output_spectrum(const Params& params, const std::vector<TransferPoint>& transfers);

// Integral between low and high of a spectrum given at increasing offsets that cover both, exact for a
// power law on each segment
double integrate_psd(const std::vector<double>& offsets_hz, const std::vector<double>& psd, double low_hz,
                     double high_hz);

struct Jitter {
    double total_s = 0;
    BySource by_source_s{};
    std::size_t largest = 0;
};

// sqrt of the integrated output phase over 2 pi f0, in total and for each source alone
Jitter integrate_jitter(const std::vector<OutputPoint>& spectrum, double carrier_hz,
                        double low_hz = jitter_low_hz, double high_hz = jitter_high_hz);

}  // namespace ashvel_model
