// ==============================================================================
// estimate.hpp : Gaussian error-rate estimates on the model's eye
// ==============================================================================
#pragma once

#include <cstddef>
#include <vector>

#include "measure/eye.hpp"
#include "measure/waveform.hpp"

namespace model {

// ------------------------------------------------------------------------------
// Assumed noise and jitter
// ------------------------------------------------------------------------------

// Assumed slicer input noise, differential. The terminations' own thermal
// noise is about 0.1 mV RMS over 10 GHz, so this stands for the receiver and
// supply noise that ngspice's silent devices never show.
constexpr double noise_rms_assumed = 1.0e-3;     // V

// Assumed random jitter of the sampling instant against the data, clock
// source and receiver together. The bench clock carries none.
constexpr double jitter_rms_assumed = 1.0e-12;   // s

constexpr double target_ber = 1e-12;

struct Impairments {
    double noise_rms = noise_rms_assumed;
    double jitter_rms = jitter_rms_assumed;
};

// log10 of the Gaussian tail Q(x), accurate far past the range of erfc
double log10_tail(double x);

// Where the bits are sampled: sent bit i at start + (i + latency + phase) ui
struct SamplePlan {
    double ui = 100e-12;
    double start_time = 0.0;
    int latency = 0;
    double threshold = 0.0;
    std::size_t first_bit = 0;
    std::size_t bits = 0;
};

SamplePlan plan_from_eye(const measure::Eye& eye, double ui, double start_time, double threshold);

// log10 of the mean over the bits of Q(margin / sigma), where the margin is
// the sample's distance past the threshold and sigma adds the noise to the
// jitter times the waveform's slope there. The pattern's ISI is kept as it is.
double log10_ber(const measure::Waveform& wave, const std::vector<int>& sent,
                 const SamplePlan& plan, double phase, const Impairments& impairments);

struct Bathtub {
    std::vector<double> phase_ui;      // from centre - 0.5 to centre + 0.5
    std::vector<double> log10_ber;
    double width_ui = 0.0;             // contiguous range about the centre at or below the target
};

Bathtub bathtub(const measure::Waveform& wave, const std::vector<int>& sent,
                const SamplePlan& plan, double centre_phase, const Impairments& impairments,
                double step_ui = 1.0 / 128.0, double target = target_ber);

}  // namespace model
