// ==============================================================================
// tap_timing.hpp : tap edges at the DCC codes, spacing and balance
// ==============================================================================
#pragma once

#include <array>
#include <optional>

#include "model/inputs.hpp"

namespace model {

// Edges of the taps in use, unwrapped about the reference tap (zero when it is
// in use, else the first in use) so that each even edge lies within a UI of
// its nominal half-UI offset and each odd edge within a UI of even + 1 UI.
struct PlacedEdges {
    std::array<std::optional<TapEdges>, tap_count> taps;
    std::size_t reference = 0;
};

PlacedEdges place_edges(const EdgeTable& table, const Codes& codes, double ui);

// Adjacent gaps (m1-mh, mh-zero, zero-ph, ph-p1) of every pair in use, on
// even and odd edges alike. Presets with no adjacent pair in use (centre-first)
// have no spacing.
struct Spacing {
    double smallest = 0.0;
    double largest = 0.0;
    int pairs = 0;
};

std::optional<Spacing> adjacent_spacing(const PlacedEdges& edges);

// DCC code whose even bit of the tap is nearest 1 UI long, the lower code on a tie
struct Balance {
    int code = 0;
    double even_bit = 0.0;    // s, length of the even bit at that code
};

Balance balanced_code(const EdgeTable& table, std::size_t tap, double ui);

}  // namespace model
