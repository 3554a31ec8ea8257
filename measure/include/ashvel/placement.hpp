#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

namespace ashvel {

// SECANT

struct SecantPoint {
    double vctrl = 0.0;
    double error = 0.0;
};

struct Secant {
    double vctrl = 0.0;
    bool flat = false;  // equal errors, so the second point's vctrl is kept
};

// Exactly two rows of 'V E'. Blank lines are ignored and anything else is an error.
std::vector<SecantPoint> parse_secant_points(const std::string& text, const std::string& path);

// Where the line through the two points reaches the target
Secant secant_vctrl(const SecantPoint& first, const SecantPoint& second, double target);

// HELD RUNS

struct HeldStart {
    double slope_v_per_ps = 0.0;
    double start_vctrl = 0.0;
};

// Slope of vctrl over the injection-locked error of two runs with the pump held, and the vctrl at
// which the line through them reaches the fallback error. Equal errors are an error.
HeldStart held_start(double lock_vctrl, double lock_error_ps, double below_vctrl, double below_error_ps,
                     double fallback_ps);

// PHASE MODEL FIT

struct FitPass {
    long long pass = 0;
    double correction = 0.0;
    double divider_phase = 0.0;
    double beta = 0.0;
    double steady_ps = 0.0;
};

struct FitTarget {
    double beta = 0.0;
    double steady_ps = 0.0;
    double frequency_hz = 0.0;
};

struct FitStep {
    bool close = false;
    double next_correction = 0.0;
    bool by_secant = false;  // log-log secant through the last two passes
    double next_divider_phase = 0.0;
    std::size_t best = 0;    // index of the pass whose beta is nearest the target's
};

// Rows of 'PASS CORRECTION DIVIDER_PHASE BETA STEADY_PS', the pass a whole number. Blank lines are
// ignored and anything else is an error.
std::vector<FitPass> parse_fit_passes(const std::string& text, const std::string& path);

// Every correction must be positive, and so must the last pass's beta.
FitStep next_fit_step(const std::vector<FitPass>& passes, const FitTarget& target);

// DIVIDER EDGE

// A ring kicked at time zero has run a whole number of its cycles at a divider edge, so the edge
// moves with the ratio of the frequencies.
double scaled_edge_s(double edge_s, double from_hz, double to_hz);

// BAND SEARCH

struct BandRun {
    int band = 0;
    double ghz = 0.0;
};

constexpr int last_band = 31;
constexpr double default_period_slope_ns = 0.0073;  // a band code

// Next band to run, stepping by the period slope of the last two runs when they give a positive one
int next_band(const BandRun& current, double target_ghz, int neighbour, const std::optional<BandRun>& previous);

}  // namespace ashvel
