// ==============================================================================
// main.cpp : calibration_figures, figures of the calibration blocks
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "common/commands.hpp"
#include "common/tool.hpp"
#include "measure/calibration.hpp"
#include "measure/edges.hpp"
#include "measure/wrdata.hpp"

namespace {

using measure::Error;
using tool::Figure;
using tool::UsageError;
using tool::format_real;
using tool::parse_real;

const char* const usage_text =
    "usage: calibration_figures COMMAND [options]\n"
    "  comparator --file PATH --clock V --set V --reset V --plus V --minus V\n"
    "             --clock-threshold V --logic-threshold V [--overdrive V]\n"
    "             --triangle NAME=BEGIN,PEAK,END ... [--swap NAME=STRAIGHT,SWAPPED ...]\n"
    "  sensor     --run CODE=PATH ... --clock-p V --clock-n V --out-p V --out-n V --after S\n"
    "  replica    --file PATH --step-file PATH --swap-file PATH --plus V --minus V --termination V\n"
    "             --step-current A --target OHM --offset V [--table PATH]\n"
    "             [--settle-file PATH --settle NAME=STEP,END ...]\n"
    "  trim       --file PATH --step-file PATH --pad NAME=V ... --step-current A\n"
    "  duty       --file PATH --schedule PATH --clock-p V --clock-n V --limiter-p V --limiter-n V\n"
    "             --window S [--table PATH] [--subset NAME=CODE,CODE,... ...]\n"
    "  settle     --file PATH --schedule PATH --clock-p V --clock-n V --limiter-p V --limiter-n V\n"
    "             --out-p V --out-n V --window S --final S --steps INDEX,INDEX,...\n"
    "common: [--name STEM]\n";

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------

const std::map<std::string, std::set<std::string>> allowed{
    {"comparator", {"--file", "--clock", "--set", "--reset", "--plus", "--minus", "--clock-threshold",
                    "--logic-threshold", "--overdrive", "--triangle", "--swap", "--name"}},
    {"sensor", {"--run", "--clock-p", "--clock-n", "--out-p", "--out-n", "--after", "--name"}},
    {"replica", {"--file", "--step-file", "--swap-file", "--plus", "--minus", "--termination", "--step-current",
                 "--target", "--offset", "--table", "--settle-file", "--settle", "--name"}},
    {"trim", {"--file", "--step-file", "--pad", "--step-current", "--name"}},
    {"duty", {"--file", "--schedule", "--clock-p", "--clock-n", "--limiter-p", "--limiter-n", "--window",
              "--table", "--subset", "--name"}},
    {"settle", {"--file", "--schedule", "--clock-p", "--clock-n", "--limiter-p", "--limiter-n", "--out-p",
                "--out-n", "--window", "--final", "--steps", "--name"}},
};

const std::set<std::string> repeated{"--triangle", "--swap", "--run", "--settle", "--pad", "--subset"};

using Options = tool::CommandOptions;

// Figures are named after --name, or the command's own stem
std::string figure_stem(const Options& options, const std::string& fallback)
{
    return options.has("--name") ? options.get("--name") : fallback;
}

Options parse(int argc, char** argv)
{
    Options options = tool::parse_command(argc, argv, allowed, repeated);
    if (options.single.count("--name")) {
        const std::string& stem = options.get("--name");
        for (char c : stem)
            if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
                throw UsageError("--name '" + stem + "' holds other than letters, digits and _");
    }
    return options;
}

// NAME=A,B,... with every part present
std::pair<std::string, std::vector<std::string>> split_item(const std::string& option,
                                                            const std::string& text, std::size_t parts)
{
    const auto equals = text.find('=');
    if (equals == std::string::npos || equals == 0)
        throw UsageError(option + " '" + text + "' is not NAME=VALUE");
    std::vector<std::string> values;
    std::size_t from = equals + 1;
    while (true) {
        const auto comma = text.find(',', from);
        values.push_back(text.substr(from, comma - from));
        if (comma == std::string::npos)
            break;
        from = comma + 1;
    }
    if (values.size() != parts)
        throw UsageError(option + " '" + text + "' needs " + std::to_string(parts) + " values");
    for (const auto& value : values)
        if (value.empty())
            throw UsageError(option + " '" + text + "' has an empty value");
    return {text.substr(0, equals), values};
}

std::string millivolts(double volts) { return format_real(volts * 1e3); }

// ------------------------------------------------------------------------------
// Commands
// ------------------------------------------------------------------------------

std::vector<Figure> comparator(const Options& options)
{
    const std::string stem = figure_stem(options, "comparator");
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const double overdrive = options.single.count("--overdrive") ? options.real("--overdrive") : 1e-3;
    const auto decisions = measure::comparator_decisions(
        table.find(options.get("--clock")), options.real("--clock-threshold"), table.find(options.get("--set")),
        table.find(options.get("--reset")), options.real("--logic-threshold"),
        measure::difference(table.find(options.get("--plus")), table.find(options.get("--minus"))));

    const auto triangles = options.lists.find("--triangle");
    if (triangles == options.lists.end())
        throw UsageError("comparator needs --triangle");

    std::vector<Figure> figures;
    std::map<std::string, double> means;
    double slowest = 0.0;
    for (const auto& text : triangles->second) {
        const auto [name, times] = split_item("--triangle", text, 3);
        if (means.count(name))
            throw UsageError("triangle " + name + " given twice");
        const auto trips = measure::triangle_trips(decisions, parse_real("--triangle", times[0]),
                                                   parse_real("--triangle", times[1]),
                                                   parse_real("--triangle", times[2]), overdrive);
        means[name] = trips.mean;
        slowest = std::max(slowest, trips.slowest);
        figures.push_back({stem + "_" + name + "_mv", millivolts(trips.mean)});
        figures.push_back({stem + "_" + name + "_rising_mv", millivolts(trips.rising)});
        figures.push_back({stem + "_" + name + "_falling_mv", millivolts(trips.falling)});
        figures.push_back({stem + "_" + name + "_hysteresis_mv", millivolts(trips.hysteresis)});
    }

    // The straight trip is -Vos and the swapped one +Vos, so their mean is
    // what the two half-searches leave.
    const auto swaps = options.lists.find("--swap");
    if (swaps != options.lists.end()) {
        for (const auto& text : swaps->second) {
            const auto [name, pair] = split_item("--swap", text, 2);
            for (const auto& part : pair)
                if (!means.count(part))
                    throw UsageError("--swap " + name + ": no triangle " + part);
            const double straight = means.at(pair[0]);
            const double swapped = means.at(pair[1]);
            figures.push_back({stem + "_" + name + "_offset_mv", millivolts(0.5 * (swapped - straight))});
            figures.push_back({stem + "_" + name + "_after_swap_mv", millivolts(0.5 * (straight + swapped))});
        }
    }
    figures.push_back({stem + "_decision_ps", format_real(slowest * 1e12)});
    return figures;
}

std::vector<Figure> sensor(const Options& options)
{
    const std::string stem = figure_stem(options, "sensor");
    const auto runs = options.lists.find("--run");
    if (runs == options.lists.end())
        throw UsageError("sensor needs --run");
    const double after = options.real("--after");

    std::vector<Figure> figures;
    std::vector<double> duties;
    std::vector<double> outputs;
    std::set<std::string> codes;
    for (const auto& text : runs->second) {
        const auto [code, path] = split_item("--run", text, 1);
        if (!codes.insert(code).second)
            throw UsageError("code " + code + " given twice");
        const auto table = measure::read_wrdata(path[0], measure::Layout::automatic, {});
        const auto& clock_p = table.find(options.get("--clock-p"));
        const double end = clock_p.time.back();
        const double duty = measure::duty_percent(
            measure::find_edges(clock_p, table.find(options.get("--clock-n"))), after, end);
        const double output = measure::mean_value(
            measure::difference(table.find(options.get("--out-p")), table.find(options.get("--out-n"))), after, end);
        duties.push_back(duty);
        outputs.push_back(output * 1e3);
        figures.push_back({stem + "_duty_pct_code" + code, format_real(duty)});
        figures.push_back({stem + "_mv_code" + code, format_real(output * 1e3)});
    }
    const auto line = measure::fit_line(duties, outputs);
    if (line.slope <= 0.0)
        throw Error("the sensor output falls as the duty rises (slope " + format_real(line.slope) + " mV/%)");
    figures.push_back({stem + "_slope_mv_per_pct", format_real(line.slope)});
    figures.push_back({stem + "_residual_mv", format_real(line.at(50.0))});
    figures.push_back({stem + "_residual_pct", format_real(line.at(50.0) / line.slope)});
    return figures;
}

std::vector<Figure> replica(const Options& options)
{
    const std::string stem = figure_stem(options, "replica");
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const auto stepped = measure::read_wrdata(options.get("--step-file"), measure::Layout::automatic, {});
    const auto swapped_table = measure::read_wrdata(options.get("--swap-file"), measure::Layout::automatic, {});
    const double step = options.real("--step-current");
    const double target = options.real("--target");
    const double offset = options.real("--offset");
    if (target <= 0.0 || offset < 0.0)
        throw UsageError("--target must be positive and --offset must not be negative");

    // Each sweep's scale is the code, one point each from 0 up
    const std::size_t codes = table.find(options.get("--plus")).time.size();
    const auto gates = [&](const measure::VectorTable& sweep) {
        const auto plus = measure::code_sweep(sweep.find(options.get("--plus")), codes);
        const auto minus = measure::code_sweep(sweep.find(options.get("--minus")), codes);
        std::vector<double> input(codes);
        for (std::size_t code = 0; code < codes; ++code)
            input[code] = plus[code] - minus[code];
        return input;
    };
    const auto straight = gates(table);
    const auto swapped = gates(swapped_table);
    const auto ohms = measure::slope_ohms(measure::code_sweep(table.find(options.get("--termination")), codes),
                                          measure::code_sweep(stepped.find(options.get("--termination")), codes),
                                          step);

    // The straight half keeps a bit while the input is above the trip. The
    // logic inverts the swapped half, so there a bit is kept while the input
    // is below the trip.
    std::vector<double> inverted(codes);
    for (std::size_t code = 0; code < codes; ++code)
        inverted[code] = -swapped[code];
    const std::size_t found = measure::search_code(straight, 0.0);
    const std::size_t found_swapped = measure::search_code(inverted, 0.0);
    const std::size_t best = measure::nearest(ohms, target);
    const std::size_t high_trip_straight = measure::search_code(straight, offset);
    const std::size_t high_trip_swapped = measure::search_code(inverted, -offset);

    std::vector<Figure> figures;
    std::vector<measure::TrimRow> rows;
    double finest = 0.0;
    for (std::size_t code = 0; code < codes; ++code) {
        const std::string tail = "_code" + std::to_string(code);
        figures.push_back({stem + "_pad_ohm" + tail, format_real(ohms[code])});
        figures.push_back({stem + "_straight_mv" + tail, millivolts(straight[code])});
        figures.push_back({stem + "_swapped_mv" + tail, millivolts(swapped[code])});
        rows.push_back({ohms[code], straight[code], swapped[code]});
        if (code > 0) {
            const double one = std::fabs(straight[code] - straight[code - 1]);
            finest = code == 1 ? one : std::min(finest, one);
        }
    }
    const double at_found = std::min(found > 0 ? std::fabs(straight[found] - straight[found - 1]) : HUGE_VAL,
                                     found + 1 < codes ? std::fabs(straight[found + 1] - straight[found]) : HUGE_VAL);

    figures.push_back({stem + "_code_sign", std::to_string(measure::trend_sign(ohms))});
    figures.push_back({stem + "_input_sign", std::to_string(measure::input_sign(ohms, straight, target))});
    figures.push_back({stem + "_code", std::to_string(found)});
    figures.push_back({stem + "_code_swapped", std::to_string(found_swapped)});
    figures.push_back({stem + "_code_nearest", std::to_string(best)});
    figures.push_back({stem + "_term_ohm", format_real(ohms[found])});
    figures.push_back({stem + "_term_error_pct", format_real(100.0 * (ohms[found] / target - 1.0))});
    figures.push_back({stem + "_term_error_nearest_pct", format_real(100.0 * (ohms[best] / target - 1.0))});
    figures.push_back({stem + "_code_offset_low", std::to_string(std::min(high_trip_straight, high_trip_swapped))});
    figures.push_back({stem + "_code_offset_high", std::to_string(std::max(high_trip_straight, high_trip_swapped))});
    figures.push_back({stem + "_step_mv", millivolts(at_found)});
    figures.push_back({stem + "_step_min_mv", millivolts(finest)});

    if (options.single.count("--table")) {
        std::ofstream output(options.get("--table"));
        if (!output)
            throw Error("cannot write " + options.get("--table"));
        measure::write_trim_table(output, rows);
    }

    // Settling of the comparator input after each step, within a quarter of
    // the finest one-code step
    const auto settles = options.lists.find("--settle");
    if (options.single.count("--settle-file") != (settles != options.lists.end() ? 1u : 0u))
        throw UsageError("--settle-file and --settle go together");
    if (settles != options.lists.end()) {
        const auto record = measure::read_wrdata(options.get("--settle-file"), measure::Layout::automatic, {});
        const auto input = measure::difference(record.find(options.get("--plus")), record.find(options.get("--minus")));
        double tau = 0.0;
        double settle = 0.0;
        std::set<std::string> names;
        for (const auto& text : settles->second) {
            const auto [name, times] = split_item("--settle", text, 2);
            if (!names.insert(name).second)
                throw UsageError("settle step " + name + " given twice");
            const auto result = measure::step_settling(input, parse_real("--settle", times[0]),
                                                       parse_real("--settle", times[1]), 0.25 * finest);
            figures.push_back({stem + "_" + name + "_tau_ns", format_real(result.tau * 1e9)});
            figures.push_back({stem + "_" + name + "_settle_ns", format_real(result.settle * 1e9)});
            tau = std::max(tau, result.tau);
            settle = std::max(settle, result.settle);
        }
        figures.push_back({stem + "_tau_ns", format_real(tau * 1e9)});
        figures.push_back({stem + "_settle_ns", format_real(settle * 1e9)});
    }
    return figures;
}

std::vector<Figure> trim(const Options& options)
{
    const std::string stem = figure_stem(options, "trim");
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const auto stepped = measure::read_wrdata(options.get("--step-file"), measure::Layout::automatic, {});
    const double step = options.real("--step-current");
    const auto pads = options.lists.find("--pad");
    if (pads == options.lists.end())
        throw UsageError("trim needs --pad");

    // Every pad's codes, and the worst step over all of them
    std::vector<Figure> figures;
    std::set<std::string> names;
    double smallest = HUGE_VAL;
    double largest = -HUGE_VAL;
    for (const auto& text : pads->second) {
        const auto [name, vector] = split_item("--pad", text, 1);
        if (!names.insert(name).second)
            throw UsageError("pad " + name + " given twice");
        const auto& base = table.find(vector[0]);
        const auto ohms = measure::slope_ohms(measure::code_sweep(base, base.time.size()),
                                              measure::code_sweep(stepped.find(vector[0]), base.time.size()), step);
        if (ohms.size() != 16)
            throw Error("pad " + name + ": " + std::to_string(ohms.size()) + " codes where 16 were expected");
        for (std::size_t code = 0; code < ohms.size(); ++code)
            figures.push_back({name + "_ohm_code" + std::to_string(code), format_real(ohms[code])});
        const auto range = measure::step_range(ohms);
        smallest = std::min(smallest, range.smallest);
        largest = std::max(largest, range.largest);
    }
    figures.push_back({stem + "_step_min_pct", format_real(smallest)});
    figures.push_back({stem + "_step_max_pct", format_real(largest)});
    return figures;
}

// ------------------------------------------------------------------------------
// Duty sweep and settling
// ------------------------------------------------------------------------------

// Crossing duty and limiter average over the whole periods of one window.
struct Held {
    double duty_pct;
    double limiter_mv;
};

Held held(const measure::Edges& crossings, const measure::Waveform& limiter, double begin, double end)
{
    const auto periods = measure::whole_periods(crossings, begin, end);
    double duty = 0.0;
    for (const auto& period : periods)
        duty += period.duty_percent() / static_cast<double>(periods.size());
    const double mean = measure::mean_value(limiter, periods.front().rise, periods.back().next);
    return {duty, mean * 1e3};
}

struct Sweep {
    measure::Edges crossings;
    measure::Waveform limiter;
    std::vector<measure::Segment> segments;
};

Sweep load_sweep(const Options& options, const measure::VectorTable& table)
{
    Sweep sweep;
    sweep.crossings = measure::find_edges(table.find(options.get("--clock-p")), table.find(options.get("--clock-n")));
    sweep.limiter = measure::difference(table.find(options.get("--limiter-p")), table.find(options.get("--limiter-n")));
    sweep.segments = measure::read_schedule(options.get("--schedule"));
    return sweep;
}

// The last segment of each code and swap state gives that row's reading.
std::vector<measure::DutyRow> duty_rows(const Sweep& sweep, double window, double& duty_spread)
{
    std::map<int, std::map<int, Held>> readings;
    for (const auto& segment : sweep.segments)
        readings[segment.code][segment.swap] =
            held(sweep.crossings, sweep.limiter, std::max(segment.begin, segment.end - window), segment.end);
    std::vector<measure::DutyRow> rows;
    duty_spread = 0.0;
    for (const auto& [code, states] : readings) {
        if (states.size() != 2)
            throw Error("code " + std::to_string(code) + " is not held in both swap states");
        const Held& straight = states.at(0);
        const Held& swapped = states.at(1);
        duty_spread = std::max(duty_spread, std::fabs(straight.duty_pct - swapped.duty_pct));
        rows.push_back({code, straight.duty_pct, straight.limiter_mv, swapped.limiter_mv});
    }
    return rows;
}

// Smallest change a code between neighbouring rows, in a column's own unit.
double smallest_step(const std::vector<measure::DutyRow>& rows, measure::DutyColumn which)
{
    double smallest = 0.0;
    for (std::size_t k = 1; k < rows.size(); ++k) {
        const double step = std::fabs(measure::column(rows[k], which) - measure::column(rows[k - 1], which)) /
                            (rows[k].code - rows[k - 1].code);
        if (k == 1 || step < smallest)
            smallest = step;
    }
    if (!(smallest > 0.0))
        throw Error("two neighbouring rows read the same");
    return smallest;
}

std::vector<int> code_list(const std::string& option, const std::string& text)
{
    std::vector<int> codes;
    std::size_t from = 0;
    while (from <= text.size()) {
        const auto comma = text.find(',', from);
        const std::string part = text.substr(from, comma == std::string::npos ? std::string::npos : comma - from);
        const double value = parse_real(option, part);
        if (value != std::floor(value) || value < 0 || value > 1e6)
            throw UsageError(option + ": '" + part + "' is not a whole number");
        codes.push_back(static_cast<int>(value));
        if (comma == std::string::npos)
            break;
        from = comma + 1;
    }
    return codes;
}

std::vector<Figure> duty(const Options& options)
{
    const std::string stem = figure_stem(options, "duty");
    const double window = options.real("--window");
    if (!(window > 0.0))
        throw UsageError("--window must be positive");
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const Sweep sweep = load_sweep(options, table);
    double duty_spread = 0.0;
    const auto rows = duty_rows(sweep, window, duty_spread);

    std::vector<Figure> figures;
    std::vector<double> duties;
    std::vector<double> straights;
    std::vector<double> swappeds;
    for (const auto& row : rows) {
        const std::string code = std::to_string(row.code);
        figures.push_back({stem + "_duty_pct_code" + code, format_real(row.duty_pct)});
        figures.push_back({stem + "_straight_mv_code" + code, format_real(row.straight_mv)});
        figures.push_back({stem + "_swapped_mv_code" + code, format_real(row.swapped_mv)});
        duties.push_back(row.duty_pct);
        straights.push_back(row.straight_mv);
        swappeds.push_back(row.swapped_mv);
    }
    figures.push_back({stem + "_duty_swap_spread_pct", format_real(duty_spread)});

    // Sign: out_p - out_n positive under 50 % with swap low is +1.
    const double slope_straight = measure::fit_line(duties, straights).slope;
    const double slope_swapped = measure::fit_line(duties, swappeds).slope;
    int sign = 0;
    if (slope_straight < 0.0 && slope_swapped > 0.0)
        sign = 1;
    else if (slope_straight > 0.0 && slope_swapped < 0.0)
        sign = -1;
    figures.push_back({stem + "_sign", std::to_string(sign)});
    figures.push_back({stem + "_slope_straight_mv_per_pct", format_real(slope_straight)});
    figures.push_back({stem + "_slope_swapped_mv_per_pct", format_real(slope_swapped)});

    // Landing of both halves with a comparator that trips at 0 mV
    const auto landing = measure::duty_landing(rows, 0.0);
    const auto at_mean = std::find_if(rows.begin(), rows.end(),
                                      [&](const auto& row) { return row.code == static_cast<int>(landing.mean); });
    if (at_mean == rows.end())
        throw Error("the mean code " + std::to_string(landing.mean) + " was not simulated");
    const double crossing = measure::crossing_code(rows, measure::DutyColumn::duty, 50.0);
    std::vector<double> interpolated;
    for (int code = 0; code < 64; ++code)
        interpolated.push_back(measure::interpolate(rows, measure::DutyColumn::duty, code));
    const std::size_t best = measure::nearest(interpolated, 50.0);
    const double lsb = measure::interpolate(rows, measure::DutyColumn::duty, std::ceil(crossing)) -
                       measure::interpolate(rows, measure::DutyColumn::duty, std::floor(crossing));
    figures.push_back({stem + "_code_straight", std::to_string(landing.straight)});
    figures.push_back({stem + "_code_swapped", std::to_string(landing.swapped)});
    figures.push_back({stem + "_code_mean", std::to_string(landing.mean)});
    figures.push_back({stem + "_duty_at_mean_pct", format_real(at_mean->duty_pct)});
    figures.push_back({stem + "_duty_error_pct", format_real(at_mean->duty_pct - 50.0)});
    figures.push_back({stem + "_code_50pct", format_real(crossing)});
    figures.push_back({stem + "_code_best", std::to_string(best)});
    figures.push_back({stem + "_lsb_pct", format_real(lsb)});

    // Where each output crosses 0 V, in duty
    const double zero_straight = measure::interpolate(
        rows, measure::DutyColumn::duty, measure::crossing_code(rows, measure::DutyColumn::straight, 0.0));
    const double zero_swapped = measure::interpolate(
        rows, measure::DutyColumn::duty, measure::crossing_code(rows, measure::DutyColumn::swapped, 0.0));
    figures.push_back({stem + "_residual_pct", format_real(zero_straight - 50.0)});
    figures.push_back({stem + "_residual_swapped_pct", format_real(zero_swapped - 50.0)});

    // A linear table on fewer codes, against every swept code
    const auto subsets = options.lists.find("--subset");
    if (subsets != options.lists.end()) {
        for (const auto& text : subsets->second) {
            const auto equals = text.find('=');
            if (equals == std::string::npos || equals == 0)
                throw UsageError("--subset '" + text + "' is not NAME=CODE,CODE,...");
            const std::string name = text.substr(0, equals);
            std::vector<measure::DutyRow> chosen;
            for (int code : code_list("--subset", text.substr(equals + 1))) {
                const auto found = std::find_if(rows.begin(), rows.end(),
                                                [&](const auto& row) { return row.code == code; });
                if (found == rows.end())
                    throw UsageError("--subset " + name + ": code " + std::to_string(code) + " was not swept");
                chosen.push_back(*found);
            }
            double error = 0.0;
            for (auto which : {measure::DutyColumn::duty, measure::DutyColumn::straight, measure::DutyColumn::swapped}) {
                const double level = which == measure::DutyColumn::duty ? 50.0 : 0.0;
                error = std::max(error, std::fabs(measure::crossing_code(chosen, which, level) -
                                                  measure::crossing_code(rows, which, level)));
            }
            figures.push_back({stem + "_subset_" + name + "_error_code", format_real(error)});
            figures.push_back({stem + "_subset_" + name + "_code_mean",
                               std::to_string(measure::duty_landing(chosen, 0.0).mean)});
        }
    }

    // Hold needed after each change of code or swap: every whole period after
    // it within a tenth of one code's step of the segment's final reading.
    const double duty_tolerance = 0.1 * smallest_step(rows, measure::DutyColumn::duty);
    const double limiter_tolerance = 0.1 * smallest_step(rows, measure::DutyColumn::straight);
    double hold_code_duty = 0.0;
    double hold_code_limiter = 0.0;
    double hold_swap_limiter = 0.0;
    for (std::size_t k = 1; k < sweep.segments.size(); ++k) {
        const auto& segment = sweep.segments[k];
        const auto& before = sweep.segments[k - 1];
        if (segment.code == before.code && segment.swap == before.swap)
            continue;
        const Held final = held(sweep.crossings, sweep.limiter, segment.end - window, segment.end);
        std::vector<double> ends;
        std::vector<double> duties_held;
        std::vector<double> limiters_held;
        for (const auto& period : measure::whole_periods(sweep.crossings, segment.begin, segment.end)) {
            ends.push_back(period.next);
            duties_held.push_back(period.duty_percent());
            limiters_held.push_back(measure::mean_value(sweep.limiter, period.rise, period.next) * 1e3);
        }
        const double duty_hold = measure::hold_time(ends, duties_held, segment.begin, final.duty_pct, duty_tolerance);
        const double limiter_hold =
            measure::hold_time(ends, limiters_held, segment.begin, final.limiter_mv, limiter_tolerance);
        if (segment.code != before.code) {
            hold_code_duty = std::max(hold_code_duty, duty_hold);
            hold_code_limiter = std::max(hold_code_limiter, limiter_hold);
        } else {
            hold_swap_limiter = std::max(hold_swap_limiter, limiter_hold);
        }
    }
    figures.push_back({stem + "_hold_code_duty_ns", format_real(hold_code_duty * 1e9)});
    figures.push_back({stem + "_hold_code_limiter_ns", format_real(hold_code_limiter * 1e9)});
    figures.push_back({stem + "_hold_swap_limiter_ns", format_real(hold_swap_limiter * 1e9)});

    if (options.single.count("--table")) {
        std::ofstream output(options.get("--table"));
        if (!output)
            throw Error("cannot write " + options.get("--table"));
        output << "# Crossing duty and comparator input against the DCC code, from the\n"
                  "# limiter average over whole clock periods (calibration_figures duty).\n";
        measure::write_duty_table(output, rows);
        if (!output)
            throw Error("cannot write " + options.get("--table"));
    }
    return figures;
}

std::vector<Figure> settle(const Options& options)
{
    const std::string stem = figure_stem(options, "settle");
    const double window = options.real("--window");
    const double final_span = options.real("--final");
    if (!(window > 0.0) || !(final_span > 0.0))
        throw UsageError("--window and --final must be positive");
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const Sweep sweep = load_sweep(options, table);
    const auto output = measure::difference(table.find(options.get("--out-p")), table.find(options.get("--out-n")));

    // The coarse rows give the smallest one-code step of the comparator input.
    double duty_spread = 0.0;
    const auto rows = duty_rows(sweep, window, duty_spread);
    const double tolerance = 0.25 * smallest_step(rows, measure::DutyColumn::straight) * 1e-3;

    std::vector<Figure> figures;
    figures.push_back({stem + "_tolerance_mv", format_real(tolerance * 1e3)});
    double settle_worst = 0.0;
    double tau_worst = 0.0;
    double difference_worst = 0.0;
    for (int index : code_list("--steps", options.get("--steps"))) {
        if (index < 1 || index >= static_cast<int>(sweep.segments.size()))
            throw UsageError("--steps: segment " + std::to_string(index) + " has no segment before it");
        const auto& segment = sweep.segments[static_cast<std::size_t>(index)];
        if (segment.end - segment.begin <= final_span)
            throw UsageError("--steps: segment " + std::to_string(index) + " is shorter than --final");
        const double final_value = measure::mean_value(output, segment.end - final_span, segment.end);
        const double start = measure::value_at(output, segment.begin);
        const double settle_time = measure::settle_time(output, segment.begin, segment.end, final_value, tolerance);
        const double tau = measure::time_constant(output, segment.begin, segment.end, final_value,
                                                  0.3 * std::fabs(start - final_value), 4.0 * tolerance);
        const Held stand_in = held(sweep.crossings, sweep.limiter, segment.end - window, segment.end);
        const double difference_mv = stand_in.limiter_mv - final_value * 1e3;
        const std::string name = stem + "_step" + std::to_string(index);
        figures.push_back({name + "_step_mv", format_real((final_value - start) * 1e3)});
        figures.push_back({name + "_final_mv", format_real(final_value * 1e3)});
        figures.push_back({name + "_settle_ns", format_real(settle_time * 1e9)});
        figures.push_back({name + "_tau_ns", format_real(tau * 1e9)});
        figures.push_back({name + "_limiter_mv", format_real(stand_in.limiter_mv)});
        figures.push_back({name + "_limiter_less_output_mv", format_real(difference_mv)});
        settle_worst = std::max(settle_worst, settle_time);
        tau_worst = std::max(tau_worst, tau);
        if (std::fabs(difference_mv) > std::fabs(difference_worst))
            difference_worst = difference_mv;
    }
    figures.push_back({stem + "_settle_ns", format_real(settle_worst * 1e9)});
    figures.push_back({stem + "_tau_ns", format_real(tau_worst * 1e9)});
    figures.push_back({stem + "_limiter_less_output_mv", format_real(difference_worst)});
    return figures;
}

std::vector<Figure> measure_command(const Options& options)
{
    if (options.command == "comparator")
        return comparator(options);
    if (options.command == "sensor")
        return sensor(options);
    if (options.command == "trim")
        return trim(options);
    if (options.command == "duty")
        return duty(options);
    if (options.command == "settle")
        return settle(options);
    return replica(options);
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("calibration_figures", usage_text, argc, argv, parse, measure_command);
}
