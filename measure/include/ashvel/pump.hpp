#pragma once

#include <cstddef>
#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

namespace ashvel {

// BALANCE POINT

// Net charge into the held filter in each reference cycle at one detector offset
struct ChargePoint {
    std::string label;
    double error_ps = 0.0;
    std::vector<double> charge_fc;  // cycle by cycle, from the first
};

struct Balance {
    double balance_ps = 0.0;
    double slope_ua = 0.0;    // charge per ps of offset, which is near Icp
    bool bracketed = false;   // two points either side of zero charge
};

// Reads 'error_LABEL_ps = X' and 'charge_LABEL_K_fc = Y' lines of an ngspice log and ignores the
// rest. Every label needs its error and charges for cycles 0 to K without a gap.
std::vector<ChargePoint> parse_charge_points(std::istream& input, const std::string& path);

// Offset of zero net charge per cycle, from the mean charge of the cycles from `from` onwards, by
// linear interpolation between the nearest points either side of zero, or extrapolation from the two
// nearest points when every point lies on one side. The charge must rise with the divider's lag.
Balance balance_point(const std::vector<ChargePoint>& points, std::size_t from);

// TAIL OF A RUN

// Final value a of a + b r^k fitted by least squares to errors[from..], over r from 0.80 to 0.995 in
// steps of 0.005. It is kept within `clamp_ps` of the last error.
double tail_final_ps(const std::vector<double>& errors_ps, std::size_t from, double clamp_ps = 15.0);

// STATISTICS OVER SEEDS

struct SeedValue {
    std::string seed;
    double value = 0.0;
};

struct SeedSummary {
    std::size_t count = 0;
    double mean = 0.0;
    double sigma = 0.0;          // sample sigma
    std::string worst_seed;      // farthest from the mean, the first of equals
    double worst_value = 0.0;
    double mean_plus_3_sigma = 0.0;  // |mean| + 3 sigma
};

// Rows of 'SEED VALUE'; anything else is an error.
std::vector<SeedValue> parse_seed_values(std::istream& input, const std::string& path);

SeedSummary summarize_seeds(const std::vector<SeedValue>& values);

// COMMANDS

using PumpFigures = std::vector<std::pair<std::string, std::string>>;

// Also gives the pair of offsets `around_ps` either side of the balance, for a measurement around it
PumpFigures balance_figures(const std::string& log, std::size_t from, double around_ps);
PumpFigures tail_figures(const std::string& wave, const std::string& reference, const std::string& divider,
                         double threshold, std::size_t from);
// Fails unless the table holds exactly `count` seeds
PumpFigures seed_figures(const std::string& table, std::size_t count);

}  // namespace ashvel
