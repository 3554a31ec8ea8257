#include "ashvel_model/cli.hpp"
#include "ashvel_model/params.hpp"

#include <iostream>
#include <string>
#include <vector>

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    if (arguments.empty()) {
        std::cerr << "usage: ashvel_model params|step|rows|window|logic|hops|trace PARAMS [options]\n";
        return 2;
    }
    const std::vector<std::string> rest(arguments.begin() + 1, arguments.end());
    if (arguments[0] == "params") {
        if (rest.size() != 1) {
            std::cerr << "usage: ashvel_model params FILE\n";
            return 2;
        }
        try {
            const ashvel_model::Params p = ashvel_model::read_params(rest[0]);
            std::cout << "corner = " << p.corner << "\ntuning_rows = " << p.tuning.size() << "\nicp_rows = " << p.icp.size()
                      << "\ninjection_rows = " << p.injection.size() << "\nnoise_ring_rows = " << p.noise_ring.size() << "\n";
        } catch (const std::exception& error) {
            std::cerr << "ashvel_model params: " << error.what() << "\n";
            return 2;
        }
        return 0;
    }
    if (arguments[0] == "step")
        return ashvel_model::run_step(rest, std::cout, std::cerr);
    if (arguments[0] == "rows")
        return ashvel_model::run_rows(rest, std::cout, std::cerr);
    if (arguments[0] == "window")
        return ashvel_model::run_window(rest, std::cout, std::cerr);
    if (arguments[0] == "logic")
        return ashvel_model::run_logic(rest, std::cout, std::cerr);
    if (arguments[0] == "hops")
        return ashvel_model::run_hops(rest, std::cout, std::cerr);
    if (arguments[0] == "trace")
        return ashvel_model::run_trace(rest, std::cout, std::cerr);
    std::cerr << "ashvel_model: unknown command \"" << arguments[0] << "\"\n";
    return 2;
}
