// ==============================================================================
// estimate.cpp : Gaussian error-rate estimates on the model's eye
// ==============================================================================
#include "model/estimate.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "model/inputs.hpp"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

double log10_tail(double x)
{
    // erfc underflows near x = 38, so past x = 20 the asymptotic series
    // phi(x) / x (1 - 1/x^2 + 3/x^4) is used, good to 1e-6 there
    if (x < 20.0)
        return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));
    const double series = 1.0 - 1.0 / (x * x) + 3.0 / std::pow(x, 4);
    const double log_e = -0.5 * x * x - std::log(x * std::sqrt(2.0 * pi)) + std::log(series);
    return log_e / std::log(10.0);
}

SamplePlan plan_from_eye(const measure::Eye& eye, double ui, double start_time, double threshold)
{
    SamplePlan plan;
    plan.ui = ui;
    plan.start_time = start_time;
    plan.latency = eye.latency_ui;
    plan.threshold = threshold;
    plan.first_bit = eye.first_bit;
    plan.bits = eye.bits;
    return plan;
}

double log10_ber(const measure::Waveform& wave, const std::vector<int>& sent,
                 const SamplePlan& plan, double phase, const Impairments& impairments)
{
    if (!(impairments.noise_rms > 0.0) || !(impairments.jitter_rms >= 0.0))
        throw Error("noise must be positive and jitter not negative");
    if (plan.bits == 0 || plan.first_bit + plan.bits > sent.size())
        throw Error("error-rate bits lie outside the sent list");

    const double h = plan.ui / 256.0;
    std::vector<double> terms;
    terms.reserve(plan.bits);
    for (std::size_t i = plan.first_bit; i < plan.first_bit + plan.bits; ++i) {
        const double t =
            plan.start_time + (static_cast<double>(i) + plan.latency + phase) * plan.ui;
        const double v = measure::value_at(wave, t);
        const double slope =
            (measure::value_at(wave, t + h) - measure::value_at(wave, t - h)) / (2.0 * h);
        const double sigma = std::hypot(impairments.noise_rms, slope * impairments.jitter_rms);
        const double margin = sent[i] ? v - plan.threshold : plan.threshold - v;
        terms.push_back(log10_tail(margin / sigma));
    }

    // mean of 10^term without leaving the log domain
    const double largest = *std::max_element(terms.begin(), terms.end());
    double sum = 0.0;
    for (double term : terms)
        sum += std::pow(10.0, term - largest);
    return largest + std::log10(sum / static_cast<double>(terms.size()));
}

Bathtub bathtub(const measure::Waveform& wave, const std::vector<int>& sent,
                const SamplePlan& plan, double centre_phase, const Impairments& impairments,
                double step_ui, double target)
{
    if (!(step_ui > 0.0 && step_ui <= 0.25))
        throw Error("bathtub step must be above 0 and at most 0.25 UI");
    if (!(target > 0.0 && target < 0.5))
        throw Error("target error rate must lie between 0 and 0.5");

    const long half = static_cast<long>(std::lround(0.5 / step_ui));
    const double step = 0.5 / static_cast<double>(half);
    Bathtub tub;
    for (long j = -half; j <= half; ++j) {
        const double phase = centre_phase + step * static_cast<double>(j);
        tub.phase_ui.push_back(phase);
        tub.log10_ber.push_back(log10_ber(wave, sent, plan, phase, impairments));
    }

    // walk out from the centre to the first point above the target on each side
    const double limit = std::log10(target);
    const std::size_t centre = static_cast<std::size_t>(half);
    if (tub.log10_ber[centre] > limit)
        return tub;
    auto crossing = [&](std::size_t inside, std::size_t outside) {
        const double a = tub.log10_ber[inside];
        const double b = tub.log10_ber[outside];
        const double x = (limit - a) / (b - a);
        return tub.phase_ui[inside] + x * (tub.phase_ui[outside] - tub.phase_ui[inside]);
    };
    std::size_t low = centre;
    while (low > 0 && tub.log10_ber[low - 1] <= limit)
        --low;
    std::size_t high = centre;
    while (high + 1 < tub.phase_ui.size() && tub.log10_ber[high + 1] <= limit)
        ++high;
    const double begin = low > 0 ? crossing(low, low - 1) : tub.phase_ui.front();
    const double end = high + 1 < tub.phase_ui.size() ? crossing(high, high + 1) : tub.phase_ui.back();
    tub.width_ui = end - begin;
    return tub;
}

}  // namespace model
