#include "ashvel_model/cli.hpp"
#include "ashvel_model/params.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>

#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace ashvel_model;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string synthetic() { return std::string(CASES_DIR) + "/model/synthetic_tt.params"; }

std::string scratch_file(const std::string& name)
{
    const auto folder = std::filesystem::temp_directory_path() / "ashvel_model_tests";
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

// The synthetic file with the first line that starts with `from` replaced by `to`, and that line's number
struct Edited {
    std::string path;
    int line = 0;
};

Edited edited_copy(const std::string& name, const std::string& from, const std::string& to)
{
    std::ifstream input(synthetic());
    Edited edited{scratch_file(name), 0};
    std::ofstream output(edited.path);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (edited.line == 0 && line.rfind(from, 0) == 0) {
            edited.line = number;
            line = to;
        }
        output << line << "\n";
    }
    REQUIRE(edited.line > 0);
    return edited;
}

std::string refusal(const std::string& path)
{
    try {
        read_params(path);
    } catch (const ParamsError& error) {
        return error.what();
    }
    return "";
}

std::string at(const Edited& edited, int line_offset = 0)
{
    return edited.path + ":" + std::to_string(edited.line + line_offset) + ": ";
}

struct Outcome {
    int status;
    std::string out;
    std::string err;
};

// The command-line tool itself, so that main.cpp's own params command is included
Outcome tool(const std::string& arguments)
{
    const std::string err_path = scratch_file("tool.stderr");
    const std::string command = std::string(TOOL_PATH) + " " + arguments + " 2>" + err_path;
    FILE* pipe = popen(command.c_str(), "r");
    REQUIRE(pipe != nullptr);
    Outcome outcome{-1, "", ""};
    std::array<char, 256> buffer{};
    while (std::fgets(buffer.data(), buffer.size(), pipe) != nullptr)
        outcome.out += buffer.data();
    const int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream err(err_path);
    std::ostringstream text;
    text << err.rdbuf();
    outcome.err = text.str();
    return outcome;
}

const std::string step_options = "--mode fallback --band 12 --ratio 24 --trim 8 --error-ps 20 --cycles 30";

// Every command on one file, with the options it needs
std::vector<std::string> every_command(const std::string& path)
{
    return {"params " + path,     "step " + path + " " + step_options + " --vctrl 0.38",
            "rows " + path,       "window " + path,
            "logic " + path,      "hops " + path,
            "trace " + path + " 24 16"};
}

}  // namespace

// READER

TEST_CASE("a negative R1 is refused with its key, line and value", "[inputs]")
{
    const Edited r1 = edited_copy("negative_r1.params", "filter =", "filter = -5e3 40e-12 1e-12 5e3 0.5e-12");
    CHECK(refusal(r1.path) == at(r1) + "filter R1 must be above zero, got -5e3");
}

TEST_CASE("a capacitor of zero is refused", "[inputs]")
{
    const Edited c1 = edited_copy("zero_c1.params", "filter =", "filter = 5e3 0 1e-12 5e3 0.5e-12");
    CHECK(refusal(c1.path) == at(c1) + "filter C1 must be above zero, got 0");
    const Edited c3 = edited_copy("zero_c3.params", "filter =", "filter = 5e3 40e-12 1e-12 5e3 0.0");
    CHECK(refusal(c3.path) == at(c3) + "filter C3 must be above zero, got 0.0");
}

TEST_CASE("a tuning row out of order in its band is refused", "[inputs]")
{
    // 9.9 GHz in the middle of band 12, whose next row at 0.40 V is then the first that does not rise
    const Edited row = edited_copy("tuning_order.params", "tuning = 12 0.325 ", "tuning = 12 0.325 9.9e9");
    const std::string message = refusal(row.path);
    CHECK_THAT(message, ContainsSubstring(at(row, 1) + "tuning band 12: "));
    CHECK_THAT(message, ContainsSubstring("does not rise above 9.9e+09 Hz at 0.325 V on line " + std::to_string(row.line)));
}

TEST_CASE("a tuning_at row out of order at its temperature is refused", "[inputs]")
{
    const Edited row = edited_copy("tuning_at_order.params", "tuning_at = -20 12 0.325 ", "tuning_at = -20 12 0.325 9.9e9");
    const std::string message = refusal(row.path);
    CHECK_THAT(message, ContainsSubstring(at(row, 1) + "tuning_at band 12 at -20 C: "));
    CHECK_THAT(message, ContainsSubstring("does not rise above 9.9e+09 Hz at 0.325 V on line " + std::to_string(row.line)));

    // A frequency equal to its neighbour's does not rise either
    const Edited flat = edited_copy("tuning_at_flat.params", "tuning_at = 105 12 0.250 ", "tuning_at = 105 12 0.250 3.934533e+09");
    CHECK_THAT(refusal(flat.path), ContainsSubstring(at(flat) + "tuning_at band 12 at 105 C: "));
}

TEST_CASE("every key is held to its range", "[inputs]")
{
    struct Case {
        const char* from;
        const char* to;
        const char* message;
    };
    const std::vector<Case> cases = {
        {"vdd_v", "vdd_v = 0", "vdd_v must be above zero, got 0"},
        {"temp_c", "temp_c = -300", "temp_c must be above -273.15 C, got -300"},
        {"cap_scale", "cap_scale = -1", "cap_scale must be above zero, got -1"},
        {"tuning = 12 0.200", "tuning = 12.5 0.200 4.230681e+09", "tuning band must be a whole number from 0 to 31, got 12.5"},
        {"tuning = 12 0.450", "tuning = 12 0.750 5.215314e+09", "tuning vctrl must lie within 0 to vdd_v (0.7 V), got 0.75"},
        {"tuning = 12 0.450", "tuning = 12 0.400 5.215314e+09", "tuning band 12 repeats vctrl 0.4 V of line"},
        {"preset =", "preset = 0.40 0.325 0.25", "preset must rise from low to high within 0 to vdd_v (0.7 V)"},
        {"preset_settle_s", "preset_settle_s = 0", "preset_settle_s must be above zero, got 0"},
        {"monitor", "monitor = 0.4375 0.3325", "monitor must rise from low to high"},
        {"icp = 8 ", "icp = 16 0.20 2.2e-5 2.2e-5", "icp trim must be a whole number from 1 to 15, got 16"},
        {"icp = 8 ", "icp = 8 0.20 -2.2e-5 2.2e-5", "icp up must be above zero, got -2.2e-5"},
        {"pfd_reset_s", "pfd_reset_s = 0", "pfd_reset_s must be above zero, got 0"},
        {"pfd_lock_threshold_s", "pfd_lock_threshold_s = -28e-12 29e-12", "pfd_lock_threshold_s early must be above zero"},
        {"injection = 6.0e-12", "injection = 0.0 2.040e-12", "injection repeats lag 0 s of line"},
        {"inj_seen_delay_s", "inj_seen_delay_s = -40e-12", "inj_seen_delay_s must be above zero, got -40e-12"},
        {"retimer_clock_cycles", "retimer_clock_cycles = 1.2", "retimer_clock_cycles must be at least 0 and below 1, got 1.2"},
        {"retimer_delay_s", "retimer_delay_s = 0", "retimer_delay_s must be above zero, got 0"},
        {"noise_carrier_hz", "noise_carrier_hz = 6.1e9", "noise_carrier_hz must be a whole multiple of fref_hz"},
        {"noise_pump = 1e+06", "noise_pump = 1e+06 0", "noise_pump density must be above zero, got 0"},
        {"noise_ring = ", "noise_ring = -1e4 1e-9", "noise_ring offset must be above zero, got -1e4"},
    };
    for (const Case& c : cases) {
        const Edited edited = edited_copy("range.params", c.from, c.to);
        INFO(c.to);
        CHECK_THAT(refusal(edited.path), ContainsSubstring(c.message));
    }
}

TEST_CASE("the committed parameter files are accepted", "[inputs]")
{
    for (const char* corner : {"tt", "ss", "ff"}) {
        INFO(corner);
        const std::string path = std::string(CASES_DIR) + "/../../model/params/" + corner + ".params";
        CHECK(refusal(path).empty());
    }
}

// COMMANDS

TEST_CASE("step refuses a vctrl outside the tuning rows of its band", "[inputs]")
{
    for (const char* vctrl : {"5", "0.19", "-0.1"}) {
        std::ostringstream out, err;
        std::vector<std::string> arguments = {synthetic(), "--vctrl", vctrl};
        std::istringstream words(step_options);
        for (std::string word; words >> word;)
            arguments.push_back(word);
        INFO(vctrl);
        CHECK(run_step(arguments, out, err) == 2);
        CHECK(out.str().empty());
        CHECK_THAT(err.str(), ContainsSubstring("--vctrl " + std::string(vctrl) +
                                                " V lies outside the tuning rows of band 12, 0.2 to 0.45 V"));
    }

    const Outcome binary = tool("step " + synthetic() + " " + step_options + " --vctrl 5");
    CHECK(binary.status == 2);
    CHECK(binary.out.empty());
}

TEST_CASE("the other commands refuse --vctrl 5 and print nothing", "[inputs]")
{
    const std::vector<std::string> commands = {"params " + synthetic(), "rows " + synthetic(), "window " + synthetic(),
                                               "logic " + synthetic(),  "hops " + synthetic(), "trace " + synthetic()};
    for (const std::string& command : commands) {
        const Outcome outcome = tool(command + " --vctrl 5");
        INFO(command);
        CHECK(outcome.status == 2);
        CHECK(outcome.out.empty());
        CHECK_FALSE(outcome.err.empty());
    }

    // window's thresholds are ratios of the supply, held to the window as the rows command holds the file's
    const Outcome thresholds = tool("window " + synthetic() + " --low 5 --high 6");
    CHECK(thresholds.status == 2);
    CHECK(thresholds.out.empty());
    CHECK_THAT(thresholds.err, ContainsSubstring("do not lie inside the window"));
    CHECK(tool("window " + synthetic() + " --low 0.475").status == 2);
}

TEST_CASE("no command prints a row from a refused file", "[inputs]")
{
    const std::vector<Edited> refused = {
        edited_copy("refused_r1.params", "filter =", "filter = -5e3 40e-12 1e-12 5e3 0.5e-12"),
        edited_copy("refused_c2.params", "filter =", "filter = 5e3 40e-12 0 5e3 0.5e-12"),
        edited_copy("refused_tuning.params", "tuning = 12 0.325 ", "tuning = 12 0.325 9.9e9"),
        edited_copy("refused_tuning_at.params", "tuning_at = -20 12 0.325 ", "tuning_at = -20 12 0.325 9.9e9"),
    };
    for (const Edited& file : refused)
        for (const std::string& command : every_command(file.path)) {
            const Outcome outcome = tool(command);
            INFO(command);
            CHECK(outcome.status == 2);
            CHECK(outcome.out.empty());
            CHECK_THAT(outcome.err, ContainsSubstring(file.path + ":"));
        }
}
