#include "ashvel_model/detector.hpp"

#include <algorithm>

namespace ashvel_model {

Detector::Detector(const Params& params, const Pump& pump)
    : reset_s_(params.pfd_reset_s),
      early_s_(params.lock_threshold_early_s),
      late_s_(params.lock_threshold_late_s)
{
    // NET CHARGE AT THE BALANCE POINT
    // Default trim, vcp at the mid preset, leakage over the whole period
    const double up = pump.up_a(8, params.preset_mid_v), dn = pump.dn_a(8, params.preset_mid_v);
    const double balance = params.pfd_balance_s;
    const double charge = up * (reset_s_ + std::max(balance, 0.0)) - dn * (reset_s_ + std::max(-balance, 0.0)) +
                          pump.leakage_a() / params.fref_hz;
    balance_c_ = -charge;
}

bool Detector::reference_edge(double t)
{
    if (up_ && dn_)
        return false;
    up_ = true;
    if (!dn_)
        return false;
    reset_at_ = t + reset_s_;
    return true;
}

bool Detector::divider_edge(double t)
{
    if (up_ && dn_)
        return false;
    dn_ = true;
    if (!up_)
        return false;
    reset_at_ = t + reset_s_;
    return true;
}

void Detector::clear()
{
    up_ = false;
    dn_ = false;
}

}  // namespace ashvel_model
