// ==============================================================================
// tables_main.cpp : lane_tables, the table set from calibration block runs
// ==============================================================================
#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/tool.hpp"
#include "measure/wrdata.hpp"
#include "model/tables.hpp"

namespace {

using measure::Error;
using tool::Figure;
using tool::UsageError;
using tool::format_real;
using tool::parse_real;

const char* const usage_text =
    "usage: lane_tables --out DIR\n"
    "  --replica PATH --replica-step PATH --step-current A --term-plus V --term-minus V --pad V\n"
    "  --replica-settle PATH --term-step-time S\n"
    "  --sensor CODE=PATH ... --last S --i-clock P,N --i-plus V --i-minus V\n"
    "  --q-clock P,N --q-plus V --q-minus V --sensor-settle PATH --dcc-step-time S --average S\n"
    "  --term-trip-mv MV --dcc-trip-mv MV [--window S] [--note TEXT]\n";

const std::set<std::string> single_options{
    "--out", "--replica", "--replica-step", "--step-current", "--term-plus", "--term-minus",
    "--pad", "--replica-settle", "--term-step-time", "--last", "--i-clock", "--i-plus",
    "--i-minus", "--q-clock", "--q-plus", "--q-minus", "--sensor-settle", "--dcc-step-time",
    "--average", "--term-trip-mv", "--dcc-trip-mv", "--window", "--note"};

struct Options {
    std::map<std::string, std::string> single;
    std::vector<std::string> sensors;

    const std::string& get(const std::string& option) const
    {
        const auto found = single.find(option);
        if (found == single.end())
            throw UsageError("needs " + option);
        return found->second;
    }

    double real(const std::string& option) const { return parse_real(option, get(option)); }
};

Options parse(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; k += 2) {
        const std::string option = argv[k];
        if (k + 1 >= argc)
            throw UsageError(option + " needs a value");
        const std::string value = argv[k + 1];
        if (option == "--sensor")
            options.sensors.push_back(value);
        else if (!single_options.count(option))
            throw UsageError("unknown option " + option);
        else if (!options.single.emplace(option, value).second)
            throw UsageError(option + " given twice");
    }
    if (options.sensors.empty())
        throw UsageError("needs --sensor");
    return options;
}

std::pair<std::string, std::string> pair_of(const std::string& option, const std::string& text)
{
    const auto comma = text.find(',');
    if (comma == std::string::npos || comma == 0 || comma + 1 == text.size())
        throw UsageError(option + " '" + text + "' is not P,N");
    return {text.substr(0, comma), text.substr(comma + 1)};
}

// ------------------------------------------------------------------------------
// Tables
// ------------------------------------------------------------------------------

std::vector<model::DutyRow> duty_rows(const Options& options, const std::string& phase)
{
    const auto [clock_p, clock_n] = pair_of("--" + phase + "-clock", options.get("--" + phase + "-clock"));
    const std::string plus = options.get("--" + phase + "-plus");
    const std::string minus = options.get("--" + phase + "-minus");
    const double last = options.real("--last");

    std::vector<model::DutyRow> rows;
    for (const auto& text : options.sensors) {
        const auto equals = text.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == text.size())
            throw UsageError("--sensor '" + text + "' is not CODE=PATH");
        const std::string code_text = text.substr(0, equals);
        if (code_text.find_first_not_of("0123456789") != std::string::npos)
            throw UsageError("--sensor code '" + code_text + "' is not a code");
        const auto table = measure::read_wrdata(text.substr(equals + 1), measure::Layout::automatic, {});
        const auto& clock = table.find(clock_p);
        rows.push_back(model::duty_row(std::stoi(code_text), clock, table.find(clock_n), table.find(plus),
                                       table.find(minus), clock.time.back() - last));
    }
    return rows;
}

std::vector<Figure> make_tables(const Options& options)
{
    model::TableSet tables;

    // Trim rows from the DC sweeps
    const auto sweep = measure::read_wrdata(options.get("--replica"), measure::Layout::automatic, {});
    const auto stepped = measure::read_wrdata(options.get("--replica-step"), measure::Layout::automatic, {});
    tables.trim = model::trim_rows(sweep.find(options.get("--term-plus")), sweep.find(options.get("--term-minus")),
                                   sweep.find(options.get("--pad")), stepped.find(options.get("--pad")),
                                   options.real("--step-current"));

    // Duty rows, one sensor run a code
    tables.duty_i = duty_rows(options, "i");
    tables.duty_q = duty_rows(options, "q");

    tables.term_trip_mv = options.real("--term-trip-mv");
    tables.dcc_i_trip_mv = options.real("--dcc-trip-mv");
    tables.dcc_q_trip_mv = tables.dcc_i_trip_mv;

    // Settling is judged against the smallest code step, so the rows come first
    model::check_rows(tables);

    const double window = options.single.count("--window") ? options.real("--window") : 10e-9;
    const double average = options.real("--average");
    std::vector<Figure> figures;

    const auto replica_settle =
        measure::read_wrdata(options.get("--replica-settle"), measure::Layout::automatic, {});
    const auto term_step = model::step_response(
        measure::difference(replica_settle.find(options.get("--term-plus")),
                            replica_settle.find(options.get("--term-minus"))),
        options.real("--term-step-time"), average, window,
        0.25 * model::smallest_step_mv(tables, model::Loop::term));
    tables.term = term_step.settling;

    const auto sensor_settle = measure::read_wrdata(options.get("--sensor-settle"), measure::Layout::automatic, {});
    for (const auto loop : {model::Loop::dcc_i, model::Loop::dcc_q}) {
        const std::string phase = loop == model::Loop::dcc_i ? "i" : "q";
        const auto step = model::step_response(
            measure::difference(sensor_settle.find(options.get("--" + phase + "-plus")),
                                sensor_settle.find(options.get("--" + phase + "-minus"))),
            options.real("--dcc-step-time"), average, window,
            0.25 * model::smallest_step_mv(tables, loop));
        (loop == model::Loop::dcc_i ? tables.dcc_i : tables.dcc_q) = step.settling;
    }

    const std::string note = options.single.count("--note") ? options.get("--note") : "";
    model::write_tables(tables, options.get("--out"), note);

    // The sign each loop sees over its whole range (-1: the input falls as the
    // code rises, as the sign convention needs), and its best code
    for (const auto loop : {model::Loop::term, model::Loop::dcc_i, model::Loop::dcc_q}) {
        const std::string name = model::loop_name(loop);
        const int top = model::code_count(loop) - 1;
        figures.push_back({name + "_input_mv_code0", format_real(model::input_mv(tables, loop, 0, false))});
        figures.push_back({name + "_input_mv_code" + std::to_string(top),
                           format_real(model::input_mv(tables, loop, top, false))});
        figures.push_back({name + "_input_sign", model::input_mv(tables, loop, top, false) <
                                                         model::input_mv(tables, loop, 0, false)
                                                     ? "-1"
                                                     : "1"});
        figures.push_back({name + "_best_code", std::to_string(model::best_code(tables, loop))});
        figures.push_back({name + "_smallest_step_mv", format_real(model::smallest_step_mv(tables, loop))});
        figures.push_back({name + "_tau_ns", format_real(model::settling(tables, loop).tau_ns)});
        figures.push_back({name + "_settle_ns", format_real(model::settling(tables, loop).settle_ns)});
    }
    return figures;
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("lane_tables", usage_text, argc, argv, parse, make_tables);
}
