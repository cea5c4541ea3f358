// ==============================================================================
// prbs.cpp : PRBS7 bit sequence, x^7 + x^6 + 1
// ==============================================================================
#include "measure/prbs.hpp"

#include <string>

#include "measure/waveform.hpp"

namespace measure {

std::vector<int> prbs7(unsigned seed, std::size_t count)
{
    if (seed == 0 || seed > 0x7F)
        throw Error("PRBS7 seed must be 1 to 127, got " + std::to_string(seed));

    std::vector<int> bits;
    bits.reserve(count);
    unsigned state = seed;
    for (std::size_t k = 0; k < count; ++k) {
        const unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1U;
        state = ((state << 1) | feedback) & 0x7FU;
        bits.push_back(static_cast<int>(feedback));
    }
    return bits;
}

}  // namespace measure
