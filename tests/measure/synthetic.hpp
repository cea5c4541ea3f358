// ==============================================================================
// synthetic.hpp : piecewise-linear NRZ waveforms with known answers
// ==============================================================================
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <vector>

#include "measure/waveform.hpp"

namespace testing {

// Level of every UI k: amplitude * d(k) + post_cursor * d(k - 1) + offset,
// where d is +1 or -1 and sent bit i sits in UI i + latency. UIs outside the
// sent list carry zeros.
struct NrzShape {
    double amplitude = 0.2;
    double post_cursor = 0.0;
    double offset = 0.0;
    int latency = 0;
    std::size_t trailing_ui = 3;
};

inline std::vector<double> nrz_levels(const std::vector<int>& bits, const NrzShape& shape)
{
    const std::size_t count = static_cast<std::size_t>(shape.latency) + bits.size() + shape.trailing_ui;
    auto symbol = [&](long k) {
        const long i = k - shape.latency;
        if (i < 0 || i >= static_cast<long>(bits.size()))
            return -1.0;
        return bits[static_cast<std::size_t>(i)] ? 1.0 : -1.0;
    };
    std::vector<double> levels(count);
    for (std::size_t k = 0; k < count; ++k) {
        const long index = static_cast<long>(k);
        levels[k] = shape.amplitude * symbol(index) + shape.post_cursor * symbol(index - 1) +
                    shape.offset;
    }
    return levels;
}

// A narrow V-shaped dip inside one UI, reaching depth_level at fraction centre.
struct Notch {
    std::size_t ui_index;
    double centre;
    double half_width;
    double depth_level;
};

// Straight ramps of rise_ui centred on every UI boundary (first boundary at
// t0), sampled on an uneven grid that holds every corner, so linear
// interpolation reproduces the waveform exactly.
inline measure::Waveform nrz_waveform(const std::vector<double>& levels, double t0, double ui,
                                      double rise_ui, double step_ui,
                                      const std::vector<Notch>& notches = {})
{
    const double rise = rise_ui * ui;
    auto base = [&](double t) {
        const double x = (t - t0) / ui;
        const long k = static_cast<long>(std::floor(x + 0.5));
        const long last = static_cast<long>(levels.size()) - 1;
        auto level = [&](long index) { return levels[static_cast<std::size_t>(std::clamp(index, 0L, last))]; };
        const double boundary = t0 + static_cast<double>(k) * ui;
        const double before = level(k - 1);
        const double after = level(k);
        if (t <= boundary - rise / 2.0)
            return before;
        if (t >= boundary + rise / 2.0)
            return after;
        return before + (after - before) * (t - boundary + rise / 2.0) / rise;
    };
    auto value = [&](double t) {
        double v = base(t);
        for (const auto& notch : notches) {
            const double centre = t0 + (static_cast<double>(notch.ui_index) + notch.centre) * ui;
            const double half = notch.half_width * ui;
            const double distance = std::fabs(t - centre);
            if (distance < half) {
                const double edge = base(centre - half);
                v = notch.depth_level + (edge - notch.depth_level) * distance / half;
            }
        }
        return v;
    };

    const double end = t0 + static_cast<double>(levels.size()) * ui;
    std::vector<double> times;
    for (std::size_t k = 0; k <= levels.size(); ++k) {
        const double boundary = t0 + static_cast<double>(k) * ui;
        times.push_back(boundary - rise / 2.0);
        times.push_back(boundary + rise / 2.0);
    }
    for (const auto& notch : notches) {
        const double centre = t0 + (static_cast<double>(notch.ui_index) + notch.centre) * ui;
        for (double offset : {-notch.half_width, 0.0, notch.half_width})
            times.push_back(centre + offset * ui);
    }

    // uneven steps from a fixed LCG, 0.3 to 1.7 times the nominal step
    std::uint32_t state = 12345U;
    for (double t = t0; t < end;) {
        times.push_back(t);
        state = state * 1664525U + 1013904223U;
        const double scale = 0.3 + 1.4 * static_cast<double>(state >> 8) / 16777216.0;
        t += scale * step_ui * ui;
    }
    times.push_back(end);

    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    measure::Waveform wave;
    for (double t : times) {
        if (t < t0 || t > end)
            continue;
        wave.time.push_back(t);
        wave.value.push_back(value(t));
    }
    return wave;
}

}  // namespace testing
