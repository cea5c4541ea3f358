// ==============================================================================
// pulses.hpp : pulse responses and tables with known answers
// ==============================================================================
#pragma once

#include <sstream>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace testing {

constexpr double model_ui = 100e-12;

// Piecewise-linear wave through the corners given, refined to a 1 ps grid
inline measure::Waveform corners(const std::vector<double>& times,
                                 const std::vector<double>& values)
{
    const measure::Waveform outline{times, values};
    measure::Waveform wave;
    const double step = 1e-12;
    for (std::size_t k = 0; k + 1 < times.size(); ++k) {
        const long parts = std::lround((times[k + 1] - times[k]) / step);
        for (long n = 0; n < std::max(parts, 1L); ++n) {
            const double t = times[k] + (times[k + 1] - times[k]) * n / std::max(parts, 1L);
            wave.time.push_back(t);
            wave.value.push_back(measure::value_at(outline, t));
        }
    }
    wave.time.push_back(times.back());
    wave.value.push_back(values.back());
    return wave;
}

// Ideal channel: the lone one arrives after delay with straight edges of rise
inline measure::Waveform rectangle_pulse(double height, double delay, double rise)
{
    const double ui = model_ui;
    return corners({-ui, delay - rise / 2, delay + rise / 2, delay + ui - rise / 2,
                    delay + ui + rise / 2, delay + 4 * ui},
                   {0, 0, height, height, 0, 0});
}

// One-UI moving average of the ideal channel: peak at delay + 1 UI, base 2 UI
inline measure::Waveform triangle_pulse(double height, double delay)
{
    const double ui = model_ui;
    return corners({-ui, delay, delay + ui, delay + 2 * ui, delay + 6 * ui},
                   {0, 0, height, 0, 0});
}

// Edge table with every tap on its nominal half-UI edge, the same at every code
inline std::string ideal_edge_table()
{
    return "# tap edges, ideal\n"
           "tap  dcc_code  even_ps  odd_ps\n"
           "m1   0   100  0\n"
           "m1   63  100  0\n"
           "mh   0   150  50\n"
           "mh   63  150  50\n"
           "zero 0   0    100\n"
           "zero 63  0    100\n"
           "ph   0   50   150\n"
           "ph   63  50   150\n"
           "p1   0   100  0\n"
           "p1   63  100  0\n";
}

inline std::string flat_termination_table()
{
    std::ostringstream text;
    text << "trim_code ohms\n";
    for (int code = 0; code < 16; ++code)
        text << code << " 50\n";
    return text.str();
}

}  // namespace testing
