// ==============================================================================
// energy.cpp : supply energy per bit
// ==============================================================================
#include "measure/energy.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace measure {

Rail make_rail(const Waveform& current, double volts)
{
    check_waveform(current, "supply current");
    if (!std::isfinite(volts))
        throw Error("rail voltage must be finite");
    return Rail{current, constant_waveform(volts, current.time.front(), current.time.back())};
}

double rail_energy(const Rail& rail, double begin, double end)
{
    check_waveform(rail.current, "supply current");
    check_waveform(rail.voltage, "rail voltage");
    if (!(end > begin))
        throw Error("energy window is empty");

    // Pull a window edge that misses the span by rounding alone back onto it,
    // because begin + bits * ui rarely lands exactly on the stop time.
    const double slack = 1e-9 * (end - begin);
    const double first = std::max(rail.current.time.front(), rail.voltage.time.front());
    const double last = std::min(rail.current.time.back(), rail.voltage.time.back());
    if (begin < first && begin > first - slack)
        begin = first;
    if (end > last && end < last + slack)
        end = last;
    for (const Waveform* wave : {&rail.current, &rail.voltage})
        if (!covers(*wave, begin) || !covers(*wave, end))
            throw Error("energy window runs outside the supply waveforms");

    // Walk the current's own segments, so a step stored as a repeated time
    // point keeps both of its sides, and split them at the voltage's points.
    // Both factors are then straight on every piece and Simpson's rule is exact.
    const Waveform& current = rail.current;
    double energy = 0.0;
    for (std::size_t k = 0; k + 1 < current.time.size(); ++k) {
        const double t0 = std::max(current.time[k], begin);
        const double t1 = std::min(current.time[k + 1], end);
        if (!(t1 > t0))
            continue;

        auto current_at = [&](double t) {
            const double span = current.time[k + 1] - current.time[k];
            return current.value[k] +
                   (current.value[k + 1] - current.value[k]) * (t - current.time[k]) / span;
        };
        auto power_at = [&](double t) { return -value_at(rail.voltage, t) * current_at(t); };

        std::vector<double> cuts{t0};
        const auto& knots = rail.voltage.time;
        for (auto it = std::upper_bound(knots.begin(), knots.end(), t0);
             it != knots.end() && *it < t1; ++it)
            cuts.push_back(*it);
        cuts.push_back(t1);

        for (std::size_t c = 0; c + 1 < cuts.size(); ++c) {
            const double a = cuts[c];
            const double b = cuts[c + 1];
            energy += (b - a) / 6.0 * (power_at(a) + 4.0 * power_at(0.5 * (a + b)) + power_at(b));
        }
    }
    return energy;
}

double energy_per_bit(const std::vector<Rail>& rails, double begin, std::size_t bits, double ui)
{
    if (rails.empty())
        throw Error("no supply rails given");
    if (bits == 0)
        throw Error("energy window holds no whole bit");
    if (!(ui > 0.0) || !std::isfinite(ui) || !std::isfinite(begin))
        throw Error("energy window needs a positive UI and a finite start");

    const double end = begin + static_cast<double>(bits) * ui;
    double total = 0.0;
    for (const auto& rail : rails)
        total += rail_energy(rail, begin, end);
    return total / static_cast<double>(bits);
}

}  // namespace measure
