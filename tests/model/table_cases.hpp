// ==============================================================================
// table_cases.hpp : a table set with known answers for the model tests
// ==============================================================================
#pragma once

#include <cmath>

#include "model/tables.hpp"

namespace cases {

// Pad 40 ohm at code 0, 3.5 % a code, so code 6 (49.17 ohm) is nearest 50
// ohm. Duty 40 % at code 0, 0.32 % a code, so code 31 (49.92 %) is nearest
// 50 %. Inputs fall as the code rises, 10 mV an ohm and 4 mV a percent, and
// the swapped inputs are the straight ones negated. The sensed path carries
// half a step of offset, as the circuits do, so each input crosses zero half
// a code above the target and a search half rounds to the nearest code.
constexpr double trim_zero_ohm = 50.867;     // 50 ohm times the root of 1.035
constexpr double duty_zero_pct = 50.16;

inline model::TableSet known_tables()
{
    model::TableSet tables;
    for (int code = 0; code < model::trim_codes; ++code) {
        model::TrimRow row;
        row.code = code;
        row.pad_ohm = 40.0 * std::pow(1.035, code);
        row.straight_mv = 10.0 * (trim_zero_ohm - row.pad_ohm);
        row.swapped_mv = -row.straight_mv;
        tables.trim.push_back(row);
    }
    for (int code : {0, 16, 32, 48, 63}) {
        model::DutyRow row;
        row.code = code;
        row.duty_pct = 40.0 + 0.32 * code;
        row.straight_mv = 4.0 * (duty_zero_pct - row.duty_pct);
        row.swapped_mv = -row.straight_mv;
        tables.duty_i.push_back(row);
    }
    tables.duty_q = tables.duty_i;
    tables.term_trip_mv = 0.0;
    tables.dcc_i_trip_mv = 0.0;
    tables.dcc_q_trip_mv = 0.0;
    tables.term = {2.0, 12.0};
    tables.dcc_i = {5.0, 30.0};
    tables.dcc_q = {5.0, 30.0};
    return tables;
}

}  // namespace cases
