// ==============================================================================
// slicer.hpp : bit slicing, alignment and error count
// ==============================================================================
#pragma once

#include <cstddef>
#include <vector>

#include "measure/waveform.hpp"

namespace measure {

// Sample k is taken at start_time + (k + phase) * ui, and sent bit i is
// compared with sample i + latency. Sent bit 0 is the first on the line. The
// lane's slicer phase is recovered from the data edges by measure_eye.
struct SliceOptions {
    double ui = 100e-12;
    double start_time = 0.0;
    double phase = 0.5;              // UI, any real value
    double threshold = 0.0;          // V
    std::size_t startup_bits = 0;    // leading sent bits never compared
    std::size_t bits = 0;            // bits to compare, 0 for all available
    int min_latency = 0;             // UI
    int max_latency = 64;            // UI
    double alignment_limit = 0.25;   // largest error fraction that aligns
};

// Fewer compared bits than this never count as an alignment.
constexpr std::size_t minimum_alignment_bits = 16;

struct SliceResult {
    int latency_ui = 0;
    double phase_ui = 0.0;
    std::size_t first_bit = 0;       // index of the first compared sent bit
    std::size_t bits_compared = 0;
    std::size_t bit_errors = 0;
};

std::vector<int> slice(const Waveform& wave, double ui, double start_time, double phase,
                       double threshold);

// Tries every latency in the window and keeps the one with the lowest error
// fraction. Throws when no latency reaches the alignment limit, when two tie,
// or when fewer bits than asked can be compared.
SliceResult compare_bits(const Waveform& wave, const std::vector<int>& sent,
                         const SliceOptions& options);

void check_bits(const std::vector<int>& bits);
void check_slice_options(const SliceOptions& options);

}  // namespace measure
