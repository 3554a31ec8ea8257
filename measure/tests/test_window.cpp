#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using support::ns;
using support::ps;

namespace {

constexpr double reference_period = 4 * ns;
constexpr double pump_on = 3 * ns;

// Detector inputs of a step pair's run: the reference from 4.5 ns, the divider late by error_ps and
// closing a fifth of it a cycle, and a start-up pulse on the reference 30 ps into the deck
struct Run {
    std::vector<double> reference;
    std::vector<double> divider;
};

Run step_run(double error_ps, std::size_t cycles)
{
    Run run;
    run.reference.push_back(30 * ps);
    double error = error_ps;
    for (std::size_t k = 0; k < cycles; ++k) {
        const double edge = 4.5 * ns + static_cast<double>(k) * reference_period;
        run.reference.push_back(edge);
        run.divider.push_back(edge + error * ps);
        error *= 0.8;
    }
    return run;
}

std::string write_run(const std::string& name, const Run& run)
{
    return support::write_wave(name, {support::pulse_trace(run.reference, 0.5, "ref_pfd"),
                                      support::pulse_trace(run.divider, 0.5, "div_pfd")});
}

}  // namespace

TEST_CASE("a start-up edge before the pump's window is not a reference edge", "[window]")
{
    const Run run = step_run(20.0, 6);
    const auto window = ashvel::window_edges(support::edges(run.reference), pump_on);
    REQUIRE(window.time.size() == 6);
    CHECK(window.time.front() == Approx(4.5 * ns));

    const auto errors = ashvel::phase_errors_ps(window, support::edges(run.divider));
    CHECK(errors.front() == Approx(20.0));
    CHECK(errors[1] == Approx(16.0));

    // Counted, the pulse pairs with the first divider edge and hides the step
    const auto all = ashvel::phase_errors_ps(support::edges(run.reference), support::edges(run.divider));
    CHECK(all.front() == Approx(4.5e3 + 20.0 - 30.0));
}

TEST_CASE("a missing or extra reference edge inside the window fails", "[window][input]")
{
    Run run = step_run(20.0, 6);
    std::vector<double> missing = run.reference;
    missing.erase(missing.begin() + 3);
    CHECK_THROWS_WITH(ashvel::window_edges(support::edges(missing), pump_on), ContainsSubstring("missing"));

    std::vector<double> extra = run.reference;
    extra.insert(extra.begin() + 3, extra[2] + 30 * ps);
    CHECK_THROWS_WITH(ashvel::window_edges(support::edges(extra), pump_on), ContainsSubstring("extra"));

    // The start-up pulse lies 4.47 ns before the first edge, so counted from zero it is no gap
    CHECK_NOTHROW(ashvel::window_edges(support::edges(run.reference), 0.0));
}

TEST_CASE("command line takes detector edges from the pump's window", "[window][cli]")
{
    const std::string plus = write_run("window_plus.txt", step_run(20.0, 8));
    const std::string minus = write_run("window_minus.txt", step_run(-20.0, 8));
    const std::vector<std::string> detector = {"--ref", "ref_pfd", "--div", "div_pfd", "--threshold", "0.35"};

    std::vector<std::string> phase = {"phase"};
    phase.insert(phase.end(), detector.begin(), detector.end());
    phase.insert(phase.end(), {"--from-s", "3e-9", plus});
    const auto from_window = support::run(phase);
    REQUIRE(from_window.status == 0);
    CHECK_THAT(from_window.out, ContainsSubstring("phase_error_0_ps = 20.000000"));

    // Both runs of the pair keep their own first error, so the step shows
    std::vector<std::string> removed = {"removed"};
    removed.insert(removed.end(), detector.begin(), detector.end());
    removed.insert(removed.end(), {"--from-s", "3e-9", plus, minus});
    const auto pair = support::run(removed);
    REQUIRE(pair.status == 0);
    CHECK_THAT(pair.out, ContainsSubstring("first_deviation_ps = 40.000000"));

    // A reference edge missing inside the window fails the command
    Run gap = step_run(20.0, 8);
    gap.reference.erase(gap.reference.begin() + 4);
    const std::string gap_file = write_run("window_gap.txt", gap);
    phase.back() = gap_file;
    const auto failed = support::run(phase);
    CHECK(failed.status == 2);
    CHECK(failed.out.empty());
    CHECK_THAT(failed.err, ContainsSubstring("missing"));
}
