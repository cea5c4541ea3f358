// ==============================================================================
// main.cpp : lane_model, far-end eye and error-rate estimates
// ==============================================================================
#include <algorithm>
#include <array>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

#include "common/tool.hpp"
#include "measure/eye.hpp"
#include "measure/prbs.hpp"
#include "measure/slicer.hpp"
#include "model/estimate.hpp"
#include "model/link.hpp"
#include "model/tap_timing.hpp"

namespace {

using measure::Error;
using tool::Figure;
using tool::UsageError;
using tool::format_real;
using tool::parse_real;

const char* const usage_text =
    "usage: lane_model --pulse TAP[@MAGNITUDE]=PATH ... --pulse-trim N\n"
    "                  --edges PATH --termination PATH\n"
    "                  [--aggressor PATH] [--aggressors N] [--aggressor-offset UI]\n"
    "                  --tap TAP=SIGN,MAGNITUDE (all five) --dcc-i N --dcc-q N --trim N\n"
    "                  [--ui S] [--seed N] [--startup N] [--bits N] [--points N]\n"
    "                  [--eye-csv PATH] [--bathtub-csv PATH] [--wave PATH]\n";

// Seeds of the first and second aggressor. The first is the lane bench's own
// aggressor, the victim's PRBS7 (seed 0x7F) 81 bits on. The second starts 40
// bits on, so the three patterns lie at least 40 bits apart; seed 0x5A would
// have been the first aggressor one bit late.
constexpr unsigned aggressor_seeds[] = {0x35, 0x2C};

struct PulseSpec {
    std::size_t tap = 0;
    int magnitude = model::full_scale_magnitude;
    std::string path;
};

struct Options {
    std::vector<PulseSpec> pulses;
    std::optional<int> pulse_trim;
    std::string edges_path;
    std::string termination_path;
    std::string aggressor_path;
    int aggressors = 1;
    double aggressor_offset_ui = 0.0;
    std::array<bool, model::tap_count> tap_given{};
    model::Codes codes;
    std::optional<int> dcc_i, dcc_q, trim;
    double ui = 100e-12;
    unsigned seed = 0x7F;
    std::size_t bits = 4 * 127;
    std::optional<std::size_t> startup;   // bits sent ahead of the compared ones
    int points = 64;
    std::string eye_csv;
    std::string bathtub_csv;
    std::string wave_path;
};

// ------------------------------------------------------------------------------
// Parsing
// ------------------------------------------------------------------------------

long parse_integer(const std::string& option, const std::string& text, int base = 10)
{
    errno = 0;
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, base);
    if (text.empty() || end == text.c_str() || *end != '\0' || errno == ERANGE)
        throw UsageError(option + ": '" + text + "' is not an integer");
    return value;
}

int parse_bounded(const std::string& option, const std::string& text, long low, long high)
{
    const long value = parse_integer(option, text);
    if (value < low || value > high)
        throw UsageError(option + ": must be " + std::to_string(low) + " to " +
                         std::to_string(high));
    return static_cast<int>(value);
}

std::size_t tap_of(const std::string& option, const std::string& name)
{
    try {
        return model::tap_index(name);
    } catch (const Error& error) {
        throw UsageError(option + ": " + error.what());
    }
}

PulseSpec parse_pulse(const std::string& option, const std::string& text)
{
    const auto equals = text.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == text.size())
        throw UsageError(option + ": expected TAP=PATH or TAP@MAGNITUDE=PATH");
    const std::string key = text.substr(0, equals);
    PulseSpec spec;
    spec.path = text.substr(equals + 1);
    const auto at = key.find('@');
    spec.tap = tap_of(option, key.substr(0, at));
    if (at != std::string::npos)
        spec.magnitude = parse_bounded(option, key.substr(at + 1), 1, model::full_scale_magnitude);
    return spec;
}

Options parse_arguments(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; ++k) {
        const std::string option = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc)
                throw UsageError(option + " needs a value");
            return argv[++k];
        };

        if (option == "--help") {
            std::cout << usage_text;
            std::exit(0);
        } else if (option == "--pulse") {
            options.pulses.push_back(parse_pulse(option, value()));
        } else if (option == "--pulse-trim") {
            options.pulse_trim = parse_bounded(option, value(), 0, model::trim_code_count - 1);
        } else if (option == "--edges") {
            options.edges_path = value();
        } else if (option == "--termination") {
            options.termination_path = value();
        } else if (option == "--aggressor") {
            options.aggressor_path = value();
        } else if (option == "--aggressors") {
            options.aggressors = parse_bounded(option, value(), 0, 2);
        } else if (option == "--aggressor-offset") {
            options.aggressor_offset_ui = parse_real(option, value());
        } else if (option == "--tap") {
            const std::string text = value();
            const auto equals = text.find('=');
            const auto comma = text.find(',');
            if (equals == std::string::npos || comma == std::string::npos || comma < equals)
                throw UsageError(option + ": expected TAP=SIGN,MAGNITUDE");
            const std::size_t tap = tap_of(option, text.substr(0, equals));
            if (options.tap_given[tap])
                throw UsageError(option + ": tap " + model::tap_names[tap] + " given twice");
            options.tap_given[tap] = true;
            options.codes.taps[tap].sign =
                parse_bounded(option, text.substr(equals + 1, comma - equals - 1), 0, 1);
            options.codes.taps[tap].magnitude =
                parse_bounded(option, text.substr(comma + 1), 0, model::full_scale_magnitude);
        } else if (option == "--dcc-i") {
            options.dcc_i = parse_bounded(option, value(), 0, model::dcc_code_count - 1);
        } else if (option == "--dcc-q") {
            options.dcc_q = parse_bounded(option, value(), 0, model::dcc_code_count - 1);
        } else if (option == "--trim") {
            options.trim = parse_bounded(option, value(), 0, model::trim_code_count - 1);
        } else if (option == "--ui") {
            options.ui = parse_real(option, value());
        } else if (option == "--seed") {
            const std::string text = value();
            const bool hex = text.rfind("0x", 0) == 0;
            const long seed = parse_integer(option, hex ? text.substr(2) : text, hex ? 16 : 10);
            if (seed < 1 || seed > 127)
                throw UsageError(option + ": must be 1 to 127");
            options.seed = static_cast<unsigned>(seed);
        } else if (option == "--startup") {
            options.startup = static_cast<std::size_t>(parse_bounded(option, value(), 16, 100000));
        } else if (option == "--bits") {
            options.bits = static_cast<std::size_t>(parse_bounded(option, value(), 16, 1000000));
        } else if (option == "--points") {
            options.points = parse_bounded(option, value(), 4, 1024);
        } else if (option == "--eye-csv") {
            options.eye_csv = value();
        } else if (option == "--bathtub-csv") {
            options.bathtub_csv = value();
        } else if (option == "--wave") {
            options.wave_path = value();
        } else {
            throw UsageError("unknown option " + option);
        }
    }

    // ---- consistency ----
    if (options.pulses.empty())
        throw UsageError("no --pulse given");
    if (!options.pulse_trim)
        throw UsageError("no --pulse-trim given");
    if (options.edges_path.empty() || options.termination_path.empty())
        throw UsageError("--edges and --termination are both needed");
    for (std::size_t j = 0; j < model::tap_count; ++j)
        if (!options.tap_given[j])
            throw UsageError(std::string("no --tap for ") + model::tap_names[j]);
    if (!options.dcc_i || !options.dcc_q || !options.trim)
        throw UsageError("--dcc-i, --dcc-q and --trim are all needed");
    if (options.aggressors > 0 && options.aggressor_path.empty())
        throw UsageError("--aggressor is needed, or --aggressors 0");
    if (options.aggressors == 0 && !options.aggressor_path.empty())
        throw UsageError("--aggressor given with --aggressors 0");
    if (!(options.ui > 0.0))
        throw UsageError("--ui must be positive");
    options.codes.dcc_i = *options.dcc_i;
    options.codes.dcc_q = *options.dcc_q;
    options.codes.trim = *options.trim;
    return options;
}

// ------------------------------------------------------------------------------
// Model run
// ------------------------------------------------------------------------------

std::string scientific(double log10_value)
{
    const double exponent = std::floor(log10_value);
    char text[64];
    std::snprintf(text, sizeof text, "%.2fe%+.0f", std::pow(10.0, log10_value - exponent),
                  exponent);
    return text;
}

std::vector<Figure> run_model(const Options& options)
{
    // ---- inputs ----
    model::LinkInputs inputs;
    inputs.ui = options.ui;
    inputs.pulse_trim = *options.pulse_trim;
    for (const PulseSpec& spec : options.pulses)
        if (!inputs.pulses[spec.tap].emplace(spec.magnitude, model::read_pulse(spec.path)).second)
            throw UsageError(std::string("--pulse: tap ") + model::tap_names[spec.tap] +
                             " magnitude " + std::to_string(spec.magnitude) + " given twice");
    inputs.edges = model::read_edge_table(options.edges_path);
    inputs.termination = model::read_termination_table(options.termination_path);
    if (!options.aggressor_path.empty())
        inputs.aggressor = model::read_pulse(options.aggressor_path);

    model::LinkOptions link;
    link.points_per_ui = options.points;
    for (int a = 0; a < options.aggressors; ++a)
        link.aggressors.push_back(model::Aggressor{aggressor_seeds[a], options.aggressor_offset_ui});

    // ---- far end ----
    // Start-up covers the longest pulse record, so every compared bit sees
    // the whole channel memory, unless the caller sets it to match a
    // transistor run's window (at least 16 bits, 1.6 ns of history).
    double memory = 0.0;
    for (const auto& pulses : inputs.pulses)
        for (const auto& entry : pulses)
            memory = std::max(memory, entry.second.wave.time.back());
    if (inputs.aggressor)
        memory = std::max(memory, inputs.aggressor->wave.time.back());
    const std::size_t startup = options.startup
        ? *options.startup
        : static_cast<std::size_t>(std::ceil(memory / options.ui)) + 4;
    const std::vector<int> sent = measure::prbs7(options.seed, startup + options.bits);
    const model::FarEnd far = model::far_end(inputs, options.codes, sent, link);

    // ---- eye ----
    measure::SliceOptions slice;
    slice.ui = options.ui;
    slice.start_time = far.start_time;
    slice.startup_bits = startup;
    slice.bits = options.bits;
    const measure::Eye eye = measure::measure_eye(far.wave, sent, slice);

    // ---- estimates ----
    const model::Impairments impairments;
    const model::SamplePlan plan = model::plan_from_eye(eye, options.ui, far.start_time, 0.0);
    const model::Bathtub tub =
        model::bathtub(far.wave, sent, plan, eye.phase_ui, impairments);
    const double centre = tub.log10_ber[tub.log10_ber.size() / 2];

    // ---- timing ----
    const std::optional<model::Spacing> spacing = model::adjacent_spacing(far.edges);

    std::vector<Figure> figures = {
        {"bits_simulated", std::to_string(sent.size())},
        {"startup_bits", std::to_string(startup)},
        {"bits_compared", std::to_string(eye.count.bits_compared)},
        {"bit_errors", std::to_string(eye.count.bit_errors)},
        {"latency_ui", std::to_string(eye.latency_ui)},
        {"slicer_phase_ui", format_real(eye.phase_ui)},
        {"eye_height_mv", format_real(eye.height * 1e3)},
        {"eye_width_ui", format_real(eye.width_ui)},
        {"margin_height_mv", format_real(eye.height_margin * 1e3)},
        {"margin_early_ui", format_real(eye.early_ui)},
        {"margin_late_ui", format_real(eye.late_ui)},
        {"tap_spacing_pairs", std::to_string(spacing ? spacing->pairs : 0)},
    };
    if (spacing) {
        figures.push_back({"tap_spacing_min_ps", format_real(spacing->smallest * 1e12)});
        figures.push_back({"tap_spacing_max_ps", format_real(spacing->largest * 1e12)});
    }
    // Duty balance is read on the tap that each pair's true phase selects
    // (zero on I, ph on Q, else mh on Qb), among those the table covers.
    const std::vector<std::pair<std::string, std::vector<std::size_t>>> balance_taps = {
        {"balanced_dcc_i", {2}}, {"balanced_dcc_q", {3, 1}}};
    for (const auto& [name, taps] : balance_taps)
        for (std::size_t j : taps)
            if (!inputs.edges.rows[j].empty()) {
                figures.push_back(
                    {name, std::to_string(model::balanced_code(inputs.edges, j, options.ui).code)});
                break;
            }
    figures.push_back({"termination_ohms", format_real(far.termination_ohms)});
    figures.push_back({"termination_scale", format_real(far.termination_scale)});
    for (std::size_t j = 0; j < model::tap_count; ++j)
        if (far.taps[j].used)
            figures.push_back({std::string("pulse_scaled_") + model::tap_names[j],
                               far.taps[j].scaled ? "1" : "0"});
    figures.push_back({"aggressors", std::to_string(options.aggressors)});
    figures.push_back({"noise_rms_mv", format_real(impairments.noise_rms * 1e3)});
    figures.push_back({"jitter_rms_ps", format_real(impairments.jitter_rms * 1e12)});
    figures.push_back({"target_ber", format_real(model::target_ber)});
    figures.push_back({"log10_ber_centre_estimate", format_real(centre)});
    figures.push_back({"ber_centre_estimate", scientific(centre)});
    figures.push_back({"eye_width_estimate_ui", format_real(tub.width_ui)});

    // ---- files ----
    if (!options.eye_csv.empty()) {
        std::ofstream output(options.eye_csv);
        if (!output)
            throw Error(options.eye_csv + ": cannot write");
        measure::write_eye_csv(output, far.wave, sent, eye, slice);
    }
    if (!options.bathtub_csv.empty()) {
        std::ofstream output(options.bathtub_csv);
        output << "phase_ui,log10_ber_estimate\n";
        output.precision(9);
        for (std::size_t k = 0; k < tub.phase_ui.size(); ++k)
            output << tub.phase_ui[k] << ',' << tub.log10_ber[k] << '\n';
        if (!output)
            throw Error(options.bathtub_csv + ": write failed");
    }
    if (!options.wave_path.empty()) {
        std::ofstream output(options.wave_path);
        output << " time far_end\n";
        char cell[64];
        for (std::size_t n = 0; n < far.wave.time.size(); ++n) {
            std::snprintf(cell, sizeof cell, " %.9e %.9e\n", far.wave.time[n], far.wave.value[n]);
            output << cell;
        }
        if (!output)
            throw Error(options.wave_path + ": write failed");
    }
    return figures;
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("lane_model", usage_text, argc, argv, parse_arguments, run_model);
}
