#pragma once

#include "ashvel_model/params.hpp"

namespace ashvel_model {

enum class PresetCode { off = 0, low = 1, mid = 2, high = 3 };

class Preset {
public:
    explicit Preset(const Params& params);

    double voltage(PresetCode code) const;
    double tau_s() const { return tau_s_; }

private:
    double low_v_, mid_v_, high_v_, tau_s_;
};

}  // namespace ashvel_model
