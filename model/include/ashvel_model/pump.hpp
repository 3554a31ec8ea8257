#pragma once

#include "ashvel_model/params.hpp"

#include <map>
#include <vector>

namespace ashvel_model {

// Pump currents from the icp rows, taken at the vctrl of each interval, and its leakage and kick
class Pump {
public:
    explicit Pump(const Params& params);

    double up_a(int trim, double vctrl_v) const;
    double dn_a(int trim, double vctrl_v) const;
    double leakage_a() const { return leakage_a_; }
    double kick_c() const { return kick_c_; }

private:
    struct Row {
        std::vector<double> v, up, dn;
    };
    double current(int trim, double vctrl_v, bool up) const;
    static double along(const Row& row, const std::vector<double>& values, double vctrl_v);
    static double compliance(const Row& row, double vctrl_v, bool up);

    std::map<int, Row> rows_;
    double leakage_a_, kick_c_;
};

}  // namespace ashvel_model
