// ==============================================================================
// tables.hpp : calibration table set, readers, writers and edits
// ==============================================================================
#pragma once

#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace model {

constexpr int trim_codes = 16;
constexpr int duty_codes = 64;

// ------------------------------------------------------------------------------
// Table set
// ------------------------------------------------------------------------------

// Comparator input v(a) - v(b) at one code, with cmp_swap low and high
struct TrimRow {
    int code = 0;
    double pad_ohm = 0.0;
    double straight_mv = 0.0;
    double swapped_mv = 0.0;
};

struct DutyRow {
    int code = 0;
    double duty_pct = 0.0;
    double straight_mv = 0.0;
    double swapped_mv = 0.0;
};

struct Settling {
    double tau_ns = 0.0;
    double settle_ns = 0.0;
};

struct TableSet {
    std::vector<TrimRow> trim;
    std::vector<DutyRow> duty_i;
    std::vector<DutyRow> duty_q;
    double term_trip_mv = 0.0;
    double dcc_i_trip_mv = 0.0;
    double dcc_q_trip_mv = 0.0;
    Settling term;
    Settling dcc_i;
    Settling dcc_q;
};

enum class Loop { term, dcc_i, dcc_q };

const char* loop_name(Loop loop);

// Every check of the file format, on every file. A fault throws measure::Error
// naming the file and line.
TableSet read_tables(const std::string& folder);
void write_tables(const TableSet& tables, const std::string& folder, const std::string& note);
void check_tables(const TableSet& tables);

// The same checks without the settling rows, for a set still being built
void check_rows(const TableSet& tables);

// ------------------------------------------------------------------------------
// Lookups
// ------------------------------------------------------------------------------

// Linear between the rows around the code
DutyRow duty_at(const std::vector<DutyRow>& rows, int code);
const TrimRow& trim_at(const TableSet& tables, int code);

// Comparator input at a code in either swap state, and its loop's trip
double input_mv(const TableSet& tables, Loop loop, int code, bool swapped);
double trip_mv(const TableSet& tables, Loop loop);
const Settling& settling(const TableSet& tables, Loop loop);
int code_count(Loop loop);

// Code nearest the target (50 ohm, or 50 %), the lower of two equally near
int best_code(const TableSet& tables, Loop loop);

// Smallest change of the straight input over one code, anywhere in the table
double smallest_step_mv(const TableSet& tables, Loop loop);

// ------------------------------------------------------------------------------
// Edits for the bench's cases
// ------------------------------------------------------------------------------

// The comparator input follows the sensed quantity (pad resistance or
// duty) through the table's own rows, extended along its end rows. An edit
// moves the sensed quantity at every code and reads the new inputs there,
// so no plant figure is typed in.

// Pad resistance times factor at every code (rppd spread)
TableSet scale_trim(const TableSet& tables, double factor);

// Trim step raised to a power about the best code: R' = R0 (R / R0)^power
TableSet stretch_trim(const TableSet& tables, double power);

// Duty plus shift_pct at every code (the bench clock's own duty)
TableSet shift_duty(const TableSet& tables, Loop loop, double shift_pct);

// Duty step times factor about 50 %: D' = 50 + factor (D - 50)
TableSet stretch_duty(const TableSet& tables, Loop loop, double factor);

// Comparator trip moved by the input change of a sensed quantity. The offset
// is given as a resistance or duty at the loop's best code whose input
// equals the new trip: the comparator then decides there instead of at the
// target.
TableSet offset_trip(const TableSet& tables, Loop loop, double offset_mv);
double input_for_ohm_mv(const TableSet& tables, double pad_ohm);
double input_for_duty_mv(const TableSet& tables, Loop loop, double duty_pct);

// Sign faults: the DAC runs the other way (code c takes the rows of the
// highest code less c), or the comparator's inputs are exchanged.
TableSet reverse_dac(const TableSet& tables, Loop loop);
TableSet exchange_inputs(const TableSet& tables, Loop loop);

// ------------------------------------------------------------------------------
// Rows from block runs
// ------------------------------------------------------------------------------

// The swap switches sit at the comparator's gates in the block benches, with
// nothing ahead of them to offset a run without mismatch, so the swapped
// input is the straight one negated.

// DC sweeps over codes 0 to 15, one point a code: comparator inputs, and the
// pad voltage at two pad currents step_current_a apart
std::vector<TrimRow> trim_rows(const measure::Waveform& plus, const measure::Waveform& minus,
                               const measure::Waveform& pad, const measure::Waveform& pad_stepped,
                               double step_current_a);

// Crossing duty of the clock pair and mean comparator input over [after_s, end]
DutyRow duty_row(int code, const measure::Waveform& clock_p, const measure::Waveform& clock_n,
                 const measure::Waveform& plus, const measure::Waveform& minus, double after_s);

// Comparator input after a full-scale code step at step_s. The input is
// averaged over average_s, centred, to drop the clock ripple. Its initial and
// final values are the means over window_s before the step and at the end of
// the record. tau is the time to 1 - 1/e of the change, settle the time after
// which the input stays within band_mv of its final value.
struct StepResponse {
    double initial_mv = 0.0;
    double final_mv = 0.0;
    Settling settling;
};

StepResponse step_response(const measure::Waveform& input_v, double step_s, double average_s,
                           double window_s, double band_mv);

}  // namespace model
