// ==============================================================================
// energy.hpp : supply energy per bit
// ==============================================================================
#pragma once

#include <cstddef>
#include <vector>

#include "measure/waveform.hpp"

namespace measure {

// ngspice reports the current of a voltage source as flowing into its
// positive terminal, so a supply that delivers power reads negative.
// The power drawn from a rail is therefore -v(t) * i(t).
struct Rail {
    Waveform current;    // A, ngspice sign
    Waveform voltage;    // V, across the source, positive terminal first
};

Rail make_rail(const Waveform& current, double volts);

// J, over begin .. end, trapezoidal on the union of both grids
double rail_energy(const Rail& rail, double begin, double end);

// J per bit over bits whole UIs from begin, summed over every rail
double energy_per_bit(const std::vector<Rail>& rails, double begin, std::size_t bits, double ui);

}  // namespace measure
