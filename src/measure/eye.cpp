// ==============================================================================
// eye.cpp : eye height, width and folded traces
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

double wrap_half(double x)
{
    return x - std::floor(x + 0.5);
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
    const double reference = fraction(clock.phase_ui + 0.5);

    // ---- alignment at the reference phase ----
    SliceOptions aligned = options;
    aligned.phase = reference;
    const SliceResult slice = compare_bits(wave, sent, aligned);
    const int latency = slice.latency_ui;

    // keep the bits whose whole scan window lies inside the waveform
    const double scan_begin = reference - 0.5;
    const double scan_end = reference + 0.5;
    std::size_t first_bit = slice.first_bit;
    std::size_t last_bit = slice.first_bit + slice.bits_compared;
    auto time_of = [&](std::size_t i, double phase) {
        return start + (static_cast<double>(i) + latency + phase) * ui;
    };
    while (first_bit < last_bit && !covers(wave, time_of(first_bit, scan_begin)))
        ++first_bit;
    while (last_bit > first_bit && !covers(wave, time_of(last_bit - 1, scan_end)))
        --last_bit;
    const std::size_t bits = last_bit - first_bit;
    if (bits < minimum_alignment_bits)
        throw Error("too few bits cover the whole eye scan");

    // ---- opening scan ----
    const std::size_t steps = static_cast<std::size_t>(std::lround(1.0 / eye_options.step_ui));
    const double step = 1.0 / static_cast<double>(steps);
    std::vector<double> phases(steps + 1);
    std::vector<double> amounts(steps + 1);
    std::vector<double> heights(steps + 1);
    for (std::size_t j = 0; j <= steps; ++j) {
        phases[j] = scan_begin + step * static_cast<double>(j);
        const Opening opening =
            opening_at(wave, sent, ui, start, latency, phases[j], first_bit, bits);
        amounts[j] = open_amount(opening, options.threshold);
        heights[j] = opening.lowest_one - opening.highest_zero;
    }

    // ---- widest open region ----
    std::size_t best_begin = 0;
    std::size_t best_length = 0;
    for (std::size_t j = 0; j <= steps;) {
        if (amounts[j] <= 0.0) {
            ++j;
            continue;
        }
        std::size_t k = j;
        while (k <= steps && amounts[k] > 0.0)
            ++k;
        if (k - j > best_length) {
            best_begin = j;
            best_length = k - j;
        }
        j = k;
    }

    Eye eye;
    eye.clock_phase_ui = clock.phase_ui;
    double centre = 0.0;
    if (best_length == 0) {
        // closed at the threshold: sample where the inner opening is largest
        const auto tallest = std::max_element(heights.begin(), heights.end());
        centre = phases[static_cast<std::size_t>(tallest - heights.begin())];
    } else {
        const std::size_t last = best_begin + best_length - 1;
        double open_begin = phases[best_begin];
        double open_end = phases[last];
        if (best_begin > 0)
            open_begin = zero_between(phases[best_begin - 1], amounts[best_begin - 1],
                                      phases[best_begin], amounts[best_begin]);
        if (last < steps)
            open_end = zero_between(phases[last], amounts[last], phases[last + 1],
                                    amounts[last + 1]);
        centre = 0.5 * (open_begin + open_end);
        eye.width_ui = open_end - open_begin;
        eye.early_ui = centre - open_begin;
        eye.late_ui = open_end - centre;
    }

    const Opening at_centre = opening_at(wave, sent, ui, start, latency, centre, first_bit, bits);
    eye.height = at_centre.lowest_one - at_centre.highest_zero;
    eye.phase_ui = fraction(centre);
    eye.latency_ui = latency + static_cast<int>(std::lround(centre - eye.phase_ui));
    eye.first_bit = first_bit;
    eye.bits = bits;
    return eye;
}

Margins sampling_margins(const Eye& eye, double phase_ui)
{
    const double offset = wrap_half(phase_ui - eye.phase_ui);
    return Margins{eye.early_ui + offset, eye.late_ui - offset};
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
