#include "ashvel_model/cli.hpp"

#include "ashvel_model/loop.hpp"
#include "ashvel_model/params.hpp"
#include "ashvel_model/tuning.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace ashvel_model {

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const char* const usage = "usage: ashvel_model step PARAMS --mode fallback|injection --band B --ratio N --trim T "
                          "--vctrl V --error-ps E --cycles K [--step-ps S --step-cycle C]";

double number(const std::map<std::string, std::string>& options, const std::string& name)
{
    const auto found = options.find(name);
    if (found == options.end())
        throw UsageError("--" + name + " is required");
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(found->second, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != found->second.size() || !std::isfinite(value))
        throw UsageError("--" + name + " takes a number, not \"" + found->second + "\"");
    return value;
}

int whole(const std::map<std::string, std::string>& options, const std::string& name)
{
    const double value = number(options, name);
    if (value != std::floor(value))
        throw UsageError("--" + name + " takes a whole number");
    return static_cast<int>(value);
}

std::string line(const char* format, double a, double b, double c)
{
    char text[96];
    std::snprintf(text, sizeof text, format, a, b, c);
    return text;
}

}  // namespace

int run_step(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    try {
        // OPTIONS
        static const std::set<std::string> known = {"mode", "band", "ratio", "trim", "vctrl", "error-ps", "cycles",
                                                    "step-ps", "step-cycle"};
        std::string path;
        std::map<std::string, std::string> options;
        for (std::size_t i = 0; i < arguments.size(); ++i) {
            const std::string& argument = arguments[i];
            if (argument.rfind("--", 0) != 0) {
                if (!path.empty())
                    throw UsageError("one parameter file only");
                path = argument;
                continue;
            }
            const std::string name = argument.substr(2);
            if (!known.count(name))
                throw UsageError("unknown option " + argument);
            if (i + 1 >= arguments.size())
                throw UsageError(argument + " needs a value");
            if (!options.emplace(name, arguments[++i]).second)
                throw UsageError(argument + " is given twice");
        }
        if (path.empty())
            throw UsageError("no parameter file");
        if (options.count("mode") == 0 || (options["mode"] != "fallback" && options["mode"] != "injection"))
            throw UsageError("--mode must be fallback or injection");
        if (options.count("step-ps") != options.count("step-cycle"))
            throw UsageError("--step-ps and --step-cycle go together");

        const Params params = read_params(path, Needs::loop);
        Codes codes;
        codes.band = whole(options, "band");
        codes.mc = whole(options, "ratio") - 16;
        codes.trim = whole(options, "trim");
        codes.pump_en = true;
        codes.inj_en = options["mode"] == "injection";
        const double vctrl = number(options, "vctrl");
        const double error_s = number(options, "error-ps") * 1e-12;
        const int cycles = whole(options, "cycles");
        if (cycles < 1)
            throw UsageError("--cycles must be at least 1");
        if (codes.trim < 1 || codes.trim > 15)
            throw UsageError("--trim must be 1 to 15");
        const TuningCurve band = Tuning(params.tuning).extended_curve(codes.band);
        const double lowest = band.vctrl_points().front(), highest = band.vctrl_points().back();
        if (vctrl < lowest || vctrl > highest)
            throw std::invalid_argument("--vctrl " + options["vctrl"] + " V lies outside the tuning rows of band " +
                                        std::to_string(codes.band) + line(", %.4g to %.4g V", lowest, highest, 0));

        // RUN FROM LOCK
        // The cycles are held back until the run ends, so that a failed run prints none
        Loop loop(params, codes, {vctrl, vctrl, vctrl});
        if (options.count("step-ps"))
            loop.set_reference_step(number(options, "step-ps") * 1e-12, whole(options, "step-cycle"));
        loop.place_error(codes, error_s);
        std::ostringstream figures;
        CycleRecord record;
        for (int k = 0; k < cycles; ++k) {
            record = loop.cycle(codes);
            if (!std::isfinite(record.error_s)) {
                err << "ashvel_model step: no divider edge in reference cycle " << k << "\n";
                return 2;
            }
            figures << line("cycle = %.0f %.4f %.7f\n", k, record.error_s * 1e12, record.vctrl_v);
        }
        figures << line("error_end_ps = %.4f\n", record.error_s * 1e12, 0, 0);
        figures << line("vctrl_end_v = %.7f\n", record.vctrl_v, 0, 0);
        out << figures.str();
        return 0;
    } catch (const UsageError& error) {
        err << "ashvel_model step: " << error.what() << "\n" << usage << "\n";
        return 2;
    } catch (const std::exception& error) {
        err << "ashvel_model step: " << error.what() << "\n";
        return 2;
    }
}

}  // namespace ashvel_model
