// ==============================================================================
// timing.cpp : spacing, skew and margins between edge lists
// ==============================================================================
#include "measure/timing.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

#include "measure/waveform.hpp"

namespace measure {

namespace {

std::string picoseconds(double t)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.3f ps", t * 1e12);
    return text;
}

void check_edges(const std::vector<double>& edges, const std::string& label)
{
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k]))
            throw Error(label + ": edge " + std::to_string(k) + " is not finite");
        if (k > 0 && edges[k] < edges[k - 1])
            throw Error(label + ": edge times go back at edge " + std::to_string(k));
    }
}

void check_window(EdgeWindow window)
{
    if (std::isnan(window.begin) || std::isnan(window.end) || !(window.end > window.begin))
        throw Error("edge window must end after it begins");
}

bool inside(EdgeWindow window, double t)
{
    return t > window.begin && t <= window.end;
}

// A reference list and the slack at its ends where a measured edge may lack
// its reference edges.
class Reference {
public:
    Reference(const std::vector<double>& edges, const std::string& label)
        : edges_(edges), label_(label)
    {
        check_edges(edges, label);
        if (edges.size() < 2)
            throw Error(label + ": fewer than two edges");
        interval_ = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
    }

    // Within half a mean interval of the list, so the nearest edge is on record.
    bool covers(double t) const
    {
        return t >= edges_.front() - interval_ / 2.0 && t <= edges_.back() + interval_ / 2.0;
    }

    // Called for a measured edge at t that lacks a reference edge. Its own
    // edge may be up to half an interval beyond the nearest place the record
    // could hold one, so 1.5 intervals of the list's ends pass.
    void left_out(double t) const
    {
        const double slack = 1.5 * interval_;
        if (t >= edges_.front() - slack && t <= edges_.back() + slack)
            return;
        throw Error(label_ + " edges run from " + picoseconds(edges_.front()) + " to " +
                    picoseconds(edges_.back()) + ", too short for an edge at " + picoseconds(t));
    }

private:
    const std::vector<double>& edges_;
    std::string label_;
    double interval_ = 0.0;
};

// Index of the last edge at or before t, or -1.
long last_at_or_before(const std::vector<double>& edges, double t)
{
    return static_cast<long>(std::upper_bound(edges.begin(), edges.end(), t) - edges.begin()) - 1;
}

// Index of the first edge after t, or size.
std::size_t first_after(const std::vector<double>& edges, double t)
{
    return static_cast<std::size_t>(std::upper_bound(edges.begin(), edges.end(), t) - edges.begin());
}

}  // namespace

EdgeWindow whole_record()
{
    return EdgeWindow{-std::numeric_limits<double>::infinity(),
                      std::numeric_limits<double>::infinity()};
}

// ------------------------------------------------------------------------------
// Spacing and skew
// ------------------------------------------------------------------------------

std::vector<double> paired_gaps(const std::vector<double>& first,
                                const std::vector<double>& second, double nominal,
                                EdgeWindow window)
{
    check_window(window);
    if (!std::isfinite(nominal))
        throw Error("nominal spacing must be finite");
    const Reference reference(first, "first list");
    check_edges(second, "second list");

    std::vector<double> gaps;
    long previous = -1;
    for (double t : second) {
        if (!inside(window, t))
            continue;
        const double target = t - nominal;
        if (!reference.covers(target)) {
            reference.left_out(target);
            continue;
        }

        // nearest first edge, the earlier one on a tie
        std::size_t k = first_after(first, target);
        if (k == first.size() || (k > 0 && target - first[k - 1] <= first[k] - target))
            --k;
        const long own = static_cast<long>(k);
        if (previous >= 0 && own == previous)
            throw Error("two second-list edges pair with the first-list edge at " +
                        picoseconds(first[k]));
        if (previous >= 0 && own > previous + 1)
            throw Error("first-list edge at " + picoseconds(first[previous + 1]) +
                        " has no partner");
        previous = own;
        gaps.push_back(t - first[k]);
    }
    if (gaps.empty())
        throw Error("no paired edges inside the window");
    return gaps;
}

Spread spacing(const std::vector<double>& first, const std::vector<double>& second,
               double nominal, EdgeWindow window)
{
    const std::vector<double> gaps = paired_gaps(first, second, nominal, window);
    const auto [lowest, highest] = std::minmax_element(gaps.begin(), gaps.end());
    return Spread{*lowest, *highest, gaps.size()};
}

double quadrature_skew(const std::vector<double>& first, const std::vector<double>& second,
                       double period, EdgeWindow window)
{
    if (!(period > 0.0) || !std::isfinite(period))
        throw Error("clock period must be positive");
    const std::vector<double> gaps = paired_gaps(first, second, period / 4.0, window);
    double sum = 0.0;
    for (double gap : gaps)
        sum += gap;
    return sum / static_cast<double>(gaps.size()) - period / 4.0;
}

ColumnDelays column_delays(const std::vector<double>& rising, const std::vector<double>& falling,
                           const std::vector<double>& pad, double nominal, EdgeWindow window)
{
    check_window(window);
    if (!std::isfinite(nominal))
        throw Error("nominal delay must be finite");
    const Reference even_reference(rising, "rising clock");
    const Reference odd_reference(falling, "falling clock");
    check_edges(pad, "pad");
    const double interval = (rising.back() - rising.front()) / static_cast<double>(rising.size() - 1);

    const auto nearest = [](const std::vector<double>& edges, double target) {
        std::size_t k = first_after(edges, target);
        if (k == edges.size() || (k > 0 && target - edges[k - 1] <= edges[k] - target))
            --k;
        return edges[k];
    };

    double even_sum = 0.0;
    double odd_sum = 0.0;
    ColumnDelays delays{0.0, 0.0, 0, 0};
    for (double t : pad) {
        if (!inside(window, t))
            continue;
        const double target = t - nominal;
        if (!even_reference.covers(target) || !odd_reference.covers(target)) {
            even_reference.left_out(target);
            odd_reference.left_out(target);
            continue;
        }
        const double even_edge = nearest(rising, target);
        const double odd_edge = nearest(falling, target);
        const bool even = std::fabs(target - even_edge) <= std::fabs(target - odd_edge);
        const double edge = even ? even_edge : odd_edge;
        if (std::fabs(target - edge) > interval / 8.0)
            throw Error("pad edge at " + picoseconds(t) + " is more than an eighth of a period from " +
                        "its selecting edge less the nominal delay");
        if (even) {
            even_sum += t - edge;
            ++delays.even_count;
        } else {
            odd_sum += t - edge;
            ++delays.odd_count;
        }
    }
    if (delays.even_count == 0 || delays.odd_count == 0)
        throw Error("a column has no pad edge inside the window");
    delays.even = even_sum / static_cast<double>(delays.even_count);
    delays.odd = odd_sum / static_cast<double>(delays.odd_count);
    return delays;
}

// ------------------------------------------------------------------------------
// Handover and latch margins
// ------------------------------------------------------------------------------

Handover handover_window(const std::vector<double>& data, const std::vector<double>& capture,
                         EdgeWindow window)
{
    check_window(window);
    check_edges(data, "data");
    const Reference reference(capture, "capture");

    Handover result{std::numeric_limits<double>::infinity(),
                    std::numeric_limits<double>::infinity(), 0};
    for (double t : data) {
        if (!inside(window, t))
            continue;
        const long before = last_at_or_before(capture, t);
        const std::size_t after = first_after(capture, t);
        if (before < 0 || after == capture.size()) {
            reference.left_out(t);
            continue;
        }
        result.setup = std::min(result.setup, capture[after] - t);
        result.hold = std::min(result.hold, t - capture[static_cast<std::size_t>(before)]);
        ++result.count;
    }
    if (result.count == 0)
        throw Error("no data edges between capture edges inside the window");
    return result;
}

double latch_margin(const std::vector<double>& changes, const std::vector<double>& closing,
                    const std::vector<double>& opening, EdgeWindow window)
{
    check_window(window);
    check_edges(changes, "stream");
    check_edges(closing, "closing clock");
    check_edges(opening, "opening clock");
    std::vector<double> clock(closing);
    clock.insert(clock.end(), opening.begin(), opening.end());
    std::sort(clock.begin(), clock.end());
    const Reference reference(clock, "latch clock");

    double margin = std::numeric_limits<double>::infinity();
    std::size_t count = 0;
    for (double t : changes) {
        if (!inside(window, t))
            continue;
        const long closed = last_at_or_before(closing, t);
        const long opened = last_at_or_before(opening, t);
        const double closed_at = closed >= 0 ? closing[static_cast<std::size_t>(closed)] : -INFINITY;
        const double opened_at = opened >= 0 ? opening[static_cast<std::size_t>(opened)] : -INFINITY;
        const std::size_t next_open = first_after(opening, t);
        const std::size_t next_close = first_after(closing, t);

        // opaque when the latest clock edge so far closed the latch
        const bool opaque = closed >= 0 && closed_at >= opened_at;
        if (opaque && next_open < opening.size()) {
            margin = std::min(margin, std::min(t - closed_at, opening[next_open] - t));
        } else if (!opaque && opened >= 0 && next_close < closing.size()) {
            margin = std::min(margin, -std::min(t - opened_at, closing[next_close] - t));
        } else {
            reference.left_out(t);
            continue;
        }
        ++count;
    }
    if (count == 0)
        throw Error("no stream changes between latch clock edges inside the window");
    return margin;
}

// ------------------------------------------------------------------------------
// Data lead
// ------------------------------------------------------------------------------

double data_lead(const std::vector<double>& data, const std::vector<double>& select,
                 double period, EdgeWindow window)
{
    check_window(window);
    check_edges(data, "data");
    check_edges(select, "selecting clock");
    if (!(period > 0.0) || !std::isfinite(period))
        throw Error("clock period must be positive");
    if (data.empty())
        throw Error("data: no edges");

    double lead = std::numeric_limits<double>::infinity();
    std::size_t count = 0;
    for (double t : select) {
        if (!inside(window, t))
            continue;
        std::size_t k = first_after(data, t);
        if (k == data.size() || (k > 0 && t - data[k - 1] <= data[k] - t))
            --k;
        if (std::fabs(t - data[k]) > period / 2.0)
            continue;
        lead = std::min(lead, t - data[k]);
        ++count;
    }
    if (count == 0)
        throw Error("no data edge within half a clock period of any selecting edge");
    return lead;
}

}  // namespace measure
