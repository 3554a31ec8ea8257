#pragma once

#include "ashvel_model/params.hpp"

#include <vector>

namespace ashvel_model {

// Codes and lock point at which a loop runs
struct Operating {
    int band = 0;
    int ratio = 24;  // N
    int trim = 8;
    double vctrl_v = 0;
};

// Power gains from each noise source to the output phase (rad^2 at the carrier per unit of the source's
// PSD), at one offset frequency
struct TransferPoint {
    double offset_hz = 0;
    double ring = 0;       // free-running ring phase, rad^2 -> rad^2
    double ref_inj = 0;    // injection instant timing, s^2 -> rad^2
    double ref_pfd = 0;    // ref_pfd timing, s^2 -> rad^2
    double div_pfd = 0;    // div_pfd timing, s^2 -> rad^2
    double pump = 0;       // pump output current, A^2 -> rad^2
    double resistor1 = 0;  // R1 noise voltage, V^2 -> rad^2
    double resistor2 = 0;  // R2 noise voltage, V^2 -> rad^2
};

// Transfers taken from the time-domain loop's own response to small sinusoidal perturbations of each
// source, sampled at the reference edges (so at most fref / 2), injection on or off. A given cycles_run
// receives the number of reference cycles the loop ran, the error placement's trials among them.
std::vector<TransferPoint> measured_transfers(const Params& params, const Operating& operating, bool injection,
                                              const std::vector<double>& offsets_hz, long* cycles_run = nullptr);

}  // namespace ashvel_model
