#include "ashvel/measure.hpp"

#include <algorithm>
#include <fstream>
#include <istream>
#include <sstream>
#include <utility>

namespace ashvel {

namespace {

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return {};
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_csv(const std::string& text)
{
    std::vector<std::string> fields;
    std::istringstream stream(text);
    std::string field;
    while (std::getline(stream, field, ','))
        fields.push_back(trimmed(field));
    if (!text.empty() && text.back() == ',')
        fields.emplace_back();
    return fields;
}

using Interval = std::pair<double, double>;

// Merged closed intervals where at least two bands overlap. Touching pieces join.
std::vector<Interval> covered_twice(const std::vector<Interval>& bands)
{
    std::vector<Interval> pieces;
    for (std::size_t i = 0; i < bands.size(); ++i)
        for (std::size_t j = i + 1; j < bands.size(); ++j) {
            const double low = std::max(bands[i].first, bands[j].first);
            const double high = std::min(bands[i].second, bands[j].second);
            if (low <= high)
                pieces.emplace_back(low, high);
        }
    std::sort(pieces.begin(), pieces.end());

    std::vector<Interval> merged;
    for (const Interval& piece : pieces) {
        if (!merged.empty() && piece.first <= merged.back().second)
            merged.back().second = std::max(merged.back().second, piece.second);
        else
            merged.push_back(piece);
    }
    return merged;
}

}  // namespace

std::vector<Band> parse_tuning_table(std::istream& input, const std::string& path)
{
    std::vector<Band> bands;
    std::string text;
    int line = 0;
    bool have_header = false;
    while (std::getline(input, text)) {
        ++line;
        if (trimmed(text).empty())
            continue;
        const std::vector<std::string> fields = split_csv(text);
        const std::string where = path + ":" + std::to_string(line) + ": ";

        if (!have_header) {
            if (fields != std::vector<std::string>{"band", "vctrl_v", "frequency_ghz"})
                throw InputError(where + "expected the header band,vctrl_v,frequency_ghz");
            have_header = true;
            continue;
        }

        if (fields.size() != 3)
            throw InputError(where + "row has " + std::to_string(fields.size()) + " fields, expected 3");
        if (fields[0].empty())
            throw InputError(where + "band is empty");
        double vctrl;
        double frequency;
        if (!parse_number(fields[1], vctrl))
            throw InputError(where + "vctrl_v '" + fields[1] + "' is not a number");
        if (!parse_number(fields[2], frequency))
            throw InputError(where + "frequency_ghz '" + fields[2] + "' is not a number");

        auto band = std::find_if(bands.begin(), bands.end(),
                                 [&](const Band& known) { return known.name == fields[0]; });
        if (band == bands.end()) {
            bands.push_back({fields[0], {}, {}});
            band = bands.end() - 1;
        }
        band->vctrl.push_back(vctrl);
        band->frequency_ghz.push_back(frequency);
    }
    if (!have_header)
        throw InputError(path + ": file is empty");
    if (bands.empty())
        throw InputError(path + ": no rows after the header");
    return bands;
}

std::vector<Band> read_tuning_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open the tuning table");
    return parse_tuning_table(file, path);
}

TwoBandCover two_band_cover(const std::vector<Band>& bands, double low_ghz, double high_ghz)
{
    if (!(low_ghz < high_ghz))
        throw InputError("the cover needs low below high");

    std::vector<Interval> ranges;
    for (const Band& band : bands) {
        const auto [lowest, highest] = std::minmax_element(band.frequency_ghz.begin(), band.frequency_ghz.end());
        ranges.emplace_back(*lowest, *highest);
    }
    const std::vector<Interval> twice = covered_twice(ranges);

    TwoBandCover cover;
    cover.low_ghz = high_ghz;
    cover.high_ghz = low_ghz;
    for (const Interval& piece : twice) {
        if (piece.first <= high_ghz && high_ghz <= piece.second) {
            cover.high_reached = true;
            cover.low_ghz = piece.first;
        }
        if (piece.first <= low_ghz && low_ghz <= piece.second) {
            cover.low_reached = true;
            cover.high_ghz = piece.second;
        }
    }
    return cover;
}

}  // namespace ashvel
