// ==============================================================================
// edges.cpp : threshold crossings and recovered clock phase
// ==============================================================================
#include "measure/edges.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

double crossing(const Waveform& wave, std::size_t k, double threshold)
{
    const double t0 = wave.time[k];
    const double t1 = wave.time[k + 1];
    const double v0 = wave.value[k];
    const double v1 = wave.value[k + 1];
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0);
}

double wrap_half(double x)
{
    return x - std::floor(x + 0.5);
}

}  // namespace

Edges find_edges(const Waveform& signal, double threshold, double hysteresis)
{
    check_waveform(signal, "signal");
    if (!std::isfinite(threshold) || !(hysteresis >= 0.0) || !std::isfinite(hysteresis))
        throw Error("edge threshold must be finite and hysteresis at least zero");

    const double upper = threshold + hysteresis / 2.0;
    const double lower = threshold - hysteresis / 2.0;
    enum class Side { unknown, low, high } side = Side::unknown;
    double last_up = 0.0;
    double last_down = 0.0;
    Edges edges;

    for (std::size_t k = 0; k < signal.value.size(); ++k) {
        const double v = signal.value[k];
        if (k > 0) {
            const double previous = signal.value[k - 1];
            if (previous <= threshold && v > threshold)
                last_up = crossing(signal, k - 1, threshold);
            if (previous >= threshold && v < threshold)
                last_down = crossing(signal, k - 1, threshold);
        }

        if (side != Side::high && v > upper) {
            if (side == Side::low)
                edges.rising.push_back(last_up);
            side = Side::high;
        } else if (side != Side::low && v < lower) {
            if (side == Side::high)
                edges.falling.push_back(last_down);
            side = Side::low;
        }
    }
    return edges;
}

Edges find_edges(const Waveform& p, const Waveform& n, double hysteresis)
{
    return find_edges(difference(p, n), 0.0, hysteresis);
}

Edges edges_between(const Edges& edges, double begin, double end)
{
    Edges kept;
    for (double t : edges.rising)
        if (t >= begin && t <= end)
            kept.rising.push_back(t);
    for (double t : edges.falling)
        if (t >= begin && t <= end)
            kept.falling.push_back(t);
    return kept;
}

// ------------------------------------------------------------------------------
// Edge CSV
// ------------------------------------------------------------------------------

void write_edge_csv(std::ostream& output, const Edges& edges)
{
    output.precision(12);
    output << "edge,time_s\n";
    for (double t : edges.rising)
        output << "rising," << t << '\n';
    for (double t : edges.falling)
        output << "falling," << t << '\n';
}

Edges parse_edge_csv(std::istream& input, const std::string& source)
{
    std::string line;
    if (!std::getline(input, line) || line != "edge,time_s")
        throw Error(source + ": first line is not 'edge,time_s'");

    Edges edges;
    std::size_t line_number = 1;
    while (std::getline(input, line)) {
        ++line_number;
        const std::string where = source + ":" + std::to_string(line_number);
        if (line.empty())
            continue;
        const auto comma = line.find(',');
        if (comma == std::string::npos)
            throw Error(where + ": expected 'label,time'");
        const std::string label = line.substr(0, comma);
        const std::string text = line.substr(comma + 1);

        std::vector<double>* list = nullptr;
        if (label == "rising")
            list = &edges.rising;
        else if (label == "falling")
            list = &edges.falling;
        else
            throw Error(where + ": edge label '" + label + "' is neither rising nor falling");

        errno = 0;
        char* end = nullptr;
        const double t = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(t))
            throw Error(where + ": unparsable time '" + text + "'");
        if (!list->empty() && t < list->back())
            throw Error(where + ": " + label + " edge times go back");
        list->push_back(t);
    }
    if (input.bad())
        throw Error(source + ": read error");
    return edges;
}

Edges read_edge_csv(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return parse_edge_csv(input, path);
}

ClockFit fit_clock(const Edges& edges, double ui, double start_time)
{
    if (!(ui > 0.0) || !std::isfinite(ui) || !std::isfinite(start_time))
        throw Error("clock fit needs a positive UI and a finite start time");

    std::vector<double> phases;
    for (const auto* group : {&edges.rising, &edges.falling})
        for (double t : *group)
            phases.push_back((t - start_time) / ui);
    if (phases.empty())
        throw Error("no edges to recover a clock from");

    // circular mean over one UI
    double sum_cos = 0.0;
    double sum_sin = 0.0;
    for (double phase : phases) {
        sum_cos += std::cos(2.0 * pi * phase);
        sum_sin += std::sin(2.0 * pi * phase);
    }
    const double resultant = std::hypot(sum_cos, sum_sin) / static_cast<double>(phases.size());
    // Reject edges spread evenly over the UI, since their mean phase is noise.
    if (resultant < 0.2)
        throw Error("edges show no clock at this UI");
    double mean = std::atan2(sum_sin, sum_cos) / (2.0 * pi);
    mean -= std::floor(mean);
    if (mean >= 1.0)
        mean = 0.0;

    ClockFit fit{mean, 0.0, 0.0, phases.size()};
    for (double phase : phases) {
        const double offset = wrap_half(phase - mean);
        fit.early_ui = std::min(fit.early_ui, offset);
        fit.late_ui = std::max(fit.late_ui, offset);
    }
    return fit;
}

}  // namespace measure
