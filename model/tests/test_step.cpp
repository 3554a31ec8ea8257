#include "ashvel_model/cli.hpp"
#include "loop_support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace ashvel_model;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

struct Outcome {
    int status;
    std::string out;
    std::string err;
};

std::string params_file()
{
    const auto folder = std::filesystem::temp_directory_path() / "ashvel_model_tests";
    std::filesystem::create_directories(folder);
    const std::string path = (folder / "synthetic.params").string();
    std::ofstream(path) << loop_support::synthetic_file(loop_support::synthetic_params());
    return path;
}

Outcome step(const std::vector<std::string>& options)
{
    std::vector<std::string> arguments = {params_file()};
    arguments.insert(arguments.end(), options.begin(), options.end());
    std::ostringstream out, err;
    const int status = run_step(arguments, out, err);
    return {status, out.str(), err.str()};
}

// "cycle = K ERROR_PS VCTRL_V" lines
struct Trajectory {
    std::vector<double> error_ps, vctrl_v;
};

Trajectory trajectory(const std::string& text)
{
    Trajectory result;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string key, equals;
        int cycle = 0;
        double error = 0, vctrl = 0;
        if (words >> key >> equals >> cycle >> error >> vctrl && key == "cycle") {
            REQUIRE(cycle == static_cast<int>(result.error_ps.size()));
            result.error_ps.push_back(error);
            result.vctrl_v.push_back(vctrl);
        }
    }
    return result;
}

const std::vector<std::string> locked = {"--band", "12", "--ratio", "24", "--trim", "8", "--vctrl", "0.38270", "--cycles", "30"};

std::vector<std::string> with(std::vector<std::string> options, const std::vector<std::string>& more)
{
    options.insert(options.end(), more.begin(), more.end());
    return options;
}

}  // namespace

TEST_CASE("step prints one line per reference edge from the asked error, then the end figures")
{
    const Outcome fallback = step(with(locked, {"--mode", "fallback", "--error-ps", "20"}));
    REQUIRE(fallback.status == 0);
    const Trajectory pump = trajectory(fallback.out);
    REQUIRE(pump.error_ps.size() == 30);
    CHECK(pump.error_ps[0] == Approx(20.0).margin(1e-4));
    CHECK(pump.vctrl_v[0] == Approx(0.38270).margin(1e-7));
    CHECK(pump.error_ps.back() < 10.0);
    CHECK_THAT(fallback.out, ContainsSubstring("error_end_ps = "));
    CHECK_THAT(fallback.out, ContainsSubstring("vctrl_end_v = "));

    // Injection removes part of the lag in the first cycle already
    const Outcome injection = step(with(locked, {"--mode", "injection", "--error-ps", "20"}));
    REQUIRE(injection.status == 0);
    const Trajectory injected = trajectory(injection.out);
    CHECK(injected.error_ps[0] < pump.error_ps[0] - 2.0);
    CHECK(injected.error_ps[3] < pump.error_ps[3] - 5.0);
}

TEST_CASE("step moves the reference at the asked cycle")
{
    const Outcome plain = step(with(locked, {"--mode", "fallback", "--error-ps", "0.3"}));
    const Outcome stepped = step(with(locked, {"--mode", "fallback", "--error-ps", "0.3", "--step-ps", "20", "--step-cycle", "5"}));
    REQUIRE(plain.status == 0);
    REQUIRE(stepped.status == 0);
    const Trajectory a = trajectory(plain.out), b = trajectory(stepped.out);
    CHECK(b.error_ps[4] == Approx(a.error_ps[4]).margin(1e-4));
    CHECK(b.error_ps[5] - a.error_ps[5] == Approx(-20.0).margin(0.1));
    CHECK(std::fabs(b.error_ps[29] - a.error_ps[29]) < 20.0);
}

TEST_CASE("step refuses a wrong option, a missing option or a bad file")
{
    CHECK(step(with(locked, {"--mode", "both", "--error-ps", "20"})).status == 2);
    CHECK(step(with(locked, {"--mode", "fallback"})).status == 2);
    CHECK(step(with(locked, {"--mode", "fallback", "--error-ps", "20", "--step-ps", "5"})).status == 2);
    CHECK(step(with(locked, {"--mode", "fallback", "--error-ps", "twenty"})).status == 2);
    const Outcome spare = step(with(locked, {"--mode", "fallback", "--error-ps", "20", "--spare", "1"}));
    CHECK(spare.status == 2);
    CHECK_THAT(spare.err, ContainsSubstring("unknown option --spare"));

    std::ostringstream out, err;
    CHECK(run_step({"/nonexistent/file.params", "--mode", "fallback"}, out, err) == 2);
}
