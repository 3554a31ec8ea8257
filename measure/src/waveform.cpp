#include "ashvel/measure.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <istream>
#include <sstream>

namespace ashvel {

namespace {

std::string at_line(const std::string& path, int line)
{
    return path + ":" + std::to_string(line) + ": ";
}

}  // namespace

std::vector<std::string> split_fields(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::vector<std::vector<double>> parse_rows(std::istream& input, const std::string& path, std::size_t columns,
                                            bool exact)
{
    std::vector<std::vector<double>> rows;
    std::string text;
    for (int line = 1; std::getline(input, text); ++line) {
        const std::vector<std::string> fields = split_fields(text);
        if (fields.empty())
            continue;
        if (fields.size() < columns || (exact && fields.size() != columns))
            throw InputError(path + ":" + std::to_string(line) + ": expected " + (exact ? "" : "at least ") +
                             std::to_string(columns) + " numbers, got " + std::to_string(fields.size()));
        std::vector<double> row(fields.size());
        for (std::size_t i = 0; i < fields.size(); ++i)
            if (!parse_number(fields[i], row[i]))
                throw InputError(path + ":" + std::to_string(line) + ": '" + fields[i] + "' is not a number");
        rows.push_back(row);
    }
    return rows;
}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double parsed = std::strtod(begin, &end);
    if (end != begin + text.size() || errno == ERANGE || !std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

Waveform parse_waveform(std::istream& input, const std::string& path)
{
    Waveform wave;
    wave.path = path;

    std::string text;
    int line = 0;
    bool have_header = false;
    while (std::getline(input, text)) {
        ++line;
        const std::vector<std::string> fields = split_fields(text);
        if (fields.empty())
            continue;

        // HEADER
        if (!have_header) {
            double dummy;
            if (parse_number(fields[0], dummy))
                throw InputError(at_line(path, line) + "expected a line of column names (set wr_vecnames), found numbers");
            if (fields.size() < 2)
                throw InputError(at_line(path, line) + "header names only the scale, no signal column");
            wave.names = fields;
            wave.header_line = line;
            wave.columns.assign(fields.size(), {});
            have_header = true;
            continue;
        }

        // DATA ROW
        if (fields.size() != wave.names.size())
            throw InputError(at_line(path, line) + "row has " + std::to_string(fields.size()) +
                             " fields, the header names " + std::to_string(wave.names.size()));
        for (std::size_t column = 0; column < fields.size(); ++column) {
            double value;
            if (!parse_number(fields[column], value))
                throw InputError(at_line(path, line) + "'" + fields[column] + "' in column " +
                                 wave.names[column] + " is not a number");
            wave.columns[column].push_back(value);
        }
        const std::vector<double>& time = wave.columns[0];
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw InputError(at_line(path, line) + "time " + fields[0] +
                             " does not increase over the previous row");
        wave.line.push_back(line);
    }

    if (!have_header)
        throw InputError(path + ": file is empty");
    if (wave.line.empty())
        throw InputError(path + ": no data rows after the header");
    return wave;
}

Waveform read_waveform(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open the waveform file");
    return parse_waveform(file, path);
}

Trace Waveform::trace(const std::string& column) const
{
    for (std::size_t index = 1; index < names.size(); ++index) {
        if (names[index] != column)
            continue;
        Trace result;
        result.path = path;
        result.column = column;
        result.time = columns[0];
        result.value = columns[index];
        result.line = line;
        return result;
    }
    std::string known;
    for (std::size_t index = 1; index < names.size(); ++index)
        known += (index > 1 ? " " : "") + names[index];
    throw InputError(at_line(path, header_line) + "no column '" + column + "' in the header (columns: " + known + ")");
}

}  // namespace ashvel
