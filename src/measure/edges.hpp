// ==============================================================================
// edges.hpp : threshold crossings and recovered clock phase
// ==============================================================================
#pragma once

#include <cstddef>
#include <istream>
#include <ostream>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace measure {

struct Edges {
    std::vector<double> rising;
    std::vector<double> falling;
};

// An edge is counted once the signal leaves the band threshold +/- hysteresis/2
// on the far side, and is timed where it last crossed the threshold itself.
// The side before the first edge must be known, so a signal that starts
// inside the band gives no edge until it has left the band once.
Edges find_edges(const Waveform& signal, double threshold, double hysteresis = 0.0);
Edges find_edges(const Waveform& p, const Waveform& n, double hysteresis = 0.0);

Edges edges_between(const Edges& edges, double begin, double end);

// Edge CSV: a header `edge,time_s`, then rows `rising,T` or `falling,T`, each
// kind in ascending time. Any other label fails the reader.
void write_edge_csv(std::ostream& output, const Edges& edges);
Edges parse_edge_csv(std::istream& input, const std::string& source);
Edges read_edge_csv(const std::string& path);

// Edge phases are (t - start_time) / ui modulo 1.
struct ClockFit {
    double phase_ui;    // circular mean of all edge phases, 0 to 1
    double early_ui;    // earliest edge against phase_ui, negative or zero
    double late_ui;     // latest edge against phase_ui, positive or zero
    std::size_t edges;
};

ClockFit fit_clock(const Edges& edges, double ui, double start_time);

}  // namespace measure
