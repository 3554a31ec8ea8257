#pragma once

#include <cstdint>
#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

namespace ashvel {

// THRESHOLD MISMATCH

struct MismatchOptions {
    std::uint64_t seed = 1;
    double sigma_v = 0.025;       // one fin at minimum length
    double length_min = 20e-9;
    std::vector<std::string> cells;
};

struct MismatchResult {
    std::string netlist;
    std::size_t devices = 0;
    double largest_offset_v = 0.0;
};

// Standard normal draw from the seed and a device key alone, so a device keeps its draw when others
// are added or removed. The generator is splitmix64 with Box-Muller, which gives the same numbers
// on every machine.
double standard_normal(std::uint64_t seed, const std::string& key);

// sigma_v / sqrt(nfin * length / length_min). Throws InputError below one fin or below length_min.
double threshold_sigma(double sigma_v, double nfin, double length, double length_min);

// A SPICE number with an optional scale suffix (20n, 1.5u, 3meg, 2e-8).
bool parse_spice_number(const std::string& text, double& value);

// Copies a netlist and appends delvtrand to every device line (name starting with N) inside the named
// subcircuits, keyed by cell and device name. A subcircuit placed more than once gets the same offsets
// in every instance.
MismatchResult add_threshold_mismatch(std::istream& netlist, const std::string& path,
                                      const MismatchOptions& options);

// Reads input, writes output only when every line was understood, and returns the figures.
std::vector<std::pair<std::string, std::string>> write_mismatch(const std::string& input, const std::string& output,
                                                                std::uint64_t seed, const std::string& cells,
                                                                double sigma_mv);

}  // namespace ashvel
