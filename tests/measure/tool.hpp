// ==============================================================================
// tool.hpp : running a command-line tool and writing its inputs
// ==============================================================================
#pragma once

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>
#include <vector>

namespace testing {

struct Outcome {
    int status = -1;
    std::map<std::string, double> figures;
    std::vector<std::string> lines;

    double figure(const std::string& name) const
    {
        const auto found = figures.find(name);
        return found == figures.end() ? std::nan("") : found->second;
    }
};

inline std::string quoted(const std::string& text)
{
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

// Lines `name = number` become figures; every line is kept.
inline Outcome run_tool(const std::string& tool, const std::string& arguments)
{
    Outcome outcome;
    const std::string command = quoted(tool) + " " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return outcome;

    std::string text;
    char buffer[4096];
    std::size_t count = 0;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        text.append(buffer, count);
    const int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::size_t from = 0;
    while (from < text.size()) {
        std::size_t end = text.find('\n', from);
        if (end == std::string::npos)
            end = text.size();
        const std::string line = text.substr(from, end - from);
        from = end + 1;
        outcome.lines.push_back(line);
        const auto equals = line.find(" = ");
        if (equals != std::string::npos)
            outcome.figures[line.substr(0, equals)] = std::strtod(line.c_str() + equals + 3, nullptr);
    }
    return outcome;
}

// An empty folder of its own for one case, so no earlier output can pass it.
inline std::string fresh_folder(const std::string& work, const std::string& name)
{
    const std::filesystem::path folder = std::filesystem::path(work) / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

// ngspice pairs layout with a header line, every vector on one grid
inline void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                         const std::vector<double>& time,
                         const std::vector<std::vector<double>>& columns)
{
    std::ofstream output(path);
    for (const auto& name : names)
        output << " time " << name;
    output << '\n';
    char cell[64];
    for (std::size_t k = 0; k < time.size(); ++k) {
        for (const auto& column : columns) {
            std::snprintf(cell, sizeof cell, " %.12e %.12e", time[k], column[k]);
            output << cell;
        }
        output << '\n';
    }
}

}  // namespace testing
