// ==============================================================================
// slicer.cpp : bit slicing, alignment and error count
// ==============================================================================
#include "measure/slicer.hpp"

#include <algorithm>
#include <cmath>
#include <string>


namespace measure {

void check_bits(const std::vector<int>& bits)
{
    if (bits.empty())
        throw Error("sent bit list is empty");
    for (std::size_t k = 0; k < bits.size(); ++k)
        if (bits[k] != 0 && bits[k] != 1)
            throw Error("sent bit " + std::to_string(k) + " is neither 0 nor 1");
}

void check_slice_options(const SliceOptions& options)
{
    if (!(options.ui > 0.0) || !std::isfinite(options.ui))
        throw Error("UI must be positive");
    if (!std::isfinite(options.start_time) || !std::isfinite(options.phase) ||
        !std::isfinite(options.threshold))
        throw Error("start time, phase and threshold must be finite");
    if (options.min_latency > options.max_latency)
        throw Error("latency window is empty");
    if (!(options.alignment_limit >= 0.0 && options.alignment_limit < 0.5))
        throw Error("alignment limit must be 0 to below 0.5");
}

std::vector<int> slice(const Waveform& wave, double ui, double start_time, double phase,
                       double threshold)
{
    check_waveform(wave, "signal");
    std::vector<int> bits;
    for (long k = 0;; ++k) {
        const double t = start_time + (static_cast<double>(k) + phase) * ui;
        if (t > wave.time.back())
            break;
        if (t < wave.time.front())
            throw Error("first sample falls before the waveform begins");
        bits.push_back(value_at(wave, t) > threshold ? 1 : 0);
    }
    return bits;
}

SliceResult compare_bits(const Waveform& wave, const std::vector<int>& sent,
                         const SliceOptions& options)
{
    check_waveform(wave, "signal");
    check_bits(sent);
    check_slice_options(options);
    if (options.startup_bits >= sent.size())
        throw Error("no sent bits after the start-up bits");

    SliceResult best;
    bool found = false;
    bool tied = false;
    std::size_t most_available = 0;

    for (int latency = options.min_latency; latency <= options.max_latency; ++latency) {
        SliceResult trial;
        trial.latency_ui = latency;
        trial.phase_ui = options.phase;

        // ---- compared bits at this latency ----
        bool started = false;
        for (std::size_t i = options.startup_bits; i < sent.size(); ++i) {
            if (options.bits > 0 && trial.bits_compared == options.bits)
                break;
            const double sample = static_cast<double>(i) + latency + options.phase;
            const double t = options.start_time + sample * options.ui;
            if (!covers(wave, t)) {
                if (started)
                    break;
                continue;
            }
            if (!started)
                trial.first_bit = i;
            started = true;
            const int received = value_at(wave, t) > options.threshold ? 1 : 0;
            ++trial.bits_compared;
            if (received != sent[i])
                ++trial.bit_errors;
        }
        most_available = std::max(most_available, trial.bits_compared);
        if (options.bits > 0 && trial.bits_compared < options.bits)
            continue;
        if (trial.bits_compared < minimum_alignment_bits)
            continue;

        // ---- rank by error fraction ----
        if (!found) {
            best = trial;
            found = true;
            continue;
        }
        const double trial_share = static_cast<double>(trial.bit_errors) * best.bits_compared;
        const double best_share = static_cast<double>(best.bit_errors) * trial.bits_compared;
        if (trial_share < best_share) {
            best = trial;
            tied = false;
        } else if (trial_share == best_share) {
            tied = true;
        }
    }

    if (!found) {
        const std::size_t asked = std::max(options.bits, minimum_alignment_bits);
        throw Error("only " + std::to_string(most_available) + " bits can be compared, " +
                    std::to_string(asked) + " asked for");
    }
    const double fraction = static_cast<double>(best.bit_errors) / best.bits_compared;
    if (fraction > options.alignment_limit)
        throw Error("no alignment: best latency " + std::to_string(best.latency_ui) +
                    " UI gives " + std::to_string(best.bit_errors) + " errors in " +
                    std::to_string(best.bits_compared) + " bits");
    if (tied)
        throw Error("ambiguous alignment: two latencies match equally well");
    return best;
}

}  // namespace measure
