#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using support::ns;
using support::ps;

namespace {

constexpr double reference_period = 4 * ns;

// Reference cycles at N output edges each; the detector error runs through errors_ps
struct StepRun {
    std::vector<double> reference_in;
    std::vector<double> output;
    std::vector<double> reference;
    std::vector<double> divider;

    StepRun(const std::vector<double>& errors_ps, std::size_t n = 24)
    {
        reference_in = support::train(1 * ns, reference_period, errors_ps.size());
        for (std::size_t cycle = 0; cycle + 1 < reference_in.size(); ++cycle)
            for (std::size_t k = 0; k < n; ++k)
                output.push_back(reference_in[cycle] + 30 * ps +
                                 static_cast<double>(k) * reference_period / static_cast<double>(n));
        for (std::size_t i = 0; i < errors_ps.size(); ++i) {
            reference.push_back(reference_in[i] + 50 * ps);
            divider.push_back(reference_in[i] + 50 * ps + errors_ps[i] * ps);
        }
    }

    ashvel::LoopRun edges() const
    {
        return {support::edges(reference_in), support::edges(output), support::edges(reference),
                support::edges(divider)};
    }
};

ashvel::StepResult decide(const StepRun& stepped, const StepRun& against, int n = 24, double applied_ps = 20.0)
{
    return ashvel::decide_step(stepped.edges(), against.edges(), n, applied_ps);
}

// Errors that return from settled + step towards settled by `ratio` a cycle, on a drift of `drift` a cycle
std::vector<double> decaying(double settled, double step, double ratio, std::size_t count, double drift = 0.0)
{
    std::vector<double> errors;
    for (std::size_t k = 0; k < count; ++k)
        errors.push_back(settled + step * std::pow(ratio, static_cast<double>(k)) + drift * static_cast<double>(k));
    return errors;
}

const StepRun settled_run(decaying(4.0, 0.0, 1.0, 11));

}  // namespace

TEST_CASE("a step that decays against the run without it is corrected", "[step]")
{
    // The first detector edge already shows 0.7 of the applied step, as after one injection
    for (double step : {20.0, -20.0}) {
        const ashvel::StepResult result = decide(StepRun(decaying(4.0, 0.7 * step, 0.7, 11)), settled_run, 24, step);
        CHECK(result.counts_ok);
        CHECK(result.corrected);
        CHECK(result.cycles == 11);
        CHECK(result.first_deviation_ps == Approx(0.7 * step).margin(1e-6));
        CHECK(result.last_deviation_ps == Approx(step * std::pow(0.7, 11)).margin(1e-6));
        CHECK(result.first_shrink == Approx(0.3).margin(1e-6));
    }

    // Read against twice the step, the same run has shrunk by 0.65 in its first cycle
    CHECK(decide(StepRun(decaying(4.0, 14.0, 0.7, 11)), settled_run, 24, 40.0).first_shrink ==
          Approx(0.65).margin(1e-6));
}

TEST_CASE("a drift common to both runs cancels", "[step]")
{
    // On its own the stepped run grows from 24 ps to 32.4 ps, but against the drifting run without
    // the step it falls from 20 ps to 20 * 0.95^10
    const StepRun stepped(decaying(4.0, 20.0, 0.95, 11, 1.5));
    const StepRun drifting(decaying(4.0, 0.0, 1.0, 11, 1.5));
    const ashvel::StepResult result = decide(stepped, drifting);
    CHECK(result.corrected);
    CHECK(result.last_deviation_ps == Approx(20.0 * std::pow(0.95, 10)).margin(1e-6));
    CHECK_FALSE(decide(stepped, settled_run).corrected);

    // Opposite steps: the difference starts at twice the step
    const StepRun opposite(decaying(4.0, -20.0, 0.95, 11, 1.5));
    CHECK(decide(stepped, opposite, 24, 40.0).first_deviation_ps == Approx(40.0).margin(1e-6));
    CHECK(decide(stepped, opposite, 24, 40.0).first_shrink == Approx(0.0).margin(1e-6));
    CHECK(decide(stepped, opposite, 24, 40.0).corrected);
    CHECK(decide(opposite, stepped, 24, -40.0).corrected);
}

TEST_CASE("a step that grows or swings past its mirror is not corrected", "[step]")
{
    CHECK_FALSE(decide(StepRun(decaying(4.0, 20.0, 1.1, 11)), settled_run).corrected);
    CHECK_FALSE(decide(StepRun(decaying(4.0, -20.0, 1.1, 11)), settled_run).corrected);

    // Ends 21 ps on the far side
    std::vector<double> errors = decaying(4.0, 20.0, 0.7, 11);
    errors.back() = 4.0 - 21.0;
    CHECK_FALSE(decide(StepRun(errors), settled_run).corrected);
}

TEST_CASE("a correction weaker than half of the phase model's fails", "[step]")
{
    // Over ten cycles the model removes 1 - 0.88^10 = 0.72 of the step
    const double model = 1.0 - std::pow(0.88, 10);
    for (double step : {20.0, -20.0}) {
        // A pump at a tenth of its current removes about 0.12
        const ashvel::StepResult weak =
            ashvel::decide_step(StepRun(decaying(4.0, step, 0.987, 11)).edges(), settled_run.edges(), 24, step, model);
        CHECK(weak.counts_ok);
        CHECK(weak.removed == Approx(1.0 - std::pow(0.987, 10)).margin(1e-6));
        CHECK_FALSE(weak.corrected);

        // The same run passes the sign-only rule, so the model's share is what catches it
        CHECK(decide(StepRun(decaying(4.0, step, 0.987, 11)), settled_run, 24, step).corrected);

        // Removing 0.40 is more than half of 0.72
        const ashvel::StepResult strong =
            ashvel::decide_step(StepRun(decaying(4.0, step, 0.95, 11)).edges(), settled_run.edges(), 24, step, model);
        CHECK(strong.removed == Approx(1.0 - std::pow(0.95, 10)).margin(1e-6));
        CHECK(strong.corrected);
    }

    // Just under and just over half of the model's share
    const StepRun stepped(decaying(4.0, 20.0, 0.95, 11));
    const double removed = 1.0 - std::pow(0.95, 10);
    CHECK(ashvel::decide_step(stepped.edges(), settled_run.edges(), 24, 20.0, 2.0 * removed * 0.999).corrected);
    CHECK_FALSE(ashvel::decide_step(stepped.edges(), settled_run.edges(), 24, 20.0, 2.0 * removed * 1.001).corrected);
}

TEST_CASE("a model that removes nothing leaves no correction to ask for", "[step][input]")
{
    const StepRun stepped(decaying(4.0, 20.0, 0.95, 11));
    CHECK_THROWS_WITH(ashvel::decide_step(stepped.edges(), settled_run.edges(), 24, 20.0, 0.0),
                      ContainsSubstring("phase model removes"));
    CHECK_THROWS_WITH(ashvel::decide_step(stepped.edges(), settled_run.edges(), 24, 20.0, -0.3),
                      ContainsSubstring("phase model removes"));
}

TEST_CASE("the deviation of two detector-only runs gives the model's share", "[step]")
{
    const StepRun stepped(decaying(4.0, 20.0, 0.88, 11));
    const ashvel::Deviation model =
        ashvel::step_deviation(support::edges(stepped.reference), support::edges(stepped.divider),
                               support::edges(settled_run.reference), support::edges(settled_run.divider));
    CHECK(model.cycles == 11);
    CHECK(model.first_ps == Approx(20.0).margin(1e-6));
    CHECK(model.removed == Approx(1.0 - std::pow(0.88, 10)).margin(1e-6));

    // Read the other way round the deviation changes sign and the share does not
    const ashvel::Deviation mirrored =
        ashvel::step_deviation(support::edges(settled_run.reference), support::edges(settled_run.divider),
                               support::edges(stepped.reference), support::edges(stepped.divider));
    CHECK(mirrored.first_ps == Approx(-20.0).margin(1e-6));
    CHECK(mirrored.removed == Approx(model.removed).margin(1e-9));

    CHECK_THROWS_WITH(ashvel::step_deviation(support::edges(settled_run.reference), support::edges(settled_run.divider),
                                             support::edges(settled_run.reference), support::edges(settled_run.divider)),
                      ContainsSubstring("no step"));
}

TEST_CASE("a step check needs exactly N output edges in every cycle of both runs", "[step]")
{
    const StepRun stepped(decaying(4.0, 20.0, 0.7, 11));
    StepRun short_cycle(decaying(4.0, 20.0, 0.7, 11));
    short_cycle.output.erase(short_cycle.output.begin() + 3 * 24 + 7);
    ashvel::StepResult result = decide(short_cycle, settled_run);
    CHECK_FALSE(result.counts_ok);
    CHECK(result.count_least == 23);
    CHECK(result.count_most == 24);

    // The miscount in the run without the step counts as well
    StepRun base(decaying(4.0, 0.0, 1.0, 11));
    base.output.push_back(base.reference_in[5] + 10 * ps);
    std::sort(base.output.begin(), base.output.end());
    result = decide(stepped, base);
    CHECK_FALSE(result.counts_ok);
    CHECK(result.count_most == 25);

    // A halved output period doubles every count
    const StepRun doubled(decaying(4.0, 20.0, 0.7, 11), 48);
    const StepRun doubled_base(decaying(4.0, 0.0, 1.0, 11), 48);
    CHECK_FALSE(decide(doubled, doubled_base).counts_ok);
    CHECK(decide(doubled, doubled_base, 48).counts_ok);
}

TEST_CASE("a step check with no step or too few edges fails", "[step][input]")
{
    CHECK_THROWS_WITH(decide(settled_run, settled_run), ContainsSubstring("no step"));
    const StepRun two(decaying(4.0, 20.0, 0.7, 2));
    CHECK_THROWS_WITH(decide(two, settled_run), ContainsSubstring("at least 3"));
    CHECK_THROWS_WITH(decide(StepRun(decaying(4.0, 20.0, 0.7, 11)), settled_run, 24, 0.0),
                      ContainsSubstring("applied step"));
}

TEST_CASE("injection fit recovers beta and the steady error", "[injection]")
{
    for (const auto& [beta, steady, start] : {std::tuple{0.3, 6.0, 20.0}, std::tuple{0.45, -3.0, -25.0}}) {
        std::vector<double> errors;
        for (int k = 0; k < 7; ++k)
            errors.push_back(steady + (start - steady) * std::pow(1.0 - beta, k));
        const ashvel::InjectionFit fit = ashvel::fit_injection(errors);
        CHECK(fit.beta == Approx(beta).margin(1e-9));
        CHECK(fit.steady_ps == Approx(steady).margin(1e-9));
        CHECK(fit.cycles == 7);
    }
}

TEST_CASE("injection fit refuses short, frozen or growing sequences", "[injection][input]")
{
    CHECK_THROWS_WITH(ashvel::fit_injection({20.0, 14.0, 10.0}), ContainsSubstring("at least 4"));
    CHECK_THROWS_WITH(ashvel::fit_injection({5.0, 5.0, 5.0, 5.0}), ContainsSubstring("do not move"));
    CHECK_THROWS_WITH(ashvel::fit_injection({1.0, 3.0, 7.0, 15.0, 31.0}), ContainsSubstring("do not converge"));
}
