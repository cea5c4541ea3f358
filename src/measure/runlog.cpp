// ==============================================================================
// runlog.cpp : simulation cost from an ngspice log
// ==============================================================================
#include "measure/runlog.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>

#include "measure/waveform.hpp"

namespace measure {

namespace {

const std::string process_label = "Process CPU time (seconds) =";
const std::string total_label = "Total analysis time (seconds) =";
const std::string transient_label = "Transient analysis time =";

// Seconds after the label, the whole rest of the line, or a garbled-log error.
double seconds_after(const std::string& line, std::size_t from, const std::string& where)
{
    const std::string text = line.substr(from);
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str())
        throw Error(where + ": no number after the label");
    while (*end == ' ' || *end == '\t' || *end == '\r')
        ++end;
    if (*end != '\0' || errno == ERANGE || !std::isfinite(value) || value < 0.0)
        throw Error(where + ": garbled time '" + text + "'");
    return value;
}

bool starts_with(const std::string& line, std::size_t start, const std::string& label)
{
    return line.compare(start, label.size(), label) == 0;
}

}  // namespace

RunTimes parse_run_times(std::istream& input, const std::string& source)
{
    std::optional<double> process;
    std::optional<double> total;
    std::optional<double> transient;
    std::size_t process_line = 0;
    std::size_t last_rusage_line = 0;
    std::string line;
    std::size_t line_number = 0;

    while (std::getline(input, line)) {
        ++line_number;
        const std::size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos)
            continue;
        const std::string where = source + ":" + std::to_string(line_number);
        if (starts_with(line, start, process_label)) {
            // A second line means the log holds more than one run, and
            // neither value can be tied to the printout.
            if (process)
                throw Error(where + ": second '" + process_label + "' line, first at line " +
                            std::to_string(process_line));
            process = seconds_after(line, start + process_label.size(), where);
            process_line = line_number;
        } else if (starts_with(line, start, total_label)) {
            total = seconds_after(line, start + total_label.size(), where);
            last_rusage_line = line_number;
        } else if (starts_with(line, start, transient_label)) {
            transient = seconds_after(line, start + transient_label.size(), where);
            last_rusage_line = line_number;
        }
    }
    if (input.bad())
        throw Error(source + ": read error");

    // ngspice printout
    if (!total)
        throw Error(source + ": no '" + total_label + "' line (rusage all missing)");
    if (!transient)
        throw Error(source + ": no '" + transient_label + "' line (rusage all missing)");
    if (!(*total > 0.0))
        throw Error(source + ": total analysis time is zero");

    // bench line
    if (!process)
        throw Error(source + ": no '" + process_label + "' line (written by the bench after ngspice exits)");
    if (process_line < last_rusage_line)
        throw Error(source + ": rusage printout at line " + std::to_string(last_rusage_line) +
                    " follows the process CPU time at line " + std::to_string(process_line));
    if (!(*process > 0.0))
        throw Error(source + ": process CPU time is zero");

    return RunTimes{*process, *total, *transient};
}

RunTimes read_run_times(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return parse_run_times(input, path);
}

double cpu_seconds_per_bit(const RunTimes& times, double bits)
{
    if (!(bits > 0.0) || !std::isfinite(bits))
        throw Error("simulated bit times must be positive");
    if (!(times.process_cpu_seconds > 0.0) || !std::isfinite(times.process_cpu_seconds))
        throw Error("process CPU time must be positive");
    return times.process_cpu_seconds / bits;
}

}  // namespace measure
