#include "ashvel_model/cli.hpp"

namespace ashvel_model {

int run_rows(const std::vector<std::string>&, std::ostream&, std::ostream& err)
{
    err << "ashvel_model rows: the linear loop and noise figures are not built yet\n";
    return 2;
}

}  // namespace ashvel_model
