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
    "         --bits N --ui S --step S\n";

// Shares of the pulse's peak within which it must settle
constexpr double settle_share = 0.01;

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------

const std::map<std::string, std::set<std::string>> allowed{
    {"drive", {"--base", "--flipped", "--pad-p", "--pad-n", "--step", "--out"}},
    {"pulse", {"--file", "--far-p", "--far-n", "--drive-p", "--drive-n", "--launch", "--bits",
               "--ui", "--step", "--out"}},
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

std::vector<Figure> measure_command(const Options& options)
{
    if (options.command == "drive")
        return drive(options);
    return pulse(options);
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("model_inputs", usage_text, argc, argv, parse, measure_command);
}
