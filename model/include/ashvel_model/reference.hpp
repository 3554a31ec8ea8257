#pragma once

#include "ashvel_model/params.hpp"

#include <limits>

namespace ashvel_model {

// Reference edges at k T, moved by step_s from cycle step_cycle on, and spaced by a new period from
// period_cycle on
class Reference {
public:
    explicit Reference(const Params& params);

    void set_step(double step_s, long step_cycle);
    void set_period_step(double period_s, long cycle);

    double period() const { return period_; }
    double period_at(long cycle) const { return cycle >= period_cycle_ ? new_period_ : period_; }
    double edge(long cycle) const;
    double falling(long cycle) const { return edge(cycle) + 0.5 * period_at(cycle); }
    double gate(long cycle) const { return edge(cycle) + inj_delay_; }
    double pfd(long cycle) const { return edge(cycle) + pfd_delay_; }
    double inj_delay() const { return inj_delay_; }
    double pfd_delay() const { return pfd_delay_; }

private:
    double period_, inj_delay_, pfd_delay_;
    double step_s_ = 0;
    long step_cycle_ = 0;
    double new_period_ = 0;
    long period_cycle_ = std::numeric_limits<long>::max();
};

}  // namespace ashvel_model
