// ==============================================================================
// wrdata.hpp : reader for ngspice wrdata ASCII files
// ==============================================================================
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace measure {

// pairs        : time value time value ... (ngspice default)
// single_scale : time value value ...     (set wr_singlescale)
// automatic    : taken from the header line when there is one, else pairs
enum class Layout { automatic, pairs, single_scale };

struct VectorTable {
    std::vector<std::string> names;
    std::vector<Waveform> vectors;

    const Waveform& find(const std::string& name) const;
};

// Names come from the header line (set wr_vecnames) or from the caller.
// Names given by the caller replace the header and must match its count.
VectorTable parse_wrdata(std::istream& input, const std::string& source,
                         Layout layout, const std::vector<std::string>& names);

VectorTable read_wrdata(const std::string& path, Layout layout,
                        const std::vector<std::string>& names);

}  // namespace measure
