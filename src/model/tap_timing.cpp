// ==============================================================================
// tap_timing.cpp : tap edges at the DCC codes, spacing and balance
// ==============================================================================
#include "model/tap_timing.hpp"

#include <cmath>
#include <limits>
#include <vector>

namespace model {

namespace {

double nearest(double time, double target, double period)
{
    return time + period * std::round((target - time) / period);
}

int dcc_code_of(const Codes& codes, std::size_t tap)
{
    return tap_clock[tap] == ClockPair::i ? codes.dcc_i : codes.dcc_q;
}

}  // namespace

PlacedEdges place_edges(const EdgeTable& table, const Codes& codes, double ui)
{
    check_codes(codes);
    const double period = 2.0 * ui;

    PlacedEdges placed;
    std::vector<std::size_t> in_use;
    for (std::size_t j = 0; j < tap_count; ++j)
        if (codes.taps[j].magnitude > 0)
            in_use.push_back(j);
    if (in_use.empty())
        throw Error("every tap is at magnitude 0");
    placed.reference = codes.taps[2].magnitude > 0 ? 2 : in_use.front();

    const TapEdges reference = edges_at(table, placed.reference, dcc_code_of(codes, placed.reference));
    for (std::size_t j = 0; j < tap_count; ++j) {
        if (codes.taps[j].magnitude == 0)
            continue;
        const TapEdges raw = edges_at(table, j, dcc_code_of(codes, j));
        const double offset = 0.5 * ui * (tap_half_ui[j] - tap_half_ui[placed.reference]);

        TapEdges edges;
        edges.even = nearest(raw.even, reference.even + offset, period);
        edges.odd = nearest(raw.odd, edges.even + ui, period);
        if (!(edges.odd > edges.even && edges.odd < edges.even + period))
            throw Error(std::string("even and odd edges of tap ") + tap_names[j] + " coincide");
        placed.taps[j] = edges;
    }
    return placed;
}

std::optional<Spacing> adjacent_spacing(const PlacedEdges& edges)
{
    Spacing spacing{std::numeric_limits<double>::infinity(),
                    -std::numeric_limits<double>::infinity(), 0};
    for (std::size_t j = 0; j + 1 < tap_count; ++j) {
        const auto& early = edges.taps[j];
        const auto& late = edges.taps[j + 1];
        if (!early || !late)
            continue;
        for (double gap : {late->even - early->even, late->odd - early->odd}) {
            spacing.smallest = std::min(spacing.smallest, gap);
            spacing.largest = std::max(spacing.largest, gap);
        }
        ++spacing.pairs;
    }
    if (spacing.pairs == 0)
        return std::nullopt;
    return spacing;
}

Balance balanced_code(const EdgeTable& table, std::size_t tap, double ui)
{
    const auto& rows = table.rows.at(tap);
    if (rows.empty())
        throw Error(std::string("edge table has no rows for tap ") + tap_names[tap]);

    Balance best;
    double best_error = std::numeric_limits<double>::infinity();
    for (int code = rows.front().dcc_code; code <= rows.back().dcc_code; ++code) {
        const TapEdges edges = edges_at(table, tap, code);
        const double period = 2.0 * ui;
        double even_bit = std::fmod(edges.odd - edges.even, period);
        if (even_bit < 0.0)
            even_bit += period;
        // errors within an attosecond count as equal, so the lower code wins
        const double error = std::fabs(even_bit - ui);
        if (error < best_error - 1e-18) {
            best_error = error;
            best = Balance{code, even_bit};
        }
    }
    return best;
}

}  // namespace model
