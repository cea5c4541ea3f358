// ==============================================================================
// calibration.hpp : comparator, duty sensor and replica figures
// ==============================================================================
#pragma once

#include <cstddef>
#include <istream>
#include <ostream>
#include <string>
#include <vector>

#include "measure/edges.hpp"
#include "measure/waveform.hpp"

namespace measure {

// ------------------------------------------------------------------------------
// Comparator
// ------------------------------------------------------------------------------

// One strobe: the clock's rising edge, the input there, and the latch side
// that is high when the clock falls again. value is 1 for the set side. The
// delay runs from the clock edge to the winner's last rise before the fall.
struct Decision {
    double time;
    double input;
    int value;
    double delay;
};

// Every strobe whose clock pulse ends inside the record. A strobe with both
// or neither side high at the falling edge fails.
std::vector<Decision> comparator_decisions(const Waveform& clock, double clock_threshold,
                                           const Waveform& set, const Waveform& reset,
                                           double logic_threshold, const Waveform& input);

// Input at which the decision flips over the strobes in [begin, end). The
// input must move one way, the decision must flip exactly once, and the trip
// is taken midway between the two strobes either side of the flip.
double trip_point(const std::vector<Decision>& decisions, double begin, double end);

// A ramp up from begin to peak and back down to end.
struct Triangle {
    double rising;        // trip on the way up, V
    double falling;       // trip on the way down, V
    double mean;          // their mean, free of the input's lag
    double hysteresis;    // rising less falling
    double slowest;       // longest delay at an overdrive of at least the one asked, s
};

Triangle triangle_trips(const std::vector<Decision>& decisions, double begin, double peak,
                        double end, double overdrive);

// ------------------------------------------------------------------------------
// Duty sensor
// ------------------------------------------------------------------------------

// Mean high share, in percent, of the whole periods (rise, fall, next rise)
// that lie inside [begin, end].
double duty_percent(const Edges& crossings, double begin, double end);

// Time average over [begin, end], trapezoidal.
double mean_value(const Waveform& wave, double begin, double end);

struct Line {
    double slope;
    double intercept;
    double at(double x) const { return intercept + slope * x; }
};

// Least squares over at least two distinct x.
Line fit_line(const std::vector<double>& x, const std::vector<double>& y);

// ------------------------------------------------------------------------------
// Duty sweep
// ------------------------------------------------------------------------------

// One held code and swap state of a sweep, times in seconds. A schedule file
// has the header `segment code swap begin_ns end_ns`, rows in time order
// with indices from 0, codes 0 to 63, swap 0 or 1 and no gap or overlap.
struct Segment {
    int code;
    int swap;
    double begin;
    double end;
};

std::vector<Segment> parse_schedule(std::istream& input, const std::string& source);
std::vector<Segment> read_schedule(const std::string& path);

// A whole clock period: rising crossing, falling crossing, next rising one.
struct Period {
    double rise;
    double fall;
    double next;
    double duty_percent() const { return 100.0 * (fall - rise) / (next - rise); }
};

// Every whole period inside [begin, end]. A period with no falling crossing,
// or two, fails.
std::vector<Period> whole_periods(const Edges& crossings, double begin, double end);

// A row of the duty table: crossing duty and comparator input at one code.
struct DutyRow {
    int code;
    double duty_pct;
    double straight_mv;
    double swapped_mv;
};

enum class DutyColumn { duty, straight, swapped };

double column(const DutyRow& row, DutyColumn which);

// Rows must be in ascending code order with no code repeated.
void check_duty_rows(const std::vector<DutyRow>& rows);

// The column at a code, linear between rows, inside the rows' code range.
double interpolate(const std::vector<DutyRow>& rows, DutyColumn which, double code);

// Fractional code at which the column, linear between rows, crosses level.
// It must cross exactly once.
double crossing_code(const std::vector<DutyRow>& rows, DutyColumn which, double level);

// Both half-searches of the sequencer on a linear table with rows at codes 0
// and 63, against a comparator trip. The swapped half's readings are inverted
// as the logic does, and the mean rounds up as the logic's does.
struct Landing {
    std::size_t straight;
    std::size_t swapped;
    std::size_t mean;
};

Landing duty_landing(const std::vector<DutyRow>& rows, double trip_mv);

// The duty table file: header `dcc_code duty_pct straight_mv swapped_mv`.
void write_duty_table(std::ostream& output, const std::vector<DutyRow>& rows);
std::vector<DutyRow> parse_duty_table(std::istream& input, const std::string& source);

// ------------------------------------------------------------------------------
// Settling
// ------------------------------------------------------------------------------

// Time from begin to the last sample in [begin, end] that lies more than
// tolerance from final_value. The wave must lie inside the tolerance at end.
double settle_time(const Waveform& wave, double begin, double end, double final_value, double tolerance);

// First-order time constant of the approach to final_value: a least-squares
// line through ln|v - final_value| over the samples, from the first one under
// upper on, that lie between lower and upper.
double time_constant(const Waveform& wave, double begin, double end, double final_value, double upper,
                     double lower);

// Time from start to the end of the last sample, of values taken at the
// given times, that lies more than tolerance from final_value; 0 when none.
double hold_time(const std::vector<double>& times, const std::vector<double>& values, double start,
                 double final_value, double tolerance);

// ------------------------------------------------------------------------------
// Termination replica
// ------------------------------------------------------------------------------

// Successive approximation from the MSB, as the sequencer runs it. A bit is
// kept while difference[trial] is above the threshold, which is where the
// replica reads below the bench resistor. difference holds every code.
std::size_t search_code(const std::vector<double>& difference, double threshold);

// Index of the value nearest target, the first of equal ones.
std::size_t nearest(const std::vector<double>& values, double target);

// ------------------------------------------------------------------------------
// Termination trim
// ------------------------------------------------------------------------------

// Values of a DC sweep whose scale is the code, one point a code from 0 up.
// The sweep must hold exactly count points at codes 0 to count - 1.
std::vector<double> code_sweep(const Waveform& sweep, std::size_t count);

// Slope resistance at each code from two sweeps of a node's voltage that
// differ by step amperes drawn from the node: (base - moved) / step.
std::vector<double> slope_ohms(const std::vector<double>& base, const std::vector<double>& moved,
                               double step);

// Step from each code to the next, in percent of the lower code's value.
std::vector<double> step_percent(const std::vector<double>& ohms);

// Smallest and largest step over every adjacent pair. A step may be zero or
// negative, so a swapped leg shows as a smallest step at or under zero.
struct StepRange {
    double smallest;    // percent
    double largest;     // percent
};

StepRange step_range(const std::vector<double>& ohms);

// +1 when every step rises, -1 when every step falls, 0 otherwise.
int trend_sign(const std::vector<double>& values);

// Sign of the comparator input at the lowest resistance, when the input at
// the highest resistance has the other sign. The range must straddle target.
int input_sign(const std::vector<double>& ohms, const std::vector<double>& input, double target);

// One row of the trim table: DC pad resistance and the comparator input with
// the swap low and high, in volts here and in mV in the file.
struct TrimRow {
    double pad_ohm;
    double straight;
    double swapped;
};

// trim.txt, one row a code from 0, exactly 16 rows of finite values.
void write_trim_table(std::ostream& output, const std::vector<TrimRow>& rows);

// ------------------------------------------------------------------------------
// Settling after a step
// ------------------------------------------------------------------------------

// The final value is the record's value at end. tau runs from the step until
// the distance to the final value first falls to 1/e of its value at the
// step, and settle until it last leaves band. The signal must move by more
// than band, and must stay within band over the last fifth of the window.
struct Settling {
    double tau;       // s
    double settle;    // s
    double final;     // value at end
};

Settling step_settling(const Waveform& wave, double step, double end, double band);

}  // namespace measure
