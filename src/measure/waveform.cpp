// ==============================================================================
// waveform.cpp : sampled waveforms and linear interpolation
// ==============================================================================
#include "measure/waveform.hpp"

#include <algorithm>
#include <cmath>

namespace measure {

void check_waveform(const Waveform& wave, const std::string& label)
{
    if (wave.time.size() != wave.value.size())
        throw Error(label + ": time and value counts differ");
    if (wave.time.size() < 2)
        throw Error(label + ": fewer than two points");

    for (std::size_t k = 0; k < wave.time.size(); ++k) {
        if (!std::isfinite(wave.time[k]) || !std::isfinite(wave.value[k]))
            throw Error(label + ": non-finite point " + std::to_string(k));
        if (k > 0 && wave.time[k] < wave.time[k - 1])
            throw Error(label + ": time decreases at point " + std::to_string(k));
    }
    if (wave.time.back() <= wave.time.front())
        throw Error(label + ": zero time span");
}

bool covers(const Waveform& wave, double t)
{
    return !wave.time.empty() && t >= wave.time.front() && t <= wave.time.back();
}

double value_at(const Waveform& wave, double t)
{
    if (!covers(wave, t))
        throw Error("time " + std::to_string(t) + " s is outside the waveform");

    // time[k] <= t < time[k + 1], so repeated time points never divide by zero
    const auto upper = std::upper_bound(wave.time.begin(), wave.time.end(), t);
    if (upper == wave.time.end())
        return wave.value.back();
    const std::size_t k = static_cast<std::size_t>(upper - wave.time.begin()) - 1;

    const double t0 = wave.time[k];
    const double t1 = wave.time[k + 1];
    const double v0 = wave.value[k];
    const double v1 = wave.value[k + 1];
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

Waveform difference(const Waveform& p, const Waveform& n)
{
    check_waveform(p, "positive signal");
    check_waveform(n, "negative signal");

    Waveform result;
    if (p.time == n.time) {
        result.time = p.time;
        result.value.resize(p.value.size());
        for (std::size_t k = 0; k < p.value.size(); ++k)
            result.value[k] = p.value[k] - n.value[k];
        return result;
    }

    // different grids: merge them over the common span
    const double begin = std::max(p.time.front(), n.time.front());
    const double end = std::min(p.time.back(), n.time.back());
    if (end <= begin)
        throw Error("positive and negative signals do not overlap in time");

    std::vector<double> grid;
    for (const auto* source : {&p.time, &n.time})
        for (double t : *source)
            if (t >= begin && t <= end)
                grid.push_back(t);
    grid.push_back(begin);
    grid.push_back(end);
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());

    result.time = grid;
    result.value.reserve(grid.size());
    for (double t : grid)
        result.value.push_back(value_at(p, t) - value_at(n, t));
    return result;
}

Waveform constant_waveform(double value, double begin, double end)
{
    if (!(end > begin))
        throw Error("constant waveform needs end after begin");
    return Waveform{{begin, end}, {value, value}};
}

}  // namespace measure
