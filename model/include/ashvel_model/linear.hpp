#pragma once

#include "ashvel_model/params.hpp"

#include <complex>

namespace ashvel_model {

// FILTER

// R1 from vcp to vc1, C1 from vc1 to ground, C2 from vcp to ground, R2 from vcp to vctrl, C3 from
// vctrl to ground, values at the corner
struct FilterValues {
    double r1_ohm = 0, c1_f = 0, c2_f = 0, r2_ohm = 0, c3_f = 0;
};

FilterValues filter_of(const Params& params);

// vctrl over the pump current into vcp
std::complex<double> filter_impedance(const FilterValues& filter, double freq_hz);

// vctrl over a noise voltage in series with R1 or R2, with the pump as an open current source
std::complex<double> resistor1_gain(const FilterValues& filter, double freq_hz);
std::complex<double> resistor2_gain(const FilterValues& filter, double freq_hz);

// LOOP GAIN

struct LoopGain {
    FilterValues filter;
    double icp_a = 0;
    double kvco_hz_per_v = 0;
    int ratio = 24;
    double fref_hz = 250e6;
};

// G = Icp Kvco Z / (N s) with the detector's half-period lag exp(-s T/2)
std::complex<double> open_loop(const LoopGain& loop, double freq_hz);

// G / (1 + G), output phase over reference phase times N
std::complex<double> closed_loop(const LoopGain& loop, double freq_hz);

struct LoopFigures {
    double crossover_hz = 0;
    double bandwidth_hz = 0;      // first fall of |G/(1+G)| through -3 dB
    double phase_margin_deg = 0;  // 180 + arg G at |G| = 1
    double peaking_db = 0;
};

// Throws ParamsError when the gain never crosses unity or the closed loop never falls 3 dB below 1 GHz
LoopFigures loop_figures(const LoopGain& loop);

}  // namespace ashvel_model
