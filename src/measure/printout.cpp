// ==============================================================================
// printout.cpp : figures and device values read back from text
// ==============================================================================
#include "measure/printout.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>

#include "measure/waveform.hpp"

namespace measure {

namespace {

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// The whole text as one finite number, or a garbled-line error.
double number(const std::string& text, const std::string& where)
{
    const std::string value = trimmed(text);
    errno = 0;
    char* end = nullptr;
    const double result = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(result))
        throw Error(where + ": '" + value + "' is not a number");
    return result;
}

std::ifstream open(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return input;
}

}  // namespace

double parse_figure(std::istream& input, const std::string& source, const std::string& name)
{
    if (name.empty())
        throw Error(source + ": empty figure name");
    std::optional<double> found;
    std::size_t found_line = 0;
    std::string line;
    std::size_t line_number = 0;

    while (std::getline(input, line)) {
        ++line_number;
        const auto equals = line.find('=');
        if (equals == std::string::npos || trimmed(line.substr(0, equals)) != name)
            continue;
        const std::string where = source + ":" + std::to_string(line_number);
        if (found)
            throw Error(where + ": second line of " + name + ", first at line " +
                        std::to_string(found_line));
        found = number(line.substr(equals + 1), where);
        found_line = line_number;
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (!found)
        throw Error(source + ": no line '" + name + " = ...'");
    return *found;
}

double read_figure(const std::string& path, const std::string& name)
{
    std::ifstream input = open(path);
    return parse_figure(input, path, name);
}

std::map<std::string, double> parse_device_values(std::istream& input, const std::string& source,
                                                  const std::string& parameter)
{
    const std::string suffix = "[" + parameter + "]";
    std::map<std::string, double> values;
    std::string line;
    std::size_t line_number = 0;

    while (std::getline(input, line)) {
        ++line_number;
        const std::string text = trimmed(line);
        if (text.empty() || text.front() != '@' || text.find(suffix) == std::string::npos)
            continue;
        const std::string where = source + ":" + std::to_string(line_number);
        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw Error(where + ": no '=' in '" + text + "'");
        const std::string left = trimmed(text.substr(0, equals));
        if (left.size() <= suffix.size() + 1 ||
            left.compare(left.size() - suffix.size(), suffix.size(), suffix) != 0)
            throw Error(where + ": expected @DEVICE" + suffix + " in '" + text + "'");
        const std::string device = left.substr(1, left.size() - suffix.size() - 1);
        if (device.find_first_of(" \t[]@") != std::string::npos)
            throw Error(where + ": garbled device name '" + device + "'");
        if (!values.emplace(device, number(text.substr(equals + 1), where)).second)
            throw Error(where + ": " + device + suffix + " printed twice");
    }
    if (input.bad())
        throw Error(source + ": read error");
    return values;
}

std::map<std::string, double> read_device_values(const std::string& path,
                                                 const std::string& parameter)
{
    std::ifstream input = open(path);
    return parse_device_values(input, path, parameter);
}

std::size_t pick(const std::vector<double>& values, Pick which)
{
    if (values.empty())
        throw Error("no values to pick from");
    std::size_t best = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k]))
            throw Error("value " + std::to_string(k + 1) + " is not a number");
        const bool better = which == Pick::lowest ? values[k] < values[best] : values[k] > values[best];
        if (better)
            best = k;
    }
    return best;
}

}  // namespace measure
