// ==============================================================================
// calibration.cpp : comparator, duty sensor and replica figures
// ==============================================================================
#include "measure/calibration.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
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
// Duty sweep
// ------------------------------------------------------------------------------

namespace {

// Words of a line with a # comment removed; empty for a blank line.
std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line.substr(0, line.find('#')));
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

double finite_number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a finite number");
    return value;
}

int whole_number(const std::string& text, const std::string& where)
{
    const double value = finite_number(text, where);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw Error(where + ": '" + text + "' is not a whole number");
    return static_cast<int>(value);
}

// Rows of a header-and-columns file: the header must match exactly.
std::vector<std::vector<std::string>> table_rows(std::istream& input, const std::string& source,
                                                 const std::vector<std::string>& header)
{
    std::vector<std::vector<std::string>> rows;
    bool seen_header = false;
    std::string line;
    for (std::size_t number = 1; std::getline(input, line); ++number) {
        const auto words = words_of(line);
        if (words.empty())
            continue;
        const std::string where = source + ":" + std::to_string(number);
        if (!seen_header) {
            if (words != header)
                throw Error(where + ": the header is not the expected one");
            seen_header = true;
            continue;
        }
        if (words.size() != header.size())
            throw Error(where + ": " + std::to_string(words.size()) + " columns, not " +
                        std::to_string(header.size()));
        rows.push_back(words);
        rows.back().push_back(where);
    }
    if (!seen_header)
        throw Error(source + ": no header");
    if (rows.empty())
        throw Error(source + ": no rows");
    return rows;
}

const int duty_code_count = 64;

}  // namespace

std::vector<Segment> parse_schedule(std::istream& input, const std::string& source)
{
    const auto rows = table_rows(input, source, {"segment", "code", "swap", "begin_ns", "end_ns"});
    std::vector<Segment> segments;
    for (const auto& row : rows) {
        const std::string& where = row.back();
        if (whole_number(row[0], where) != static_cast<int>(segments.size()))
            throw Error(where + ": segment index out of order");
        Segment segment{whole_number(row[1], where), whole_number(row[2], where),
                        finite_number(row[3], where) * 1e-9, finite_number(row[4], where) * 1e-9};
        if (segment.code < 0 || segment.code >= duty_code_count)
            throw Error(where + ": code " + row[1] + " out of range");
        if (segment.swap != 0 && segment.swap != 1)
            throw Error(where + ": swap must be 0 or 1");
        if (!(segment.end > segment.begin))
            throw Error(where + ": the segment ends before it begins");
        if (!segments.empty() && std::fabs(segment.begin - segments.back().end) > 1e-15)
            throw Error(where + ": the segment does not start where the last one ended");
        segments.push_back(segment);
    }
    return segments;
}

std::vector<Segment> read_schedule(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot open schedule " + path);
    return parse_schedule(input, path);
}

std::vector<Period> whole_periods(const Edges& crossings, double begin, double end)
{
    std::vector<Period> periods;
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
        periods.push_back({rise, *fall, next});
    }
    if (periods.empty())
        throw Error("no whole period from " + number(begin) + " to " + number(end) + " s");
    return periods;
}

double column(const DutyRow& row, DutyColumn which)
{
    switch (which) {
    case DutyColumn::duty:
        return row.duty_pct;
    case DutyColumn::straight:
        return row.straight_mv;
    case DutyColumn::swapped:
        return row.swapped_mv;
    }
    throw Error("unknown duty column");
}

void check_duty_rows(const std::vector<DutyRow>& rows)
{
    if (rows.size() < 2)
        throw Error("duty table: fewer than two rows");
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const auto& row = rows[k];
        if (row.code < 0 || row.code >= duty_code_count)
            throw Error("duty table: code " + std::to_string(row.code) + " out of range");
        if (!std::isfinite(row.duty_pct) || !std::isfinite(row.straight_mv) || !std::isfinite(row.swapped_mv))
            throw Error("duty table: code " + std::to_string(row.code) + " holds a value that is not a number");
        if (k > 0 && row.code <= rows[k - 1].code)
            throw Error("duty table: code " + std::to_string(row.code) + " out of ascending order or repeated");
    }
}

double interpolate(const std::vector<DutyRow>& rows, DutyColumn which, double code)
{
    check_duty_rows(rows);
    if (!(code >= rows.front().code && code <= rows.back().code))
        throw Error("duty table: code " + number(code) + " outside the rows");
    for (std::size_t k = 1; k < rows.size(); ++k) {
        if (code > rows[k].code)
            continue;
        const double share = (code - rows[k - 1].code) / (rows[k].code - rows[k - 1].code);
        return column(rows[k - 1], which) + share * (column(rows[k], which) - column(rows[k - 1], which));
    }
    return column(rows.back(), which);
}

double crossing_code(const std::vector<DutyRow>& rows, DutyColumn which, double level)
{
    check_duty_rows(rows);
    std::size_t crossings = 0;
    double found = 0.0;
    for (std::size_t k = 1; k < rows.size(); ++k) {
        const double below = column(rows[k - 1], which) - level;
        const double above = column(rows[k], which) - level;
        if ((below < 0.0) == (above < 0.0))
            continue;
        ++crossings;
        found = rows[k - 1].code + below / (below - above) * (rows[k].code - rows[k - 1].code);
    }
    if (crossings != 1)
        throw Error("duty table: the column crosses " + number(level) + " " + std::to_string(crossings) +
                    " times, not once");
    return found;
}

Landing duty_landing(const std::vector<DutyRow>& rows, double trip_mv)
{
    check_duty_rows(rows);
    if (rows.front().code != 0 || rows.back().code != duty_code_count - 1)
        throw Error("duty table: the rows must span codes 0 to 63");
    std::vector<double> straight;
    std::vector<double> swapped;
    for (int code = 0; code < duty_code_count; ++code) {
        straight.push_back(interpolate(rows, DutyColumn::straight, code));
        swapped.push_back(-interpolate(rows, DutyColumn::swapped, code));
    }
    Landing landing{};
    landing.straight = search_code(straight, trip_mv);
    landing.swapped = search_code(swapped, -trip_mv);
    landing.mean = (landing.straight + landing.swapped + 1) / 2;
    return landing;
}

void write_duty_table(std::ostream& output, const std::vector<DutyRow>& rows)
{
    check_duty_rows(rows);
    output << "dcc_code duty_pct straight_mv swapped_mv\n";
    char line[128];
    for (const auto& row : rows) {
        std::snprintf(line, sizeof line, "%d %.4f %.4f %.4f\n", row.code, row.duty_pct, row.straight_mv,
                      row.swapped_mv);
        output << line;
    }
}

std::vector<DutyRow> parse_duty_table(std::istream& input, const std::string& source)
{
    std::vector<DutyRow> rows;
    for (const auto& row : table_rows(input, source, {"dcc_code", "duty_pct", "straight_mv", "swapped_mv"})) {
        const std::string& where = row.back();
        rows.push_back({whole_number(row[0], where), finite_number(row[1], where), finite_number(row[2], where),
                        finite_number(row[3], where)});
    }
    check_duty_rows(rows);
    if (rows.front().code != 0 || rows.back().code != duty_code_count - 1)
        throw Error(source + ": the rows must include codes 0 and 63");
    return rows;
}

// ------------------------------------------------------------------------------
// Settling
// ------------------------------------------------------------------------------

double settle_time(const Waveform& wave, double begin, double end, double final_value, double tolerance)
{
    check_waveform(wave, "settling vector");
    if (!(end > begin) || !covers(wave, begin) || !covers(wave, end))
        throw Error("settling window from " + number(begin) + " to " + number(end) + " s is outside the record");
    if (!(tolerance > 0.0))
        throw Error("settling tolerance must be positive");
    if (std::fabs(value_at(wave, end) - final_value) > tolerance)
        throw Error("not settled by " + number(end) + " s");
    double last = begin;
    for (std::size_t k = 0; k < wave.time.size(); ++k) {
        const double t = wave.time[k];
        if (t < begin || t > end)
            continue;
        if (std::fabs(wave.value[k] - final_value) > tolerance)
            last = t;
    }
    return last - begin;
}

double time_constant(const Waveform& wave, double begin, double end, double final_value, double upper,
                     double lower)
{
    check_waveform(wave, "settling vector");
    if (!(upper > lower && lower > 0.0))
        throw Error("time constant: the fit band is empty");
    std::vector<double> times;
    std::vector<double> logs;
    bool entered = false;
    for (std::size_t k = 0; k < wave.time.size(); ++k) {
        const double t = wave.time[k];
        if (t < begin || t > end)
            continue;
        const double error = std::fabs(wave.value[k] - final_value);
        if (error < upper)
            entered = true;
        if (!entered || error <= lower || error >= upper)
            continue;
        times.push_back(t);
        logs.push_back(std::log(error));
    }
    if (times.size() < 10)
        throw Error("time constant: fewer than ten samples in the fit band");
    const Line line = fit_line(times, logs);
    if (!(line.slope < 0.0))
        throw Error("time constant: the error does not decay");
    return -1.0 / line.slope;
}

double hold_time(const std::vector<double>& times, const std::vector<double>& values, double start,
                 double final_value, double tolerance)
{
    if (times.size() != values.size() || times.empty())
        throw Error("hold time: times and values differ in count or are empty");
    if (!(tolerance > 0.0))
        throw Error("hold time: tolerance must be positive");
    double hold = 0.0;
    for (std::size_t k = 0; k < times.size(); ++k) {
        if (!std::isfinite(values[k]) || !std::isfinite(times[k]))
            throw Error("hold time: a value is not a number");
        if (std::fabs(values[k] - final_value) > tolerance)
            hold = std::max(hold, times[k] - start);
    }
    return hold;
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
