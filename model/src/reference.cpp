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

double Reference::edge(long cycle) const
{
    return static_cast<double>(cycle) * period_ + (cycle >= step_cycle_ ? step_s_ : 0.0);
}

}  // namespace ashvel_model
