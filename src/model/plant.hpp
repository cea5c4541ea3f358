// ==============================================================================
// plant.hpp : calibration plant built from the table set
// ==============================================================================
#pragma once

#include "model/tables.hpp"

namespace model {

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

// A stuck comparator reads its level whatever its input; -1 is a working one
struct Stuck {
    int term = -1;
    int dcc_i = -1;
    int dcc_q = -1;
};

// Each comparator input settles to the table's value at the present code and
// swap state with the loop's tau_ns, starting settled at the first step's
// value. A rising strobe clocks all three comparators, and a comparator
// reads 1 when its input exceeds its trip. Readings hold between strobes.
class Plant {
public:
    Plant(TableSet tables, double step_ns, Stuck stuck = {});

    PlantReadings step(const PlantControls& controls);

    double input_mv(Loop loop) const;
    const TableSet& tables() const { return tables_; }

private:
    double settle(Loop loop, double value, int code, bool swap) const;
    int decide(Loop loop, double value, int stuck) const;

    TableSet tables_;
    double step_ns_;
    Stuck stuck_;
    bool started_ = false;
    bool last_strobe_ = false;
    double term_mv_ = 0.0;
    double dcc_i_mv_ = 0.0;
    double dcc_q_mv_ = 0.0;
    PlantReadings readings_;
};

}  // namespace model
