// ==============================================================================
// main.cpp : prbs_bits, PRBS7 bits for the benches
// ==============================================================================
#include <cstdlib>
#include <iostream>
#include <string>

#include "measure/prbs.hpp"

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: prbs_bits SEED COUNT\n";
        return 2;
    }
    try {
        const unsigned long seed = std::stoul(argv[1], nullptr, 0);
        const unsigned long count = std::stoul(argv[2], nullptr, 0);
        const auto bits = measure::prbs7(static_cast<unsigned>(seed), count);
        for (std::size_t k = 0; k < bits.size(); ++k)
            std::cout << bits[k] << (k + 1 < bits.size() ? ' ' : '\n');
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "prbs_bits: " << error.what() << '\n';
        return 1;
    }
}
