// ==============================================================================
// launch.cpp : tap launch edges and pulse records of block runs
// ==============================================================================
#include "measure/launch.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace measure {

namespace {

struct Crossing {
    double time;
    bool rising;
};

std::vector<Crossing> inside(const Edges& edges, EdgeWindow window)
{
    std::vector<Crossing> kept;
    for (double t : edges.rising)
        if (t > window.begin && t <= window.end)
            kept.push_back({t, true});
    for (double t : edges.falling)
        if (t > window.begin && t <= window.end)
            kept.push_back({t, false});
    std::sort(kept.begin(), kept.end(),
              [](const Crossing& a, const Crossing& b) { return a.time < b.time; });
    return kept;
}

}  // namespace

BitStarts bit_starts(const Edges& crossings, const std::vector<int>& pattern, double ui,
                     EdgeWindow window)
{
    if (!(ui > 0.0) || !std::isfinite(ui))
        throw Error("UI must be positive");
    if (!(window.end > window.begin))
        throw Error("crossing window is empty");

    // ---- transitions of the pattern ----
    std::vector<std::size_t> bits;
    for (std::size_t k = 0; k < pattern.size(); ++k) {
        if (pattern[k] != 0 && pattern[k] != 1)
            throw Error("pattern bit " + std::to_string(k) + " is neither 0 nor 1");
        if (k > 0 && pattern[k] != pattern[k - 1])
            bits.push_back(k);
    }
    bool any_even = false;
    bool any_odd = false;
    for (std::size_t k : bits)
        (k % 2 == 0 ? any_even : any_odd) = true;
    if (!any_even || !any_odd)
        throw Error("pattern needs a transition into an even bit and one into an odd bit");

    // ---- one crossing a transition, in order ----
    const std::vector<Crossing> found = inside(crossings, window);
    if (found.size() != bits.size())
        throw Error("found " + std::to_string(found.size()) + " crossings in the window where the "
                    "pattern has " + std::to_string(bits.size()) + " transitions");

    BitStarts starts;
    double even_sum = 0.0;
    double odd_sum = 0.0;
    std::size_t even_count = 0;
    std::size_t odd_count = 0;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        const double k = static_cast<double>(bits[n]);
        if (bits[n] % 2 == 0) {
            even_sum += found[n].time - k * ui;
            ++even_count;
        } else {
            odd_sum += found[n].time - (k - 1.0) * ui;
            ++odd_count;
        }
    }
    starts.even = even_sum / static_cast<double>(even_count);
    starts.odd = odd_sum / static_cast<double>(odd_count);
    starts.transitions = bits.size();
    return starts;
}

double launch_edge(const Edges& pad, EdgeWindow window)
{
    const std::vector<Crossing> found = inside(pad, window);
    if (found.size() != 2 || !found[0].rising || found[1].rising)
        throw Error("pad voltage crosses 0 V " + std::to_string(found.size()) +
                    " times in the window, where a lone one rises once and then falls once");
    return found[0].time;
}

Waveform record_from(const Waveform& wave, EdgeWindow window, double launch)
{
    check_waveform(wave, "record");
    const double begin = std::max(window.begin, wave.time.front());
    const double end = std::min(window.end, wave.time.back());
    if (!(end > begin))
        throw Error("record holds no samples inside the window");
    if (!std::isfinite(launch))
        throw Error("launch edge is not a number");

    Waveform record;
    // wrdata repeats time stamps at nine digits; the first of each is kept
    auto add = [&](double t, double v) {
        const double shifted = t - launch;
        if (!record.time.empty() && shifted <= record.time.back())
            return;
        record.time.push_back(shifted);
        record.value.push_back(v);
    };
    add(begin, value_at(wave, begin));
    for (std::size_t n = 0; n < wave.time.size(); ++n)
        if (wave.time[n] > begin && wave.time[n] < end)
            add(wave.time[n], wave.value[n]);
    add(end, value_at(wave, end));
    return record;
}

}  // namespace measure
