#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace ashvel {

// Runs one command (arguments without the program name). Figures go to out, messages to err.
// Returns 0 on success and 2 on any bad input or option.
int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace ashvel
