// ==============================================================================
// prbs.hpp : PRBS7 bit sequence, x^7 + x^6 + 1
// ==============================================================================
#pragma once

#include <cstddef>
#include <vector>

namespace measure {

// Fibonacci register of seven stages held in bits 6..0 of the state.
// Each step forms bit6 XOR bit5, shifts the state left by one, puts the new
// bit in bit 0 and emits it. Seed 0x7F therefore begins 0000001 0000011.
// The seed must be 1 to 127, since the all-zero state locks up.
std::vector<int> prbs7(unsigned seed, std::size_t count);

}  // namespace measure
