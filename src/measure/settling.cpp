// ==============================================================================
// settling.cpp : step settling of a sensed node
// ==============================================================================
#include "measure/settling.hpp"

#include <cmath>
#include <string>

#include "measure/calibration.hpp"

namespace measure {

Settling step_settling(const Waveform& wave, double step_time, double band, double tail)
{
    check_waveform(wave, "settling record");
    const double begin = wave.time.front();
    const double end = wave.time.back();
    if (!(step_time > begin && step_time < end))
        throw Error("the step at " + std::to_string(step_time) + " s lies outside the record");
    if (!(band > 0.0) || !(tail > 0.0 && tail < 1.0))
        throw Error("settling band and tail must be positive, the tail under 1");

    Settling result{};
    result.initial = value_at(wave, step_time);
    const double tail_begin = end - tail * (end - step_time);
    result.final = mean_value(wave, tail_begin, end);
    const double change = result.final - result.initial;
    if (std::fabs(change) <= band)
        throw Error("the step of " + std::to_string(change) + " is within the settling band");

    // First crossing of 63.2 % of the change, interpolated
    const double level = result.initial + (1.0 - std::exp(-1.0)) * change;
    bool found = false;
    for (std::size_t k = 1; k < wave.time.size() && !found; ++k) {
        if (wave.time[k] <= step_time)
            continue;
        const double a = wave.value[k - 1] - level;
        const double b = wave.value[k] - level;
        if ((change > 0 && a < 0 && b >= 0) || (change < 0 && a > 0 && b <= 0)) {
            const double t0 = std::max(wave.time[k - 1], step_time);
            const double share = a / (a - b);
            result.tau = t0 + share * (wave.time[k] - t0) - step_time;
            found = true;
        }
    }
    if (!found)
        throw Error("the record never reaches 63 % of its step");

    // Last sample outside the band, then the entry after it
    result.settle = 0.0;
    for (std::size_t k = wave.time.size(); k-- > 0;) {
        if (wave.time[k] <= step_time)
            break;
        if (std::fabs(wave.value[k] - result.final) > band) {
            result.settle = (k + 1 < wave.time.size() ? wave.time[k + 1] : end) - step_time;
            break;
        }
    }
    return result;
}

}  // namespace measure
