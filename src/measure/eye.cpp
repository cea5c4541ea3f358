// ==============================================================================
// eye.cpp : edge-recovered slicer, eye and folded traces
// ==============================================================================
#include "measure/eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

#include "measure/edges.hpp"

namespace measure {

namespace {

double fraction(double x)
{
    const double result = x - std::floor(x);
    return result >= 1.0 ? 0.0 : result;
}

double open_amount(const Opening& opening, double threshold)
{
    return std::min(opening.lowest_one - threshold, threshold - opening.highest_zero);
}

// zero of the straight line through (x0, y0) and (x1, y1)
double zero_between(double x0, double y0, double x1, double y1)
{
    return x0 + (x1 - x0) * y0 / (y0 - y1);
}

}  // namespace

Opening opening_at(const Waveform& wave, const std::vector<int>& sent, double ui,
                   double start_time, int latency, double phase, std::size_t first_bit,
                   std::size_t bits)
{
    if (first_bit + bits > sent.size())
        throw Error("eye bits run past the sent list");

    Opening opening{std::numeric_limits<double>::infinity(),
                    -std::numeric_limits<double>::infinity()};
    for (std::size_t i = first_bit; i < first_bit + bits; ++i) {
        const double t = start_time + (static_cast<double>(i) + latency + phase) * ui;
        const double v = value_at(wave, t);
        if (sent[i] == 1)
            opening.lowest_one = std::min(opening.lowest_one, v);
        else
            opening.highest_zero = std::max(opening.highest_zero, v);
    }
    if (!std::isfinite(opening.lowest_one) || !std::isfinite(opening.highest_zero))
        throw Error("compared bits hold only one level, so there is no eye");
    return opening;
}

Eye measure_eye(const Waveform& wave, const std::vector<int>& sent,
                const SliceOptions& options, const EyeOptions& eye_options)
{
    check_waveform(wave, "signal");
    check_bits(sent);
    check_slice_options(options);
    if (!(eye_options.step_ui > 0.0 && eye_options.step_ui <= 0.25))
        throw Error("eye scan step must be above 0 and at most 0.25 UI");

    const double ui = options.ui;
    const double start = options.start_time;

    // ---- recovered clock ----
    const double analysis_begin = start + static_cast<double>(options.startup_bits) * ui;
    const Edges edges = edges_between(
        find_edges(wave, options.threshold, eye_options.hysteresis), analysis_begin,
        wave.time.back());
    const ClockFit clock = fit_clock(edges, ui, start);
    const double phase = fraction(clock.phase_ui + 0.5);

    // ---- bits and errors at the slicer phase ----
    SliceOptions aligned = options;
    aligned.phase = phase;
    const SliceResult count = compare_bits(wave, sent, aligned);
    const int latency = count.latency_ui;

    // keep the bits whose whole scan window lies inside the waveform
    const double scan_begin = phase - 0.5;
    const double scan_end = phase + 0.5;
    std::size_t first_bit = count.first_bit;
    std::size_t last_bit = count.first_bit + count.bits_compared;
    auto time_of = [&](std::size_t i, double at) {
        return start + (static_cast<double>(i) + latency + at) * ui;
    };
    while (first_bit < last_bit && !covers(wave, time_of(first_bit, scan_begin)))
        ++first_bit;
    while (last_bit > first_bit && !covers(wave, time_of(last_bit - 1, scan_end)))
        --last_bit;
    const std::size_t bits = last_bit - first_bit;
    if (bits < minimum_alignment_bits)
        throw Error("too few bits cover the whole eye scan");

    // ---- opening scan ----
    // An even step count puts the slicer phase on the centre grid point.
    const std::size_t half_steps = std::max<std::size_t>(
        1, static_cast<std::size_t>(std::lround(0.5 / eye_options.step_ui)));
    const std::size_t steps = 2 * half_steps;
    const std::size_t centre = half_steps;
    const double step = 1.0 / static_cast<double>(steps);
    std::vector<double> phases(steps + 1);
    std::vector<double> amounts(steps + 1);
    for (std::size_t j = 0; j <= steps; ++j) {
        phases[j] = j == centre ? phase : scan_begin + step * static_cast<double>(j);
        const Opening opening =
            opening_at(wave, sent, ui, start, latency, phases[j], first_bit, bits);
        amounts[j] = open_amount(opening, options.threshold);
    }

    // ---- open regions ----
    struct Region {
        std::size_t first;
        std::size_t last;
        double begin;
        double end;
    };
    std::vector<Region> regions;
    for (std::size_t j = 0; j <= steps;) {
        if (amounts[j] <= 0.0) {
            ++j;
            continue;
        }
        std::size_t k = j;
        while (k < steps && amounts[k + 1] > 0.0)
            ++k;
        Region region{j, k, phases[j], phases[k]};
        if (j > 0)
            region.begin = zero_between(phases[j - 1], amounts[j - 1], phases[j], amounts[j]);
        if (k < steps)
            region.end = zero_between(phases[k], amounts[k], phases[k + 1], amounts[k + 1]);
        regions.push_back(region);
        j = k + 1;
    }

    Eye eye;
    eye.clock_phase_ui = clock.phase_ui;
    eye.phase_ui = phase;
    eye.count = count;
    eye.latency_ui = latency;
    eye.first_bit = first_bit;
    eye.bits = bits;

    const Opening at_phase = opening_at(wave, sent, ui, start, latency, phase, first_bit, bits);
    eye.height = at_phase.lowest_one - at_phase.highest_zero;
    eye.height_margin = amounts[centre];
    eye.open = amounts[centre] > 0.0;

    // ---- region holding the phase, else the nearest, the earlier on a tie ----
    const Region* chosen = nullptr;
    double nearest = std::numeric_limits<double>::infinity();
    for (const Region& region : regions) {
        if (region.first <= centre && centre <= region.last) {
            chosen = &region;
            break;
        }
        const double distance = std::max(region.begin - phase, phase - region.end);
        if (distance < nearest) {
            nearest = distance;
            chosen = &region;
        }
    }
    if (chosen) {
        eye.early_ui = phase - chosen->begin;
        eye.late_ui = chosen->end - phase;
        if (eye.open)
            eye.width_ui = chosen->end - chosen->begin;
    } else {
        eye.early_ui = no_open_region_ui;
        eye.late_ui = no_open_region_ui;
    }
    return eye;
}

void write_eye_csv(std::ostream& output, const Waveform& wave, const std::vector<int>& sent,
                   const Eye& eye, const SliceOptions& options)
{
    const double ui = options.ui;
    output << "bit,sent,offset_ui,value_v\n";
    output.precision(9);
    for (std::size_t i = eye.first_bit; i < eye.first_bit + eye.bits; ++i) {
        const double centre =
            options.start_time + (static_cast<double>(i) + eye.latency_ui + eye.phase_ui) * ui;
        const double begin = std::max(centre - ui, wave.time.front());
        const double end = std::min(centre + ui, wave.time.back());

        auto row = [&](double t, double v) {
            output << i << ',' << sent[i] << ',' << (t - centre) / ui << ',' << v << '\n';
        };
        row(begin, value_at(wave, begin));
        const auto first = std::upper_bound(wave.time.begin(), wave.time.end(), begin);
        for (auto it = first; it != wave.time.end() && *it < end; ++it)
            row(*it, wave.value[static_cast<std::size_t>(it - wave.time.begin())]);
        row(end, value_at(wave, end));
    }
    if (!output)
        throw Error("eye CSV write failed");
}

}  // namespace measure
