#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <fstream>

using Catch::Approx;
using support::ns;
using support::ps;

namespace {

std::vector<double> decaying(double settled, double step, double ratio, std::size_t count)
{
    std::vector<double> errors;
    for (std::size_t k = 0; k < count; ++k)
        errors.push_back(settled + step * std::pow(ratio, static_cast<double>(k)));
    return errors;
}

// Detector waveform whose divider edge follows the reference by errors_ps
std::string detector_wave(const std::string& name, const std::vector<double>& errors_ps)
{
    const std::vector<double> reference = support::train(1 * ns, 4 * ns, errors_ps.size());
    std::vector<double> divider;
    for (std::size_t i = 0; i < errors_ps.size(); ++i)
        divider.push_back(reference[i] + errors_ps[i] * ps);
    return support::write_wave(name, {support::pulse_trace(reference, 0.5, "ref_pfd"),
                                      support::pulse_trace(divider, 0.5, "div_pfd")});
}

std::string model_rows(const std::string& name, const std::vector<double>& errors_ps)
{
    const std::string path = support::scratch_file(name);
    std::ofstream file(path);
    for (double error : errors_ps)
        file << error << " 0.35\n";
    return path;
}

}  // namespace

TEST_CASE("a model that follows the transistors' step response within 1 ps is judged by its largest gap")
{
    const auto step = detector_wave("agreement_step.txt", decaying(2.0, 20.0, 0.8, 10));
    const auto base = detector_wave("agreement_base.txt", decaying(2.0, 0.0, 0.8, 10));
    std::vector<double> model = decaying(-1.0, 20.0, 0.8, 10);
    model[4] += 1.0;
    const auto model_step = model_rows("agreement_model_step.txt", model);
    const auto model_base = model_rows("agreement_model_base.txt", decaying(-1.0, 0.0, 0.8, 10));
    const auto outcome = support::run({"agreement", "--ref", "ref_pfd", "--div", "div_pfd", "--threshold", "0.35",
                                       "--step-ps", "20", step, base, model_step, model_base});
    REQUIRE(outcome.status == 0);
    auto figures = support::parse_figures(outcome.out);
    CHECK(figures["step_error_pct"] == Approx(5.0).margin(0.01));
    CHECK(figures["worst_cycle"] == Approx(4));
    CHECK(figures["cycles"] == Approx(10));
}

TEST_CASE("a model with a slower loop than the transistors shows the gap in its worst cycle")
{
    const auto agreement = ashvel::step_agreement(decaying(0, 20, 0.5, 8), decaying(0, 0, 0.5, 8),
                                                  decaying(0, 20, 0.9, 8), decaying(0, 0, 0.9, 8), 20.0);
    CHECK(agreement.cycles == 8);
    CHECK(agreement.share > 0.3);
    CHECK(agreement.worst_cycle >= 2);
}

TEST_CASE("the step comparison fails on too few edges or no applied step")
{
    CHECK_THROWS_AS(ashvel::step_agreement({1, 2}, {1, 2}, {1, 2}, {1, 2}, 20.0), ashvel::InputError);
    CHECK_THROWS_AS(ashvel::step_agreement({1, 2, 3}, {1, 2, 3}, {1, 2, 3}, {1, 2, 3}, 0.0), ashvel::InputError);
}
