#pragma once

#include "ashvel/cli.hpp"
#include "ashvel/measure.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace support {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double vdd = 0.7;
constexpr double threshold = 0.35;
constexpr double edge_time = 20 * ps;

// One command of the tool, run in process
struct Outcome {
    int status;
    std::string out;
    std::string err;
};

inline Outcome run(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = ashvel::run_command(arguments, out, err);
    return {status, out.str(), err.str()};
}

// Figures printed as "name = value" lines
inline std::map<std::string, double> parse_figures(const std::string& text)
{
    std::map<std::string, double> figures;
    std::istringstream lines(text);
    std::string name;
    std::string equals;
    double value;
    while (lines >> name >> equals >> value)
        figures[name] = value;
    return figures;
}

inline std::string case_file(const std::string& name)
{
    return std::string(CASES_DIR) + "/" + name;
}

// Scratch folder for files written by the tests themselves
inline std::string scratch_file(const std::string& name)
{
    const auto folder = std::filesystem::temp_directory_path() / "ashvel_measure_tests";
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

inline ashvel::EdgeList edges(std::vector<double> times, const std::string& origin = "synthetic")
{
    return {std::move(times), origin};
}

// Rail-to-rail clock whose crossings of vdd/2 are exactly the given times. Each edge is a
// straight ramp of edge_time, so linear interpolation recovers the crossing without error.
inline ashvel::Trace clock_trace(const std::vector<double>& rising, const std::vector<double>& falling,
                                 const std::string& column = "v(clk)")
{
    std::vector<std::pair<double, bool>> events;
    for (double time : rising)
        events.emplace_back(time, true);
    for (double time : falling)
        events.emplace_back(time, false);
    std::sort(events.begin(), events.end());

    ashvel::Trace trace;
    trace.path = "synthetic";
    trace.column = column;
    const bool starts_high = !events.empty() && !events.front().second;
    trace.time.push_back(0.0);
    trace.value.push_back(starts_high ? vdd : 0.0);
    for (const auto& [time, up] : events) {
        trace.time.push_back(time - edge_time / 2);
        trace.value.push_back(up ? 0.0 : vdd);
        trace.time.push_back(time + edge_time / 2);
        trace.value.push_back(up ? vdd : 0.0);
    }
    trace.time.push_back(trace.time.back() + edge_time);
    trace.value.push_back(trace.value.back());
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        trace.line.push_back(static_cast<int>(i) + 2);
    return trace;
}

// Clock with the given rising crossings, high for duty of each following period.
inline ashvel::Trace pulse_trace(const std::vector<double>& rising, double duty, const std::string& column)
{
    std::vector<double> falling;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i)
        falling.push_back(rising[i] + duty * (rising[i + 1] - rising[i]));
    if (rising.size() > 1)
        falling.push_back(rising.back() + duty * (rising.back() - rising[rising.size() - 2]));
    return clock_trace(rising, falling, column);
}

inline double sample(const ashvel::Trace& trace, double time)
{
    const auto& t = trace.time;
    if (time <= t.front())
        return trace.value.front();
    if (time >= t.back())
        return trace.value.back();
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), time) - t.begin());
    const double share = (time - t[i - 1]) / (t[i] - t[i - 1]);
    return trace.value[i - 1] + share * (trace.value[i] - trace.value[i - 1]);
}

// Writes traces on their joint time grid in wrdata form (wr_singlescale, wr_vecnames).
inline std::string write_wave(const std::string& name, const std::vector<ashvel::Trace>& traces)
{
    std::vector<double> grid;
    for (const auto& trace : traces)
        grid.insert(grid.end(), trace.time.begin(), trace.time.end());
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());

    const std::string path = scratch_file(name);
    std::ofstream file(path);
    file.precision(17);
    file << "time";
    for (const auto& trace : traces)
        file << " " << trace.column;
    file << "\n";
    for (double time : grid) {
        file << time;
        for (const auto& trace : traces)
            file << " " << sample(trace, time);
        file << "\n";
    }
    return path;
}

// Evenly spaced edges: count edges from start, spacing period.
inline std::vector<double> train(double start, double period, std::size_t count)
{
    std::vector<double> times;
    for (std::size_t i = 0; i < count; ++i)
        times.push_back(start + static_cast<double>(i) * period);
    return times;
}

}  // namespace support
