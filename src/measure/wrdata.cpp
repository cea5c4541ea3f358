// ==============================================================================
// wrdata.cpp : reader for ngspice wrdata ASCII files
// ==============================================================================
#include "measure/wrdata.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

bool parse_number(const std::string& token, double& value)
{
    errno = 0;
    char* end = nullptr;
    value = std::strtod(token.c_str(), &end);
    if (end == token.c_str() || *end != '\0' || !std::isfinite(value))
        return false;

    // ngspice prints subnormal values such as 1.4871376e-321; strtod flags
    // their underflow with ERANGE, but the value is still a valid number.
    const bool underflow = errno == ERANGE && std::fabs(value) < 1.0;
    return errno != ERANGE || underflow;
}

bool all_numbers(const std::vector<std::string>& tokens)
{
    double value = 0.0;
    for (const auto& token : tokens)
        if (!parse_number(token, value))
            return false;
    return true;
}

bool header_is_pairs(const std::vector<std::string>& header)
{
    if (header.size() % 2 != 0)
        return false;
    for (std::size_t k = 0; k < header.size(); k += 2)
        if (header[k] != header[0])
            return false;
    return true;
}

}  // namespace

const Waveform& VectorTable::find(const std::string& name) const
{
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name)
            return vectors[k];
    throw Error("no vector named '" + name + "'");
}

VectorTable parse_wrdata(std::istream& input, const std::string& source,
                         Layout layout, const std::vector<std::string>& names)
{
    std::vector<std::string> header;
    std::vector<std::vector<double>> rows;
    std::size_t columns = 0;
    std::size_t line_number = 0;
    std::string line;

    // ---- rows ----
    while (std::getline(input, line)) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty())
            continue;

        const std::string where = source + ":" + std::to_string(line_number);
        if (rows.empty() && header.empty() && !all_numbers(tokens)) {
            header = tokens;
            columns = tokens.size();
            continue;
        }

        if (columns == 0)
            columns = tokens.size();
        if (tokens.size() != columns)
            throw Error(where + ": expected " + std::to_string(columns) + " columns, found " +
                        std::to_string(tokens.size()));

        std::vector<double> row(columns);
        for (std::size_t k = 0; k < columns; ++k)
            if (!parse_number(tokens[k], row[k]))
                throw Error(where + ": unparsable value '" + tokens[k] + "'");
        rows.push_back(std::move(row));
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (rows.size() < 2)
        throw Error(source + ": fewer than two data rows");

    // ---- layout ----
    if (!header.empty()) {
        const Layout found = header_is_pairs(header) ? Layout::pairs : Layout::single_scale;
        // one vector reads the same either way
        if (layout != Layout::automatic && layout != found && header.size() != 2)
            throw Error(source + ": header does not match the layout asked for");
        layout = found;
    }
    if (layout == Layout::automatic)
        layout = Layout::pairs;

    if (columns < 2)
        throw Error(source + ": no value column");
    if (layout == Layout::pairs && columns % 2 != 0)
        throw Error(source + ": odd column count in a time-value pairs file");
    const std::size_t count = layout == Layout::pairs ? columns / 2 : columns - 1;

    // ---- names ----
    VectorTable table;
    if (!names.empty()) {
        if (names.size() != count)
            throw Error(source + ": " + std::to_string(names.size()) + " names given for " +
                        std::to_string(count) + " vectors");
        table.names = names;
    } else if (!header.empty()) {
        for (std::size_t k = 0; k < count; ++k)
            table.names.push_back(layout == Layout::pairs ? header[2 * k + 1] : header[k + 1]);
    } else {
        throw Error(source + ": no header line and no vector names given");
    }
    for (std::size_t a = 0; a < table.names.size(); ++a)
        for (std::size_t b = a + 1; b < table.names.size(); ++b)
            if (table.names[a] == table.names[b])
                throw Error(source + ": vector name '" + table.names[a] + "' appears twice");

    // ---- vectors ----
    table.vectors.resize(count);
    for (std::size_t r = 0; r < rows.size(); ++r) {
        const auto& row = rows[r];
        for (std::size_t k = 0; k < count; ++k) {
            const std::size_t scale = layout == Layout::pairs ? 2 * k : 0;
            const std::size_t value = layout == Layout::pairs ? 2 * k + 1 : k + 1;
            if (row[scale] != row[0])
                throw Error(source + ": data row " + std::to_string(r + 1) +
                            " has unequal time columns");
            table.vectors[k].time.push_back(row[scale]);
            table.vectors[k].value.push_back(row[value]);
        }
    }
    for (std::size_t k = 0; k < count; ++k)
        check_waveform(table.vectors[k], source + " " + table.names[k]);
    return table;
}

VectorTable read_wrdata(const std::string& path, Layout layout,
                        const std::vector<std::string>& names)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return parse_wrdata(input, path, layout, names);
}

}  // namespace measure
