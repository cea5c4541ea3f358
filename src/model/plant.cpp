// ==============================================================================
// plant.cpp : calibration plant built from the table set
// ==============================================================================
#include "model/plant.hpp"

#include <cmath>
#include <utility>

namespace model {

Plant::Plant(TableSet tables, double step_ns, Stuck stuck)
    : tables_(std::move(tables)), step_ns_(step_ns), stuck_(stuck)
{
    check_tables(tables_);
    if (!(step_ns_ > 0.0) || !std::isfinite(step_ns_))
        throw measure::Error("plant step must be positive");
    for (int level : {stuck_.term, stuck_.dcc_i, stuck_.dcc_q})
        if (level < -1 || level > 1)
            throw measure::Error("a stuck comparator reads 0 or 1, or -1 when it works");
}

double Plant::settle(Loop loop, double value, int code, bool swap) const
{
    const double target = model::input_mv(tables_, loop, code, swap);
    if (!started_)
        return target;
    return target + (value - target) * std::exp(-step_ns_ / settling(tables_, loop).tau_ns);
}

int Plant::decide(Loop loop, double value, int stuck) const
{
    if (stuck >= 0)
        return stuck;
    return value > trip_mv(tables_, loop) ? 1 : 0;
}

PlantReadings Plant::step(const PlantControls& controls)
{
    term_mv_ = settle(Loop::term, term_mv_, controls.term_code, controls.swap);
    dcc_i_mv_ = settle(Loop::dcc_i, dcc_i_mv_, controls.dcc_code_i, controls.swap);
    dcc_q_mv_ = settle(Loop::dcc_q, dcc_q_mv_, controls.dcc_code_q, controls.swap);
    started_ = true;

    if (controls.strobe && !last_strobe_) {
        readings_.term_cmp = decide(Loop::term, term_mv_, stuck_.term);
        readings_.dcc_cmp_i = decide(Loop::dcc_i, dcc_i_mv_, stuck_.dcc_i);
        readings_.dcc_cmp_q = decide(Loop::dcc_q, dcc_q_mv_, stuck_.dcc_q);
    }
    last_strobe_ = controls.strobe;
    return readings_;
}

double Plant::input_mv(Loop loop) const
{
    switch (loop) {
    case Loop::term: return term_mv_;
    case Loop::dcc_i: return dcc_i_mv_;
    default: return dcc_q_mv_;
    }
}

}  // namespace model
