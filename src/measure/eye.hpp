// ==============================================================================
// eye.hpp : edge-recovered slicer, eye and folded traces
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

// The slicer clock runs at exactly 1 / ui, its phase fitted to the data
// crossings after the start-up bits, and the bits are sampled half a UI after
// that phase. Errors, height and margins are all taken there; the opening
// scan over the UI about it only finds the ends of the open region.
struct Eye {
    double clock_phase_ui = 0.0;     // mean data crossing, 0 to 1
    double phase_ui = 0.0;           // slicer phase, clock_phase_ui + 0.5, 0 to 1
    SliceResult count;               // bits compared and errors at phase_ui
    double height = 0.0;             // V, lowest one minus highest zero at phase_ui
    double height_margin = 0.0;      // V, nearer level to the threshold, negative past it
    bool open = false;               // every eye bit on its own side at phase_ui
    double width_ui = 0.0;           // open region holding phase_ui, 0 when closed there
    double early_ui = 0.0;           // phase_ui less the start of the region
    double late_ui = 0.0;            // end of the region less phase_ui
    int latency_ui = 0;              // latency at phase_ui
    std::size_t first_bit = 0;       // eye bits, those whose whole scan lies in the record
    std::size_t bits = 0;
};

// A closed eye takes its margins from the open region nearest the phase, so
// one of them is negative. With no open phase in the UI both are this value.
constexpr double no_open_region_ui = -0.5;

// Opening at one sampling point, over sent bits first_bit .. first_bit + bits - 1.
struct Opening {
    double lowest_one;
    double highest_zero;
};

Opening opening_at(const Waveform& wave, const std::vector<int>& sent, double ui,
                   double start_time, int latency, double phase, std::size_t first_bit,
                   std::size_t bits);

// The phase of options is ignored, the slicer phase being recovered here.
Eye measure_eye(const Waveform& wave, const std::vector<int>& sent,
                const SliceOptions& options, const EyeOptions& eye_options = {});

// One trace per eye bit from -1 to +1 UI about its sampling point,
// as rows of bit, sent, offset_ui, value_v.
void write_eye_csv(std::ostream& output, const Waveform& wave, const std::vector<int>& sent,
                   const Eye& eye, const SliceOptions& options);

}  // namespace measure
