// ==============================================================================
// plant.hpp : calibration plant around the logic's two loops
// ==============================================================================
#pragma once

#include "measure/waveform.hpp"

namespace model {

// ------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------

// A clocked comparator. It reads 1 when its input plus offset is positive, and
// a stuck comparator reads stuck_at whatever its input.
struct Comparator {
    double offset_v = 0.0;
    int stuck_at = -1;
};

// Pad termination: a fixed rppd leg and binary trim legs, each code adding
// step_share of the fixed leg's conductance. The replica is the same network
// at replica_ratio times the impedance, compared with the bench resistor, both
// fed by equal mirrors of the reference current.
struct TerminationLoop {
    double rppd_spread = 0.0;         // share, +0.1 is 10% high
    double fixed_leg_ohm = 60.0;      // nominal rppd
    double step_share = 0.025;
    double replica_ratio = 10.0;
    double bench_resistor_ohm = 500.0;
    double mirror_a = 0.5e-3;
    double tau_s = 5e-9;
    Comparator comparator;
};

// Duty-cycle correction: the DAC moves the duty linearly around its balanced
// code, and the RC sensor averages the clock pair to swing * (1 - 2 duty),
// which is positive when the duty is short.
struct DutyLoop {
    double input_duty = 0.45;
    double balanced_code = 12.0;
    double duty_per_code = 0.003125;
    double swing_v = 0.4;
    double tau_s = 40e-9;
    Comparator comparator;
};

// ------------------------------------------------------------------------------
// Equations
// ------------------------------------------------------------------------------

constexpr int trim_codes = 16;
constexpr int duty_codes = 64;

double pad_ohm(const TerminationLoop& loop, int code);
double replica_input_v(const TerminationLoop& loop, int code);
double duty(const DutyLoop& loop, int code);
double sensor_input_v(const DutyLoop& loop, int code);

// Comparator reading with the inputs straight or swapped
int compare(const Comparator& comparator, double input_v, bool swapped);

// Offset of the given size in codes. A trim code is taken as step_share of
// the bench resistor's drop, and a duty code as its share of the sensor swing.
double trim_offset_v(const TerminationLoop& loop, double codes);
double duty_offset_v(const DutyLoop& loop, double codes);

// Code whose settled value is nearest the target: 50 ohm, and 50% duty
int best_trim_code(const TerminationLoop& loop);
int best_duty_code(const DutyLoop& loop);

// ------------------------------------------------------------------------------
// Closed-loop plant, stepped once a logic clock
// ------------------------------------------------------------------------------

struct PlantControls {
    int term_code = 0;
    int dcc_code_i = 0;
    int dcc_code_q = 0;
    bool strobe = false;
    bool swap = false;
};

struct PlantReadings {
    int term_cmp = 0;
    int dcc_cmp_i = 0;
    int dcc_cmp_q = 0;
};

class Plant {
public:
    Plant(const TerminationLoop& termination, const DutyLoop& duty_i, const DutyLoop& duty_q,
          double step_s);

    // Settle the sensed nodes over one step, then clock the comparators on a
    // rising strobe. Readings hold between strobes.
    PlantReadings step(const PlantControls& controls);

    const TerminationLoop& termination() const { return termination_; }
    const DutyLoop& duty_i() const { return duty_i_; }
    const DutyLoop& duty_q() const { return duty_q_; }

private:
    TerminationLoop termination_;
    DutyLoop duty_i_;
    DutyLoop duty_q_;
    double step_s_;
    double term_v_ = 0.0;
    double sensor_i_v_ = 0.0;
    double sensor_q_v_ = 0.0;
    bool last_strobe_ = false;
    PlantReadings readings_;
};

}  // namespace model
