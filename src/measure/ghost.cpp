// ==============================================================================
// ghost.cpp : current a tap at code 0 steers to the pads
// ==============================================================================
#include "measure/ghost.hpp"

#include <cmath>
#include <set>

#include "measure/waveform.hpp"

namespace measure {

namespace {

std::vector<std::string> components(const std::string& path)
{
    std::vector<std::string> parts;
    std::size_t from = 0;
    while (true) {
        const auto dot = path.find('.', from);
        parts.push_back(path.substr(from, dot - from));
        if (dot == std::string::npos)
            return parts;
        from = dot + 1;
    }
}

// Collector current of the one device whose path holds the tap's cell
// followed by DEVICE.
double pair_current(const std::map<std::string, double>& collector, const std::string& tap,
                    const std::string& cell, const std::string& device)
{
    const std::string* found = nullptr;
    double current = 0.0;
    for (const auto& [path, value] : collector) {
        const auto parts = components(path);
        for (std::size_t k = 0; k + 1 < parts.size(); ++k) {
            if (parts[k] != cell || parts[k + 1] != device)
                continue;
            if (found)
                throw Error("tap " + tap + ": " + device + " found twice, in " + *found + " and " + path);
            found = &path;
            current = value;
        }
    }
    if (!found)
        throw Error("tap " + tap + ": no collector current of " + cell + "." + device);
    if (!std::isfinite(current))
        throw Error("tap " + tap + ": collector current of " + device + " is not a number");
    return current;
}

}  // namespace

Ghost ghost_current(const std::map<std::string, double>& collector,
                    const std::vector<TapScale>& taps)
{
    if (taps.empty())
        throw Error("no taps given");
    std::set<std::string> seen;
    Ghost ghost{{}, 0};
    for (const auto& tap : taps) {
        if (!seen.insert(tap.tap).second)
            throw Error("tap " + tap.tap + " given twice");
        if (!(tap.full_scale > 0.0) || !std::isfinite(tap.full_scale))
            throw Error("tap " + tap.tap + ": full scale must be positive");
        for (const char column : {'e', 'o'}) {
            const std::string pair = std::string("xq") + column;
            const std::string cell = tap.cell.empty() ? "xc_" + tap.tap : tap.cell;
            const double steered = std::fabs(pair_current(collector, tap.tap, cell, pair + "p") -
                                             pair_current(collector, tap.tap, cell, pair + "n"));
            ghost.columns.push_back({tap.tap, column, steered, 100.0 * steered / tap.full_scale});
            if (ghost.columns.back().percent > ghost.columns[ghost.worst].percent)
                ghost.worst = ghost.columns.size() - 1;
        }
    }
    return ghost;
}

}  // namespace measure
