// ==============================================================================
// settling.hpp : step settling of a sensed node
// ==============================================================================
#pragma once

#include "measure/waveform.hpp"

namespace measure {

// Step at step_time from the level held before it to the mean of the last
// tail share of the record.
struct Settling {
    double initial;       // V, value at the step
    double final;         // V, mean of the record's tail
    double tau;           // s, step to 63.2 % of the change
    double settle;        // s, step to the last entry into final +/- band
};

// Fails when the step lies outside the record, when the change is smaller
// than the band, or when the 63.2 % point is never crossed.
Settling step_settling(const Waveform& wave, double step_time, double band, double tail = 0.1);

}  // namespace measure
