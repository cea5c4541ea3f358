// ==============================================================================
// timing.hpp : spacing, skew and margins between edge lists
// ==============================================================================
#pragma once

#include <cstddef>
#include <vector>

namespace measure {

// Edge lists hold times in seconds in ascending order. Each routine measures
// one list against reference lists. Only measured edges inside the window
// (begin, end] give a value, while the reference lists keep every edge. A
// measured edge whose reference edges are off the record is left out when it
// lies within 1.5 mean reference intervals of the record's ends, and fails
// the routine otherwise, so a reference clock that stops is never read as a
// pass.
struct EdgeWindow {
    double begin;
    double end;
};

EdgeWindow whole_record();

// Each second edge is paired with the first edge nearest to it less nominal,
// and gives the signed gap second minus first. Two second edges on one first
// edge, or a first edge skipped between two pairs, fail.
std::vector<double> paired_gaps(const std::vector<double>& first,
                                const std::vector<double>& second, double nominal,
                                EdgeWindow window);

struct Spread {
    double min;
    double max;
    std::size_t count;
};

Spread spacing(const std::vector<double>& first, const std::vector<double>& second,
               double nominal, EdgeWindow window);

// Mean gap of second after first, paired about a quarter period, less a
// quarter period.
double quadrature_skew(const std::vector<double>& first, const std::vector<double>& second,
                       double period, EdgeWindow window);

// Delay of each column from its selecting clock edge to the pad edge it
// causes. Each pad edge is paired with the selecting edge (rising for the
// even column, falling for the odd) nearest to it less nominal, which must
// lie within an eighth of the clock period (a quarter of the time between
// selections), so a pad edge that is not caused by a selection fails. Clock edges without a pad edge (equal bits)
// give none. Each column needs at least one pad edge in the window.
struct ColumnDelays {
    double even;    // mean, s
    double odd;
    std::size_t even_count;
    std::size_t odd_count;
};

ColumnDelays column_delays(const std::vector<double>& rising, const std::vector<double>& falling,
                           const std::vector<double>& pad, double nominal, EdgeWindow window);

// Setup runs from a data edge to the next capture edge, hold from a capture
// edge to the next data edge. Both are the smallest over the data edges.
struct Handover {
    double setup;
    double hold;
    std::size_t count;
};

Handover handover_window(const std::vector<double>& data, const std::vector<double>& capture,
                         EdgeWindow window);

// The latch is opaque from a closing edge to the next opening edge. A change
// inside that interval gives its distance to the nearer end, and a change in
// the transparent interval gives minus its distance to the nearer end of it.
// The result is the smallest over the changes.
double latch_margin(const std::vector<double>& changes, const std::vector<double>& closing,
                    const std::vector<double>& opening, EdgeWindow window);

// Lead of a selecting edge is its time less that of the data edge nearest to
// it within half a clock period, negative for late data. Selecting edges with
// no data edge that near (no transition) give none. The result is the
// smallest lead.
double data_lead(const std::vector<double>& data, const std::vector<double>& select,
                 double period, EdgeWindow window);

}  // namespace measure
