// ==============================================================================
// runlog.hpp : simulation cost from an ngspice log
// ==============================================================================
#pragma once

#include <istream>
#include <string>

namespace measure {

// The ngspice times come from the last `rusage all` printout and are elapsed
// wall-clock time. The process CPU time (user plus system) is the line the
// lane bench appends after ngspice exits, and must appear exactly once.
struct RunTimes {
    double process_cpu_seconds;          // Process CPU time (seconds)
    double total_elapsed_seconds;        // Total analysis time (seconds)
    double transient_elapsed_seconds;    // Transient analysis time
};

RunTimes parse_run_times(std::istream& input, const std::string& source);
RunTimes read_run_times(const std::string& path);

// Process CPU time over the simulated bit times.
double cpu_seconds_per_bit(const RunTimes& times, double bits);

}  // namespace measure
