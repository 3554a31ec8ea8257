#include "ashvel_model/response.hpp"

namespace ashvel_model {

std::vector<TransferPoint> measured_transfers(const Params&, const Operating&, bool, const std::vector<double>&)
{
    throw ParamsError("the time-domain loop that gives the measured transfers is not built yet");
}

}  // namespace ashvel_model
