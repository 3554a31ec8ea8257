#pragma once

#include "ashvel_model/params.hpp"
#include "ashvel_model/pump.hpp"

namespace ashvel_model {

// Tri-state detector: up rises on ref_pfd, dn on div_pfd, and both clear pfd_reset_s after the later.
// An edge that arrives while both are high is lost.
class Detector {
public:
    Detector(const Params& params, const Pump& pump);

    // Each returns true when the edge starts the reset, whose end is then reset_at()
    bool reference_edge(double t);
    bool divider_edge(double t);
    void clear();

    bool up() const { return up_; }
    bool dn() const { return dn_; }
    double reset_at() const { return reset_at_; }
    double reset_s() const { return reset_s_; }

    // Charge added over every reset pulse so that the pump balances at pfd_balance_s
    double balance_charge_c() const { return balance_c_; }

    bool in_lock_window(double error_s) const { return error_s > -early_s_ && error_s < late_s_; }

private:
    double reset_s_, early_s_, late_s_, balance_c_;
    bool up_ = false, dn_ = false;
    double reset_at_ = 0;
};

}  // namespace ashvel_model
