#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace ashvel_model {

// Subcommands of ashvel_model. Each prints figures as "name = value" lines on out and notes on err, and
// returns 0, or 2 when its input is wrong or a figure cannot be made.
int run_step(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);
int run_rows(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);
int run_logic(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);
int run_trace(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);
int run_window(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);
int run_hops(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace ashvel_model
