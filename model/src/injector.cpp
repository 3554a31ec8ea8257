#include "ashvel_model/injector.hpp"

#include <algorithm>
#include <cmath>

namespace ashvel_model {

Injector::Injector(const Params& params) : seen_delay_s_(params.inj_seen_delay_s)
{
    std::vector<InjectionPoint> rows = params.injection;
    std::sort(rows.begin(), rows.end(), [](const InjectionPoint& a, const InjectionPoint& b) { return a.lag_s < b.lag_s; });
    for (const InjectionPoint& row : rows) {
        if (!lag_.empty() && row.lag_s <= lag_.back())
            throw ParamsError("injection rows repeat a lag");
        lag_.push_back(row.lag_s);
        advance_.push_back(row.advance_s);
    }
    if (lag_.size() < 2)
        throw ParamsError("fewer than two injection rows");
}

double Injector::advance_s(double lag_s) const
{
    if (lag_s <= lag_.front())
        return advance_.front();
    if (lag_s >= lag_.back())
        return advance_.back();
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(lag_.begin(), lag_.end(), lag_s) - lag_.begin()) - 1;
    const double t = (lag_s - lag_[i]) / (lag_[i + 1] - lag_[i]);
    return advance_[i] + t * (advance_[i + 1] - advance_[i]);
}

double Injector::nearest_lag_s(double phase, double frequency_hz)
{
    // The ring moves by well under a part in 1e5 over one of its periods, so the nearest fall is
    // placed at the gate's frequency
    const double since = phase - std::floor(phase);
    return (since < 0.5 ? -since : 1 - since) / frequency_hz;
}

}  // namespace ashvel_model
