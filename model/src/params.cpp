#include "ashvel_model/params.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace ashvel_model {

namespace {

struct Field {
    std::size_t columns;
    bool repeated;
    std::function<void(Params&, const std::vector<double>&)> store;
};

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
    std::map<std::string, Field> table;
    auto scalar = [&table](const std::string& key, double Params::*member) {
        table[key] = {1, false, [member](Params& p, const std::vector<double>& x) { p.*member = x[0]; }};
    };

    // CORNER
    scalar("vdd_v", &Params::vdd_v);
    scalar("temp_c", &Params::temp_c);
    scalar("res_scale", &Params::res_scale);
    scalar("cap_scale", &Params::cap_scale);
    scalar("fref_hz", &Params::fref_hz);

    // FILTER
    table["filter"] = {5, false, [](Params& p, const std::vector<double>& x) {
                           p.r1_ohm = x[0];
                           p.c1_f = x[1];
                           p.c2_f = x[2];
                           p.r2_ohm = x[3];
                           p.c3_f = x[4];
                       }};

    // RING
    table["tuning"] = {3, true, [](Params& p, const std::vector<double>& x) {
                           p.tuning.push_back({static_cast<int>(std::lround(x[0])), x[1], x[2]});
                       }};
    table["tuning_at"] = {4, true, [](Params& p, const std::vector<double>& x) {
                              p.tuning_at.push_back({x[0], {static_cast<int>(std::lround(x[1])), x[2], x[3]}});
                          }};

    // PRESET
    table["preset"] = {3, false, [](Params& p, const std::vector<double>& x) {
                           p.preset_low_v = x[0];
                           p.preset_mid_v = x[1];
                           p.preset_high_v = x[2];
                       }};
    scalar("preset_settle_s", &Params::preset_settle_s);

    // WINDOW MONITOR
    table["monitor"] = {2, false, [](Params& p, const std::vector<double>& x) {
                            p.monitor_low_v = x[0];
                            p.monitor_high_v = x[1];
                        }};

    // PUMP
    table["icp"] = {4, true, [](Params& p, const std::vector<double>& x) {
                        p.icp.push_back({static_cast<int>(std::lround(x[0])), x[1], x[2], x[3]});
                    }};
    scalar("pump_leakage_a", &Params::pump_leakage_a);
    scalar("kick_charge_c", &Params::kick_charge_c);

    // DETECTOR
    scalar("pfd_reset_s", &Params::pfd_reset_s);
    scalar("pfd_balance_s", &Params::pfd_balance_s);
    table["pfd_lock_threshold_s"] = {2, false, [](Params& p, const std::vector<double>& x) {
                                         p.lock_threshold_early_s = x[0];
                                         p.lock_threshold_late_s = x[1];
                                     }};

    // INJECTOR AND PATHS
    table["injection"] = {2, true, [](Params& p, const std::vector<double>& x) {
                              p.injection.push_back({x[0], x[1]});
                          }};
    scalar("inj_pulse_s", &Params::inj_pulse_s);
    scalar("inj_seen_delay_s", &Params::inj_seen_delay_s);
    scalar("ref_inj_delay_s", &Params::ref_inj_delay_s);
    scalar("ref_pfd_delay_s", &Params::ref_pfd_delay_s);
    scalar("retimer_clock_cycles", &Params::retimer_clock_cycles);
    scalar("retimer_delay_s", &Params::retimer_delay_s);
    table["path_mismatch"] = {2, true, [](Params& p, const std::vector<double>& x) {
                                  p.path_mismatch.push_back({x[0], x[1]});
                              }};

    // NOISE
    scalar("noise_carrier_hz", &Params::noise_carrier_hz);
    for (const char* key : {"noise_ring", "noise_ref_inj", "noise_ref_pfd", "noise_div_pfd", "noise_pump"}) {
        const std::string name = key;
        table[name] = {2, true, [name](Params& p, const std::vector<double>& x) {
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

}  // namespace

Params parse_params(const std::string& text, const std::string& origin, Needs needs)
{
    const auto table = fields();
    Params params;
    std::set<std::string> seen;
    bool have_corner = false;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string where = origin + ":" + std::to_string(number) + ": ";
        const std::string body = trim(line.substr(0, line.find('#')));
        if (body.empty())
            continue;
        const auto equals = body.find('=');
        if (equals == std::string::npos)
            throw ParamsError(where + "no '=' in \"" + body + "\"");
        const std::string key = trim(body.substr(0, equals));
        const std::string value = trim(body.substr(equals + 1));
        if (key == "corner") {
            if (have_corner)
                throw ParamsError(where + "corner is given twice");
            if (value.empty() || value.find_first_of(" \t") != std::string::npos)
                throw ParamsError(where + "corner must be one word");
            params.corner = value;
            have_corner = true;
            continue;
        }
        const auto field = table.find(key);
        if (field == table.end())
            throw ParamsError(where + "unknown key \"" + key + "\"");
        if (!field->second.repeated && seen.count(key))
            throw ParamsError(where + key + " is given twice");
        std::istringstream words(value);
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
            numbers.push_back(x);
        }
        if (numbers.size() != field->second.columns)
            throw ParamsError(where + key + " takes " + std::to_string(field->second.columns) + " numbers, got " +
                              std::to_string(numbers.size()));
        field->second.store(params, numbers);
        seen.insert(key);
    }
    if (!have_corner)
        throw ParamsError(origin + ": no corner line");
    for (const auto& [key, field] : table) {
        if (seen.count(key))
            continue;
        if (needs == Needs::loop && (key.rfind("noise_", 0) == 0 || key == "tuning_at" || key == "monitor"))
            continue;
        throw ParamsError(origin + ": no " + key + " line");
    }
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
