#include "ashvel_model/cli.hpp"

namespace ashvel_model {

int run_step(const std::vector<std::string>&, std::ostream&, std::ostream& err)
{
    err << "ashvel_model step: the time-domain loop is not built yet\n";
    return 2;
}

}  // namespace ashvel_model
