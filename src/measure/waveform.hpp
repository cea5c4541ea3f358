// ==============================================================================
// waveform.hpp : sampled waveforms and linear interpolation
// ==============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Time in seconds, non-decreasing, any step (ngspice output is non-uniform).
struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

void check_waveform(const Waveform& wave, const std::string& label);

bool covers(const Waveform& wave, double t);
double value_at(const Waveform& wave, double t);

Waveform difference(const Waveform& p, const Waveform& n);
Waveform constant_waveform(double value, double begin, double end);

}  // namespace measure
