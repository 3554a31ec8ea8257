#include "ashvel/measure.hpp"

#include <cmath>
#include <fstream>
#include <istream>
#include <sstream>

namespace ashvel {

namespace {

// Points closer than this in vctrl are the same point; tables print vctrl to 10 uV.
constexpr double same_vctrl = 1e-7;

std::vector<std::string> split_commas(const std::string& text)
{
    std::vector<std::string> fields;
    std::istringstream stream(text);
    std::string field;
    while (std::getline(stream, field, ',')) {
        const auto first = field.find_first_not_of(" \t\r");
        const auto last = field.find_last_not_of(" \t\r");
        fields.push_back(first == std::string::npos ? std::string() : field.substr(first, last - first + 1));
    }
    if (!text.empty() && text.back() == ',')
        fields.emplace_back();
    return fields;
}

std::string point_name(const std::string& band, double vctrl)
{
    std::ostringstream name;
    name << "band " << band << ", vctrl " << vctrl << " V";
    return name.str();
}

// Frequency at the point, or null when the table does not hold it
const double* frequency_at(const std::vector<Band>& table, const std::string& band, double vctrl)
{
    const double* found = nullptr;
    for (const Band& known : table) {
        if (known.name != band)
            continue;
        for (std::size_t i = 0; i < known.vctrl.size(); ++i)
            if (std::fabs(known.vctrl[i] - vctrl) < same_vctrl) {
                if (found)
                    throw InputError(point_name(band, vctrl) + " appears twice in one table");
                found = &known.frequency_ghz[i];
            }
    }
    return found;
}

}  // namespace

TableShift table_shift(const std::vector<Band>& before, const std::vector<Band>& after)
{
    TableShift shift;
    double total = 0.0;
    for (const Band& band : before)
        for (std::size_t i = 0; i < band.vctrl.size(); ++i) {
            const double* old_frequency = frequency_at(before, band.name, band.vctrl[i]);
            const double* new_frequency = frequency_at(after, band.name, band.vctrl[i]);
            if (!new_frequency)
                throw InputError(point_name(band.name, band.vctrl[i]) + " is missing after");
            if (!(*old_frequency > 0.0) || !(*new_frequency > 0.0))
                throw InputError(point_name(band.name, band.vctrl[i]) + " has no frequency");

            const double pct = (*new_frequency / *old_frequency - 1.0) * 100.0;
            if (shift.rows == 0 || std::fabs(pct) > std::fabs(shift.largest_pct)) {
                shift.largest_pct = pct;
                shift.band = band.name;
                shift.vctrl = band.vctrl[i];
            }
            total += pct;
            ++shift.rows;
        }

    std::size_t after_rows = 0;
    for (const Band& band : after)
        after_rows += band.vctrl.size();
    if (after_rows != shift.rows)
        throw InputError("the table after has " + std::to_string(after_rows) + " points and the one before " +
                         std::to_string(shift.rows));
    if (shift.rows == 0)
        throw InputError("no points to compare");
    shift.mean_pct = total / static_cast<double>(shift.rows);
    return shift;
}

std::vector<CrossingRun> parse_crossings(std::istream& input, const std::string& path)
{
    std::vector<CrossingRun> runs;
    std::string text;
    int line = 0;
    bool have_header = false;
    while (std::getline(input, text)) {
        ++line;
        if (text.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        const std::vector<std::string> fields = split_commas(text);
        const std::string where = path + ":" + std::to_string(line) + ": ";

        if (!have_header) {
            if (fields != std::vector<std::string>{"band", "vctrl_v", "crossings_s"})
                throw InputError(where + "expected the header band,vctrl_v,crossings_s");
            have_header = true;
            continue;
        }

        if (fields.size() < 4)
            throw InputError(where + "a run needs a band, a vctrl and at least two crossings");
        if (fields[0].empty())
            throw InputError(where + "band is empty");
        CrossingRun run;
        run.band = fields[0];
        if (!parse_number(fields[1], run.vctrl))
            throw InputError(where + "vctrl_v '" + fields[1] + "' is not a number");
        for (std::size_t i = 2; i < fields.size(); ++i) {
            double time;
            if (!parse_number(fields[i], time))
                throw InputError(where + "crossing " + std::to_string(i - 1) + " '" + fields[i] + "' is not a number");
            if (!(time > 0.0) || (!run.time.empty() && !(time > run.time.back())))
                throw InputError(where + "crossing " + std::to_string(i - 1) + " is not after the one before");
            run.time.push_back(time);
        }
        runs.push_back(run);
    }
    if (!have_header)
        throw InputError(path + ": file is empty");
    if (runs.empty())
        throw InputError(path + ": no runs after the header");
    return runs;
}

std::vector<CrossingRun> read_crossings(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open the crossing table");
    return parse_crossings(file, path);
}

double window_error(const CrossingRun& run, std::size_t start, std::size_t end, std::size_t reference_start,
                    std::size_t reference_end)
{
    if (start < 1 || !(start < end) || reference_start < 1 || !(reference_start < reference_end))
        throw InputError("a window runs from a crossing numbered 1 or more to a later one");
    const std::size_t last = end > reference_end ? end : reference_end;
    if (run.time.size() < last)
        throw InputError(point_name(run.band, run.vctrl) + " has " + std::to_string(run.time.size()) +
                         " crossings, the windows need " + std::to_string(last));

    const double period = (run.time[end - 1] - run.time[start - 1]) / static_cast<double>(end - start);
    const double reference = (run.time[reference_end - 1] - run.time[reference_start - 1]) /
                             static_cast<double>(reference_end - reference_start);
    return reference / period - 1.0;
}

WorstWindow worst_window_error(const std::vector<CrossingRun>& runs, std::size_t start, std::size_t end,
                               std::size_t reference_start, std::size_t reference_end)
{
    if (runs.empty())
        throw InputError("no runs");
    WorstWindow worst;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        const double error = window_error(runs[i], start, end, reference_start, reference_end);
        if (i == 0 || std::fabs(error) > std::fabs(worst.error))
            worst = {error, i};
    }
    return worst;
}

}  // namespace ashvel
