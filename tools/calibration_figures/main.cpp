// ==============================================================================
// main.cpp : calibration_figures, figures of the calibration blocks
// ==============================================================================
#include <cmath>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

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
    "  replica    --file PATH --step-file PATH --replica V --reference V --termination V\n"
    "             --step-current A --target OHM\n"
    "common: [--name STEM]\n";

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------

const std::map<std::string, std::set<std::string>> allowed{
    {"comparator", {"--file", "--clock", "--set", "--reset", "--plus", "--minus", "--clock-threshold",
                    "--logic-threshold", "--overdrive", "--triangle", "--swap", "--name"}},
    {"sensor", {"--run", "--clock-p", "--clock-n", "--out-p", "--out-n", "--after", "--name"}},
    {"replica", {"--file", "--step-file", "--replica", "--reference", "--termination", "--step-current",
                 "--target", "--name"}},
};

const std::set<std::string> repeated{"--triangle", "--swap", "--run"};

struct Options {
    std::string command;
    std::map<std::string, std::string> single;
    std::map<std::string, std::vector<std::string>> lists;

    const std::string& get(const std::string& option) const
    {
        const auto found = single.find(option);
        if (found == single.end())
            throw UsageError(command + " needs " + option);
        return found->second;
    }

    double real(const std::string& option) const { return parse_real(option, get(option)); }

    std::string stem(const std::string& fallback) const
    {
        const auto found = single.find("--name");
        return found == single.end() ? fallback : found->second;
    }
};

Options parse(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command");
    Options options;
    options.command = argv[1];
    const auto known = allowed.find(options.command);
    if (known == allowed.end())
        throw UsageError("unknown command '" + options.command + "'");
    for (int k = 2; k < argc; k += 2) {
        const std::string option = argv[k];
        if (!known->second.count(option))
            throw UsageError(option + " does not apply to " + options.command);
        if (k + 1 >= argc)
            throw UsageError(option + " needs a value");
        const std::string value = argv[k + 1];
        if (repeated.count(option))
            options.lists[option].push_back(value);
        else if (!options.single.emplace(option, value).second)
            throw UsageError(option + " given twice");
    }
    if (options.single.count("--name")) {
        const std::string& stem = options.single["--name"];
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
    const std::string stem = options.stem("comparator");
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
    const std::string stem = options.stem("sensor");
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
    const std::string stem = options.stem("replica");
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const auto stepped = measure::read_wrdata(options.get("--step-file"), measure::Layout::automatic, {});
    const auto& replica = table.find(options.get("--replica"));
    const auto& reference = table.find(options.get("--reference"));
    const auto& base = table.find(options.get("--termination"));
    const auto& moved = stepped.find(options.get("--termination"));
    const double step = options.real("--step-current");
    const double target = options.real("--target");
    if (step == 0.0 || target <= 0.0)
        throw UsageError("--step-current must not be 0 and --target must be positive");

    // The sweep's scale is the code, one point each from 0 up.
    const std::size_t codes = replica.time.size();
    if (moved.time.size() != codes)
        throw Error("the two sweeps hold " + std::to_string(codes) + " and " + std::to_string(moved.time.size()) +
                    " codes");
    std::vector<double> difference(codes);
    std::vector<double> ohms(codes);
    for (std::size_t code = 0; code < codes; ++code) {
        const double expected = static_cast<double>(code);
        if (std::fabs(replica.time[code] - expected) > 1e-6 || std::fabs(moved.time[code] - expected) > 1e-6)
            throw Error("sweep point " + std::to_string(code) + " is not code " + std::to_string(code));
        difference[code] = replica.value[code] - reference.value[code];
        ohms[code] = (base.value[code] - moved.value[code]) / step;
    }

    const std::size_t found = measure::search_code(difference, 0.0);
    const std::size_t best = measure::nearest(ohms, target);
    std::vector<Figure> figures;
    for (std::size_t code = 0; code < codes; ++code)
        figures.push_back({stem + "_diff_mv_code" + std::to_string(code), millivolts(difference[code])});
    figures.push_back({stem + "_code", std::to_string(found)});
    figures.push_back({stem + "_term_ohm", format_real(ohms[found])});
    figures.push_back({stem + "_term_error_pct", format_real(100.0 * (ohms[found] / target - 1.0))});
    figures.push_back({stem + "_code_nearest", std::to_string(best)});
    figures.push_back({stem + "_term_error_nearest_pct", format_real(100.0 * (ohms[best] / target - 1.0))});
    return figures;
}

std::vector<Figure> measure_command(const Options& options)
{
    if (options.command == "comparator")
        return comparator(options);
    if (options.command == "sensor")
        return sensor(options);
    return replica(options);
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("calibration_figures", usage_text, argc, argv, parse, measure_command);
}
