#include "ashvel/cli.hpp"

#include "ashvel/measure.hpp"
#include "ashvel/mismatch.hpp"
#include "ashvel/placement.hpp"
#include "ashvel/pump.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <optional>
#include <ostream>
#include <sstream>
#include <utility>

namespace ashvel {

namespace {

struct CommandSpec {
    std::string name;
    std::vector<std::string> required;
    std::map<std::string, std::string> optional;  // name and default
    std::size_t files;
    std::string files_usage;
};

const std::vector<CommandSpec>& command_specs()
{
    static const std::vector<CommandSpec> specs = {
        {"cover", {}, {{"low", "4.0"}, {"high", "7.5"}}, 1, "TABLE.csv"},
        {"frequency", {"column", "threshold"}, {{"skip", "0"}}, 1, "WAVE"},
        {"duty", {"column", "threshold"}, {{"skip", "0"}}, 1, "WAVE"},
        {"counts", {"ref", "out", "threshold"}, {}, 1, "WAVE"},
        {"phase", {"ref", "div", "threshold"}, {{"from-s", "0"}}, 1, "WAVE"},
        {"lock", {"ref", "div", "ref-in", "out", "n", "threshold"},
         {{"cycles", "16"}, {"window-ps", "5"}, {"settle-cycles", "32"}, {"settle-ps", "0.5"}, {"from-s", "0"}}, 1, "WAVE"},
        {"settle", {"ref", "div", "ref-in", "threshold"},
         {{"cycles", "16"}, {"window-ps", "5"}, {"settle-cycles", "32"}, {"settle-ps", "0.5"}, {"from-s", "0"}}, 1, "WAVE"},
        {"step", {"ref", "div", "ref-in", "out", "n", "threshold", "step-ps"}, {{"model-removed", "none"}, {"from-s", "0"}}, 2,
         "STEP_WAVE WAVE_WITHOUT_STEP"},
        {"removed", {"ref", "div", "threshold"}, {{"from-s", "0"}}, 2, "STEP_WAVE WAVE_WITHOUT_STEP"},
        {"agreement", {"ref", "div", "threshold", "step-ps"}, {{"from-s", "0"}}, 4,
         "STEP_WAVE BASE_WAVE MODEL_STEP MODEL_BASE"},
        {"law", {"target-ghz", "band"}, {}, 2, "SHAPE CORE_POINTS"},
        {"slow-mode", {"ref", "div", "ref-in", "vctrl", "threshold"},
         {{"fit-from", "none"}, {"last", "none"}, {"window-ps", "30"}, {"settle-ps", "0.3"}, {"signal", "errors"}, {"from-s", "0"}},
         1, "WAVE"},
        {"settled", {"ref", "div", "ref-in", "vctrl", "threshold"},
         {{"cycles", "16"}, {"window-ps", "5"}, {"settle-cycles", "32"}, {"settle-ps", "0.5"}, {"fallback-ps", "none"},
          {"error-ps", "0.3"}, {"rate-uv", "1"}, {"fit-from", "none"}, {"left-ps", "0.3"}, {"from-s", "0"}},
         1, "WAVE"},
        {"injection", {"ref", "div", "threshold"}, {{"skip", "0"}, {"from-s", "0"}}, 1, "WAVE"},
        {"acting", {"ref", "div", "threshold"}, {{"from-s", "0"}}, 2, "INJECTION_WAVE PUMP_ONLY_WAVE"},
        {"spur", {"ref-in", "out", "threshold", "fref"}, {{"periods", "32"}}, 1, "WAVE"},
        {"mismatch", {"seed", "cells", "output"}, {{"sigma-mv", "25"}}, 1, "NETLIST"},
        {"table-shift", {}, {}, 2, "BEFORE.csv AFTER.csv"},
        {"window-error", {"start", "end", "reference-start", "reference-end"}, {}, 1, "CROSSINGS.csv"},
        {"balance", {}, {{"from", "2"}, {"around-ps", "3"}}, 1, "LOG"},
        {"tail", {"ref", "div", "threshold"}, {{"from", "0"}}, 1, "WAVE"},
        {"seeds", {"count"}, {}, 1, "TABLE"},
        {"secant", {"target"}, {}, 1, "POINTS"},
        {"held", {"lock-v", "lock-error-ps", "below-v", "below-error-ps", "fallback-ps"}, {}, 0, ""},
        {"fit-next", {"beta", "steady-ps", "frequency-hz"}, {}, 1, "PASSES"},
        {"edge-scale", {"edge-s", "from-hz", "to-hz"}, {}, 0, ""},
        {"band-guess", {"band", "ghz", "target-ghz", "neighbour"}, {{"previous", "none"}, {"previous-ghz", "none"}}, 0,
         ""},
    };
    return specs;
}

std::string usage()
{
    std::string text = "usage: ashvel_measure COMMAND [options] FILE...\n";
    for (const CommandSpec& spec : command_specs()) {
        text += "  " + spec.name;
        for (const std::string& option : spec.required)
            text += " --" + option + " X";
        for (const auto& [option, fallback] : spec.optional)
            text += " [--" + option + " " + fallback + "]";
        if (!spec.files_usage.empty())
            text += " " + spec.files_usage;
        text += "\n";
    }
    return text;
}

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(const CommandSpec& spec, const std::vector<std::string>& arguments) : spec_(spec)
    {
        for (std::size_t i = 1; i < arguments.size(); ++i) {
            const std::string& argument = arguments[i];
            if (argument.rfind("--", 0) != 0) {
                files.push_back(argument);
                continue;
            }
            std::string name = argument.substr(2);
            std::string value;
            const auto equals = name.find('=');
            if (equals != std::string::npos) {
                value = name.substr(equals + 1);
                name.resize(equals);
            } else {
                if (i + 1 >= arguments.size())
                    throw UsageError(spec.name + ": option --" + name + " needs a value");
                value = arguments[++i];
            }
            const bool known = std::find(spec.required.begin(), spec.required.end(), name) != spec.required.end() ||
                               spec.optional.count(name) != 0;
            if (!known)
                throw UsageError(spec.name + ": unknown option --" + name);
            if (!values_.emplace(name, value).second)
                throw UsageError(spec.name + ": option --" + name + " is given twice");
        }
        for (const std::string& name : spec.required)
            if (values_.count(name) == 0)
                throw UsageError(spec.name + ": missing option --" + name);
        if (files.size() != spec.files)
            throw UsageError(spec.name + ": expected " + (spec.files == 0 ? "no file" : spec.files_usage) + ", got " +
                             std::to_string(files.size()) + " file names");
    }

    std::string text(const std::string& name) const
    {
        const auto given = values_.find(name);
        return given != values_.end() ? given->second : spec_.optional.at(name);
    }

    double number(const std::string& name) const
    {
        double value;
        if (!parse_number(text(name), value))
            throw UsageError(spec_.name + ": --" + name + " '" + text(name) + "' is not a number");
        return value;
    }

    const std::string& command() const { return spec_.name; }

    std::size_t count(const std::string& name) const
    {
        const double value = number(name);
        if (value < 0 || value != std::floor(value) || value > 1e9)
            throw UsageError(spec_.name + ": --" + name + " '" + text(name) + "' is not a whole number");
        return static_cast<std::size_t>(value);
    }

    long long whole(const std::string& name) const
    {
        const double value = number(name);
        if (value != std::floor(value) || std::abs(value) > 1e9)
            throw UsageError(spec_.name + ": --" + name + " '" + text(name) + "' is not a whole number");
        return static_cast<long long>(value);
    }

    std::vector<std::string> files;

private:
    const CommandSpec& spec_;
    std::map<std::string, std::string> values_;
};

using Figures = std::vector<std::pair<std::string, std::string>>;

std::string real(double value)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.6f", value);
    // A value that rounds to zero is printed without its sign
    const std::string printed = text;
    return printed.find_first_not_of("-0.") == std::string::npos && printed[0] == '-' ? printed.substr(1) : printed;
}

std::string integer(long long value)
{
    return std::to_string(value);
}

std::string scientific(double value)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.6e", value);
    return text;
}

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw InputError("cannot open " + path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

// Detector reference edges from the start of the pump's window (--from-s)
EdgeList reference_edges(const Options& options, const Waveform& wave)
{
    return window_edges(find_edges(wave.trace(options.text("ref")), options.number("threshold"), Slope::rising),
                        options.number("from-s"));
}

Figures run_cover(const Options& options, std::ostream& err)
{
    const double low = options.number("low");
    const double high = options.number("high");
    const TwoBandCover cover = two_band_cover(read_tuning_table(options.files[0]), low, high);
    if (!cover.high_reached)
        err << "note: " << options.text("high") << " GHz is not reached by two bands\n";
    if (!cover.low_reached)
        err << "note: " << options.text("low") << " GHz is not reached by two bands\n";
    return {{"two_band_low_ghz", real(cover.low_ghz)}, {"two_band_high_ghz", real(cover.high_ghz)}};
}

Figures run_frequency(const Options& options)
{
    const double threshold = options.number("threshold");
    const std::size_t skip = options.count("skip");
    const Waveform wave = read_waveform(options.files[0]);
    const EdgeList rising = find_edges(wave.trace(options.text("column")), threshold, Slope::rising);
    return {{"frequency_ghz", real(mean_frequency(rising, skip) / 1e9)}};
}

Figures run_duty(const Options& options)
{
    const double threshold = options.number("threshold");
    const std::size_t skip = options.count("skip");
    const Waveform wave = read_waveform(options.files[0]);
    const Trace trace = wave.trace(options.text("column"));
    const EdgeList rising = find_edges(trace, threshold, Slope::rising);
    const EdgeList falling = find_edges(trace, threshold, Slope::falling);
    return {{"duty_pct", real(duty_cycle_pct(rising, falling, skip))}};
}

Figures run_counts(const Options& options)
{
    const double threshold = options.number("threshold");
    const Waveform wave = read_waveform(options.files[0]);
    const EdgeList reference = find_edges(wave.trace(options.text("ref")), threshold, Slope::rising);
    const EdgeList output = find_edges(wave.trace(options.text("out")), threshold, Slope::rising);
    Figures figures;
    const std::vector<int> counts = counts_per_cycle(reference, output);
    for (std::size_t i = 0; i < counts.size(); ++i)
        figures.emplace_back("count_" + std::to_string(i), integer(counts[i]));
    return figures;
}

Figures run_phase(const Options& options)
{
    const double threshold = options.number("threshold");
    const Waveform wave = read_waveform(options.files[0]);
    const EdgeList reference = reference_edges(options, wave);
    const EdgeList divider = find_edges(wave.trace(options.text("div")), threshold, Slope::rising);
    Figures figures;
    const std::vector<double> errors = phase_errors_ps(reference, divider);
    for (std::size_t i = 0; i < errors.size(); ++i)
        figures.emplace_back("phase_error_" + std::to_string(i) + "_ps", real(errors[i]));
    return figures;
}

int divider_ratio(const Options& options)
{
    const double n = options.number("n");
    if (n < 1 || n != std::floor(n) || n > 1e6)
        throw UsageError(options.command() + ": --n '" + options.text("n") + "' is not a positive whole number");
    return static_cast<int>(n);
}

LockOptions lock_options(const Options& options)
{
    LockOptions lock;
    lock.cycles = options.count("cycles");
    if (lock.cycles == 0)
        throw UsageError(options.command() + ": --cycles must be at least 1");
    lock.window_ps = options.number("window-ps");
    lock.settle_cycles = options.count("settle-cycles");
    if (lock.settle_cycles < 2)
        throw UsageError(options.command() + ": --settle-cycles must be at least 2");
    lock.settle_ps = options.number("settle-ps");
    return lock;
}

Figures settling_figures(const LockResult& result)
{
    return {
        {"phase_error_mean_ps", real(result.mean_ps)},
        {"phase_error_span_ps", real(result.span_ps)},
        {"phase_error_deviation_ps", real(result.deviation_ps)},
        {"settled", integer(result.settled)},
        {"settle_first_half_ps", real(result.first_half_ps)},
        {"settle_second_half_ps", real(result.second_half_ps)},
    };
}

Figures run_lock(const Options& options)
{
    const double threshold = options.number("threshold");
    LockOptions lock = lock_options(options);
    lock.n = divider_ratio(options);

    const Waveform wave = read_waveform(options.files[0]);
    const LockResult result = decide_lock(
        find_edges(wave.trace(options.text("ref-in")), threshold, Slope::rising),
        find_edges(wave.trace(options.text("out")), threshold, Slope::rising),
        reference_edges(options, wave),
        find_edges(wave.trace(options.text("div")), threshold, Slope::rising), lock);

    Figures figures = {{"locked", integer(result.locked)}};
    for (const auto& figure : settling_figures(result))
        figures.push_back(figure);
    for (std::size_t i = 0; i < result.last_counts.size(); ++i)
        figures.emplace_back("last_count_" + std::to_string(i), integer(result.last_counts[i]));
    return figures;
}

Figures run_settle(const Options& options)
{
    const double threshold = options.number("threshold");
    const Waveform wave = read_waveform(options.files[0]);
    const LockResult result = decide_settling(
        find_edges(wave.trace(options.text("ref-in")), threshold, Slope::rising),
        reference_edges(options, wave),
        find_edges(wave.trace(options.text("div")), threshold, Slope::rising), lock_options(options));
    Figures figures = {{"phase_locked", integer(result.phase_ok && result.settled)}};
    for (const auto& figure : settling_figures(result))
        figures.push_back(figure);
    return figures;
}

LoopRun loop_run(const Options& options, const std::string& path)
{
    const double threshold = options.number("threshold");
    const Waveform wave = read_waveform(path);
    return {find_edges(wave.trace(options.text("ref-in")), threshold, Slope::rising),
            find_edges(wave.trace(options.text("out")), threshold, Slope::rising),
            reference_edges(options, wave),
            find_edges(wave.trace(options.text("div")), threshold, Slope::rising)};
}

Figures run_step(const Options& options)
{
    std::optional<double> model_removed;
    if (options.text("model-removed") != "none")
        model_removed = options.number("model-removed");
    const StepResult result =
        decide_step(loop_run(options, options.files[0]), loop_run(options, options.files[1]), divider_ratio(options),
                    options.number("step-ps"), model_removed);
    return {
        {"step_ok", integer(result.counts_ok && result.corrected)},
        {"counts_ok", integer(result.counts_ok)},
        {"corrected", integer(result.corrected)},
        {"removed", real(result.removed)},
        {"cycles", integer(static_cast<long long>(result.cycles))},
        {"count_least", integer(result.count_least)},
        {"count_most", integer(result.count_most)},
        {"first_deviation_ps", real(result.first_deviation_ps)},
        {"last_deviation_ps", real(result.last_deviation_ps)},
        {"first_shrink", real(result.first_shrink)},
    };
}

Figures run_removed(const Options& options)
{
    const double threshold = options.number("threshold");
    const Waveform step = read_waveform(options.files[0]);
    const Waveform base = read_waveform(options.files[1]);
    const Deviation result = step_deviation(reference_edges(options, step),
                                            find_edges(step.trace(options.text("div")), threshold, Slope::rising),
                                            reference_edges(options, base),
                                            find_edges(base.trace(options.text("div")), threshold, Slope::rising));
    return {{"removed", real(result.removed)},
            {"first_deviation_ps", real(result.first_ps)},
            {"last_deviation_ps", real(result.last_ps)},
            {"cycles", integer(static_cast<long long>(result.cycles))}};
}

std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t columns);

// The model's files hold one row a detector edge, its error in ps first
Figures run_agreement(const Options& options)
{
    const double threshold = options.number("threshold");
    std::vector<std::vector<double>> transistor;
    for (std::size_t i = 0; i < 2; ++i) {
        const Waveform wave = read_waveform(options.files[i]);
        transistor.push_back(
            phase_errors_ps(reference_edges(options, wave), find_edges(wave.trace(options.text("div")), threshold, Slope::rising)));
    }
    std::vector<std::vector<double>> model(2);
    for (std::size_t i = 0; i < 2; ++i)
        for (const auto& row : read_rows(options.files[2 + i], 1))
            model[i].push_back(row[0]);
    const Agreement result = step_agreement(transistor[0], transistor[1], model[0], model[1], options.number("step-ps"));
    return {{"step_error_pct", real(100.0 * result.share)},
            {"largest_difference_ps", real(result.largest_ps)},
            {"worst_cycle", integer(static_cast<long long>(result.worst_cycle))},
            {"cycles", integer(static_cast<long long>(result.cycles))}};
}

// Rows of whitespace-separated numbers, each with at least `columns` fields
std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t columns)
{
    std::ifstream input(path);
    if (!input)
        throw InputError("cannot open " + path);
    std::vector<std::vector<double>> rows = parse_rows(input, path, columns);
    if (rows.empty())
        throw InputError(path + ": no rows");
    return rows;
}

Figures run_law(const Options& options)
{
    // Shape rows: vctrl ghz. Core rows: vctrl_set vctrl_held ghz, the law taking the held vctrl.
    std::vector<LawPoint> shape;
    for (const auto& row : read_rows(options.files[0], 2))
        shape.push_back({row[0], row[1]});
    std::vector<LawPoint> core;
    for (const auto& row : read_rows(options.files[1], 3))
        core.push_back({row[1], row[2]});
    std::sort(core.begin(), core.end(), [](const LawPoint& a, const LawPoint& b) { return a.vctrl < b.vctrl; });
    const RingLaw law = ring_law(shape, core, options.number("target-ghz"));
    const long long band = static_cast<long long>(options.count("band"));
    Figures figures = {{"scale", real(law.scale)}, {"lock_vctrl_v", real(law.lock_vctrl)},
                       {"lock_ghz", real(law_ghz(law.points, law.lock_vctrl))}};
    for (const LawPoint& point : law.points)
        figures.emplace_back("point", integer(band) + "," + real(point.vctrl) + "," + real(point.ghz) + "," +
                                          real(point.vctrl));
    return figures;
}

ModeSignal mode_signal(const Options& options)
{
    const std::string name = options.text("signal");
    if (name == "errors")
        return ModeSignal::errors;
    if (name == "vctrl")
        return ModeSignal::vctrl;
    throw UsageError(options.command() + ": --signal must be errors or vctrl, not '" + name + "'");
}

Figures run_slow_mode(const Options& options)
{
    const double threshold = options.number("threshold");
    const Waveform wave = read_waveform(options.files[0]);
    const EdgeList reference_in = find_edges(wave.trace(options.text("ref-in")), threshold, Slope::rising);
    const std::vector<double> errors =
        phase_errors_ps(reference_edges(options, wave),
                        find_edges(wave.trace(options.text("div")), threshold, Slope::rising));
    const std::vector<double> vctrl = cycle_means(wave.trace(options.text("vctrl")), reference_in);
    // From cycle fit-from, or over the last `last` cycles, exactly one of the two
    const double window = options.number("window-ps");
    const std::size_t count = std::min(errors.size(), vctrl.size());
    const bool by_last = options.text("last") != "none";
    if (by_last == (options.text("fit-from") != "none"))
        throw UsageError("slow-mode: give exactly one of --fit-from and --last");
    const std::size_t last = by_last ? options.count("last") : 0;
    if (by_last && last > count)
        throw InputError(options.files[0] + ": --last " + options.text("last") + " is more than its " +
                         std::to_string(count) + " cycles");
    const std::size_t from = by_last ? count - last : options.count("fit-from");

    // Inside the window from cycle `from` on, and the first cycle from which every error stays inside
    if (from >= count)
        throw InputError(options.files[0] + ": --fit-from " + options.text("fit-from") + " leaves none of its " +
                         std::to_string(count) + " cycles");
    bool inside = true;
    for (std::size_t k = from; k < count; ++k)
        inside = inside && std::abs(errors[k]) <= window;
    std::size_t window_cycle = count;
    while (window_cycle > 0 && std::abs(errors[window_cycle - 1]) <= window)
        --window_cycle;
    Figures figures = {{"inside_window", integer(inside)},
                       {"window_cycle", integer(static_cast<long long>(window_cycle))},
                       {"cycles", integer(static_cast<long long>(count))}};

    // The slow mode over the same cycles, and where it falls under settle-ps. Early in a pull-in two
    // modes still overlap and the fit may find none, which prints none.
    try {
        const SlowModeFit fit = fit_slow_mode(errors, vctrl, from, mode_signal(options));
        const double left = std::abs(errors[from] - fit.final_error_ps);
        const double settle = options.number("settle-ps");
        const double settle_cycle =
            static_cast<double>(from) + (left > settle ? fit.tau_cycles * std::log(left / settle) : 0.0);
        figures.insert(figures.end(), {{"final_error_ps", real(fit.final_error_ps)},
                                       {"final_vctrl_v", real(fit.final_vctrl)},
                                       {"tau_cycles", real(fit.tau_cycles)},
                                       {"settle_cycle", real(settle_cycle)}});
    } catch (const InputError&) {
        for (const char* name : {"final_error_ps", "final_vctrl_v", "tau_cycles", "settle_cycle"})
            figures.emplace_back(name, "none");
    }
    return figures;
}

Figures run_settled(const Options& options)
{
    const double threshold = options.number("threshold");
    const Waveform wave = read_waveform(options.files[0]);
    const EdgeList reference_in = find_edges(wave.trace(options.text("ref-in")), threshold, Slope::rising);
    const EdgeList reference = reference_edges(options, wave);
    const EdgeList divider = find_edges(wave.trace(options.text("div")), threshold, Slope::rising);
    const std::vector<double> vctrl = cycle_means(wave.trace(options.text("vctrl")), reference_in);
    // Without a fallback error the run is a fallback run, and the error gap does not apply
    const bool injection = options.text("fallback-ps") != "none";
    std::optional<double> fallback_ps;
    if (injection)
        fallback_ps = options.number("fallback-ps");
    const InjectionSettling result =
        decide_injection_settled(reference_in, reference, divider, vctrl, lock_options(options), fallback_ps,
                                 options.number("error-ps"), options.number("rate-uv") * 1e-6);
    bool settled = result.settled;
    Figures fit_figures;
    if (options.text("fit-from") != "none") {
        // Errors one a reference cycle, aligned with the vctrl means. What is left of the slow mode is
        // the distance of the last errors from the fitted fixed point. A run that shows none, because
        // its states hardly move or its dynamics do not converge, prints none for the fit, which a
        // bench that needs the fit must refuse, and in fallback is not settled.
        const std::vector<double> errors = phase_errors_ps(reference, divider);
        std::string left = "none";
        try {
            const FixedPoint point = fit_fixed_point(errors, vctrl, options.count("fit-from"));
            fit_figures = {{"final_error_ps", real(point.error_ps)},
                           {"final_vctrl_v", real(point.vctrl)},
                           {"tau_cycles", real(point.tau_cycles)}};
            const double mode_left = std::abs(result.halves.mean_ps - point.error_ps);
            left = real(mode_left);
            if (!injection)
                settled = settled && mode_left <= options.number("left-ps");
        } catch (const InputError&) {
            // States that stay within 0.01 ps and 1 uV have nothing left to move
            const std::size_t from = std::min(options.count("fit-from"), std::min(errors.size(), vctrl.size()));
            const auto span = [&](const std::vector<double>& values) {
                const auto [low, high] = std::minmax_element(values.begin() + static_cast<std::ptrdiff_t>(from),
                                                             values.end());
                return low == values.end() ? 0.0 : *high - *low;
            };
            if (span(errors) < 0.01 && span(vctrl) < 1e-6)
                left = real(0.0);
            else if (!injection)
                settled = false;
            for (const char* name : {"final_error_ps", "final_vctrl_v", "tau_cycles"})
                fit_figures.emplace_back(name, "none");
        }
        fit_figures.emplace_back("mode_left_ps", left);
    }
    Figures figures = {{"settled", integer(settled)},
                       {"error_gap_ps", injection ? real(result.error_gap_ps) : std::string("none")},
                       {"vctrl_rate_uv", real(result.vctrl_rate * 1e6)},
                       {"vctrl_end_v", real(vctrl.back())}};
    for (const auto& [name, value] : settling_figures(result.halves))
        figures.emplace_back(name == "settled" ? "halves_agree" : name, value);
    figures.insert(figures.end(), fit_figures.begin(), fit_figures.end());
    return figures;
}

Figures run_injection(const Options& options)
{
    const double threshold = options.number("threshold");
    const std::size_t skip = options.count("skip");
    const Waveform wave = read_waveform(options.files[0]);
    std::vector<double> errors = phase_errors_ps(reference_edges(options, wave),
                                                 find_edges(wave.trace(options.text("div")), threshold, Slope::rising));
    if (skip >= errors.size())
        throw UsageError("injection: --skip " + options.text("skip") + " leaves no detector error");
    errors.erase(errors.begin(), errors.begin() + static_cast<std::ptrdiff_t>(skip));
    const InjectionFit fit = fit_injection(errors);
    return {{"beta", real(fit.beta)},
            {"steady_error_ps", real(fit.steady_ps)},
            {"fit_cycles", integer(static_cast<long long>(fit.cycles))}};
}

Figures run_acting(const Options& options)
{
    const double threshold = options.number("threshold");
    const Waveform injection = read_waveform(options.files[0]);
    const Waveform pump = read_waveform(options.files[1]);
    const ActingResult result = injection_acting(
        reference_edges(options, injection),
        find_edges(injection.trace(options.text("div")), threshold, Slope::rising),
        reference_edges(options, pump),
        find_edges(pump.trace(options.text("div")), threshold, Slope::rising));
    return {{"shrink_injection", real(result.shrink_injection)},
            {"shrink_pump", real(result.shrink_pump)},
            {"acting", integer(result.acting)}};
}

Figures run_spur(const Options& options)
{
    const double threshold = options.number("threshold");
    const double fref = options.number("fref");
    if (!(fref > 0.0))
        throw UsageError("spur: --fref must be positive");
    const std::size_t window = options.count("periods");
    if (window < 2)
        throw UsageError("spur: --periods must be at least 2");

    const Waveform wave = read_waveform(options.files[0]);
    const SpurResult result = measure_spur(
        find_edges(wave.trace(options.text("ref-in")), threshold, Slope::rising),
        find_edges(wave.trace(options.text("out")), threshold, Slope::rising), fref, window);

    Figures figures = {
        {"spur_settled", integer(result.settled)},
        {"drift_first_ps", real(result.drift_first * 1e12)},
        {"drift_second_ps", real(result.drift_second * 1e12)},
    };
    if (result.settled)
        figures.emplace_back("spur_dbc", real(result.spur_dbc));
    return figures;
}

Figures run_table_shift(const Options& options)
{
    const TableShift shift = table_shift(read_tuning_table(options.files[0]), read_tuning_table(options.files[1]));
    return {{"points_compared", integer(static_cast<long long>(shift.rows))},
            {"shift_largest_pct", real(shift.largest_pct)},
            {"shift_largest_band", shift.band},
            {"shift_largest_vctrl_v", real(shift.vctrl)},
            {"shift_mean_pct", real(shift.mean_pct)}};
}

Figures run_window_error(const Options& options)
{
    const std::size_t start = options.count("start");
    const std::size_t end = options.count("end");
    const std::size_t reference_start = options.count("reference-start");
    const std::size_t reference_end = options.count("reference-end");
    const std::vector<CrossingRun> runs = read_crossings(options.files[0]);

    Figures figures;
    for (const CrossingRun& run : runs) {
        char name[96];
        std::snprintf(name, sizeof name, "window_error_b%s_v%03.0f_pct", run.band.c_str(), run.vctrl * 1000.0);
        figures.emplace_back(name, real(window_error(run, start, end, reference_start, reference_end) * 100.0));
    }
    const WorstWindow worst = worst_window_error(runs, start, end, reference_start, reference_end);
    figures.emplace_back("window_error_worst_pct", real(worst.error * 100.0));
    figures.emplace_back("window_error_worst_band", runs[worst.run].band);
    figures.emplace_back("window_error_worst_vctrl_v", real(runs[worst.run].vctrl));
    return figures;
}

Figures run_secant(const Options& options, std::ostream& err)
{
    const double target = options.number("target");
    const std::vector<SecantPoint> points = parse_secant_points(read_text(options.files[0]), options.files[0]);
    const Secant secant = secant_vctrl(points[0], points[1], target);
    if (secant.flat)
        err << "note: both points of " << options.files[0] << " have the error " << points[1].error
            << ", so vctrl stays at the second point's\n";
    return {{"vctrl_v", real(secant.vctrl)}};
}

Figures run_held(const Options& options)
{
    const HeldStart start =
        held_start(options.number("lock-v"), options.number("lock-error-ps"), options.number("below-v"),
                   options.number("below-error-ps"), options.number("fallback-ps"));
    return {{"held_slope_v_per_ps", scientific(start.slope_v_per_ps)}, {"start_vctrl_v", real(start.start_vctrl)}};
}

Figures run_fit_next(const Options& options)
{
    const FitTarget target{options.number("beta"), options.number("steady-ps"), options.number("frequency-hz")};
    const std::vector<FitPass> passes = parse_fit_passes(read_text(options.files[0]), options.files[0]);
    const FitStep step = next_fit_step(passes, target);
    const FitPass& best = passes[step.best];
    return {{"close", integer(step.close)},
            {"next_correction", scientific(step.next_correction)},
            {"next_divider_phase", real(step.next_divider_phase)},
            {"best_pass", integer(best.pass)},
            {"best_beta", real(best.beta)},
            {"best_steady_ps", real(best.steady_ps)}};
}

Figures run_edge_scale(const Options& options)
{
    return {{"edge_s", scientific(scaled_edge_s(options.number("edge-s"), options.number("from-hz"),
                                                options.number("to-hz")))}};
}

Figures run_band_guess(const Options& options)
{
    const bool has_band = options.text("previous") != "none";
    if (has_band != (options.text("previous-ghz") != "none"))
        throw UsageError("band-guess: give both of --previous and --previous-ghz, or neither");
    std::optional<BandRun> previous;
    if (has_band)
        previous = BandRun{static_cast<int>(options.whole("previous")), options.number("previous-ghz")};
    const BandRun current{static_cast<int>(options.whole("band")), options.number("ghz")};
    return {{"band", integer(next_band(current, options.number("target-ghz"),
                                       static_cast<int>(options.whole("neighbour")), previous))}};
}

}  // namespace

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.empty()) {
        err << usage();
        return 2;
    }
    const auto& specs = command_specs();
    const auto spec = std::find_if(specs.begin(), specs.end(),
                                   [&](const CommandSpec& known) { return known.name == arguments[0]; });
    if (spec == specs.end()) {
        err << "ashvel_measure: unknown command '" << arguments[0] << "'\n" << usage();
        return 2;
    }

    // Every figure is computed before any is printed, so a failure leaves stdout empty.
    Figures figures;
    try {
        const Options options(*spec, arguments);
        if (spec->name == "cover")
            figures = run_cover(options, err);
        else if (spec->name == "frequency")
            figures = run_frequency(options);
        else if (spec->name == "duty")
            figures = run_duty(options);
        else if (spec->name == "counts")
            figures = run_counts(options);
        else if (spec->name == "phase")
            figures = run_phase(options);
        else if (spec->name == "lock")
            figures = run_lock(options);
        else if (spec->name == "settle")
            figures = run_settle(options);
        else if (spec->name == "step")
            figures = run_step(options);
        else if (spec->name == "removed")
            figures = run_removed(options);
        else if (spec->name == "agreement")
            figures = run_agreement(options);
        else if (spec->name == "law")
            figures = run_law(options);
        else if (spec->name == "slow-mode")
            figures = run_slow_mode(options);
        else if (spec->name == "settled")
            figures = run_settled(options);
        else if (spec->name == "injection")
            figures = run_injection(options);
        else if (spec->name == "acting")
            figures = run_acting(options);
        else if (spec->name == "mismatch")
            figures = write_mismatch(options.files[0], options.text("output"), options.count("seed"),
                                     options.text("cells"), options.number("sigma-mv"));
        else if (spec->name == "table-shift")
            figures = run_table_shift(options);
        else if (spec->name == "window-error")
            figures = run_window_error(options);
        else if (spec->name == "balance")
            figures = balance_figures(options.files[0], options.count("from"), options.number("around-ps"));
        else if (spec->name == "tail")
            figures = tail_figures(options.files[0], options.text("ref"), options.text("div"),
                                   options.number("threshold"), options.count("from"));
        else if (spec->name == "seeds")
            figures = seed_figures(options.files[0], options.count("count"));
        else if (spec->name == "secant")
            figures = run_secant(options, err);
        else if (spec->name == "held")
            figures = run_held(options);
        else if (spec->name == "fit-next")
            figures = run_fit_next(options);
        else if (spec->name == "edge-scale")
            figures = run_edge_scale(options);
        else if (spec->name == "band-guess")
            figures = run_band_guess(options);
        else
            figures = run_spur(options);
    } catch (const UsageError& error) {
        err << "ashvel_measure " << error.what() << "\n" << usage();
        return 2;
    } catch (const InputError& error) {
        err << "ashvel_measure " << spec->name << ": " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        err << "ashvel_measure " << spec->name << ": " << error.what() << "\n";
        return 2;
    }

    for (const auto& [name, value] : figures)
        out << name << " = " << value << "\n";
    out.flush();
    return 0;
}

}  // namespace ashvel
