#include "ashvel_model/reference.hpp"

namespace ashvel_model {

Reference::Reference(const Params& params)
    : period_(1 / params.fref_hz), inj_delay_(params.ref_inj_delay_s), pfd_delay_(params.ref_pfd_delay_s)
{
    if (!(params.fref_hz > 0))
        throw ParamsError("fref_hz must be positive");
}

void Reference::set_step(double step_s, long step_cycle)
{
    step_s_ = step_s;
    step_cycle_ = step_cycle;
}

void Reference::set_period_step(double period_s, long cycle)
{
    if (!(period_s > 0))
        throw ParamsError("the reference period must be positive");
    new_period_ = period_s;
    period_cycle_ = cycle;
}

double Reference::edge(long cycle) const
{
    const double step = cycle >= step_cycle_ ? step_s_ : 0.0;
    if (cycle < period_cycle_)
        return static_cast<double>(cycle) * period_ + step;
    return static_cast<double>(period_cycle_) * period_ + static_cast<double>(cycle - period_cycle_) * new_period_ + step;
}

}  // namespace ashvel_model
