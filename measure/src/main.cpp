#include "ashvel/cli.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    return ashvel::run_command(arguments, std::cout, std::cerr);
}
