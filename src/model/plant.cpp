// ==============================================================================
// plant.cpp : calibration plant around the logic's two loops
// ==============================================================================
#include "model/plant.hpp"

#include <cmath>
#include <string>

namespace model {

namespace {

void check_code(int code, int count, const char* what)
{
    if (code < 0 || code >= count)
        throw measure::Error(std::string(what) + " code " + std::to_string(code) +
                             " is outside 0 to " + std::to_string(count - 1));
}

void check_comparator(const Comparator& comparator, const char* what)
{
    if (!std::isfinite(comparator.offset_v) || comparator.stuck_at < -1 ||
        comparator.stuck_at > 1)
        throw measure::Error(std::string(what) + " comparator is malformed");
}

void check_loop(const TerminationLoop& loop)
{
    const bool good = loop.rppd_spread > -0.5 && loop.rppd_spread < 0.5 &&
                      loop.fixed_leg_ohm > 0 && loop.step_share > 0 && loop.replica_ratio > 0 &&
                      loop.bench_resistor_ohm > 0 && loop.mirror_a > 0 && loop.tau_s > 0;
    if (!good)
        throw measure::Error("termination loop parameters are out of range");
    check_comparator(loop.comparator, "termination");
}

void check_loop(const DutyLoop& loop)
{
    const bool good = loop.input_duty > 0 && loop.input_duty < 1 && loop.duty_per_code > 0 &&
                      loop.swing_v > 0 && loop.tau_s > 0 && std::isfinite(loop.balanced_code);
    if (!good)
        throw measure::Error("duty loop parameters are out of range");
    check_comparator(loop.comparator, "duty");
}

double settle(double value, double target, double step_s, double tau_s)
{
    return target + (value - target) * std::exp(-step_s / tau_s);
}

}  // namespace

// ------------------------------------------------------------------------------
// Termination
// ------------------------------------------------------------------------------

double pad_ohm(const TerminationLoop& loop, int code)
{
    check_code(code, trim_codes, "trim");
    return loop.fixed_leg_ohm * (1.0 + loop.rppd_spread) / (1.0 + loop.step_share * code);
}

// Bench node minus replica node: positive while the replica is too high, so
// a reading of 1 asks for more trim legs.
double replica_input_v(const TerminationLoop& loop, int code)
{
    const double replica_ohm = loop.replica_ratio * pad_ohm(loop, code);
    return loop.mirror_a * (replica_ohm - loop.bench_resistor_ohm);
}

double trim_offset_v(const TerminationLoop& loop, double codes)
{
    const double step_ohm = loop.bench_resistor_ohm * loop.step_share;
    return codes * loop.mirror_a * step_ohm;
}

int best_trim_code(const TerminationLoop& loop)
{
    check_loop(loop);
    const double target = loop.bench_resistor_ohm / loop.replica_ratio;
    int best = 0;
    for (int code = 1; code < trim_codes; ++code)
        if (std::fabs(pad_ohm(loop, code) - target) < std::fabs(pad_ohm(loop, best) - target))
            best = code;
    return best;
}

// ------------------------------------------------------------------------------
// Duty-cycle correction
// ------------------------------------------------------------------------------

double duty(const DutyLoop& loop, int code)
{
    check_code(code, duty_codes, "duty");
    return loop.input_duty + loop.duty_per_code * (code - loop.balanced_code);
}

double sensor_input_v(const DutyLoop& loop, int code)
{
    return loop.swing_v * (1.0 - 2.0 * duty(loop, code));
}

double duty_offset_v(const DutyLoop& loop, double codes)
{
    return codes * 2.0 * loop.swing_v * loop.duty_per_code;
}

int best_duty_code(const DutyLoop& loop)
{
    check_loop(loop);
    int best = 0;
    for (int code = 1; code < duty_codes; ++code)
        if (std::fabs(duty(loop, code) - 0.5) < std::fabs(duty(loop, best) - 0.5))
            best = code;
    return best;
}

// ------------------------------------------------------------------------------
// Comparator
// ------------------------------------------------------------------------------

// The swap switches sit ahead of the comparator, so the offset keeps its sign
// while the input changes sign.
int compare(const Comparator& comparator, double input_v, bool swapped)
{
    if (comparator.stuck_at >= 0)
        return comparator.stuck_at;
    const double seen = swapped ? -input_v : input_v;
    return seen + comparator.offset_v > 0.0 ? 1 : 0;
}

// ------------------------------------------------------------------------------
// Closed-loop plant
// ------------------------------------------------------------------------------

Plant::Plant(const TerminationLoop& termination, const DutyLoop& duty_i, const DutyLoop& duty_q,
             double step_s)
    : termination_(termination), duty_i_(duty_i), duty_q_(duty_q), step_s_(step_s)
{
    check_loop(termination_);
    check_loop(duty_i_);
    check_loop(duty_q_);
    if (!(step_s_ > 0))
        throw measure::Error("plant step must be positive");
}

PlantReadings Plant::step(const PlantControls& controls)
{
    term_v_ = settle(term_v_, replica_input_v(termination_, controls.term_code), step_s_,
                     termination_.tau_s);
    sensor_i_v_ = settle(sensor_i_v_, sensor_input_v(duty_i_, controls.dcc_code_i), step_s_,
                         duty_i_.tau_s);
    sensor_q_v_ = settle(sensor_q_v_, sensor_input_v(duty_q_, controls.dcc_code_q), step_s_,
                         duty_q_.tau_s);

    if (controls.strobe && !last_strobe_) {
        readings_.term_cmp = compare(termination_.comparator, term_v_, controls.swap);
        readings_.dcc_cmp_i = compare(duty_i_.comparator, sensor_i_v_, controls.swap);
        readings_.dcc_cmp_q = compare(duty_q_.comparator, sensor_q_v_, controls.swap);
    }
    last_strobe_ = controls.strobe;
    return readings_;
}

}  // namespace model
