// ==============================================================================
// levels.hpp : waveform levels at given times and over windows
// ==============================================================================
#pragma once

#include <cstddef>
#include <vector>

#include "measure/waveform.hpp"

namespace measure {

// Smallest interpolated value at the given times, all inside the waveform.
double minimum_at(const Waveform& wave, const std::vector<double>& times);

// A long run of equal bits: the sampling time of its first bit, just after
// the transition, and a time late in the run where the level has settled.
struct Run {
    double transition;
    double settled;
    double window = 0.0;    // peak searched from the transition over this span
};

enum class Statistic { mean, worst };

// 20 log10(peak / settled) of each run. The settled level must be non-zero
// and of the peak's sign.
double run_ratio_db(const Waveform& wave, const Run& run);

// Mean or smallest ratio over the runs.
double deemphasis_db(const Waveform& wave, const std::vector<Run>& runs, Statistic statistic);

// Largest positive minus negative over begin .. end, taken at every sample
// of either waveform inside the window and at its ends.
struct Extreme {
    double value;
    double time;
    std::size_t index;    // pair holding the extreme, in the order given
};

struct WavePair {
    const Waveform* positive;
    const Waveform* negative;
};

Extreme largest_difference(const std::vector<WavePair>& pairs, double begin, double end);

}  // namespace measure
