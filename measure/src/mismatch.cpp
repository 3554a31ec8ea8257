#include "ashvel/mismatch.hpp"

#include "ashvel/measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <istream>
#include <map>
#include <sstream>

namespace ashvel {

namespace {

constexpr double pi = 3.14159265358979323846;

std::uint64_t splitmix64(std::uint64_t& state)
{
    state += 0x9E3779B97F4A7C15ULL;
    std::uint64_t z = state;
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
    return z ^ (z >> 31);
}

std::uint64_t fnv1a64(const std::string& text)
{
    std::uint64_t hash = 0xCBF29CE484222325ULL;
    for (unsigned char c : text) {
        hash ^= c;
        hash *= 0x100000001B3ULL;
    }
    return hash;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string at_line(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

// Start of an inline comment ($ or ; at the start or after a blank), or npos
std::size_t comment_start(const std::string& text)
{
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '$' && text[i] != ';')
            continue;
        if (i == 0 || text[i - 1] == ' ' || text[i - 1] == '\t')
            return i;
    }
    return std::string::npos;
}

std::string trim_right(const std::string& text)
{
    const std::size_t end = text.find_last_not_of(" \t\r");
    return end == std::string::npos ? std::string() : text.substr(0, end + 1);
}

bool starts_with_word(const std::string& fields_first, const std::string& word)
{
    return lower(fields_first) == word;
}

struct Device {
    std::string name;
    double nfin = 0.0;
    double length = 0.0;
};

// Parses one device statement (continuation lines joined, comments removed).
Device parse_device(const std::string& statement, const std::string& where)
{
    const std::vector<std::string> fields = split_fields(statement);
    Device device;
    device.name = fields.empty() ? std::string() : fields[0];

    std::size_t positional = 0;
    std::map<std::string, std::string> parameters;
    for (const std::string& field : fields) {
        const std::size_t equals = field.find('=');
        if (equals == std::string::npos) {
            if (!parameters.empty())
                throw InputError(where + "device " + device.name + ": '" + field + "' follows the parameters");
            ++positional;
            continue;
        }
        const std::string key = lower(field.substr(0, equals));
        const std::string value = field.substr(equals + 1);
        if (key.empty() || value.empty())
            throw InputError(where + "device " + device.name + ": parameter '" + field + "' is not name=value");
        if (!parameters.emplace(key, value).second)
            throw InputError(where + "device " + device.name + ": parameter " + key + " is given twice");
    }
    // name, at least three terminals, model
    if (positional < 5)
        throw InputError(where + "device " + device.name + ": expected terminals and a model, got " +
                         std::to_string(positional) + " fields before the parameters");
    if (parameters.count("delvtrand"))
        throw InputError(where + "device " + device.name + " already has delvtrand");

    const auto number = [&](const std::string& key) {
        const auto found = parameters.find(key);
        if (found == parameters.end())
            throw InputError(where + "device " + device.name + " has no " + key + "=");
        double value;
        if (!parse_spice_number(found->second, value))
            throw InputError(where + "device " + device.name + ": " + key + "=" + found->second + " is not a number");
        return value;
    };
    device.nfin = number("nfin");
    device.length = number("l");
    return device;
}

}  // namespace

double standard_normal(std::uint64_t seed, const std::string& key)
{
    std::uint64_t seed_state = seed;
    std::uint64_t state = splitmix64(seed_state) ^ fnv1a64(key);
    const double u1 = (static_cast<double>(splitmix64(state) >> 11) + 0.5) * 0x1.0p-53;
    const double u2 = static_cast<double>(splitmix64(state) >> 11) * 0x1.0p-53;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * pi * u2);
}

double threshold_sigma(double sigma_v, double nfin, double length, double length_min)
{
    if (!(nfin >= 1.0))
        throw InputError("nfin " + std::to_string(nfin) + " is below one fin");
    if (!(length >= length_min * (1.0 - 1e-9)))
        throw InputError("length " + std::to_string(length) + " is below the minimum " + std::to_string(length_min));
    return sigma_v / std::sqrt(nfin * std::max(length, length_min) / length_min);
}

bool parse_spice_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double mantissa = std::strtod(begin, &end);
    if (end == begin || errno == ERANGE || !std::isfinite(mantissa))
        return false;
    static const std::map<std::string, double> scales = {
        {"", 1.0}, {"t", 1e12}, {"g", 1e9}, {"meg", 1e6}, {"k", 1e3},
        {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15},
    };
    const auto scale = scales.find(lower(std::string(end)));
    if (scale == scales.end())
        return false;
    value = mantissa * scale->second;
    return true;
}

MismatchResult add_threshold_mismatch(std::istream& netlist, const std::string& path, const MismatchOptions& options)
{
    if (options.cells.empty())
        throw InputError(path + ": no cells named for mismatch");
    if (!(options.sigma_v > 0.0) || !std::isfinite(options.sigma_v))
        throw InputError("threshold sigma must be positive");

    std::map<std::string, std::size_t> devices_in;
    for (const std::string& cell : options.cells)
        devices_in[lower(cell)] = 0;

    std::vector<std::string> lines;
    std::string text;
    while (std::getline(netlist, text))
        lines.push_back(text);

    MismatchResult result;
    std::ostringstream out;
    std::string cell;
    bool cell_found = false;
    std::map<std::string, bool> seen;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::vector<std::string> fields = split_fields(lines[i]);
        const std::string where = at_line(path, i + 1);

        // SUBCIRCUIT BOUNDS
        if (!fields.empty() && starts_with_word(fields[0], ".subckt")) {
            if (!cell.empty())
                throw InputError(where + ".subckt inside " + cell);
            if (fields.size() < 2)
                throw InputError(where + ".subckt without a name");
            cell = lower(fields[1]);
            cell_found = devices_in.count(cell) != 0;
            if (cell_found && seen[cell])
                throw InputError(where + "subcircuit " + cell + " is defined twice");
            seen[cell] = true;
        } else if (!fields.empty() && starts_with_word(fields[0], ".ends")) {
            cell.clear();
            cell_found = false;
        }

        const bool device = cell_found && !fields.empty() && (fields[0][0] == 'N' || fields[0][0] == 'n');
        if (!device) {
            out << lines[i] << "\n";
            continue;
        }

        // DEVICE STATEMENT
        std::size_t last = i;
        while (last + 1 < lines.size()) {
            const std::vector<std::string> next = split_fields(lines[last + 1]);
            if (next.empty() || next[0][0] != '+')
                break;
            ++last;
        }
        std::string statement;
        for (std::size_t j = i; j <= last; ++j) {
            std::string code = lines[j].substr(0, comment_start(lines[j]));
            if (j > i)
                code = code.substr(code.find('+') + 1);
            statement += " " + code;
        }
        const Device parsed = parse_device(statement, where);
        const double sigma = threshold_sigma(options.sigma_v, parsed.nfin, parsed.length, options.length_min);
        const double offset = sigma * standard_normal(options.seed, cell + "." + lower(parsed.name));
        result.largest_offset_v = std::max(result.largest_offset_v, std::fabs(offset));
        ++result.devices;
        ++devices_in[cell];

        char value[40];
        std::snprintf(value, sizeof value, " delvtrand=%.6e", offset);
        for (std::size_t j = i; j < last; ++j)
            out << lines[j] << "\n";
        const std::size_t comment = comment_start(lines[last]);
        if (comment == std::string::npos)
            out << trim_right(lines[last]) << value << "\n";
        else
            out << trim_right(lines[last].substr(0, comment)) << value << " " << lines[last].substr(comment) << "\n";
        i = last;
    }
    if (!cell.empty())
        throw InputError(path + ": subcircuit " + cell + " has no .ends");

    for (const auto& [name, count] : devices_in) {
        if (!seen[name])
            throw InputError(path + ": no subcircuit " + name);
        if (count == 0)
            throw InputError(path + ": subcircuit " + name + " has no device lines");
    }
    result.netlist = out.str();
    return result;
}

std::vector<std::pair<std::string, std::string>> write_mismatch(const std::string& input, const std::string& output,
                                                                std::uint64_t seed, const std::string& cells,
                                                                double sigma_mv)
{
    MismatchOptions options;
    options.seed = seed;
    options.sigma_v = sigma_mv * 1e-3;
    std::size_t start = 0;
    while (start <= cells.size()) {
        const std::size_t comma = std::min(cells.find(',', start), cells.size());
        const std::vector<std::string> fields = split_fields(cells.substr(start, comma - start));
        if (fields.size() != 1)
            throw InputError("cell list '" + cells + "' has an empty or spaced entry");
        options.cells.push_back(fields[0]);
        start = comma + 1;
    }

    std::ifstream file(input);
    if (!file)
        throw InputError(input + ": cannot be read");
    const MismatchResult result = add_threshold_mismatch(file, input, options);

    std::ofstream written(output);
    written << result.netlist;
    written.close();
    if (!written)
        throw InputError(output + ": cannot be written");

    char largest[32];
    std::snprintf(largest, sizeof largest, "%.6f", result.largest_offset_v * 1e3);
    return {{"devices", std::to_string(result.devices)}, {"largest_offset_mv", largest}};
}

}  // namespace ashvel
