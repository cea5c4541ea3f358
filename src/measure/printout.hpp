// ==============================================================================
// printout.hpp : figures and device values read back from text
// ==============================================================================
#pragma once

#include <cstddef>
#include <istream>
#include <map>
#include <string>
#include <vector>

namespace measure {

// A figure line is `NAME = NUMBER`, as lane_figures and ngspice's echo print
// it. The name must stand on exactly one line, and the rest of that line must
// be one finite number.
double parse_figure(std::istream& input, const std::string& source, const std::string& name);
double read_figure(const std::string& path, const std::string& name);

// Values printed by ngspice's `print @DEVICE[PARAMETER]`, one a line as
// `@DEVICE[PARAMETER] = NUMBER`, keyed by DEVICE. Every line that begins with
// `@` and names the parameter must have that form, and a device printed
// twice fails.
std::map<std::string, double> parse_device_values(std::istream& input, const std::string& source,
                                                  const std::string& parameter);
std::map<std::string, double> read_device_values(const std::string& path,
                                                 const std::string& parameter);

// Index of the lowest or highest value, the first of equal ones.
enum class Pick { lowest, highest };

std::size_t pick(const std::vector<double>& values, Pick which);

}  // namespace measure
