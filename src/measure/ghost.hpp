// ==============================================================================
// ghost.hpp : current a tap at code 0 steers to the pads
// ==============================================================================
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace measure {

// A tap cell instance xc_TAP (or the instance named in cell, such as the
// drawn block that holds the main tap) holds one output pair a column,
// xqCOLUMNp and xqCOLUMNn for COLUMN e and o. With the tap at code 0 and equal data in both
// columns, the current a column steers to the pads is |Ip - In| of its pair,
// taken from the collector currents keyed by device path (each pair device
// found exactly once), and its share is that current over the tap's full
// scale.
struct TapScale {
    std::string tap;
    double full_scale;    // A
    std::string cell{};   // instance holding the pairs; empty for xc_TAP
};

struct ColumnGhost {
    std::string tap;
    char column;
    double steered;    // A
    double percent;    // of full scale
};

struct Ghost {
    std::vector<ColumnGhost> columns;    // taps in the order given, e before o
    std::size_t worst;                   // index of the largest share
};

Ghost ghost_current(const std::map<std::string, double>& collector,
                    const std::vector<TapScale>& taps);

}  // namespace measure
