// ==============================================================================
// link.cpp : far-end waveform of the lane, bit by bit
// ==============================================================================
#include "model/link.hpp"

#include <algorithm>
#include <cmath>
#include <map>

#include "measure/prbs.hpp"
#include "measure/slicer.hpp"

namespace model {

namespace {

// One contributor to the far end: a step response and its signed transitions
struct Source {
    const StepResponse* step = nullptr;
    double weight = 0.0;
    std::vector<double> edge_times;
    std::vector<int> deltas;    // +1 for a rise, -1 for a fall
};

void add_transitions(Source& source, const std::vector<int>& bits,
                     const std::vector<double>& starts)
{
    int previous = 0;
    for (std::size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] != previous) {
            source.edge_times.push_back(starts[k]);
            source.deltas.push_back(bits[k] - previous);
        }
        previous = bits[k];
    }
}

// Adds every transition of a source to the uniform grid t0 + n dt. The step
// response is sampled once for each position of an edge between two grid
// points, since a tap has only its even and odd positions.
void accumulate(const Source& source, double t0, double dt, std::vector<double>& values)
{
    const StepResponse& step = *source.step;
    const double begin = step.wave.time.front();
    const double end = step.wave.time.back();
    const long count = static_cast<long>(values.size());
    std::vector<double> settled(values.size() + 1, 0.0);

    struct Samples {
        long first = 0;
        std::vector<double> values;
    };
    std::map<long long, Samples> sampled;

    for (std::size_t e = 0; e < source.edge_times.size(); ++e) {
        const double amount = source.weight * source.deltas[e];
        const double position = (source.edge_times[e] - t0) / dt;
        const long base = static_cast<long>(std::floor(position));
        const double fraction = position - static_cast<double>(base);

        // sample i of this edge lies at step time (i - fraction) dt
        const long long key = std::llround(fraction * 1e9);
        auto found = sampled.find(key);
        if (found == sampled.end()) {
            Samples samples;
            samples.first = static_cast<long>(std::ceil(begin / dt + fraction));
            const long last = static_cast<long>(std::floor(end / dt + fraction));
            for (long i = samples.first; i <= last; ++i)
                samples.values.push_back(
                    step_at(step, (static_cast<double>(i) - fraction) * dt));
            found = sampled.emplace(key, std::move(samples)).first;
        }
        const Samples& samples = found->second;

        long n = base + samples.first;
        for (double value : samples.values) {
            if (n >= count)
                break;
            if (n >= 0)
                values[static_cast<std::size_t>(n)] += amount * value;
            ++n;
        }
        settled[static_cast<std::size_t>(std::clamp(n, 0L, count))] += amount * step.final_value;
    }

    double running = 0.0;
    for (std::size_t n = 0; n < values.size(); ++n) {
        running += settled[n];
        values[n] += running;
    }
}

}  // namespace

// ------------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------------

StepResponse step_from_pulse(const Pulse& pulse, double ui)
{
    if (!(ui > 0.0))
        throw Error("UI must be positive");
    const measure::Waveform& p = pulse.wave;
    measure::check_waveform(p, pulse.source);
    const double begin = p.time.front();
    const double end = p.time.back();

    // s at every pulse sample time shifted by whole UIs, as (time, value)
    std::vector<std::pair<double, double>> points;
    for (double sample : p.time) {
        const long lowest = static_cast<long>(std::ceil((begin - sample) / ui));
        const long highest = static_cast<long>(std::floor((end - sample) / ui));
        double sum = 0.0;
        for (long m = lowest; m <= highest; ++m) {
            const double t = sample + static_cast<double>(m) * ui;
            if (t < begin || t > end)
                continue;
            sum += measure::value_at(p, t);
            if (m >= 0)
                points.emplace_back(sample + static_cast<double>(m) * ui, sum);
        }
    }
    std::sort(points.begin(), points.end());

    StepResponse step;
    for (const auto& [t, v] : points) {
        if (!step.wave.time.empty() && t - step.wave.time.back() < 1e-18)
            continue;
        step.wave.time.push_back(t);
        step.wave.value.push_back(v);
    }
    step.final_value = step.wave.value.back();
    return step;
}

double step_at(const StepResponse& step, double t)
{
    if (t < step.wave.time.front())
        return 0.0;
    if (t > step.wave.time.back())
        return step.final_value;
    return measure::value_at(step.wave, t);
}

// ------------------------------------------------------------------------------
// Link
// ------------------------------------------------------------------------------

TapDrive tap_drive(const LinkInputs& inputs, const Codes& codes, std::size_t tap)
{
    const TapCode& code = codes.taps.at(tap);
    TapDrive drive;
    if (code.magnitude == 0)
        return drive;

    const auto& pulses = inputs.pulses[tap];
    const double sign = code.sign ? -1.0 : 1.0;
    drive.used = true;
    if (pulses.count(code.magnitude)) {
        drive.pulse_magnitude = code.magnitude;
        drive.weight = sign;
    } else if (pulses.count(full_scale_magnitude)) {
        drive.pulse_magnitude = full_scale_magnitude;
        drive.weight = sign * code.magnitude / static_cast<double>(full_scale_magnitude);
        drive.scaled = true;
    } else {
        throw Error(std::string("tap ") + tap_names[tap] + " has no pulse at magnitude " +
                    std::to_string(code.magnitude) + " nor at full scale");
    }
    return drive;
}

double termination_scale(const LinkInputs& inputs, int trim_code)
{
    auto launched = [](double ohms) { return ohms * line_ohms / (ohms + line_ohms); };
    return launched(termination_at(inputs.termination, trim_code)) /
           launched(termination_at(inputs.termination, inputs.pulse_trim));
}

FarEnd far_end(const LinkInputs& inputs, const Codes& codes, const std::vector<int>& bits,
               const LinkOptions& options)
{
    check_codes(codes);
    measure::check_bits(bits);
    if (bits.empty())
        throw Error("no bits to send");
    if (options.points_per_ui < 4)
        throw Error("at least 4 points a UI are needed");
    const double ui = inputs.ui;

    FarEnd result;
    result.edges = place_edges(inputs.edges, codes, ui);
    result.start_time = result.edges.taps[result.edges.reference]->even;
    result.termination_ohms = termination_at(inputs.termination, codes.trim);
    result.termination_scale = termination_scale(inputs, codes.trim);

    // ---- taps ----
    std::vector<StepResponse> steps;
    steps.reserve(tap_count + 1);
    std::vector<Source> sources;
    for (std::size_t j = 0; j < tap_count; ++j) {
        result.taps[j] = tap_drive(inputs, codes, j);
        const TapDrive& drive = result.taps[j];
        if (!drive.used)
            continue;
        const Pulse& pulse = inputs.pulses[j].at(drive.pulse_magnitude);
        steps.push_back(step_from_pulse(pulse, ui));
        result.memory = std::max(result.memory, pulse.wave.time.back());

        const TapEdges& edges = *result.edges.taps[j];
        std::vector<double> starts(bits.size());
        for (std::size_t k = 0; k < bits.size(); ++k)
            starts[k] = static_cast<double>(k - k % 2) * ui + (k % 2 ? edges.odd : edges.even);
        Source source{&steps.back(), drive.weight * result.termination_scale, {}, {}};
        add_transitions(source, bits, starts);
        sources.push_back(source);
    }

    // ---- aggressors ----
    if (!options.aggressors.empty()) {
        if (!inputs.aggressor)
            throw Error("aggressors asked for, but no aggressor coupling was given");
        steps.push_back(step_from_pulse(*inputs.aggressor, ui));
        result.memory = std::max(result.memory, inputs.aggressor->wave.time.back());
        for (const Aggressor& aggressor : options.aggressors) {
            const std::vector<int> aggressor_bits = measure::prbs7(aggressor.seed, bits.size());
            std::vector<double> starts(bits.size());
            for (std::size_t k = 0; k < bits.size(); ++k)
                starts[k] = result.start_time + (static_cast<double>(k) + aggressor.offset_ui) * ui;
            Source source{&steps.back(), 1.0, {}, {}};
            add_transitions(source, aggressor_bits, starts);
            sources.push_back(source);
        }
    }

    // ---- grid ----
    const double dt = ui / options.points_per_ui;
    double first_edge = result.start_time;
    for (const auto& edges : result.edges.taps)
        if (edges)
            first_edge = std::min(first_edge, edges->even);
    double earliest_response = 0.0;
    for (const StepResponse& step : steps)
        earliest_response = std::min(earliest_response, step.wave.time.front());
    const double t0 = first_edge - ui + earliest_response;
    const double t_end = result.start_time + (static_cast<double>(bits.size()) + 2.0) * ui +
                         result.memory;
    const std::size_t count = static_cast<std::size_t>(std::ceil((t_end - t0) / dt)) + 1;

    // ---- sum, from the zeros level ----
    std::vector<double> values(count, 0.0);
    double zeros = 0.0;
    for (const Source& source : sources) {
        accumulate(source, t0, dt, values);
        zeros -= 0.5 * source.weight * source.step->final_value;
    }

    result.wave.time.resize(count);
    result.wave.value.resize(count);
    for (std::size_t n = 0; n < count; ++n) {
        result.wave.time[n] = t0 + static_cast<double>(n) * dt;
        result.wave.value[n] = zeros + values[n];
    }
    return result;
}

}  // namespace model
