#include "ashvel/cli.hpp"
#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <array>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <sys/wait.h>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
using support::ps;

namespace {

using support::Outcome;
using support::run;

const std::string clock_file = support::case_file("clock40.txt");

using support::parse_figures;

}  // namespace

TEST_CASE("command line prints frequency and duty of one small file", "[cli]")
{
    Outcome outcome = run({"frequency", "--column", "v(clk)", "--threshold", "0.35", clock_file});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "frequency_ghz = 5.000000\n");
    CHECK(outcome.err.empty());

    outcome = run({"duty", "--column", "v(clk)", "--threshold", "0.35", "--skip=2", clock_file});
    CHECK(outcome.out == "duty_pct = 40.000000\n");
    outcome = run({"duty", "--threshold", "0.35", "--column", "v(clkb)", clock_file});
    CHECK(outcome.out == "duty_pct = 60.000000\n");
}

TEST_CASE("command line counts and phase errors", "[cli]")
{
    Outcome outcome = run({"counts", "--ref", "v(clkb)", "--out", "v(clk)", "--threshold", "0.35", clock_file});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "count_0 = 1\ncount_1 = 1\ncount_2 = 1\ncount_3 = 1\ncount_4 = 1\n");

    outcome = run({"phase", "--ref", "v(clk)", "--div", "v(clkb)", "--threshold", "0.35", clock_file});
    CHECK(outcome.status == 0);
    CHECK_THAT(outcome.out, StartsWith("phase_error_0_ps = 80.000000\n"));
    CHECK_THAT(outcome.out, ContainsSubstring("phase_error_5_ps = 80.000000\n"));
}

TEST_CASE("command line cover and its note", "[cli][cover]")
{
    const std::string table = support::case_file("bands_overlap.csv");
    Outcome outcome = run({"cover", "--low", "4.0", "--high", "7.5", table});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "two_band_low_ghz = 3.900000\ntwo_band_high_ghz = 7.600000\n");
    CHECK(outcome.err.empty());

    outcome = run({"cover", "--high", "7.9", table});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "two_band_low_ghz = 7.900000\ntwo_band_high_ghz = 7.600000\n");
    CHECK(outcome.err == "note: 7.9 GHz is not reached by two bands\n");
}

TEST_CASE("command line lock on a written run", "[cli][lock]")
{
    const double period = 4e-9;
    const std::vector<double> reference_in = support::train(0.0, period, 36);
    std::vector<double> output;
    for (std::size_t cycle = 0; cycle + 1 < reference_in.size(); ++cycle)
        for (std::size_t k = 0; k < 24; ++k)
            output.push_back(reference_in[cycle] + 30 * ps + static_cast<double>(k) * period / 24);
    std::vector<double> reference;
    std::vector<double> divider;
    for (double time : reference_in) {
        reference.push_back(time + 50 * ps);
        divider.push_back(time + 53 * ps);
    }
    const std::string path = support::write_wave(
        "lock.txt", {support::pulse_trace(reference_in, 0.5, "v(ref_in)"), support::pulse_trace(output, 0.5, "v(out)"),
                     support::pulse_trace(reference, 0.5, "v(ref_pfd)"), support::pulse_trace(divider, 0.5, "v(div_pfd)")});

    const std::vector<std::string> command = {"lock", "--ref", "v(ref_pfd)", "--div", "v(div_pfd)", "--ref-in", "v(ref_in)",
                                              "--out", "v(out)", "--threshold", "0.35", "--n"};
    auto arguments = command;
    arguments.insert(arguments.end(), {"24", path});
    Outcome outcome = run(arguments);
    CHECK(outcome.status == 0);
    CHECK_THAT(outcome.out, StartsWith("locked = 1\nphase_error_mean_ps = 3.000"));
    CHECK_THAT(outcome.out, ContainsSubstring("last_count_15 = 24\n"));

    arguments = command;
    arguments.insert(arguments.end(), {"23", path});
    CHECK_THAT(run(arguments).out, StartsWith("locked = 0\n"));

    arguments = command;
    arguments.insert(arguments.end(), {"24", "--cycles", "36", path});
    outcome = run(arguments);
    CHECK(outcome.status == 2);
    CHECK(outcome.out.empty());
    CHECK_THAT(outcome.err, ContainsSubstring("lock.txt") && ContainsSubstring("at least 37"));
}

TEST_CASE("command line spur prints no spur_dbc unless settled", "[cli][spur]")
{
    const double period = 4e-9;
    const std::vector<double> reference_in = support::train(0.0, period, 41);
    auto write = [&](const std::string& name, bool growing) {
        std::vector<double> output;
        for (std::size_t cycle = 0; cycle + 1 < reference_in.size(); ++cycle) {
            const double drift = growing ? (0.5 + static_cast<double>(cycle) / 32.0) * ps : 1 * ps;
            for (std::size_t k = 0; k < 24; ++k)
                output.push_back(reference_in[cycle] + 30 * ps + static_cast<double>(k) / 24 * (period + drift));
        }
        return support::write_wave(name, {support::pulse_trace(reference_in, 0.5, "v(ref_in)"),
                                          support::pulse_trace(output, 0.5, "v(out)")});
    };

    Outcome outcome = run({"spur", "--ref-in", "v(ref_in)", "--out", "v(out)", "--threshold", "0.35", "--fref", "250e6",
                           write("spur_settled.txt", false)});
    CHECK(outcome.status == 0);
    CHECK_THAT(outcome.out, StartsWith("spur_settled = 1\ndrift_first_ps = "));
    std::map<std::string, double> figures = parse_figures(outcome.out);
    CHECK(figures.at("drift_first_ps") == Approx(1.0).epsilon(0.01));
    CHECK(figures.at("drift_second_ps") == Approx(1.0).epsilon(0.01));
    CHECK(figures.at("spur_dbc") == Approx(20 * std::log10(6e9 * 1e-12)).margin(0.5));

    outcome = run({"spur", "--ref-in", "v(ref_in)", "--out", "v(out)", "--threshold", "0.35", "--fref", "250e6",
                   write("spur_growing.txt", true)});
    CHECK(outcome.status == 0);
    CHECK_THAT(outcome.out, StartsWith("spur_settled = 0\ndrift_first_ps = "));
    CHECK_THAT(outcome.out, ContainsSubstring("drift_second_ps = "));
    CHECK_THAT(outcome.out, !ContainsSubstring("spur_dbc"));
}

TEST_CASE("command line acting on two files", "[cli][acting]")
{
    // The pump-only file is the clock file itself, with a constant 80 ps error (shrink 0)
    const std::vector<double> reference = support::train(100 * ps, 200 * ps, 4);
    const std::vector<double> divider = {120 * ps, 308 * ps, 502 * ps, 700 * ps};
    const std::string injection = support::write_wave(
        "acting.txt", {support::clock_trace(reference, {150 * ps, 350 * ps, 550 * ps, 750 * ps}, "v(clk)"),
                       support::clock_trace(divider, {160 * ps, 360 * ps, 560 * ps, 760 * ps}, "v(clkb)")});
    const Outcome outcome = run({"acting", "--ref", "v(clk)", "--div", "v(clkb)", "--threshold", "0.35", injection, clock_file});
    CHECK(outcome.status == 0);
    CHECK(outcome.out == "shrink_injection = 0.600000\nshrink_pump = 0.000000\nacting = 1\n");
}

TEST_CASE("command line rejects bad commands and options", "[cli][input]")
{
    const std::vector<std::vector<std::string>> bad = {
        {},
        {"frequencies", "--column", "v(clk)", "--threshold", "0.35", clock_file},
        {"frequency", "--column", "v(clk)", clock_file},
        {"frequency", "--column", "v(clk)", "--threshold", "0.35V", clock_file},
        {"frequency", "--column", "v(clk)", "--threshold", "0.35", "--skip", "1.5", clock_file},
        {"frequency", "--column", "v(clk)", "--threshold", "0.35", "--window", "3", clock_file},
        {"frequency", "--column", "v(clk)", "--threshold", "0.35", "--threshold", "0.3", clock_file},
        {"frequency", "--column", "v(clk)", "--threshold", "0.35"},
        {"frequency", "--column", "v(clk)", "--threshold"},
        {"acting", "--ref", "v(clk)", "--div", "v(clkb)", "--threshold", "0.35", clock_file},
        {"spur", "--ref-in", "v(clk)", "--out", "v(clkb)", "--threshold", "0.35", "--fref", "-1", clock_file},
    };
    for (const auto& arguments : bad) {
        const Outcome outcome = run(arguments);
        CHECK(outcome.status == 2);
        CHECK(outcome.out.empty());
        CHECK_THAT(outcome.err, ContainsSubstring("usage: ashvel_measure"));
    }
    const Outcome missing = run({"frequency", "--column", "v(clk)", clock_file});
    CHECK_THAT(missing.err, ContainsSubstring("missing option --threshold"));
    const Outcome garbled = run({"frequency", "--column", "v(clk)", "--threshold", "0.35V", clock_file});
    CHECK_THAT(garbled.err, ContainsSubstring("'0.35V' is not a number"));
}

TEST_CASE("command line input failures exit 2 with nothing on stdout", "[cli][input]")
{
    const std::vector<std::pair<std::vector<std::string>, std::string>> bad = {
        {{"frequency", "--column", "v(out)", "--threshold", "0.35", clock_file}, "clock40.txt:1: no column 'v(out)'"},
        {{"frequency", "--column", "v(clk)", "--threshold", "0.35", "--skip", "5", clock_file}, "clock40.txt:2-27"},
        {{"frequency", "--column", "v(clk)", "--threshold", "0.35", support::case_file("missing.txt")}, "missing.txt"},
        {{"frequency", "--column", "v(clk)", "--threshold", "0.35", support::case_file("garbled_row.txt")},
         "garbled_row.txt:4:"},
        {{"cover", support::case_file("bands_garbled.csv")}, "bands_garbled.csv:3:"},
    };
    for (const auto& [arguments, message] : bad) {
        const Outcome outcome = run(arguments);
        CHECK(outcome.status == 2);
        CHECK(outcome.out.empty());
        CHECK_THAT(outcome.err, ContainsSubstring(message));
    }
}

TEST_CASE("the tool binary keeps stdout for figures", "[cli]")
{
    auto shell = [](const std::string& arguments) {
        const std::string command = std::string(TOOL_PATH) + " " + arguments + " 2>/dev/null";
        FILE* pipe = popen(command.c_str(), "r");
        REQUIRE(pipe != nullptr);
        std::string out;
        std::array<char, 256> buffer{};
        while (std::fgets(buffer.data(), buffer.size(), pipe) != nullptr)
            out += buffer.data();
        const int status = pclose(pipe);
        return std::make_pair(WIFEXITED(status) ? WEXITSTATUS(status) : -1, out);
    };

    const auto good = shell("frequency --column 'v(clk)' --threshold 0.35 " + clock_file);
    CHECK(good.first == 0);
    CHECK(good.second == "frequency_ghz = 5.000000\n");

    const auto bad = shell("frequency --column 'v(nope)' --threshold 0.35 " + clock_file);
    CHECK(bad.first == 2);
    CHECK(bad.second.empty());
}

TEST_CASE("command line settle, step and injection on written runs", "[cli][settle][step][injection]")
{
    const double period = 4e-9;
    const std::vector<double> reference_in = support::train(1e-9, period, 36);
    std::vector<double> output;
    for (std::size_t cycle = 0; cycle + 1 < reference_in.size(); ++cycle)
        for (std::size_t k = 0; k < 24; ++k)
            output.push_back(reference_in[cycle] + 30 * ps + static_cast<double>(k) * period / 24);
    auto write = [&](const std::string& name, double step) {
        std::vector<double> reference;
        std::vector<double> divider;
        for (std::size_t i = 0; i < reference_in.size(); ++i) {
            reference.push_back(reference_in[i] + 50 * ps);
            divider.push_back(reference_in[i] + 50 * ps + (4.0 + step * std::pow(0.3, static_cast<double>(i))) * ps);
        }
        return support::write_wave(name, {support::pulse_trace(reference_in, 0.5, "v(ref_in)"),
                                           support::pulse_trace(output, 0.5, "v(out)"),
                                           support::pulse_trace(reference, 0.5, "v(ref_pfd)"),
                                           support::pulse_trace(divider, 0.5, "v(div_pfd)")});
    };
    const std::string stepped = write("stepped.txt", 16.0);
    const std::string settled = write("settled.txt", 0.0);

    Outcome outcome = run({"settle", "--ref", "v(ref_pfd)", "--div", "v(div_pfd)", "--ref-in", "v(ref_in)",
                           "--threshold", "0.35", stepped});
    CHECK(outcome.status == 0);
    CHECK_THAT(outcome.out, StartsWith("phase_locked = 1\nphase_error_mean_ps = 4.000"));
    CHECK_THAT(outcome.out, ContainsSubstring("settled = 1\n"));

    const std::vector<std::string> step = {"step", "--ref", "v(ref_pfd)", "--div", "v(div_pfd)", "--ref-in", "v(ref_in)",
                                           "--out", "v(out)", "--threshold", "0.35", "--step-ps", "20", "--n"};
    auto arguments = step;
    arguments.insert(arguments.end(), {"24", stepped, settled});
    outcome = run(arguments);
    CHECK(outcome.status == 0);
    CHECK_THAT(outcome.out, StartsWith("step_ok = 1\ncounts_ok = 1\ncorrected = 1\nremoved = 1.000000\ncycles = 36\n"));
    CHECK_THAT(outcome.out, ContainsSubstring("first_deviation_ps = 16.000000\nlast_deviation_ps = 0.000000\n"
                                              "first_shrink = 0.200000\n"));

    arguments = step;
    arguments.insert(arguments.end(), {"23", stepped, settled});
    CHECK_THAT(run(arguments).out, StartsWith("step_ok = 0\ncounts_ok = 0\n"));

    arguments = step;
    arguments.insert(arguments.end(), {"24", stepped});
    outcome = run(arguments);
    CHECK(outcome.status == 2);
    CHECK(outcome.out.empty());

    outcome = run({"injection", "--ref", "v(ref_pfd)", "--div", "v(div_pfd)", "--threshold", "0.35", stepped});
    CHECK(outcome.status == 0);
    CHECK_THAT(outcome.out, StartsWith("beta = 0.700000\nsteady_error_ps = 4.000000\n"));
}

TEST_CASE("command line step against the model, removed, settled and law", "[cli][step][settling][law]")
{
    const double period = 4e-9;
    const std::vector<double> reference_in = support::train(1e-9, period, 41);
    std::vector<double> output;
    for (std::size_t cycle = 0; cycle + 1 < reference_in.size(); ++cycle)
        for (std::size_t k = 0; k < 24; ++k)
            output.push_back(reference_in[cycle] + 30 * ps + static_cast<double>(k) * period / 24);
    ashvel::Trace vctrl;
    vctrl.path = "synthetic";
    vctrl.column = "v(vctrl)";
    for (std::size_t k = 0; k < 50; ++k) {
        vctrl.time.push_back(static_cast<double>(k) * period);
        vctrl.value.push_back(0.3231);
        vctrl.line.push_back(static_cast<int>(k) + 2);
    }
    auto write = [&](const std::string& name, double step, double ratio) {
        std::vector<double> reference;
        std::vector<double> divider;
        for (std::size_t i = 0; i < reference_in.size(); ++i) {
            reference.push_back(reference_in[i] + 50 * ps);
            divider.push_back(reference_in[i] + 50 * ps + (0.4 + step * std::pow(ratio, static_cast<double>(i))) * ps);
        }
        return support::write_wave(name, {support::pulse_trace(reference_in, 0.5, "v(ref_in)"),
                                           support::pulse_trace(output, 0.5, "v(out)"),
                                           support::pulse_trace(reference, 0.5, "v(ref_pfd)"),
                                           support::pulse_trace(divider, 0.5, "v(div_pfd)"), vctrl});
    };
    const std::string weak = write("weak.txt", 20.0, 0.99);
    const std::string model = write("model.txt", 20.0, 0.88);
    const std::string still = write("still.txt", 0.0, 1.0);

    // The model removes 1 - 0.88^40 of the step over the common edges, the weak run 1 - 0.99^40 = 0.33
    Outcome outcome = run({"removed", "--ref", "v(ref_pfd)", "--div", "v(div_pfd)", "--threshold", "0.35", model, still});
    CHECK(outcome.status == 0);
    const double model_removed = parse_figures(outcome.out)["removed"];
    CHECK(model_removed == Approx(1.0 - std::pow(0.88, 40)).margin(1e-4));

    const std::vector<std::string> step = {"step", "--ref", "v(ref_pfd)", "--div", "v(div_pfd)", "--ref-in",
                                           "v(ref_in)", "--out", "v(out)", "--threshold", "0.35", "--step-ps",
                                           "20", "--n", "24"};
    auto arguments = step;
    arguments.insert(arguments.end(), {"--model-removed", std::to_string(model_removed), weak, still});
    CHECK_THAT(run(arguments).out, StartsWith("step_ok = 0\ncounts_ok = 1\ncorrected = 0\n"));
    arguments = step;
    arguments.insert(arguments.end(), {"--model-removed", std::to_string(model_removed), model, still});
    CHECK_THAT(run(arguments).out, StartsWith("step_ok = 1\n"));
    arguments = step;
    arguments.insert(arguments.end(), {"--model-removed", "none", weak, still});
    CHECK_THAT(run(arguments).out, StartsWith("step_ok = 1\n"));

    // Settled: still run at rest, as fallback and against a fallback error 0.2 ps or 0.5 ps away
    const std::vector<std::string> settled = {"settled", "--ref", "v(ref_pfd)", "--div", "v(div_pfd)", "--ref-in",
                                              "v(ref_in)", "--vctrl", "v(vctrl)", "--threshold", "0.35"};
    arguments = settled;
    arguments.insert(arguments.end(), {"--fit-from", "4", still});
    outcome = run(arguments);
    CHECK(outcome.status == 0);
    CHECK_THAT(outcome.out, StartsWith("settled = 1\nerror_gap_ps = none\nvctrl_rate_uv = 0.000000\n"));
    CHECK_THAT(outcome.out, ContainsSubstring("halves_agree = 1\n"));
    CHECK_THAT(outcome.out, ContainsSubstring("final_error_ps = none\n"));
    CHECK_THAT(outcome.out, ContainsSubstring("mode_left_ps = 0.000000\n"));
    CHECK(outcome.out.find("\nsettled = ") == std::string::npos);
    arguments = settled;
    arguments.insert(arguments.end(), {"--fallback-ps", "0.2", still});
    CHECK_THAT(run(arguments).out, StartsWith("settled = 1\nerror_gap_ps = 0.200000\n"));
    arguments = settled;
    arguments.insert(arguments.end(), {"--fallback-ps", "0.9", still});
    CHECK_THAT(run(arguments).out, StartsWith("settled = 0\nerror_gap_ps = -0.500000\n"));

    // A run still decaying with a slow mode is not settled in fallback, though its halves agree
    const std::string slow = write("slow.txt", 1.0, 0.99);
    arguments = settled;
    arguments.insert(arguments.end(), {"--fit-from", "4", slow});
    outcome = run(arguments);
    auto figure = [](const std::string& text, const std::string& name) {
        const auto at = text.find("\n" + name + " = ");
        REQUIRE(at != std::string::npos);
        return std::stod(text.substr(at + name.size() + 4));
    };
    CHECK(figure(outcome.out, "settle_first_half_ps") - figure(outcome.out, "settle_second_half_ps") < 0.5);
    CHECK_THAT(outcome.out, StartsWith("settled = 0\n"));
    CHECK(figure(outcome.out, "mode_left_ps") > 0.3);

    // Missing vctrl column, unknown signal, garbled law rows
    arguments = {"settled", "--ref", "v(ref_pfd)", "--div", "v(div_pfd)", "--ref-in", "v(ref_in)", "--vctrl", "v(vc)",
                 "--threshold", "0.35", still};
    outcome = run(arguments);
    CHECK(outcome.status == 2);
    CHECK(outcome.out.empty());
    arguments = settled;
    arguments.insert(arguments.end(), {"--fit-from", "4", "--signal", "phase", still});
    CHECK(run(arguments).status == 2);
    outcome = run({"law", "--target-ghz", "6", "--band", "12", support::case_file("bands_garbled.csv"), still});
    CHECK(outcome.status == 2);
    CHECK(outcome.out.empty());
}
