// ==============================================================================
// eye.hpp : eye height, width and folded traces
// ==============================================================================
#pragma once

#include <cstddef>
#include <ostream>
#include <vector>

#include "measure/slicer.hpp"
#include "measure/waveform.hpp"

namespace measure {

struct EyeOptions {
    double step_ui = 1.0 / 256.0;    // phase grid of the opening scan
    double hysteresis = 0.0;         // V, edges of the clock fit
};

// The clock runs at exactly 1 / ui with its phase fitted to the edges after
// the start-up bits. The opening is scanned over one UI centred half a UI
// from that phase, over the compared bits, with ISI as it is. An eye closed at
// the threshold is sampled where the inner opening is largest instead, and its
// width and margins are zero.
struct Eye {
    double clock_phase_ui = 0.0;     // fitted edge phase, 0 to 1
    double phase_ui = 0.0;           // centre of the widest open region, 0 to 1
    double height = 0.0;             // V, lowest one minus highest zero at phase_ui
    double width_ui = 0.0;           // widest region open at the threshold
    double early_ui = 0.0;           // open region begins at phase_ui - early_ui
    double late_ui = 0.0;            // open region ends at phase_ui + late_ui
    int latency_ui = 0;              // latency at phase_ui
    std::size_t first_bit = 0;
    std::size_t bits = 0;
};

// Opening at one sampling point, over sent bits first_bit .. first_bit + bits - 1.
struct Opening {
    double lowest_one;
    double highest_zero;
};

Opening opening_at(const Waveform& wave, const std::vector<int>& sent, double ui,
                   double start_time, int latency, double phase, std::size_t first_bit,
                   std::size_t bits);

Eye measure_eye(const Waveform& wave, const std::vector<int>& sent,
                const SliceOptions& options, const EyeOptions& eye_options = {});

// Sampling margins of a fixed phase against the open region, in UI.
// A phase outside the region gives a negative margin on that side.
struct Margins {
    double early_ui;
    double late_ui;
};

Margins sampling_margins(const Eye& eye, double phase_ui);

// One trace per compared bit from -1 to +1 UI about its sampling point,
// as rows of bit, sent, offset_ui, value_v.
void write_eye_csv(std::ostream& output, const Waveform& wave, const std::vector<int>& sent,
                   const Eye& eye, const SliceOptions& options);

}  // namespace measure
