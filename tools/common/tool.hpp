// ==============================================================================
// tool.hpp : option parsing and main shared by the lane tools
// ==============================================================================
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace tool {

struct UsageError : measure::Error {
    using measure::Error::Error;
};

struct Figure {
    std::string name;
    std::string value;
};

inline double parse_real(const std::string& option, const std::string& text)
{
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw UsageError(option + ": '" + text + "' is not a number");
    return value;
}

inline std::string format_real(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Exit 0 with every figure printed, 1 on a failed figure, 2 on a usage error.
// Nothing is printed until every figure is in hand, so a failure part way
// never leaves figures behind.
template <class Parse, class Measure>
int run(const char* name, const char* usage, int argc, char** argv, Parse parse, Measure measure)
{
    try {
        const auto options = parse(argc, argv);
        const std::vector<Figure> figures = measure(options);
        for (const auto& figure : figures)
            std::cout << figure.name << " = " << figure.value << '\n';
        return 0;
    } catch (const UsageError& error) {
        std::cerr << name << ": " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << name << ": " << error.what() << '\n';
        return 1;
    }
}

}  // namespace tool
