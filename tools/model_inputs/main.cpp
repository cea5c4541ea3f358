// ==============================================================================
// main.cpp : model_inputs, tap pulses from spacing runs and the channel
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/tool.hpp"
#include "measure/waveform.hpp"
#include "measure/wrdata.hpp"
#include "model/inputs.hpp"

namespace {

using measure::Error;
using measure::Waveform;
using tool::Figure;
using tool::UsageError;
using tool::format_real;
using tool::parse_real;

const char* const usage_text =
    "usage: model_inputs COMMAND [options] --out PATH\n"
    "  drive  --base PATH --flipped PATH --pad-p V --pad-n V --step S\n"
    "  pulse  --file PATH --far-p V --far-n V (--drive-p V --drive-n V | --launch S)\n"
    "         --bits N --ui S --step S\n"
    "  offset --lane PATH --model PATH --edges PATH --start S --ui S (--out -)\n"
    "  agreement --lane PATH --model PATH (--out -)\n";

// Shares of the pulse's peak within which it must settle
constexpr double settle_share = 0.01;

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------

const std::map<std::string, std::set<std::string>> allowed{
    {"drive", {"--base", "--flipped", "--pad-p", "--pad-n", "--step", "--out"}},
    {"pulse", {"--file", "--far-p", "--far-n", "--drive-p", "--drive-n", "--launch", "--bits",
               "--ui", "--step", "--out"}},
    {"offset", {"--lane", "--model", "--edges", "--start", "--ui", "--out"}},
    {"agreement", {"--lane", "--model", "--out"}},
};

struct Options {
    std::string command;
    std::map<std::string, std::string> values;

    bool has(const std::string& option) const { return values.count(option) != 0; }

    const std::string& get(const std::string& option) const
    {
        const auto found = values.find(option);
        if (found == values.end())
            throw UsageError(command + " needs " + option);
        return found->second;
    }

    double positive(const std::string& option) const
    {
        const double value = parse_real(option, get(option));
        if (!(value > 0.0))
            throw UsageError(option + " must be positive");
        return value;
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
        if (!options.values.emplace(option, argv[k + 1]).second)
            throw UsageError(option + " given twice");
    }
    options.get("--out");
    return options;
}

// ------------------------------------------------------------------------------
// Waveforms on a uniform grid
// ------------------------------------------------------------------------------

// Samples from begin to end at step, holding the ends of the record
std::vector<double> resample(const Waveform& wave, double begin, double end, double step)
{
    std::vector<double> values;
    const auto count = static_cast<std::size_t>(std::floor((end - begin) / step + 1e-9)) + 1;
    for (std::size_t k = 0; k < count; ++k) {
        const double t = std::clamp(begin + k * step, wave.time.front(), wave.time.back());
        values.push_back(measure::value_at(wave, t));
    }
    return values;
}

// First crossing of zero, interpolated, and its direction
struct Crossing {
    double time;
    bool rising;
};

Crossing first_crossing(const std::vector<double>& values, double begin, double step)
{
    for (std::size_t k = 1; k < values.size(); ++k) {
        const double a = values[k - 1];
        const double b = values[k];
        if ((a < 0 && b >= 0) || (a > 0 && b <= 0))
            return {begin + (k - 1 + a / (a - b)) * step, b > a};
    }
    throw Error("the drive never crosses zero");
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6e", value);
    return text;
}

// ------------------------------------------------------------------------------
// Commands
// ------------------------------------------------------------------------------

// One tap's own pad voltages: half of the base run less the run with that
// tap's sign reversed, as two pwl(time) sources for a channel deck.
std::vector<Figure> drive(const Options& options)
{
    const auto base = measure::read_wrdata(options.get("--base"), measure::Layout::automatic, {});
    const auto flipped = measure::read_wrdata(options.get("--flipped"), measure::Layout::automatic, {});
    const double step = options.positive("--step");

    std::ofstream output(options.get("--out"));
    if (!output)
        throw Error("cannot write " + options.get("--out"));
    output << "* one tap's own pad voltages, written by model_inputs drive\n";
    double swing = 0.0;
    for (const auto& [option, node] : {std::pair<std::string, std::string>{"--pad-p", "drive_p"},
                                       {"--pad-n", "drive_n"}}) {
        const Waveform& one = base.find(options.get(option));
        const Waveform& other = flipped.find(options.get(option));
        const double end = std::min(one.time.back(), other.time.back());
        const double begin = std::max(one.time.front(), other.time.front());
        if (!(end > begin + step))
            throw Error("the two runs share no time");
        const auto a = resample(one, begin, end, step);
        const auto b = resample(other, begin, end, step);
        double low = INFINITY, high = -INFINITY;
        output << "b_" << node << ' ' << node << " 0 v = pwl(time";
        for (std::size_t k = 0; k < a.size(); ++k) {
            const double value = 0.5 * (a[k] - b[k]);
            low = std::min(low, value);
            high = std::max(high, value);
            output << ", " << number(begin + k * step) << ", " << number(value);
        }
        // pwl(time) carries its last slope on, so the last value is held
        output << ", " << number(end + 1e-6) << ", " << number(0.5 * (a.back() - b.back())) << ")\n";
        swing = std::max(swing, high - low);
    }
    if (!output)
        throw Error("cannot write " + options.get("--out"));
    // A tap of 0.33 mA moves the pads by about 8 mV, so a smaller swing is
    // two runs that differ only in their time grids.
    if (!(swing > 1e-3))
        throw Error("the two runs do not differ at the pads");
    return {{"drive_swing_mv", format_real(1e3 * swing)}};
}

// The far-end response to a lone one of one UI from a channel run driven by
// a pulse of N UI: the step is the sum of the N-UI pulse repeated every N UI,
// and the lone one is the step less itself one UI later.
std::vector<Figure> pulse(const Options& options)
{
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const double step = options.positive("--step");
    const double ui = options.positive("--ui");
    const double bits_real = options.positive("--bits");
    if (bits_real != std::floor(bits_real) || bits_real > 16)
        throw UsageError("--bits must be a whole number from 1 to 16");
    const int bits = static_cast<int>(bits_real);
    const auto per_ui = static_cast<long>(std::lround(ui / step));
    if (std::fabs(per_ui * step - ui) > 1e-6 * ui)
        throw UsageError("--ui must be a whole number of --step");

    const Waveform far = measure::difference(table.find(options.get("--far-p")),
                                             table.find(options.get("--far-n")));
    const double begin = far.time.front();
    const double end = far.time.back();
    const auto values = resample(far, begin, end, step);

    double launch = 0.0;
    bool rising = true;
    if (options.has("--launch")) {
        if (options.has("--drive-p") || options.has("--drive-n"))
            throw UsageError("give --launch or the drive, not both");
        launch = parse_real("--launch", options.get("--launch"));
    } else {
        const Waveform drive = measure::difference(table.find(options.get("--drive-p")),
                                                   table.find(options.get("--drive-n")));
        const auto driven = resample(drive, begin, end, step);
        const double middle = 0.5 * (driven.front() + *std::max_element(driven.begin(), driven.end(),
            [&](double a, double b) { return std::fabs(a - driven.front()) <
                                             std::fabs(b - driven.front()); }));
        std::vector<double> centred(driven.size());
        for (std::size_t k = 0; k < driven.size(); ++k)
            centred[k] = driven[k] - middle;
        const Crossing crossing = first_crossing(centred, begin, step);
        launch = crossing.time;
        rising = crossing.rising;
    }
    if (!(launch > begin && launch < end))
        throw Error("the launch edge lies outside the run");

    // N-UI pulse from the zeros level, made positive
    const double zeros = values.front();
    const double sign = rising ? 1.0 : -1.0;
    std::vector<double> wide(values.size());
    for (std::size_t k = 0; k < values.size(); ++k)
        wide[k] = sign * (values[k] - zeros);

    const long span = bits * per_ui;
    std::vector<double> rise(values.size(), 0.0);
    for (std::size_t k = 0; k < values.size(); ++k)
        for (long back = static_cast<long>(k); back >= 0; back -= span)
            rise[k] += wide[back];
    std::vector<double> lone(values.size());
    double peak = 0.0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        lone[k] = rise[k] - (static_cast<long>(k) >= per_ui ? rise[k - per_ui] : 0.0);
        peak = std::max(peak, std::fabs(lone[k]));
    }
    if (!(peak > 0.0))
        throw Error("the far end does not move");
    if (std::fabs(lone.back()) > settle_share * peak)
        throw Error("the lone one has not settled within 1 % of its peak by the end of the run");

    std::ofstream output(options.get("--out"));
    if (!output)
        throw Error("cannot write " + options.get("--out"));
    output << " time pulse\n";
    for (std::size_t k = 0; k < lone.size(); ++k)
        output << ' ' << number(begin + k * step - launch) << ' ' << number(lone[k]) << '\n';
    if (!output)
        throw Error("cannot write " + options.get("--out"));

    const auto top = std::max_element(lone.begin(), lone.end());
    return {{"pulse_peak_mv", format_real(1e3 * *top)},
            {"pulse_peak_delay_ps", format_real(1e12 * (begin + (top - lone.begin()) * step - launch))},
            {"pulse_inverted", rising ? "0" : "1"}};
}

// name = value lines of a tool's output
std::map<std::string, double> read_figures(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot read " + path);
    std::map<std::string, double> figures;
    std::string line;
    while (std::getline(input, line)) {
        const auto equals = line.find(" = ");
        if (equals == std::string::npos)
            throw Error(path + ": unparsed line '" + line + "'");
        figures[line.substr(0, equals)] = parse_real(path, line.substr(equals + 3));
    }
    return figures;
}

double figure(const std::map<std::string, double>& figures, const std::string& name,
              const std::string& path)
{
    const auto found = figures.find(name);
    if (found == figures.end())
        throw Error(path + " holds no " + name);
    return found->second;
}

// Aggressor offset that puts the model's aggressor where the lane's was.
// The lane's aggressor starts its bit k on the main tap at k UI from the
// run's time 0, and the lane samples the victim's bit 0 at start +
// (latency + phase) UI; the model samples it at (latency + phase) UI of its
// own time, and starts aggressor bit k at the main tap's even edge plus
// (k + offset) UI.
std::vector<Figure> offset(const Options& options)
{
    const auto lane = read_figures(options.get("--lane"));
    const auto model = read_figures(options.get("--model"));
    const double ui = options.positive("--ui");
    const double start = parse_real("--start", options.get("--start"));
    const double lane_sample = start + ui * (figure(lane, "latency_ui", options.get("--lane")) +
                                             figure(lane, "slicer_phase_ui", options.get("--lane")));
    const double model_sample = ui * (figure(model, "latency_ui", options.get("--model")) +
                                      figure(model, "slicer_phase_ui", options.get("--model")));
    const auto table = model::read_edge_table(options.get("--edges"));
    const auto& rows = table.rows[model::tap_index("zero")];
    if (rows.empty())
        throw Error(options.get("--edges") + " holds no row of the main tap");
    const double shift = lane_sample - model_sample;
    const double result = (-shift - rows.front().even) / ui;
    return {{"aggressor_offset_ui", format_real(result)}};
}

// |model - transistors| / transistors on eye height and width
std::vector<Figure> agreement(const Options& options)
{
    const auto lane = read_figures(options.get("--lane"));
    const auto model = read_figures(options.get("--model"));
    std::vector<Figure> figures;
    for (const auto& [name, stem] : {std::pair<std::string, std::string>{"eye_height_mv", "height"},
                                     {"eye_width_ui", "width"}}) {
        const double transistors = figure(lane, name, options.get("--lane"));
        const double modelled = figure(model, name, options.get("--model"));
        if (!(transistors > 0.0))
            throw Error("the transistor eye is closed, so the model cannot be compared with it");
        figures.push_back({"model_" + name, format_real(modelled)});
        figures.push_back({"model_" + stem + "_error_pct",
                           format_real(100.0 * std::fabs(modelled - transistors) / transistors)});
    }
    return figures;
}

std::vector<Figure> measure_command(const Options& options)
{
    if (options.command == "drive")
        return drive(options);
    if (options.command == "offset")
        return offset(options);
    if (options.command == "agreement")
        return agreement(options);
    return pulse(options);
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("model_inputs", usage_text, argc, argv, parse, measure_command);
}
