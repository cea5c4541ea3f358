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

#include "common/commands.hpp"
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
    "  drive  --base PATH --flipped PATH --pad-p V --pad-n V --step S --after S\n"
    "         --ui S --bits N\n"
    "  pulse  --file PATH --far-p V --far-n V (--drive-p V --drive-n V | --launch S)\n"
    "         --record step|pulse [--bits N] --ui S --step S\n"
    "  offset --lane PATH --model PATH --start S --ui S (--out -)\n"
    "  agreement --lane PATH --model PATH (--out -)\n";

// Shares of the pulse's peak within which it must settle
constexpr double settle_share = 0.01;

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------

const std::map<std::string, std::set<std::string>> allowed{
    {"drive", {"--base", "--flipped", "--pad-p", "--pad-n", "--step", "--after", "--ui", "--bits",
               "--out"}},
    {"pulse", {"--file", "--far-p", "--far-n", "--drive-p", "--drive-n", "--launch", "--record",
               "--bits", "--ui", "--step", "--out"}},
    {"offset", {"--lane", "--model", "--start", "--ui", "--out"}},
    {"agreement", {"--lane", "--model", "--out"}},
};

using Options = tool::CommandOptions;

Options parse(int argc, char** argv)
{
    Options options = tool::parse_command(argc, argv, allowed, {});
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

// One tap's own rising edge at the pads, as two pwl(time) sources for a
// channel deck: half of the base run less the run with that tap's sign
// reversed, held at its value at --after before it, and held on its plateau
// once the first pulse of --bits UI has settled. A step is taken rather than
// the whole pulse, because a pulse that ends a little off its start level
// would build up when the lone one is made from it.
std::vector<Figure> drive(const Options& options)
{
    const auto base = measure::read_wrdata(options.get("--base"), measure::Layout::automatic, {});
    const auto flipped = measure::read_wrdata(options.get("--flipped"), measure::Layout::automatic, {});
    const double step = options.positive("--step");
    const double after = parse_real("--after", options.get("--after"));
    const double ui = options.positive("--ui");
    const double bits = options.positive("--bits");

    std::vector<std::vector<double>> sides;
    double begin = 0.0, end = INFINITY;
    for (const auto* option : {"--pad-p", "--pad-n"}) {
        const Waveform& one = base.find(options.get(option));
        const Waveform& other = flipped.find(options.get(option));
        begin = std::max({begin, one.time.front(), other.time.front()});
        end = std::min({end, one.time.back(), other.time.back()});
    }
    if (!(after > begin && after + step < end))
        throw Error("--after lies outside the runs");
    for (const auto* option : {"--pad-p", "--pad-n"}) {
        const auto a = resample(base.find(options.get(option)), begin, end, step);
        const auto b = resample(flipped.find(options.get(option)), begin, end, step);
        std::vector<double> half(a.size());
        for (std::size_t k = 0; k < a.size(); ++k)
            half[k] = 0.5 * (a[k] - b[k]);
        sides.push_back(half);
    }

    // Launch: the differential crossing the middle of its first step
    const auto first = static_cast<std::size_t>(std::ceil((after - begin) / step));
    std::vector<double> differential(sides[0].size());
    for (std::size_t k = 0; k < differential.size(); ++k)
        differential[k] = sides[0][k] - sides[1][k];
    const double start_level = differential[first];
    double far_level = start_level;
    for (std::size_t k = first; k < differential.size(); ++k)
        if (std::fabs(differential[k] - start_level) > std::fabs(far_level - start_level))
            far_level = differential[k];
    // A tap of 0.33 mA moves the pads by about 8 mV, so a smaller swing is
    // two runs that differ only in their time grids.
    if (!(std::fabs(far_level - start_level) > 1e-3))
        throw Error("the two runs do not differ at the pads");
    std::vector<double> centred(differential.size() - first);
    for (std::size_t k = first; k < differential.size(); ++k)
        centred[k - first] = differential[k] - 0.5 * (start_level + far_level);
    const double launch = first_crossing(centred, begin + first * step, step).time;
    const double cut = launch + (bits - 0.4) * ui;
    if (!(cut < end))
        throw Error("the runs end before the pulse's plateau");
    const auto last = static_cast<std::size_t>(std::floor((cut - begin) / step));

    std::ofstream output(options.get("--out"));
    if (!output)
        throw Error("cannot write " + options.get("--out"));
    output << "* one tap's own rising edge at the pads, written by model_inputs drive\n";
    const char* nodes[2] = {"drive_p", "drive_n"};
    for (int side = 0; side < 2; ++side) {
        output << "b_" << nodes[side] << ' ' << nodes[side] << " 0 v = pwl(time, "
               << number(0.0) << ", " << number(sides[side][first]);
        for (std::size_t k = first; k <= last; ++k)
            output << ", " << number(begin + k * step) << ", " << number(sides[side][k]);
        // pwl(time) carries its last slope on, so the plateau is held
        output << ", " << number(begin + last * step + 1e-6) << ", " << number(sides[side][last])
               << ")\n";
    }
    if (!output)
        throw Error("cannot write " + options.get("--out"));
    return {{"drive_swing_mv", format_real(1e3 * std::fabs(far_level - start_level))},
            {"drive_launch_ps", format_real(1e12 * launch)}};
}

// The far-end response to a lone one of one UI from a channel run driven by
// a step, or by a pulse of N UI whose step is the pulse repeated every N UI.
// The lone one is the step less itself one UI later.
std::vector<Figure> pulse(const Options& options)
{
    const auto table = measure::read_wrdata(options.get("--file"), measure::Layout::automatic, {});
    const double step = options.positive("--step");
    const double ui = options.positive("--ui");
    const std::string record = options.get("--record");
    if (record != "step" && record != "pulse")
        throw UsageError("--record must be step or pulse");
    int bits = 0;
    if (record == "pulse") {
        const double bits_real = options.positive("--bits");
        if (bits_real != std::floor(bits_real) || bits_real > 16)
            throw UsageError("--bits must be a whole number from 1 to 16");
        bits = static_cast<int>(bits_real);
    } else if (options.has("--bits")) {
        throw UsageError("--bits applies to a pulse record only");
    }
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

    std::vector<double> rise(values.size(), 0.0);
    if (record == "step") {
        rise = wide;
    } else {
        const long span = bits * per_ui;
        for (std::size_t k = 0; k < values.size(); ++k)
            for (long back = static_cast<long>(k); back >= 0; back -= span)
                rise[k] += wide[back];
    }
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
// Values stay text until asked for, because lane_model prints error-rate
// estimates such as 2.97e-656 that no double holds.
std::map<std::string, std::string> read_figures(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot read " + path);
    std::map<std::string, std::string> figures;
    std::string line;
    while (std::getline(input, line)) {
        const auto equals = line.find(" = ");
        if (equals == std::string::npos)
            throw Error(path + ": unparsed line '" + line + "'");
        figures[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return figures;
}

double figure(const std::map<std::string, std::string>& figures, const std::string& name,
              const std::string& path)
{
    const auto found = figures.find(name);
    if (found == figures.end())
        throw Error(path + " holds no " + name);
    return parse_real(path + ": " + name, found->second);
}

// Aggressor offset that puts the model's aggressor where the lane's was.
// The lane's aggressor starts its bit k on the main tap at k UI from the
// run's time 0, and the lane samples the victim's bit 0 at start +
// (latency + phase) UI. The model counts both its sample and its aggressor
// from the main tap's even edge e: it samples bit 0 at e + (latency + phase)
// UI and starts aggressor bit k at e + (k + offset) UI, so e drops out.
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
    return {{"aggressor_offset_ui", format_real((model_sample - lane_sample) / ui)}};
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
