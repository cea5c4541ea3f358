// ==============================================================================
// launch.hpp : tap launch edges and pulse records of block runs
// ==============================================================================
#pragma once

#include <vector>

#include "measure/edges.hpp"
#include "measure/timing.hpp"
#include "measure/waveform.hpp"

namespace measure {

// Edges of one tap that start line bit 0 (even) and line bit 1 (odd), in the
// time of the run. The crossings are those of the tap's own contribution
// (the base run against the run with that tap's sign flipped) for a bit
// pattern held from before the run, bit 0 first. Crossing n inside the window
// is the pattern's transition n, and a transition into bit k gives
// t - k ui (k even) or t - (k - 1) ui (k odd). Several transitions of one
// parity are averaged.
struct BitStarts {
    double even = 0.0;
    double odd = 0.0;
    std::size_t transitions = 0;
};

BitStarts bit_starts(const Edges& crossings, const std::vector<int>& pattern, double ui,
                     EdgeWindow window);

// Launch edge of a lone one: inside the window the pad's differential
// voltage must rise through 0 V once and then fall once, and the rise is the
// launch edge. A swapped pad pair falls first and fails.
double launch_edge(const Edges& pad, EdgeWindow window);

// Samples of wave inside the window, the ends interpolated, with time
// measured from the launch edge.
Waveform record_from(const Waveform& wave, EdgeWindow window, double launch);

}  // namespace measure
