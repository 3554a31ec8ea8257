#include "ashvel_model/pump.hpp"

#include <algorithm>
#include <iterator>
#include <string>

namespace ashvel_model {

namespace {

constexpr double compliance_v = 0.05;  // past the rows, to zero current

}  // namespace

Pump::Pump(const Params& params) : leakage_a_(params.pump_leakage_a), kick_c_(params.kick_charge_c)
{
    std::map<int, std::vector<IcpPoint>> table;
    for (const IcpPoint& point : params.icp)
        table[point.trim].push_back(point);
    for (auto& [trim, points] : table) {
        std::sort(points.begin(), points.end(), [](const IcpPoint& a, const IcpPoint& b) { return a.vctrl_v < b.vctrl_v; });
        Row row;
        for (const IcpPoint& point : points) {
            if (!row.v.empty() && point.vctrl_v <= row.v.back())
                throw ParamsError("icp rows of trim " + std::to_string(trim) + " repeat a vctrl");
            row.v.push_back(point.vctrl_v);
            row.up.push_back(point.up_a);
            row.dn.push_back(point.dn_a);
        }
        rows_[trim] = row;
    }
    if (rows_.empty())
        throw ParamsError("no icp rows");
}

// Linear in vctrl between rows, held at the end rows outside them
double Pump::along(const Row& row, const std::vector<double>& values, double vctrl_v)
{
    if (vctrl_v <= row.v.front())
        return values.front();
    if (vctrl_v >= row.v.back())
        return values.back();
    std::size_t i = 0;
    while (vctrl_v >= row.v[i + 1])
        ++i;
    const double t = (vctrl_v - row.v[i]) / (row.v[i + 1] - row.v[i]);
    return values[i] + t * (values[i + 1] - values[i]);
}

// The source leaves saturation outside the specified window, so a loop whose ring cannot reach its
// frequency parks vctrl just outside it.
double Pump::compliance(const Row& row, double vctrl_v, bool up)
{
    const double beyond = up ? vctrl_v - row.v.back() : row.v.front() - vctrl_v;
    return std::clamp(1 - beyond / compliance_v, 0.0, 1.0);
}

double Pump::current(int trim, double vctrl_v, bool up) const
{
    const auto value = [&](const Row& row) {
        return along(row, up ? row.up : row.dn, vctrl_v) * compliance(row, vctrl_v, up);
    };
    const auto above = rows_.lower_bound(trim);
    if (above != rows_.end() && above->first == trim)
        return value(above->second);
    if (above == rows_.begin())
        return value(above->second) * trim / above->first;
    if (above == rows_.end())
        return value(std::prev(above)->second) * trim / std::prev(above)->first;
    const auto below = std::prev(above);
    const double t = static_cast<double>(trim - below->first) / (above->first - below->first);
    return value(below->second) + t * (value(above->second) - value(below->second));
}

double Pump::up_a(int trim, double vctrl_v) const { return current(trim, vctrl_v, true); }

double Pump::dn_a(int trim, double vctrl_v) const { return current(trim, vctrl_v, false); }

}  // namespace ashvel_model
