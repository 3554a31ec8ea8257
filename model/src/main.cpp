#include "ashvel_model/cli.hpp"

#include <iostream>
#include <string>
#include <vector>

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    if (arguments.empty()) {
        std::cerr << "usage: ashvel_model step|rows PARAMS [options]\n";
        return 2;
    }
    const std::vector<std::string> rest(arguments.begin() + 1, arguments.end());
    if (arguments[0] == "step")
        return ashvel_model::run_step(rest, std::cout, std::cerr);
    if (arguments[0] == "rows")
        return ashvel_model::run_rows(rest, std::cout, std::cerr);
    std::cerr << "ashvel_model: unknown command \"" << arguments[0] << "\"\n";
    return 2;
}
