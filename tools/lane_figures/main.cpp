// ==============================================================================
// main.cpp : lane_figures, timing and level figures of the lane
// ==============================================================================
#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "common/tool.hpp"
#include "measure/edges.hpp"
#include "measure/ghost.hpp"
#include "measure/launch.hpp"
#include "measure/levels.hpp"
#include "measure/printout.hpp"
#include "measure/runlog.hpp"
#include "measure/timing.hpp"
#include "measure/wrdata.hpp"
#include "model/inputs.hpp"

namespace {

using measure::Error;

const char* const usage_text =
    "usage: lane_figures COMMAND [options]\n"
    "  spacing    --gap A:B ... --nominal S\n"
    "  skew       --gap A:B ... --period S\n"
    "  handover   --handover GROUP=DATA@CAPTURE ...\n"
    "  margin     --latch STREAM@CLOSING,OPENING ...\n"
    "  minimum    --at VECTOR@EDGES ...\n"
    "  lead       --lead DATA@SELECT ... --period S\n"
    "  columns    --even RISING --odd FALLING --pad EDGES --nominal S\n"
    "  deemphasis --signal NAME [--minus NAME] --run T,T ... | --bit-run K,K ... [--peak-window S]\n"
    "             [--ui S] [--start S] [--phase UI] [--statistic mean|worst]\n"
    "  difference --pair LABEL=POSITIVE,NEGATIVE ...\n"
    "  cpu        --log PATH --bits N | --stop S [--ui S]\n"
    "  ghost      --log PATH --tap LABEL=AMPS[@CELL] ...\n"
    "  worst      --figure NAME=PATH ... --pick lowest|highest\n"
    "  edge-table --edges TAP=BASE,FLIPPED ... --pattern BITS --dcc-i N --dcc-q N [--ui S]\n"
    "             --output PATH | --append PATH\n"
    "  pulse      --signal NAME [--minus NAME] --pad P[,N] --output PATH\n"
    "  aggressor  --signal NAME [--minus NAME] --launch S | --pad P[,N] --output PATH\n"
    "common: --file PATH [--names A,B,..] [--layout auto|pairs|single]\n"
    "        --edges LABEL=VECTOR[,VECTOR] --edge-csv LABEL=PATH\n"
    "        [--threshold V] [--hysteresis V] [--after S] [--before S] [--name STEM]\n"
    "edges: LABEL+ rising, LABEL- falling, LABEL both\n";

using tool::Figure;
using tool::UsageError;
using tool::format_real;
using tool::parse_real;

// ------------------------------------------------------------------------------
// Commands and their options
// ------------------------------------------------------------------------------

const std::set<std::string> file_options{"--file", "--names", "--layout"};
const std::set<std::string> edge_options{"--edges", "--edge-csv", "--threshold", "--hysteresis",
                                         "--after", "--before"};

struct Command {
    std::string stem;
    std::set<std::string> options;
    bool files;
    bool edges;
};

const std::map<std::string, Command> commands{
    {"spacing", {"spacing", {"--gap", "--nominal"}, true, true}},
    {"skew", {"skew", {"--gap", "--period"}, true, true}},
    {"handover", {"handover", {"--handover"}, true, true}},
    {"margin", {"latch_margin", {"--latch"}, true, true}},
    {"minimum", {"minimum", {"--at"}, true, true}},
    {"lead", {"data_lead", {"--lead", "--period"}, true, true}},
    {"columns", {"column", {"--even", "--odd", "--pad", "--nominal"}, true, true}},
    {"deemphasis", {"deemphasis",
                    {"--signal", "--minus", "--run", "--bit-run", "--peak-window", "--ui", "--start", "--phase",
                     "--statistic"},
                    true, false}},
    {"difference", {"difference", {"--pair", "--after", "--before"}, true, false}},
    {"cpu", {"cpu", {"--log", "--bits", "--stop", "--ui"}, false, false}},
    {"ghost", {"ghost", {"--log", "--tap"}, false, false}},
    {"worst", {"worst", {"--figure", "--pick"}, false, false}},
    {"edge-table", {"edge_table", {"--pattern", "--ui", "--dcc-i", "--dcc-q", "--output", "--append"},
                    true, true}},
    {"pulse", {"pulse", {"--signal", "--minus", "--pad", "--hysteresis", "--after", "--before",
                         "--output"}, true, false}},
    {"aggressor", {"aggressor", {"--signal", "--minus", "--launch", "--pad", "--hysteresis",
                                 "--after", "--before", "--output"}, true, false}},
};

struct FileSpec {
    std::string path;
    std::vector<std::string> names;
    measure::Layout layout = measure::Layout::automatic;
};

struct Options {
    std::string command;
    std::string stem;
    std::vector<FileSpec> files;
    std::map<std::string, std::vector<std::string>> values;    // every option but files

    bool has(const std::string& option) const { return values.count(option) > 0; }

    const std::vector<std::string>& all(const std::string& option) const
    {
        static const std::vector<std::string> none;
        const auto found = values.find(option);
        return found == values.end() ? none : found->second;
    }

    std::optional<std::string> single(const std::string& option) const
    {
        const auto& list = all(option);
        if (list.empty())
            return std::nullopt;
        if (list.size() > 1)
            throw UsageError(option + " given more than once");
        return list.front();
    }
};

// ------------------------------------------------------------------------------
// Parsing
// ------------------------------------------------------------------------------

double parse_positive(const std::string& option, const std::string& text)
{
    const double value = parse_real(option, text);
    if (!(value > 0.0))
        throw UsageError(option + ": must be positive");
    return value;
}

std::pair<std::string, std::string> split_once(const std::string& option, const std::string& text,
                                               char separator)
{
    const auto at = text.find(separator);
    if (at == std::string::npos || at == 0 || at + 1 == text.size())
        throw UsageError(option + ": expected A" + std::string(1, separator) + "B in '" + text + "'");
    return {text.substr(0, at), text.substr(at + 1)};
}

std::string label(const std::string& option, const std::string& text)
{
    const bool plain = !text.empty() && std::all_of(text.begin(), text.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
    if (!plain)
        throw UsageError(option + ": '" + text + "' is not a label of letters, digits and _");
    return text;
}

std::vector<std::string> split_list(const std::string& option, const std::string& text)
{
    std::vector<std::string> items;
    std::size_t from = 0;
    while (true) {
        const auto comma = text.find(',', from);
        items.push_back(text.substr(from, comma - from));
        if (comma == std::string::npos)
            break;
        from = comma + 1;
    }
    for (const auto& item : items)
        if (item.empty())
            throw UsageError(option + ": empty item in '" + text + "'");
    return items;
}

Options parse_arguments(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command given");
    const std::string first = argv[1];
    if (first == "--help") {
        std::cout << usage_text;
        std::exit(0);
    }
    const auto found = commands.find(first);
    if (found == commands.end())
        throw UsageError("unknown command " + first);
    const Command& command = found->second;

    Options options;
    options.command = first;
    options.stem = command.stem;
    for (int k = 2; k < argc; ++k) {
        const std::string option = argv[k];
        if (option == "--help") {
            std::cout << usage_text;
            std::exit(0);
        }
        if (k + 1 >= argc)
            throw UsageError(option + " needs a value");
        const std::string value = argv[++k];

        const bool known = option == "--name" || command.options.count(option) ||
                           (command.files && file_options.count(option)) ||
                           (command.edges && edge_options.count(option));
        if (!known)
            throw UsageError("option " + option + " does not apply to " + first);

        if (option == "--name") {
            options.stem = label(option, value);
        } else if (option == "--file") {
            options.files.push_back(FileSpec{value, {}, measure::Layout::automatic});
        } else if (option == "--names" || option == "--layout") {
            if (options.files.empty())
                throw UsageError(option + " must follow the --file it applies to");
            FileSpec& file = options.files.back();
            if (option == "--names")
                file.names = split_list(option, value);
            else if (value == "auto")
                file.layout = measure::Layout::automatic;
            else if (value == "pairs")
                file.layout = measure::Layout::pairs;
            else if (value == "single")
                file.layout = measure::Layout::single_scale;
            else
                throw UsageError(option + ": expected auto, pairs or single");
        } else {
            options.values[option].push_back(value);
        }
    }

    if (command.files && options.files.empty())
        throw UsageError(first + " needs a --file");
    return options;
}

measure::EdgeWindow edge_window(const Options& options)
{
    measure::EdgeWindow window = measure::whole_record();
    if (const auto after = options.single("--after"))
        window.begin = parse_real("--after", *after);
    if (const auto before = options.single("--before"))
        window.end = parse_real("--before", *before);
    if (!(window.end > window.begin))
        throw UsageError("--before must come after --after");
    return window;
}

// ------------------------------------------------------------------------------
// Vectors and edge lists
// ------------------------------------------------------------------------------

class Sources {
public:
    explicit Sources(const Options& options)
    {
        for (const auto& file : options.files)
            tables_.push_back(measure::read_wrdata(file.path, file.layout, file.names));

        threshold_ = parse_real("--threshold", options.single("--threshold").value_or("0"));
        hysteresis_ = parse_real("--hysteresis", options.single("--hysteresis").value_or("0"));
        for (const auto& text : options.all("--edges")) {
            const auto [name, vectors] = split_once("--edges", text, '=');
            define(label("--edges", name), split_list("--edges", vectors), "");
        }
        for (const auto& text : options.all("--edge-csv")) {
            const auto [name, path] = split_once("--edge-csv", text, '=');
            define(label("--edge-csv", name), {}, path);
        }
    }

    const measure::Waveform& vector(const std::string& name) const
    {
        const measure::Waveform* found = nullptr;
        for (const auto& table : tables_)
            for (std::size_t k = 0; k < table.names.size(); ++k)
                if (table.names[k] == name) {
                    if (found)
                        throw Error("vector '" + name + "' is in more than one file");
                    found = &table.vectors[k];
                }
        if (!found)
            throw Error("no vector named '" + name + "' in the files given");
        return *found;
    }

    // LABEL+ rising, LABEL- falling, LABEL both, in ascending time
    std::vector<double> edges(const std::string& reference)
    {
        char kind = ' ';
        std::string name = reference;
        if (!name.empty() && (name.back() == '+' || name.back() == '-')) {
            kind = name.back();
            name.pop_back();
        }
        const auto found = definitions_.find(name);
        if (found == definitions_.end())
            throw UsageError("edge list '" + name + "' is not defined by --edges or --edge-csv");
        const measure::Edges& all = resolve(name, found->second);

        if (kind == '+')
            return all.rising;
        if (kind == '-')
            return all.falling;
        std::vector<double> both(all.rising);
        both.insert(both.end(), all.falling.begin(), all.falling.end());
        std::sort(both.begin(), both.end());
        return both;
    }

private:
    struct Definition {
        std::vector<std::string> vectors;
        std::string csv;
    };

    void define(const std::string& name, const std::vector<std::string>& vectors,
                const std::string& csv)
    {
        if (vectors.size() > 2)
            throw UsageError("--edges " + name + ": one vector or a pair");
        if (!definitions_.emplace(name, Definition{vectors, csv}).second)
            throw UsageError("edge list '" + name + "' is defined twice");
    }

    const measure::Edges& resolve(const std::string& name, const Definition& definition)
    {
        const auto cached = resolved_.find(name);
        if (cached != resolved_.end())
            return cached->second;

        measure::Edges edges;
        if (!definition.csv.empty())
            edges = measure::read_edge_csv(definition.csv);
        else if (definition.vectors.size() == 2)
            edges = measure::find_edges(vector(definition.vectors[0]), vector(definition.vectors[1]),
                                        hysteresis_);
        else
            edges = measure::find_edges(vector(definition.vectors[0]), threshold_, hysteresis_);
        return resolved_.emplace(name, std::move(edges)).first->second;
    }

    std::vector<measure::VectorTable> tables_;
    double threshold_ = 0.0;
    double hysteresis_ = 0.0;
    std::map<std::string, Definition> definitions_;
    std::map<std::string, measure::Edges> resolved_;
};

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------


std::string picoseconds(double seconds)
{
    return format_real(seconds * 1e12);
}

const std::vector<std::string>& items(const Options& options, const std::string& option)
{
    const auto& list = options.all(option);
    if (list.empty())
        throw UsageError(options.command + " needs at least one " + option);
    return list;
}

double required_positive(const Options& options, const std::string& option)
{
    const auto text = options.single(option);
    if (!text)
        throw UsageError(options.command + " needs " + option);
    return parse_positive(option, *text);
}

std::vector<Figure> timing_figures(const Options& options)
{
    const measure::EdgeWindow window = edge_window(options);
    Sources sources(options);
    const std::string& stem = options.stem;
    std::vector<Figure> figures;

    if (options.command == "spacing") {
        const double nominal = required_positive(options, "--nominal");
        double lowest = INFINITY;
        double highest = -INFINITY;
        for (const auto& text : items(options, "--gap")) {
            const auto [first, second] = split_once("--gap", text, ':');
            const measure::Spread spread =
                measure::spacing(sources.edges(first), sources.edges(second), nominal, window);
            lowest = std::min(lowest, spread.min);
            highest = std::max(highest, spread.max);
        }
        figures.push_back({stem + "_min_ps", picoseconds(lowest)});
        figures.push_back({stem + "_max_ps", picoseconds(highest)});
    } else if (options.command == "skew") {
        const double period = required_positive(options, "--period");
        const auto& gaps = items(options, "--gap");
        if (gaps.size() != 1)
            throw UsageError("skew takes one --gap");
        const auto [first, second] = split_once("--gap", gaps.front(), ':');
        const double skew =
            measure::quadrature_skew(sources.edges(first), sources.edges(second), period, window);
        figures.push_back({stem + "_ps", picoseconds(skew)});
    } else if (options.command == "handover") {
        std::vector<std::string> order;
        std::map<std::string, measure::Handover> groups;
        for (const auto& text : items(options, "--handover")) {
            const auto [group_text, pair] = split_once("--handover", text, '=');
            const std::string group = label("--handover", group_text);
            const auto [data, capture] = split_once("--handover", pair, '@');
            const measure::Handover window_found =
                measure::handover_window(sources.edges(data), sources.edges(capture), window);
            const auto [entry, added] = groups.emplace(group, window_found);
            if (added) {
                order.push_back(group);
            } else {
                entry->second.setup = std::min(entry->second.setup, window_found.setup);
                entry->second.hold = std::min(entry->second.hold, window_found.hold);
            }
        }
        double setup = INFINITY;
        double hold = INFINITY;
        for (const auto& group : order) {
            figures.push_back({group + "_setup_ps", picoseconds(groups[group].setup)});
            figures.push_back({group + "_hold_ps", picoseconds(groups[group].hold)});
            setup = std::min(setup, groups[group].setup);
            hold = std::min(hold, groups[group].hold);
        }
        figures.push_back({stem + "_setup_min_ps", picoseconds(setup)});
        figures.push_back({stem + "_hold_min_ps", picoseconds(hold)});
    } else if (options.command == "margin") {
        double margin = INFINITY;
        for (const auto& text : items(options, "--latch")) {
            const auto [stream, clocks] = split_once("--latch", text, '@');
            const auto [closing, opening] = split_once("--latch", clocks, ',');
            margin = std::min(margin, measure::latch_margin(sources.edges(stream), sources.edges(closing),
                                                            sources.edges(opening), window));
        }
        figures.push_back({stem + "_ps", picoseconds(margin)});
    } else if (options.command == "minimum") {
        double lowest = INFINITY;
        for (const auto& text : items(options, "--at")) {
            const auto at = text.rfind('@');
            if (at == std::string::npos || at == 0 || at + 1 == text.size())
                throw UsageError("--at: expected VECTOR@EDGES in '" + text + "'");
            std::vector<double> times;
            for (double t : sources.edges(text.substr(at + 1)))
                if (t > window.begin && t <= window.end)
                    times.push_back(t);
            if (times.empty())
                throw Error("no edges of " + text.substr(at + 1) + " inside the window");
            lowest = std::min(lowest, measure::minimum_at(sources.vector(text.substr(0, at)), times));
        }
        figures.push_back({stem + "_min_v", format_real(lowest)});
    } else if (options.command == "columns") {
        const auto even = options.single("--even");
        const auto odd = options.single("--odd");
        const auto pad = options.single("--pad");
        const auto nominal = options.single("--nominal");
        if (!even || !odd || !pad || !nominal)
            throw UsageError("columns needs --even, --odd, --pad and --nominal");
        const measure::ColumnDelays delays =
            measure::column_delays(sources.edges(*even), sources.edges(*odd), sources.edges(*pad),
                                   parse_real("--nominal", *nominal), window);
        figures.push_back({stem + "_even_ps", picoseconds(delays.even)});
        figures.push_back({stem + "_odd_ps", picoseconds(delays.odd)});
        figures.push_back({stem + "_skew_ps", picoseconds(std::fabs(delays.even - delays.odd))});
        figures.push_back({stem + "_even_edges", std::to_string(delays.even_count)});
        figures.push_back({stem + "_odd_edges", std::to_string(delays.odd_count)});
    } else if (options.command == "lead") {
        const double period = required_positive(options, "--period");
        double lead = INFINITY;
        for (const auto& text : items(options, "--lead")) {
            const auto [data, select] = split_once("--lead", text, '@');
            lead = std::min(lead, measure::data_lead(sources.edges(data), sources.edges(select),
                                                     period, window));
        }
        figures.push_back({stem + "_min_ps", picoseconds(lead)});
    }
    return figures;
}

std::vector<Figure> level_figures(const Options& options)
{
    const measure::EdgeWindow window = edge_window(options);
    Sources sources(options);
    const std::string& stem = options.stem;
    std::vector<Figure> figures;

    if (options.command == "deemphasis") {
        const auto signal = options.single("--signal");
        if (!signal)
            throw UsageError("deemphasis needs --signal");
        measure::Waveform wave = sources.vector(*signal);
        if (const auto minus = options.single("--minus"))
            wave = measure::difference(wave, sources.vector(*minus));

        const double ui = parse_positive("--ui", options.single("--ui").value_or("100e-12"));
        const double start = parse_real("--start", options.single("--start").value_or("0"));
        const double phase = parse_real("--phase", options.single("--phase").value_or("0.5"));
        std::vector<measure::Run> runs;
        for (const auto& text : options.all("--run")) {
            const auto times = split_list("--run", text);
            if (times.size() != 2)
                throw UsageError("--run: expected TRANSITION,SETTLED in '" + text + "'");
            runs.push_back({parse_real("--run", times[0]), parse_real("--run", times[1])});
        }
        for (const auto& text : options.all("--bit-run")) {
            const auto bits = split_list("--bit-run", text);
            if (bits.size() != 2)
                throw UsageError("--bit-run: expected BIT,BIT in '" + text + "'");
            auto at = [&](const std::string& bit) {
                return start + (parse_real("--bit-run", bit) + phase) * ui;
            };
            runs.push_back({at(bits[0]), at(bits[1])});
        }
        if (runs.empty())
            throw UsageError("deemphasis needs a --run or --bit-run");
        const double window =
            parse_real("--peak-window", options.single("--peak-window").value_or("0"));
        if (window < 0.0)
            throw UsageError("--peak-window: must not be negative");
        for (auto& run : runs)
            run.window = window;

        const std::string statistic = options.single("--statistic").value_or("worst");
        if (statistic != "mean" && statistic != "worst")
            throw UsageError("--statistic: expected mean or worst");
        const double range = measure::deemphasis_db(
            wave, runs, statistic == "mean" ? measure::Statistic::mean : measure::Statistic::worst);
        figures.push_back({stem + "_db", format_real(range)});
    } else if (options.command == "difference") {
        std::vector<std::string> labels;
        std::vector<measure::WavePair> pairs;
        for (const auto& text : items(options, "--pair")) {
            const auto [name, vectors] = split_once("--pair", text, '=');
            labels.push_back(label("--pair", name));
            const auto both = split_list("--pair", vectors);
            if (both.size() != 2)
                throw UsageError("--pair: expected LABEL=POSITIVE,NEGATIVE in '" + text + "'");
            pairs.push_back({&sources.vector(both[0]), &sources.vector(both[1])});
        }
        for (std::size_t k = 0; k < pairs.size(); ++k) {
            const measure::Extreme own = measure::largest_difference({pairs[k]}, window.begin, window.end);
            figures.push_back({stem + "_" + labels[k] + "_max_v", format_real(own.value)});
        }
        const measure::Extreme largest = measure::largest_difference(pairs, window.begin, window.end);
        figures.push_back({stem + "_max_v", format_real(largest.value)});
        figures.push_back({stem + "_max_pair", std::to_string(largest.index + 1)});
    }
    return figures;
}

std::vector<Figure> cost_figures(const Options& options)
{
    const auto log = options.single("--log");
    if (!log)
        throw UsageError("cpu needs --log");
    double bits = 0.0;
    if (const auto count = options.single("--bits")) {
        if (options.has("--stop"))
            throw UsageError("give --bits or --stop, not both");
        bits = parse_positive("--bits", *count);
    } else if (const auto stop = options.single("--stop")) {
        const double ui = parse_positive("--ui", options.single("--ui").value_or("100e-12"));
        bits = parse_positive("--stop", *stop) / ui;
    } else {
        throw UsageError("cpu needs --bits or --stop");
    }
    const measure::RunTimes times = measure::read_run_times(*log);
    return {{options.stem + "_seconds_per_bit", format_real(measure::cpu_seconds_per_bit(times, bits))}};
}

std::vector<Figure> ghost_figures(const Options& options)
{
    const auto log = options.single("--log");
    if (!log)
        throw UsageError("ghost needs --log");
    std::vector<measure::TapScale> taps;
    for (const auto& text : items(options, "--tap")) {
        const auto [name, value] = split_once("--tap", text, '=');
        const auto at = value.find('@');
        const std::string amps = value.substr(0, at);
        const std::string cell = at == std::string::npos ? "" : label("--tap", value.substr(at + 1));
        taps.push_back({label("--tap", name), parse_positive("--tap", amps), cell});
    }
    const measure::Ghost ghost = measure::ghost_current(measure::read_device_values(*log, "ic"), taps);

    const std::string& stem = options.stem;
    std::vector<Figure> figures;
    for (const auto& column : ghost.columns) {
        const std::string name = stem + "_" + column.tap + "_" + column.column;
        figures.push_back({name + "_ua", format_real(column.steered * 1e6)});
        figures.push_back({name + "_pct", format_real(column.percent)});
    }
    figures.push_back({stem + "_pct", format_real(ghost.columns[ghost.worst].percent)});
    figures.push_back({stem + "_worst", std::to_string(ghost.worst + 1)});
    return figures;
}

std::vector<Figure> worst_figures(const Options& options)
{
    const auto which = options.single("--pick");
    if (!which)
        throw UsageError("worst needs --pick");
    if (*which != "lowest" && *which != "highest")
        throw UsageError("--pick: expected lowest or highest");
    std::vector<double> values;
    for (const auto& text : items(options, "--figure")) {
        const auto [name, path] = split_once("--figure", text, '=');
        values.push_back(measure::read_figure(path, label("--figure", name)));
    }
    const std::size_t chosen =
        measure::pick(values, *which == "lowest" ? measure::Pick::lowest : measure::Pick::highest);
    return {{options.stem, format_real(values[chosen])}, {options.stem + "_from", std::to_string(chosen + 1)}};
}

// ------------------------------------------------------------------------------
// Model inputs
// ------------------------------------------------------------------------------

// Written beside the target and renamed, so a failed run leaves no file
void write_file(const std::string& path, const std::string& text)
{
    const std::string part = path + ".part";
    {
        std::ofstream output(part);
        if (!output)
            throw Error(path + ": cannot write");
        output << text;
        output.close();
        if (!output)
            throw Error(path + ": write failed");
    }
    if (std::rename(part.c_str(), path.c_str()) != 0)
        throw Error(path + ": cannot rename " + part);
}

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    std::ostringstream text;
    text << input.rdbuf();
    if (input.bad())
        throw Error(path + ": read failed");
    return text.str();
}

int parse_code(const std::string& option, const std::optional<std::string>& text)
{
    if (!text)
        throw UsageError("edge-table needs " + option);
    errno = 0;
    char* end = nullptr;
    const long code = std::strtol(text->c_str(), &end, 10);
    if (text->empty() || *end != '\0' || errno == ERANGE || code < 0 ||
        code >= model::dcc_code_count)
        throw UsageError(option + ": '" + *text + "' is not a code 0 to 63");
    return static_cast<int>(code);
}

std::vector<Figure> edge_table_figures(const Options& options)
{
    const auto pattern_text = options.single("--pattern");
    if (!pattern_text)
        throw UsageError("edge-table needs --pattern");
    std::vector<int> pattern;
    for (char c : *pattern_text) {
        if (c != '0' && c != '1')
            throw UsageError("--pattern: '" + *pattern_text + "' is not a string of 0 and 1");
        pattern.push_back(c - '0');
    }
    const double ui = parse_positive("--ui", options.single("--ui").value_or("100e-12"));
    const int dcc_i = parse_code("--dcc-i", options.single("--dcc-i"));
    const int dcc_q = parse_code("--dcc-q", options.single("--dcc-q"));
    const auto output = options.single("--output");
    const auto append = options.single("--append");
    if (output.has_value() == append.has_value())
        throw UsageError("edge-table needs one of --output and --append");

    // ---- taps in use, named by their edge lists ----
    std::set<std::size_t> taps;
    for (const std::string option : {"--edges", "--edge-csv"})
        for (const auto& text : options.all(option)) {
            const std::string name = split_once(option, text, '=').first;
            try {
                taps.insert(model::tap_index(name));
            } catch (const Error& error) {
                throw UsageError(option + ": " + error.what());
            }
        }
    if (taps.empty())
        throw UsageError("edge-table needs an --edges list for each tap in use");

    const measure::EdgeWindow window = edge_window(options);
    Sources sources(options);
    std::vector<Figure> figures;
    std::string rows;
    for (std::size_t tap : taps) {
        const std::string name = model::tap_names[tap];
        const measure::Edges crossings{sources.edges(name + "+"), sources.edges(name + "-")};
        measure::BitStarts starts;
        try {
            starts = measure::bit_starts(crossings, pattern, ui, window);
        } catch (const Error& error) {
            throw Error("tap " + name + ": " + error.what());
        }
        const int code = model::tap_clock[tap] == model::ClockPair::i ? dcc_i : dcc_q;
        rows += model::edge_table_row(tap, model::EdgeRow{code, starts.even, starts.odd}) + "\n";
        figures.push_back({options.stem + "_" + name + "_even_ps", picoseconds(starts.even)});
        figures.push_back({options.stem + "_" + name + "_odd_ps", picoseconds(starts.odd)});
    }

    // ---- table, checked by the model's own reader before it is written ----
    const std::string path = output ? *output : *append;
    std::string text;
    if (output)
        text = "# tap edges at the pad against the DCC code, written by lane_figures edge-table\n"
               "# from " + options.files.front().path + "\n" + model::edge_table_header + "\n" + rows;
    else
        text = read_text(path) + rows;
    std::istringstream check(text);
    model::parse_edge_table(check, path);
    write_file(path, text);
    return figures;
}

std::vector<Figure> pulse_figures(const Options& options)
{
    const measure::EdgeWindow window = edge_window(options);
    Sources sources(options);
    const auto signal = options.single("--signal");
    const auto output = options.single("--output");
    if (!signal || !output)
        throw UsageError(options.command + " needs --signal and --output");
    measure::Waveform far = sources.vector(*signal);
    if (const auto minus = options.single("--minus"))
        far = measure::difference(far, sources.vector(*minus));

    // ---- launch edge, from the pads or as given ----
    const auto pad = options.single("--pad");
    const auto given = options.single("--launch");
    if (options.command == "pulse" && !pad)
        throw UsageError("pulse needs --pad");
    if (options.command == "aggressor" && pad.has_value() == given.has_value())
        throw UsageError("aggressor needs one of --launch and --pad");
    double launch = 0.0;
    if (pad) {
        const auto sides = split_list("--pad", *pad);
        if (sides.size() > 2)
            throw UsageError("--pad: one vector or a pair");
        const double hysteresis =
            parse_real("--hysteresis", options.single("--hysteresis").value_or("0"));
        const measure::Edges edges =
            sides.size() == 2
                ? measure::find_edges(sources.vector(sides[0]), sources.vector(sides[1]), hysteresis)
                : measure::find_edges(sources.vector(sides[0]), 0.0, hysteresis);
        launch = measure::launch_edge(edges, window);
    } else {
        launch = parse_real("--launch", *given);
    }

    // ---- record from time 0, checked by the model's own reader ----
    const measure::Waveform record = measure::record_from(far, window, launch);
    if (!(record.time.back() > 0.0))
        throw Error("record ends before the launch edge");
    const model::Pulse pulse = model::make_pulse(record, *output);
    double peak = 0.0;
    for (double v : pulse.wave.value)
        if (std::fabs(v) > std::fabs(peak))
            peak = v;
    // A tap's lone one arrives positive; crosstalk may have either sign.
    if (options.command == "pulse" && !(peak > 0.0))
        throw Error("far-end pulse peaks below its zeros level, so the far-end pair is swapped");

    std::ostringstream text;
    model::write_pulse(text, record, "far_end");
    std::istringstream check(text.str());
    const measure::VectorTable table =
        measure::parse_wrdata(check, *output, measure::Layout::automatic, {});
    model::make_pulse(table.vectors.at(0), *output);
    write_file(*output, text.str());

    const std::string& stem = options.stem;
    return {{stem + "_launch_ps", picoseconds(launch)},
            {stem + "_peak_mv", format_real(peak * 1e3)},
            {stem + "_settled_pct", format_real(100.0 * std::fabs(pulse.wave.value.back() / peak))},
            {stem + "_record_ps", picoseconds(record.time.back())}};
}

std::vector<Figure> measure_all(const Options& options)
{
    if (options.command == "edge-table")
        return edge_table_figures(options);
    if (options.command == "pulse" || options.command == "aggressor")
        return pulse_figures(options);
    if (options.command == "cpu")
        return cost_figures(options);
    if (options.command == "ghost")
        return ghost_figures(options);
    if (options.command == "worst")
        return worst_figures(options);
    if (options.command == "deemphasis" || options.command == "difference")
        return level_figures(options);
    return timing_figures(options);
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("lane_figures", usage_text, argc, argv, parse_arguments, measure_all);
}
