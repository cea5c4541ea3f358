// ==============================================================================
// main.cpp : calibration_tables, the plant's tables from block runs
// ==============================================================================
#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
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
    "usage: calibration_tables COMMAND [options] --out PATH\n"
    "  trim        --straight PATH --swapped PATH --step PATH --pad V --plus V --minus V\n"
    "              --step-current A [--termination-out PATH]\n"
    "  duty        --file PATH --clock-p V --clock-n V --plus V --minus V\n"
    "              --window CODE,SWAP,BEGIN,END ... --path PATH,P,N,A,B,STEP [--name LOOP]\n"
    "  comparators --file PATH --clock V --clock-threshold V --logic-threshold V\n"
    "              --triangle BEGIN,PEAK,END --comparator NAME=SET,RESET,PLUS,MINUS ...\n"
    "  settling    --loop NAME=PATH,PLUS,MINUS,STEP ... --table NAME=PATH ...\n"
    "  crossing    --file PATH --pair NAME=P,N ... --after S (--out -)\n";

constexpr int trim_codes = 16;
constexpr int dcc_codes = 64;
const std::vector<std::string> loops{"term", "dcc_i", "dcc_q"};

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------

const std::map<std::string, std::set<std::string>> allowed{
    {"trim", {"--straight", "--swapped", "--step", "--pad", "--plus", "--minus", "--step-current",
              "--termination-out", "--out"}},
    {"duty", {"--file", "--clock-p", "--clock-n", "--plus", "--minus", "--window", "--name",
              "--path", "--out"}},
    {"comparators", {"--file", "--clock", "--clock-threshold", "--logic-threshold", "--triangle",
                     "--comparator", "--out"}},
    {"settling", {"--loop", "--table", "--out"}},
    {"crossing", {"--file", "--pair", "--after", "--out"}},
};

const std::set<std::string> repeated{"--window", "--comparator", "--loop", "--table", "--pair"};

using Options = tool::CommandOptions;

Options parse(int argc, char** argv)
{
    Options options = tool::parse_command(argc, argv, allowed, repeated);
    options.get("--out");
    return options;
}

std::vector<std::string> split(const std::string& option, const std::string& text, char separator,
                               std::size_t parts)
{
    std::vector<std::string> values;
    std::size_t from = 0;
    while (true) {
        const auto at = text.find(separator, from);
        values.push_back(text.substr(from, at - from));
        if (at == std::string::npos)
            break;
        from = at + 1;
    }
    if (values.size() != parts)
        throw UsageError(option + " '" + text + "' needs " + std::to_string(parts) + " parts");
    for (const auto& value : values)
        if (value.empty())
            throw UsageError(option + " '" + text + "' has an empty part");
    return values;
}

// NAME=A,B,... split into the name and its parts
std::pair<std::string, std::vector<std::string>> named(const std::string& option,
                                                       const std::string& text, std::size_t parts)
{
    const auto equals = text.find('=');
    if (equals == std::string::npos || equals == 0)
        throw UsageError(option + " '" + text + "' is not NAME=VALUE");
    return {text.substr(0, equals), split(option, text.substr(equals + 1), ',', parts)};
}

int parse_code(const std::string& option, const std::string& text, int count)
{
    const double value = parse_real(option, text);
    if (value != std::floor(value) || value < 0 || value >= count)
        throw UsageError(option + ": code '" + text + "' is outside 0 to " +
                         std::to_string(count - 1));
    return static_cast<int>(value);
}

// ------------------------------------------------------------------------------
// Table files
// ------------------------------------------------------------------------------

void write_table(const std::string& path, const std::string& comment, const std::string& header,
                 const std::vector<std::vector<std::string>>& rows)
{
    std::ofstream output(path);
    if (!output)
        throw Error("cannot write " + path);
    output << "# " << comment << "\n# written by calibration_tables from block runs\n"
           << header << '\n';
    for (const auto& row : rows) {
        for (std::size_t k = 0; k < row.size(); ++k)
            output << (k ? "  " : "") << row[k];
        output << '\n';
    }
    if (!output)
        throw Error("cannot write " + path);
}

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(digits);
    text << value;
    return text.str();
}

// Rows of a written table, as numbers, under the given header
std::vector<std::vector<double>> read_table(const std::string& path, const std::string& header)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot read " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    bool seen_header = false;
    std::size_t columns = 0;
    while (std::getline(input, line)) {
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> parts;
        for (std::string word; words >> word;)
            parts.push_back(word);
        if (parts.empty())
            continue;
        if (!seen_header) {
            std::string joined;
            for (const auto& part : parts)
                joined += (joined.empty() ? "" : " ") + part;
            if (joined != header)
                throw Error(path + ": header is not '" + header + "'");
            seen_header = true;
            columns = parts.size();
            continue;
        }
        if (parts.size() != columns)
            throw Error(path + ": a row has " + std::to_string(parts.size()) + " columns");
        std::vector<double> row;
        for (const auto& part : parts)
            row.push_back(parse_real(path, part));
        rows.push_back(row);
    }
    if (rows.empty())
        throw Error(path + " holds no rows");
    return rows;
}

// ------------------------------------------------------------------------------
// Commands
// ------------------------------------------------------------------------------

std::vector<Figure> trim(const Options& options)
{
    const auto straight = measure::read_wrdata(options.get("--straight"), measure::Layout::automatic, {});
    const auto swapped = measure::read_wrdata(options.get("--swapped"), measure::Layout::automatic, {});
    const auto step = measure::read_wrdata(options.get("--step"), measure::Layout::automatic, {});
    const double current = options.real("--step-current");
    if (current == 0.0)
        throw UsageError("--step-current must not be 0");

    auto sweep = [](const measure::VectorTable& table, const std::string& name) {
        return measure::code_sweep(table.find(name), trim_codes);
    };
    const auto ohms = measure::slope_ohms(sweep(straight, options.get("--pad")),
                                          sweep(step, options.get("--pad")), current);
    const auto plus = sweep(straight, options.get("--plus"));
    const auto minus = sweep(straight, options.get("--minus"));
    const auto plus_swapped = sweep(swapped, options.get("--plus"));
    const auto minus_swapped = sweep(swapped, options.get("--minus"));

    std::vector<double> sensed;
    std::vector<measure::TrimRow> rows;
    for (int code = 0; code < trim_codes; ++code) {
        if (!(ohms[code] > 0.0))
            throw Error("the pad resistance at code " + std::to_string(code) + " is not positive");
        sensed.push_back(plus[code] - minus[code]);
        rows.push_back({ohms[code], plus[code] - minus[code], plus_swapped[code] - minus_swapped[code]});
    }
    std::ofstream output(options.get("--out"));
    measure::write_trim_table(output, rows);
    if (options.single.count("--termination-out")) {
        std::vector<std::vector<std::string>> model_rows;
        for (int code = 0; code < trim_codes; ++code)
            model_rows.push_back({std::to_string(code), fixed(ohms[code], 3)});
        write_table(options.get("--termination-out"), "single-ended pad termination against trim code",
                    "trim_code ohms", model_rows);
    }
    return {{"term_code_sign", std::to_string(measure::trend_sign(ohms))},
            {"term_compare_sign", std::to_string(measure::input_sign(ohms, sensed, 50.0))}};
}

std::vector<Figure> duty(const Options& options)
{
    const std::string loop = options.single.count("--name") ? options.get("--name") : "dcc";
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const auto crossings = measure::find_edges(table.find(options.get("--clock-p")),
                                               table.find(options.get("--clock-n")));
    const auto sensed = measure::difference(table.find(options.get("--plus")),
                                            table.find(options.get("--minus")));

    struct Point {
        double duty[2];
        double mv[2];
        bool seen[2];
    };
    std::map<int, Point> points;
    for (const auto& text : options.list("--window")) {
        const auto parts = split("--window", text, ',', 4);
        const int code = parse_code("--window", parts[0], dcc_codes);
        const int swap = parse_code("--window", parts[1], 2);
        const double begin = parse_real("--window", parts[2]);
        const double end = parse_real("--window", parts[3]);
        if (!(end > begin))
            throw UsageError("--window '" + text + "' ends before it begins");
        Point& point = points[code];
        if (point.seen[swap])
            throw UsageError("code " + parts[0] + " swap " + parts[1] + " given twice");
        point.seen[swap] = true;
        point.duty[swap] = measure::duty_percent(crossings, begin, end);
        point.mv[swap] = 1e3 * measure::mean_value(sensed, begin, end);
    }
    if (!points.count(0) || !points.count(dcc_codes - 1))
        throw UsageError("duty needs windows at codes 0 and 63");

    // The table reads the limiter outputs, which settle within a hold, and
    // takes the comparator input as their mean through the filter. The
    // filter's own sign comes from a swap step at a static clock: the step
    // at the comparator's gates over the step at the limiter.
    const auto path = split("--path", options.get("--path"), ',', 6);
    const auto step_record = measure::read_wrdata(path[0], measure::Layout::automatic, {});
    const double step = parse_real("--path", path[5]);
    const auto limiter = measure::difference(step_record.find(path[1]), step_record.find(path[2]));
    const auto gates = measure::difference(step_record.find(path[3]), step_record.find(path[4]));
    const double last = limiter.time.back();
    if (!(step > 0.0 && step < 0.9 * last))
        throw UsageError("--path: the step at " + path[5] + " s leaves no settled record after it");
    auto change = [&](const measure::Waveform& wave) {
        return measure::mean_value(wave, last - 0.1 * (last - step), last) -
               measure::mean_value(wave, 0.5 * step, 0.9 * step);
    };
    const double gain = change(gates) / change(limiter);
    if (!(std::fabs(gain) > 0.5 && std::fabs(gain) < 1.5))
        throw Error(path[0] + ": the gates follow the limiter's swap step with a gain of " +
                    format_real(gain) + ", not +1 or -1");
    const double sign = gain > 0.0 ? 1.0 : -1.0;

    std::vector<double> duties, straight;
    std::vector<measure::DutyRow> measured;
    for (const auto& [code, point] : points) {
        if (!point.seen[0] || !point.seen[1])
            throw UsageError("code " + std::to_string(code) + " needs a window in each swap state");
        const double mean_duty = 0.5 * (point.duty[0] + point.duty[1]);
        duties.push_back(mean_duty);
        straight.push_back(sign * point.mv[0]);
        measured.push_back({code, mean_duty, sign * point.mv[0], sign * point.mv[1]});
    }

    std::vector<std::vector<std::string>> rows;
    for (const auto& row : measured)
        rows.push_back({std::to_string(row.code), fixed(row.duty_pct, 4), fixed(row.straight_mv, 3),
                        fixed(row.swapped_mv, 3)});
    write_table(options.get("--out"),
                "crossing duty and sensor comparator input against DCC code, " + loop,
                "dcc_code duty_pct straight_mv swapped_mv", rows);
    std::vector<Figure> figures = {
        {loop + "_filter_gain", format_real(gain)},
        {loop + "_code_sign", std::to_string(measure::trend_sign(duties))},
        {loop + "_compare_sign", std::to_string(measure::input_sign(duties, straight, 50.0))}};
    return figures;
}

std::vector<Figure> comparators(const Options& options)
{
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const auto times = split("--triangle", options.get("--triangle"), ',', 3);
    const double begin = parse_real("--triangle", times[0]);
    const double peak = parse_real("--triangle", times[1]);
    const double end = parse_real("--triangle", times[2]);

    std::map<std::string, double> trips;
    for (const auto& text : options.list("--comparator")) {
        const auto [name, nodes] = named("--comparator", text, 4);
        if (std::find(loops.begin(), loops.end(), name) == loops.end())
            throw UsageError("comparator '" + name + "' is not term, dcc_i or dcc_q");
        if (trips.count(name))
            throw UsageError("comparator " + name + " given twice");
        const auto input = measure::difference(table.find(nodes[2]), table.find(nodes[3]));
        const auto decisions = measure::comparator_decisions(
            table.find(options.get("--clock")), options.real("--clock-threshold"),
            table.find(nodes[0]), table.find(nodes[1]), options.real("--logic-threshold"), input);

        // The output must rise with the input, or the trip is not the point
        // above which it reads 1.
        const measure::Decision* lowest = nullptr;
        const measure::Decision* highest = nullptr;
        for (const auto& decision : decisions) {
            if (decision.time < begin || decision.time >= end)
                continue;
            if (!lowest || decision.input < lowest->input)
                lowest = &decision;
            if (!highest || decision.input > highest->input)
                highest = &decision;
        }
        if (!lowest || lowest->value != 0 || highest->value != 1)
            throw Error("comparator " + name + " does not read 0 at the bottom of its ramp and 1 "
                        "at the top");
        const auto triangle = measure::triangle_trips(decisions, begin, peak, end, 1e-3);
        trips[name] = triangle.mean;
    }
    if (trips.size() != loops.size())
        throw UsageError("comparators needs term, dcc_i and dcc_q");

    std::vector<std::vector<std::string>> rows;
    std::vector<Figure> figures;
    for (const auto& name : loops) {
        rows.push_back({name, fixed(1e3 * trips.at(name), 4)});
        figures.push_back({name + "_trip_mv", format_real(1e3 * trips.at(name))});
    }
    write_table(options.get("--out"), "comparator trips at the preamp gates", "comparator trip_mv", rows);
    return figures;
}

// Smallest change of straight_mv for one code in a written table
double smallest_code_step(const std::string& path)
{
    std::vector<std::vector<double>> rows;
    try {
        rows = read_table(path, "trim_code pad_ohm straight_mv swapped_mv");
    } catch (const Error&) {
        rows = read_table(path, "dcc_code duty_pct straight_mv swapped_mv");
    }
    if (rows.size() < 2)
        throw Error(path + " needs two rows for a code step");
    double smallest = INFINITY;
    for (std::size_t k = 1; k < rows.size(); ++k) {
        const double codes = rows[k][0] - rows[k - 1][0];
        if (!(codes > 0))
            throw Error(path + ": codes are not ascending");
        smallest = std::min(smallest, std::fabs(rows[k][2] - rows[k - 1][2]) / codes);
    }
    if (!(smallest > 0))
        throw Error(path + ": two codes give the same comparator input");
    return smallest;
}

std::vector<Figure> settling(const Options& options)
{
    std::map<std::string, std::string> tables;
    for (const auto& text : options.list("--table")) {
        const auto [name, path] = named("--table", text, 1);
        if (!tables.emplace(name, path[0]).second)
            throw UsageError("table " + name + " given twice");
    }

    std::map<std::string, measure::Settling> results;
    for (const auto& text : options.list("--loop")) {
        const auto [name, parts] = named("--loop", text, 4);
        if (std::find(loops.begin(), loops.end(), name) == loops.end())
            throw UsageError("loop '" + name + "' is not term, dcc_i or dcc_q");
        if (results.count(name))
            throw UsageError("loop " + name + " given twice");
        if (!tables.count(name))
            throw UsageError("loop " + name + " needs --table " + name + "=PATH");
        const double band = 0.25e-3 * smallest_code_step(tables.at(name));
        const auto table = measure::read_wrdata(parts[0], measure::Layout::automatic, {});
        const auto wave = measure::difference(table.find(parts[1]), table.find(parts[2]));
        results.emplace(name, measure::step_settling(wave, parse_real("--loop", parts[3]),
                                                     wave.time.back(), band));
    }
    if (results.size() != loops.size())
        throw UsageError("settling needs term, dcc_i and dcc_q");

    std::vector<std::vector<std::string>> rows;
    std::vector<Figure> figures;
    for (const auto& name : loops) {
        const auto& result = results.at(name);
        rows.push_back({name, fixed(1e9 * result.tau, 3), fixed(1e9 * result.settle, 3)});
        figures.push_back({name + "_tau_ns", format_real(1e9 * result.tau)});
        figures.push_back({name + "_settle_ns", format_real(1e9 * result.settle)});
    }
    write_table(options.get("--out"), "settling of each comparator input after a step",
                "loop tau_ns settle_ns", rows);
    return figures;
}

// Crossing duty of clock pairs over the whole periods after a time: the
// duty a loop left once its code was applied
std::vector<Figure> crossing(const Options& options)
{
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const double after = parse_real("--after", options.get("--after"));
    std::vector<Figure> figures;
    std::set<std::string> names;
    for (const auto& text : options.list("--pair")) {
        const auto [name, nodes] = named("--pair", text, 2);
        if (!names.insert(name).second)
            throw UsageError("pair " + name + " given twice");
        const auto& positive = table.find(nodes[0]);
        const double duty = measure::duty_percent(
            measure::find_edges(positive, table.find(nodes[1])), after, positive.time.back());
        figures.push_back({"landed_duty_" + name + "_pct", format_real(duty)});
        figures.push_back({"landed_duty_error_" + name + "_pct", format_real(std::fabs(duty - 50.0))});
    }
    return figures;
}

std::vector<Figure> measure_command(const Options& options)
{
    if (options.command == "crossing")
        return crossing(options);
    if (options.command == "trim")
        return trim(options);
    if (options.command == "duty")
        return duty(options);
    if (options.command == "comparators")
        return comparators(options);
    return settling(options);
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("calibration_tables", usage_text, argc, argv, parse, measure_command);
}
