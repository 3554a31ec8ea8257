#include "ashvel_model/params.hpp"

#include "ashvel_model/tuning.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace ashvel_model {

namespace {

constexpr double absolute_zero_c = -273.15;
constexpr int highest_trim = 15;

// What a number of the file must be, in the words of a refusal (empty for any number)
struct Rule {
    std::string must;
    std::function<bool(double)> holds;
};

struct Column {
    std::string name;
    Rule rule;
};

struct Field {
    std::vector<Column> columns;
    bool repeated;
    std::function<void(Params&, const std::vector<double>&)> store;
};

// Lines of every key in the file, one a row
using Lines = std::map<std::string, std::vector<int>>;

std::vector<NoisePoint>& noise_table(Params& p, const std::string& key)
{
    if (key == "noise_ring")
        return p.noise_ring;
    if (key == "noise_ref_inj")
        return p.noise_ref_inj;
    if (key == "noise_ref_pfd")
        return p.noise_ref_pfd;
    if (key == "noise_div_pfd")
        return p.noise_div_pfd;
    return p.noise_pump;
}

std::map<std::string, Field> fields()
{
    const Rule any{"", [](double) { return true; }};
    const Rule positive{"above zero", [](double x) { return x > 0; }};
    const Rule fraction{"at least 0 and below 1", [](double x) { return x >= 0 && x < 1; }};
    const Rule non_negative{"at least 0", [](double x) { return x >= 0; }};
    const Rule temperature{"above -273.15 C", [](double x) { return x > absolute_zero_c; }};
    const auto code = [](int low, int high) {
        return Rule{"a whole number from " + std::to_string(low) + " to " + std::to_string(high),
                    [low, high](double x) { return x == std::floor(x) && x >= low && x <= high; }};
    };
    const Rule band = code(0, band_codes - 1);
    const Rule trim = code(1, highest_trim);

    std::map<std::string, Field> table;
    auto scalar = [&table](const std::string& key, double Params::*member, const Rule& rule) {
        table[key] = {{{"", rule}}, false, [member](Params& p, const std::vector<double>& x) { p.*member = x[0]; }};
    };

    // CORNER
    scalar("vdd_v", &Params::vdd_v, positive);
    scalar("temp_c", &Params::temp_c, temperature);
    scalar("res_scale", &Params::res_scale, positive);
    scalar("cap_scale", &Params::cap_scale, positive);
    scalar("fref_hz", &Params::fref_hz, positive);

    // FILTER
    table["filter"] = {{{"R1", positive}, {"C1", positive}, {"C2", positive}, {"R2", positive}, {"C3", positive}},
                       false, [](Params& p, const std::vector<double>& x) {
                           p.r1_ohm = x[0];
                           p.c1_f = x[1];
                           p.c2_f = x[2];
                           p.r2_ohm = x[3];
                           p.c3_f = x[4];
                       }};

    // RING
    table["tuning"] = {{{"band", band}, {"vctrl", non_negative}, {"frequency", positive}}, true,
                       [](Params& p, const std::vector<double>& x) {
                           p.tuning.push_back({static_cast<int>(std::lround(x[0])), x[1], x[2]});
                       }};
    table["tuning_at"] = {{{"temperature", temperature}, {"band", band}, {"vctrl", non_negative}, {"frequency", positive}},
                          true, [](Params& p, const std::vector<double>& x) {
                              p.tuning_at.push_back({x[0], {static_cast<int>(std::lround(x[1])), x[2], x[3]}});
                          }};

    // PRESET
    table["preset"] = {{{"low", non_negative}, {"mid", non_negative}, {"high", non_negative}}, false,
                       [](Params& p, const std::vector<double>& x) {
                           p.preset_low_v = x[0];
                           p.preset_mid_v = x[1];
                           p.preset_high_v = x[2];
                       }};
    scalar("preset_settle_s", &Params::preset_settle_s, positive);

    // WINDOW MONITOR
    table["monitor"] = {{{"low", positive}, {"high", positive}}, false, [](Params& p, const std::vector<double>& x) {
                            p.monitor_low_v = x[0];
                            p.monitor_high_v = x[1];
                        }};

    // PUMP
    table["icp"] = {{{"trim", trim}, {"vctrl", non_negative}, {"up", positive}, {"down", positive}}, true,
                    [](Params& p, const std::vector<double>& x) {
                        p.icp.push_back({static_cast<int>(std::lround(x[0])), x[1], x[2], x[3]});
                    }};
    scalar("pump_leakage_a", &Params::pump_leakage_a, any);
    scalar("kick_charge_c", &Params::kick_charge_c, any);

    // DETECTOR
    scalar("pfd_reset_s", &Params::pfd_reset_s, positive);
    scalar("pfd_balance_s", &Params::pfd_balance_s, any);
    table["pfd_lock_threshold_s"] = {{{"early", positive}, {"late", positive}}, false,
                                     [](Params& p, const std::vector<double>& x) {
                                         p.lock_threshold_early_s = x[0];
                                         p.lock_threshold_late_s = x[1];
                                     }};

    // INJECTOR AND PATHS
    table["injection"] = {{{"lag", any}, {"advance", any}}, true, [](Params& p, const std::vector<double>& x) {
                              p.injection.push_back({x[0], x[1]});
                          }};
    scalar("inj_pulse_s", &Params::inj_pulse_s, positive);
    scalar("inj_seen_delay_s", &Params::inj_seen_delay_s, positive);
    scalar("ref_inj_delay_s", &Params::ref_inj_delay_s, positive);
    scalar("ref_pfd_delay_s", &Params::ref_pfd_delay_s, positive);
    scalar("retimer_clock_cycles", &Params::retimer_clock_cycles, fraction);
    scalar("retimer_delay_s", &Params::retimer_delay_s, positive);
    table["path_mismatch"] = {{{"frequency", positive}, {"mismatch", any}}, true,
                              [](Params& p, const std::vector<double>& x) {
                                  p.path_mismatch.push_back({x[0], x[1]});
                              }};

    // NOISE
    scalar("noise_carrier_hz", &Params::noise_carrier_hz, positive);
    for (const char* key : {"noise_ring", "noise_ref_inj", "noise_ref_pfd", "noise_div_pfd", "noise_pump"}) {
        const std::string name = key;
        table[name] = {{{"offset", positive}, {"density", positive}}, true, [name](Params& p, const std::vector<double>& x) {
                           noise_table(p, name).push_back({x[0], x[1]});
                       }};
    }
    return table;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::string at_line(const std::string& origin, int line) { return origin + ":" + std::to_string(line) + ": "; }

std::string value(double x)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.7g", x);
    return text;
}

// WHOLE FILE

// One row of a table: its group (a band, a trim), abscissa, ordinate and line
struct Row {
    std::string group;
    double x, y;
    int line;
};

struct Axis {
    const char* name;
    const char* unit;
};

// Refuses a group of fewer than `fewest` rows, two rows of a group at one abscissa and, with `rising`, an
// ordinate that does not rise strictly with the abscissa. The order of the rows in the file is free.
void check_table(std::vector<Row> rows, const std::string& key, Axis x, Axis y, bool rising, std::size_t fewest,
                 const std::string& origin)
{
    std::stable_sort(rows.begin(), rows.end(),
                     [](const Row& a, const Row& b) { return a.group != b.group ? a.group < b.group : a.x < b.x; });
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const Row& row = rows[i];
        const std::string name = row.group.empty() ? key : key + " " + row.group;
        const bool first = i == 0 || rows[i - 1].group != row.group;
        const bool last = i + 1 == rows.size() || rows[i + 1].group != row.group;
        if (first && last && fewest > 1)
            throw ParamsError(at_line(origin, row.line) + name + " has one row, and needs at least " +
                              std::to_string(fewest));
        if (first)
            continue;
        const Row& before = rows[i - 1];
        if (row.x == before.x)
            throw ParamsError(at_line(origin, row.line) + name + " repeats " + x.name + " " + value(row.x) + " " + x.unit +
                              " of line " + std::to_string(before.line));
        if (rising && !(row.y > before.y))
            throw ParamsError(at_line(origin, row.line) + name + ": " + y.name + " " + value(row.y) + " " + y.unit + " at " +
                              value(row.x) + " " + x.unit + " does not rise above " + value(before.y) + " " + y.unit +
                              " at " + value(before.x) + " " + x.unit + " on line " + std::to_string(before.line));
    }
}

std::string supply(const Params& p) { return "0 to vdd_v (" + value(p.vdd_v) + " V)"; }

// Checks that need the whole file: the tables' order, and the voltages against the supply
void check_file(const Params& p, const Lines& lines, const std::string& origin)
{
    const auto line_of = [&lines](const std::string& key, std::size_t row = 0) { return lines.at(key).at(row); };
    const Axis vctrl{"vctrl", "V"}, frequency{"frequency", "Hz"};

    // RING
    std::vector<Row> rows;
    for (std::size_t i = 0; i < p.tuning.size(); ++i)
        rows.push_back({"band " + std::to_string(p.tuning[i].band), p.tuning[i].vctrl_v, p.tuning[i].freq_hz,
                        line_of("tuning", i)});
    check_table(rows, "tuning", vctrl, frequency, true, 2, origin);
    rows.clear();
    for (std::size_t i = 0; i < p.tuning_at.size(); ++i) {
        const TuningPoint& point = p.tuning_at[i].point;
        rows.push_back({"band " + std::to_string(point.band) + " at " + value(p.tuning_at[i].temp_c) + " C", point.vctrl_v,
                        point.freq_hz, line_of("tuning_at", i)});
    }
    check_table(rows, "tuning_at", vctrl, frequency, true, 2, origin);
    for (std::size_t i = 0; i < p.tuning.size(); ++i)
        if (p.tuning[i].vctrl_v > p.vdd_v)
            throw ParamsError(at_line(origin, line_of("tuning", i)) + "tuning vctrl must lie within " + supply(p) +
                              ", got " + value(p.tuning[i].vctrl_v));
    for (std::size_t i = 0; i < p.tuning_at.size(); ++i)
        if (p.tuning_at[i].point.vctrl_v > p.vdd_v)
            throw ParamsError(at_line(origin, line_of("tuning_at", i)) + "tuning_at vctrl must lie within " + supply(p) +
                              ", got " + value(p.tuning_at[i].point.vctrl_v));

    // PRESET AND MONITOR
    if (!(p.preset_low_v < p.preset_mid_v && p.preset_mid_v < p.preset_high_v && p.preset_high_v <= p.vdd_v))
        throw ParamsError(at_line(origin, line_of("preset")) + "preset must rise from low to high within " + supply(p) +
                          ", got " + value(p.preset_low_v) + " " + value(p.preset_mid_v) + " " + value(p.preset_high_v));
    if (lines.count("monitor") && !(p.monitor_low_v < p.monitor_high_v && p.monitor_high_v < p.vdd_v))
        throw ParamsError(at_line(origin, line_of("monitor")) + "monitor must rise from low to high within " + supply(p) +
                          ", got " + value(p.monitor_low_v) + " " + value(p.monitor_high_v));

    // PUMP
    rows.clear();
    for (std::size_t i = 0; i < p.icp.size(); ++i) {
        if (p.icp[i].vctrl_v > p.vdd_v)
            throw ParamsError(at_line(origin, line_of("icp", i)) + "icp vctrl must lie within " + supply(p) + ", got " +
                              value(p.icp[i].vctrl_v));
        rows.push_back({"trim " + std::to_string(p.icp[i].trim), p.icp[i].vctrl_v, 0, line_of("icp", i)});
    }
    check_table(rows, "icp", vctrl, {"", ""}, false, 1, origin);

    // INJECTOR
    rows.clear();
    for (std::size_t i = 0; i < p.injection.size(); ++i)
        rows.push_back({"", p.injection[i].lag_s, p.injection[i].advance_s, line_of("injection", i)});
    check_table(rows, "injection", {"lag", "s"}, {"", ""}, false, 2, origin);

    // NOISE
    const std::pair<const char*, const std::vector<NoisePoint>*> sources[] = {
        {"noise_ring", &p.noise_ring}, {"noise_ref_inj", &p.noise_ref_inj}, {"noise_ref_pfd", &p.noise_ref_pfd},
        {"noise_div_pfd", &p.noise_div_pfd}, {"noise_pump", &p.noise_pump}};
    for (const auto& [key, source] : sources) {
        rows.clear();
        for (std::size_t i = 0; i < source->size(); ++i)
            rows.push_back({"", (*source)[i].offset_hz, (*source)[i].psd, line_of(key, i)});
        check_table(rows, key, {"offset", "Hz"}, {"", ""}, false, 1, origin);
    }
    if (lines.count("noise_carrier_hz")) {
        const double ratio = std::round(p.noise_carrier_hz / p.fref_hz);
        if (std::abs(ratio * p.fref_hz - p.noise_carrier_hz) > 1e-6 * p.noise_carrier_hz)
            throw ParamsError(at_line(origin, line_of("noise_carrier_hz")) + "noise_carrier_hz must be a whole multiple of fref_hz (" +
                              value(p.fref_hz) + " Hz), got " + value(p.noise_carrier_hz));
    }
}

}  // namespace

Params parse_params(const std::string& text, const std::string& origin, Needs needs)
{
    const auto table = fields();
    Params params;
    Lines lines;
    bool have_corner = false;
    std::istringstream input(text);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::string where = at_line(origin, number);
        const std::string body = trim(line.substr(0, line.find('#')));
        if (body.empty())
            continue;
        const auto equals = body.find('=');
        if (equals == std::string::npos)
            throw ParamsError(where + "no '=' in \"" + body + "\"");
        const std::string key = trim(body.substr(0, equals));
        const std::string text_value = trim(body.substr(equals + 1));
        if (key == "corner") {
            if (have_corner)
                throw ParamsError(where + "corner is given twice");
            if (text_value.empty() || text_value.find_first_of(" \t") != std::string::npos)
                throw ParamsError(where + "corner must be one word");
            params.corner = text_value;
            have_corner = true;
            continue;
        }
        const auto field = table.find(key);
        if (field == table.end())
            throw ParamsError(where + "unknown key \"" + key + "\"");
        const std::vector<Column>& columns = field->second.columns;
        if (!field->second.repeated && lines.count(key))
            throw ParamsError(where + key + " is given twice");
        std::istringstream words(text_value);
        std::vector<std::string> written;
        std::vector<double> numbers;
        std::string word;
        while (words >> word) {
            std::size_t used = 0;
            double x = 0;
            try {
                x = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(x))
                throw ParamsError(where + "\"" + word + "\" is not a number");
            written.push_back(word);
            numbers.push_back(x);
        }
        if (numbers.size() != columns.size())
            throw ParamsError(where + key + " takes " + std::to_string(columns.size()) + " numbers, got " +
                              std::to_string(numbers.size()));
        for (std::size_t k = 0; k < columns.size(); ++k)
            if (!columns[k].rule.holds(numbers[k]))
                throw ParamsError(where + key + (columns[k].name.empty() ? "" : " " + columns[k].name) + " must be " +
                                  columns[k].rule.must + ", got " + written[k]);
        field->second.store(params, numbers);
        lines[key].push_back(number);
    }
    if (!have_corner)
        throw ParamsError(origin + ": no corner line");
    for (const auto& [key, field] : table) {
        if (lines.count(key))
            continue;
        if (needs == Needs::loop && (key.rfind("noise_", 0) == 0 || key == "tuning_at" || key == "monitor"))
            continue;
        throw ParamsError(origin + ": no " + key + " line");
    }
    check_file(params, lines, origin);
    return params;
}

Params read_params(const std::string& path, Needs needs)
{
    std::ifstream file(path);
    if (!file)
        throw ParamsError(path + ": cannot be read");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path, needs);
}

}  // namespace ashvel_model
