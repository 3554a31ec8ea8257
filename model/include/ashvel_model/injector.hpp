#pragma once

#include "ashvel_model/params.hpp"

#include <vector>

namespace ashvel_model {

// Advance of the n1 fall nearest the gate against its lag, linear between the injection rows and held
// at the end rows outside them
class Injector {
public:
    explicit Injector(const Params& params);

    double advance_s(double lag_s) const;
    double seen_delay_s() const { return seen_delay_s_; }
    bool measured(double lag_s) const { return lag_s >= lag_.front() && lag_s <= lag_.back(); }

    // Lag of the nearest free-running n1 fall from the ring phase and frequency at the gate
    static double nearest_lag_s(double phase, double frequency_hz);

private:
    std::vector<double> lag_, advance_;
    double seen_delay_s_;
};

}  // namespace ashvel_model
