// ==============================================================================
// levels.cpp : waveform levels at given times and over windows
// ==============================================================================
#include "measure/levels.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace measure {

double minimum_at(const Waveform& wave, const std::vector<double>& times)
{
    check_waveform(wave, "waveform");
    if (times.empty())
        throw Error("no sampling times for the minimum");

    double lowest = std::numeric_limits<double>::infinity();
    for (double t : times)
        lowest = std::min(lowest, value_at(wave, t));
    return lowest;
}

// ------------------------------------------------------------------------------
// De-emphasis
// ------------------------------------------------------------------------------

double run_ratio_db(const Waveform& wave, const Run& run)
{
    if (!(run.settled > run.transition))
        throw Error("settled point must come after the transition");
    if (!(run.window >= 0.0) || !(run.transition + run.window < run.settled))
        throw Error("peak window must be positive and end before the settled point");
    const double settled = value_at(wave, run.settled);
    double peak = value_at(wave, run.transition);

    // Largest excursion of the settled level's sign inside the window
    if (run.window > 0.0) {
        const double end = run.transition + run.window;
        const double sign = settled < 0.0 ? -1.0 : 1.0;
        peak = std::max(sign * peak, sign * value_at(wave, end)) * sign;
        for (std::size_t k = 0; k < wave.time.size(); ++k)
            if (wave.time[k] > run.transition && wave.time[k] < end &&
                sign * wave.value[k] > sign * peak)
                peak = wave.value[k];
    }
    if (peak == 0.0 || settled == 0.0)
        throw Error("zero level in the run at " + std::to_string(run.transition) + " s");
    if ((peak > 0.0) != (settled > 0.0))
        throw Error("settled level has the wrong sign in the run at " +
                    std::to_string(run.transition) + " s");
    return 20.0 * std::log10(peak / settled);
}

double deemphasis_db(const Waveform& wave, const std::vector<Run>& runs, Statistic statistic)
{
    check_waveform(wave, "waveform");
    if (runs.empty())
        throw Error("no runs for the de-emphasis");

    double sum = 0.0;
    double worst = std::numeric_limits<double>::infinity();
    for (const Run& run : runs) {
        const double ratio = run_ratio_db(wave, run);
        sum += ratio;
        worst = std::min(worst, ratio);
    }
    return statistic == Statistic::mean ? sum / static_cast<double>(runs.size()) : worst;
}

// ------------------------------------------------------------------------------
// Largest difference
// ------------------------------------------------------------------------------

Extreme largest_difference(const std::vector<WavePair>& pairs, double begin, double end)
{
    if (pairs.empty())
        throw Error("no waveform pairs");
    if (std::isnan(begin) || std::isnan(end) || !(end >= begin))
        throw Error("difference window must not end before it begins");

    Extreme best{-std::numeric_limits<double>::infinity(), 0.0, 0};
    for (std::size_t k = 0; k < pairs.size(); ++k) {
        const Waveform wave = difference(*pairs[k].positive, *pairs[k].negative);
        const double from = std::max(begin, wave.time.front());
        const double to = std::min(end, wave.time.back());
        if (!(to >= from) || (std::isfinite(begin) && begin < wave.time.front()) ||
            (std::isfinite(end) && end > wave.time.back()))
            throw Error("difference window lies outside pair " + std::to_string(k + 1));

        auto consider = [&](double t, double value) {
            if (value > best.value)
                best = Extreme{value, t, k};
        };
        consider(from, value_at(wave, from));
        consider(to, value_at(wave, to));
        for (std::size_t i = 0; i < wave.time.size(); ++i)
            if (wave.time[i] >= from && wave.time[i] <= to)
                consider(wave.time[i], wave.value[i]);
    }
    return best;
}

}  // namespace measure
