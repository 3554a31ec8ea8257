#include "ashvel_model/preset.hpp"

#include <cmath>

namespace ashvel_model {

// preset_settle_s is the worst settling to half a count, taken here as a tenth of the step
Preset::Preset(const Params& params)
    : low_v_(params.preset_low_v),
      mid_v_(params.preset_mid_v),
      high_v_(params.preset_high_v),
      tau_s_(params.preset_settle_s / std::log(10.0))
{
}

double Preset::voltage(PresetCode code) const
{
    switch (code) {
    case PresetCode::low:
        return low_v_;
    case PresetCode::mid:
        return mid_v_;
    case PresetCode::high:
        return high_v_;
    case PresetCode::off:
        break;
    }
    return 0;
}

}  // namespace ashvel_model
