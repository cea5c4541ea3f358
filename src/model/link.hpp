// ==============================================================================
// link.hpp : far-end waveform of the lane, bit by bit
// ==============================================================================
#pragma once

#include <array>
#include <map>
#include <optional>
#include <vector>

#include "measure/waveform.hpp"
#include "model/inputs.hpp"
#include "model/tap_timing.hpp"

namespace model {

// Odd-mode impedance of each channel trace (350 nH/m over 140 pF/m), the
// load the termination sits in parallel with at the pad
constexpr double line_ohms = 50.0;

// ------------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------------

// s(t) = p(t) + p(t - T) + p(t - 2T) + ..., exact for a one-UI pulse p. The
// result is piecewise linear between the pulse's own sample times shifted by
// whole UIs, so it is kept on those points.
struct StepResponse {
    measure::Waveform wave;
    double final_value = 0.0;
};

StepResponse step_from_pulse(const Pulse& pulse, double ui);
double step_at(const StepResponse& step, double t);

// ------------------------------------------------------------------------------
// Link
// ------------------------------------------------------------------------------

struct LinkInputs {
    double ui = 100e-12;
    std::array<std::map<int, Pulse>, tap_count> pulses;   // by magnitude, positive sign
    int pulse_trim = 0;                                    // trim code the pulses were recorded at
    EdgeTable edges;
    TerminationTable termination;
    std::optional<Pulse> aggressor;                        // victim far end, lone aggressor one
};

struct Aggressor {
    unsigned seed = 0;
    double offset_ui = 0.0;    // aggressor edges after the main tap's even edges
};

struct LinkOptions {
    int points_per_ui = 64;
    std::vector<Aggressor> aggressors;
};

// How one tap is driven. A tap whose magnitude has no pulse of its own uses
// the full-scale pulse scaled by magnitude / 15 (scaled is then true).
struct TapDrive {
    bool used = false;
    double weight = 0.0;
    int pulse_magnitude = 0;
    bool scaled = false;
};

struct FarEnd {
    measure::Waveform wave;
    double start_time = 0.0;   // even edge of the reference tap for bit 0
    PlacedEdges edges;
    std::array<TapDrive, tap_count> taps{};
    double termination_ohms = 0.0;
    double termination_scale = 1.0;
    double memory = 0.0;       // s, longest pulse record after its launch edge
};

TapDrive tap_drive(const LinkInputs& inputs, const Codes& codes, std::size_t tap);

// Launched voltage at the trim code over that at the trim of the pulse records
double termination_scale(const LinkInputs& inputs, int trim_code);

// Bit k of the stream is even for even k. The line sends zeros before bit 0
// and holds the last bit after it.
FarEnd far_end(const LinkInputs& inputs, const Codes& codes, const std::vector<int>& bits,
               const LinkOptions& options);

}  // namespace model
