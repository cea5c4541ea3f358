// ==============================================================================
// main.cpp : prbs_bits, PRBS7 bits for the benches
// ==============================================================================
#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <iostream>
#include <string>

#include "measure/prbs.hpp"
#include "measure/waveform.hpp"

namespace {

// Decimal, or hexadecimal after 0x, with nothing after the digits.
unsigned long parse_whole(const std::string& what, const std::string& text)
{
    const bool hexadecimal = text.size() > 2 && text[0] == '0' && (text[1] == 'x' || text[1] == 'X');
    const std::string digits = hexadecimal ? text.substr(2) : text;
    const int base = hexadecimal ? 16 : 10;
    const bool plain = !digits.empty() && std::all_of(digits.begin(), digits.end(), [&](char c) {
        return hexadecimal ? std::isxdigit(static_cast<unsigned char>(c)) != 0
                           : std::isdigit(static_cast<unsigned char>(c)) != 0;
    });
    errno = 0;
    const unsigned long value = plain ? std::strtoul(digits.c_str(), nullptr, base) : 0;
    if (!plain || errno == ERANGE)
        throw measure::Error(what + " '" + text + "' is not a whole number");
    return value;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: prbs_bits SEED COUNT\n";
        return 2;
    }
    try {
        const unsigned long seed = parse_whole("seed", argv[1]);
        const unsigned long count = parse_whole("count", argv[2]);
        if (seed == 0 || seed > 0x7F)
            throw measure::Error("seed must be 1 to 127 (0x7F)");
        if (count == 0)
            throw measure::Error("count must be at least 1");
        const auto bits = measure::prbs7(static_cast<unsigned>(seed), count);
        for (std::size_t k = 0; k < bits.size(); ++k)
            std::cout << bits[k] << (k + 1 < bits.size() ? ' ' : '\n');
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "prbs_bits: " << error.what() << '\n';
        return 1;
    }
}
