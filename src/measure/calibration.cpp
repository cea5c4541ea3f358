// ==============================================================================
// calibration.cpp : comparator, duty sensor and replica figures
// ==============================================================================
#include "measure/calibration.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace measure {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Last rising crossing of threshold inside (begin, end], or begin when the
// signal is already above it there and stays so.
double last_rise(const Waveform& wave, double threshold, double begin, double end)
{
    double found = begin;
    for (std::size_t k = 1; k < wave.time.size(); ++k) {
        const double t0 = wave.time[k - 1];
        const double t1 = wave.time[k];
        if (t1 <= begin || t0 > end)
            continue;
        const double v0 = wave.value[k - 1];
        const double v1 = wave.value[k];
        if (v0 < threshold && v1 >= threshold) {
            const double t = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0);
            if (t > begin && t <= end)
                found = t;
        }
    }
    return found;
}

}  // namespace

// ------------------------------------------------------------------------------
// Comparator
// ------------------------------------------------------------------------------

std::vector<Decision> comparator_decisions(const Waveform& clock, double clock_threshold,
                                           const Waveform& set, const Waveform& reset,
                                           double logic_threshold, const Waveform& input)
{
    check_waveform(clock, "clock");
    check_waveform(set, "set side");
    check_waveform(reset, "reset side");
    check_waveform(input, "input");

    const Edges edges = find_edges(clock, clock_threshold);
    std::vector<Decision> decisions;
    for (double rise : edges.rising) {
        const auto fall = std::upper_bound(edges.falling.begin(), edges.falling.end(), rise);
        if (fall == edges.falling.end())
            break;
        const double end = *fall;
        // A hair before the fall, so the reset has not begun.
        const double look = end - 1e-3 * (end - rise);
        const bool set_high = value_at(set, look) > logic_threshold;
        const bool reset_high = value_at(reset, look) > logic_threshold;
        if (set_high == reset_high)
            throw Error("strobe at " + number(rise) + " s: " +
                        (set_high ? "both latch sides" : "neither latch side") + " high at its end");
        const Waveform& winner = set_high ? set : reset;
        const double when = last_rise(winner, logic_threshold, rise, look);
        decisions.push_back({rise, value_at(input, rise), set_high ? 1 : 0, when - rise});
    }
    if (decisions.empty())
        throw Error("no complete strobe in the record");
    return decisions;
}

double trip_point(const std::vector<Decision>& decisions, double begin, double end)
{
    std::vector<const Decision*> inside;
    for (const auto& decision : decisions)
        if (decision.time >= begin && decision.time < end)
            inside.push_back(&decision);
    const std::string span = "strobes from " + number(begin) + " to " + number(end) + " s";
    if (inside.size() < 2)
        throw Error(span + ": fewer than two");

    const double direction = inside.back()->input - inside.front()->input;
    if (direction == 0.0)
        throw Error(span + ": the input does not move");
    for (std::size_t k = 1; k < inside.size(); ++k)
        if ((inside[k]->input - inside[k - 1]->input) * direction < 0.0)
            throw Error(span + ": the input turns back");

    std::size_t flips = 0;
    double trip = 0.0;
    for (std::size_t k = 1; k < inside.size(); ++k) {
        if (inside[k]->value == inside[k - 1]->value)
            continue;
        ++flips;
        trip = 0.5 * (inside[k]->input + inside[k - 1]->input);
    }
    if (flips == 0)
        throw Error(span + ": the decision never flips, so the trip is outside the input range");
    if (flips > 1)
        throw Error(span + ": the decision flips " + std::to_string(flips) + " times");
    return trip;
}

Triangle triangle_trips(const std::vector<Decision>& decisions, double begin, double peak,
                        double end, double overdrive)
{
    if (!(begin < peak && peak < end))
        throw Error("triangle times out of order");
    if (!(overdrive >= 0.0))
        throw Error("overdrive must not be negative");

    Triangle result{};
    result.rising = trip_point(decisions, begin, peak);
    result.falling = trip_point(decisions, peak, end);
    result.mean = 0.5 * (result.rising + result.falling);
    result.hysteresis = result.rising - result.falling;

    bool any = false;
    for (const auto& decision : decisions) {
        if (decision.time < begin || decision.time >= end)
            continue;
        const double trip = decision.time < peak ? result.rising : result.falling;
        if (std::fabs(decision.input - trip) < overdrive)
            continue;
        if (!any || decision.delay > result.slowest)
            result.slowest = decision.delay;
        any = true;
    }
    if (!any)
        throw Error("no strobe at the overdrive asked");
    return result;
}

// ------------------------------------------------------------------------------
// Duty sensor
// ------------------------------------------------------------------------------

double duty_percent(const Edges& crossings, double begin, double end)
{
    double sum = 0.0;
    std::size_t periods = 0;
    for (std::size_t k = 0; k + 1 < crossings.rising.size(); ++k) {
        const double rise = crossings.rising[k];
        const double next = crossings.rising[k + 1];
        if (rise < begin || next > end)
            continue;
        const auto fall = std::upper_bound(crossings.falling.begin(), crossings.falling.end(), rise);
        if (fall == crossings.falling.end() || *fall >= next)
            throw Error("period from " + number(rise) + " s has no falling crossing");
        if (std::next(fall) != crossings.falling.end() && *std::next(fall) < next)
            throw Error("period from " + number(rise) + " s has two falling crossings");
        sum += 100.0 * (*fall - rise) / (next - rise);
        ++periods;
    }
    if (periods == 0)
        throw Error("no whole period from " + number(begin) + " to " + number(end) + " s");
    return sum / static_cast<double>(periods);
}

double mean_value(const Waveform& wave, double begin, double end)
{
    check_waveform(wave, "averaged vector");
    if (!(end > begin))
        throw Error("empty averaging window");
    if (!covers(wave, begin) || !covers(wave, end))
        throw Error("averaging window from " + number(begin) + " to " + number(end) +
                    " s is outside the record");

    double area = 0.0;
    double previous_time = begin;
    double previous_value = value_at(wave, begin);
    for (std::size_t k = 0; k < wave.time.size(); ++k) {
        const double t = wave.time[k];
        if (t <= begin)
            continue;
        if (t >= end)
            break;
        area += 0.5 * (previous_value + wave.value[k]) * (t - previous_time);
        previous_time = t;
        previous_value = wave.value[k];
    }
    area += 0.5 * (previous_value + value_at(wave, end)) * (end - previous_time);
    return area / (end - begin);
}

Line fit_line(const std::vector<double>& x, const std::vector<double>& y)
{
    if (x.size() != y.size())
        throw Error("fit: " + std::to_string(x.size()) + " x against " + std::to_string(y.size()) + " y");
    if (x.size() < 2)
        throw Error("fit: fewer than two points");
    const double count = static_cast<double>(x.size());
    double mean_x = 0.0;
    double mean_y = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        if (!std::isfinite(x[k]) || !std::isfinite(y[k]))
            throw Error("fit: a point is not a number");
        mean_x += x[k] / count;
        mean_y += y[k] / count;
    }
    double sxx = 0.0;
    double sxy = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        sxx += (x[k] - mean_x) * (x[k] - mean_x);
        sxy += (x[k] - mean_x) * (y[k] - mean_y);
    }
    if (sxx == 0.0)
        throw Error("fit: every x is the same");
    const double slope = sxy / sxx;
    return {slope, mean_y - slope * mean_x};
}

// ------------------------------------------------------------------------------
// Termination replica
// ------------------------------------------------------------------------------

std::size_t search_code(const std::vector<double>& difference, double threshold)
{
    std::size_t bits = 0;
    while ((std::size_t{1} << bits) < difference.size())
        ++bits;
    if (difference.size() < 2 || (std::size_t{1} << bits) != difference.size())
        throw Error("search: " + std::to_string(difference.size()) + " codes is not a power of two");
    for (double value : difference)
        if (!std::isfinite(value))
            throw Error("search: a difference is not a number");

    std::size_t code = 0;
    for (std::size_t bit = bits; bit-- > 0;) {
        const std::size_t trial = code | (std::size_t{1} << bit);
        if (difference[trial] > threshold)
            code = trial;
    }
    return code;
}

std::size_t nearest(const std::vector<double>& values, double target)
{
    if (values.empty())
        throw Error("nearest: no values");
    std::size_t best = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k]))
            throw Error("nearest: a value is not a number");
        if (std::fabs(values[k] - target) < std::fabs(values[best] - target))
            best = k;
    }
    return best;
}

// ------------------------------------------------------------------------------
// Termination trim
// ------------------------------------------------------------------------------

std::vector<double> code_sweep(const Waveform& sweep, std::size_t count)
{
    if (sweep.time.size() != sweep.value.size())
        throw Error("code sweep: scale and value counts differ");
    if (sweep.time.size() != count)
        throw Error("code sweep: " + std::to_string(sweep.time.size()) + " points where " +
                    std::to_string(count) + " codes were expected");
    for (std::size_t code = 0; code < count; ++code) {
        if (std::fabs(sweep.time[code] - static_cast<double>(code)) > 1e-6)
            throw Error("code sweep: point " + std::to_string(code) + " is not code " + std::to_string(code));
        if (!std::isfinite(sweep.value[code]))
            throw Error("code sweep: code " + std::to_string(code) + " is not a number");
    }
    return sweep.value;
}

std::vector<double> slope_ohms(const std::vector<double>& base, const std::vector<double>& moved, double step)
{
    if (base.size() != moved.size())
        throw Error("slope: " + std::to_string(base.size()) + " and " + std::to_string(moved.size()) + " codes");
    if (!std::isfinite(step) || step == 0.0)
        throw Error("slope: the current step must be finite and not 0");
    std::vector<double> ohms(base.size());
    for (std::size_t k = 0; k < base.size(); ++k) {
        ohms[k] = (base[k] - moved[k]) / step;
        if (!std::isfinite(ohms[k]))
            throw Error("slope: code " + std::to_string(k) + " is not a number");
    }
    return ohms;
}

std::vector<double> step_percent(const std::vector<double>& ohms)
{
    if (ohms.size() < 2)
        throw Error("steps: fewer than two codes");
    for (std::size_t k = 0; k < ohms.size(); ++k)
        if (!std::isfinite(ohms[k]) || ohms[k] <= 0.0)
            throw Error("steps: code " + std::to_string(k) + " reads " + number(ohms[k]) + " ohm");
    std::vector<double> steps(ohms.size() - 1);
    for (std::size_t k = 0; k + 1 < ohms.size(); ++k)
        steps[k] = 100.0 * (ohms[k + 1] / ohms[k] - 1.0);
    return steps;
}

StepRange step_range(const std::vector<double>& ohms)
{
    const auto steps = step_percent(ohms);
    const auto [low, high] = std::minmax_element(steps.begin(), steps.end());
    return {*low, *high};
}

int trend_sign(const std::vector<double>& values)
{
    const auto steps = step_percent(values);
    if (std::all_of(steps.begin(), steps.end(), [](double step) { return step > 0.0; }))
        return 1;
    if (std::all_of(steps.begin(), steps.end(), [](double step) { return step < 0.0; }))
        return -1;
    return 0;
}

int input_sign(const std::vector<double>& ohms, const std::vector<double>& input, double target)
{
    if (ohms.size() != input.size())
        throw Error("input sign: " + std::to_string(ohms.size()) + " resistances and " +
                    std::to_string(input.size()) + " inputs");
    if (ohms.empty())
        throw Error("input sign: no codes");
    for (std::size_t k = 0; k < ohms.size(); ++k)
        if (!std::isfinite(ohms[k]) || !std::isfinite(input[k]))
            throw Error("input sign: code " + std::to_string(k) + " is not a number");
    const auto [low, high] = std::minmax_element(ohms.begin(), ohms.end());
    if (!(*low < target && *high > target))
        throw Error("input sign: " + number(*low) + " to " + number(*high) + " ohm does not straddle " +
                    number(target) + " ohm");
    const double at_low = input[static_cast<std::size_t>(low - ohms.begin())];
    const double at_high = input[static_cast<std::size_t>(high - ohms.begin())];
    if (at_low == 0.0 || at_high == 0.0 || (at_low > 0.0) == (at_high > 0.0))
        throw Error("input sign: the input reads " + number(at_low) + " and " + number(at_high) +
                    " V at the ends of the range, not opposite signs");
    return at_low > 0.0 ? 1 : -1;
}

void write_trim_table(std::ostream& output, const std::vector<TrimRow>& rows)
{
    if (rows.size() != 16)
        throw Error("trim table: " + std::to_string(rows.size()) + " rows where 16 codes are needed");
    for (std::size_t code = 0; code < rows.size(); ++code) {
        const auto& row = rows[code];
        if (!std::isfinite(row.pad_ohm) || !std::isfinite(row.straight) || !std::isfinite(row.swapped))
            throw Error("trim table: code " + std::to_string(code) + " holds a value that is not a number");
    }
    output << "trim_code pad_ohm straight_mv swapped_mv\n";
    char line[128];
    for (std::size_t code = 0; code < rows.size(); ++code) {
        std::snprintf(line, sizeof line, "%zu %.6g %.6g %.6g\n", code, rows[code].pad_ohm,
                      rows[code].straight * 1e3, rows[code].swapped * 1e3);
        output << line;
    }
    if (!output)
        throw Error("trim table: the write failed");
}

// ------------------------------------------------------------------------------
// Settling after a step
// ------------------------------------------------------------------------------

Settling step_settling(const Waveform& wave, double step, double end, double band)
{
    check_waveform(wave, "settling signal");
    if (!(end > step))
        throw Error("settling: the window ends before the step");
    if (!covers(wave, step) || !covers(wave, end))
        throw Error("settling: window from " + number(step) + " to " + number(end) + " s is outside the record");
    if (!(band > 0.0) || !std::isfinite(band))
        throw Error("settling: the band must be positive");

    const double final_value = value_at(wave, end);
    const double start = std::fabs(value_at(wave, step) - final_value);
    if (!(start > band))
        throw Error("settling: the signal moves " + number(start) + " from the step, not more than the band " +
                    number(band));

    // Samples inside the window, with both ends interpolated
    std::vector<double> times{step};
    std::vector<double> distances{start};
    for (std::size_t k = 0; k < wave.time.size(); ++k) {
        if (wave.time[k] <= step || wave.time[k] >= end)
            continue;
        times.push_back(wave.time[k]);
        distances.push_back(std::fabs(wave.value[k] - final_value));
    }
    times.push_back(end);
    distances.push_back(0.0);

    const double target = start / std::exp(1.0);
    double tau = -1.0;
    double settle = 0.0;
    for (std::size_t k = 1; k < times.size(); ++k) {
        const double d0 = distances[k - 1];
        const double d1 = distances[k];
        if (tau < 0.0 && d1 <= target)
            tau = times[k - 1] + (d0 - target) / (d0 - d1) * (times[k] - times[k - 1]) - step;
        if (d0 > band && d1 <= band)
            settle = times[k - 1] + (d0 - band) / (d0 - d1) * (times[k] - times[k - 1]) - step;
        else if (d1 > band)
            settle = times[k] - step;
    }
    if (step + settle > end - 0.2 * (end - step))
        throw Error("settling: still outside the band " + number(band) + " at " + number(step + settle) +
                    " s, within the last fifth of the window");
    return {tau, settle, final_value};
}

}  // namespace measure
