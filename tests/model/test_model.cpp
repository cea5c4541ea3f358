// ==============================================================================
// test_model.cpp : known-answer tests of the link model
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "measure/prbs.hpp"
#include "model/estimate.hpp"
#include "model/inputs.hpp"
#include "model/link.hpp"
#include "model/tap_timing.hpp"
#include "pulses.hpp"
#include "runner.hpp"

using namespace model;
using testing::Runner;
using testing::model_ui;

namespace {

const double ui = model_ui;
const double delay = 300e-12;

EdgeTable edge_table(const std::string& text)
{
    std::istringstream input(text);
    return parse_edge_table(input, "edges");
}

TerminationTable termination_table(const std::string& text)
{
    std::istringstream input(text);
    return parse_termination_table(input, "termination");
}

LinkInputs ideal_inputs()
{
    LinkInputs inputs;
    inputs.ui = ui;
    inputs.pulse_trim = 8;
    inputs.edges = edge_table(testing::ideal_edge_table());
    inputs.termination = termination_table(testing::flat_termination_table());
    return inputs;
}

Codes only(std::size_t tap, int sign, int magnitude)
{
    Codes codes;
    codes.dcc_i = 32;
    codes.dcc_q = 32;
    codes.trim = 8;
    codes.taps[tap] = TapCode{sign, magnitude};
    return codes;
}

std::vector<int> lone_one(std::size_t count, std::size_t at)
{
    std::vector<int> bits(count, 0);
    bits[at] = 1;
    return bits;
}

// Largest difference of the far end, less its zeros level, from the expected
// wave over [begin, end], on the model's own grid
template <class Expected>
double largest_error(const FarEnd& far, double zeros, double begin, double end, Expected expected)
{
    double largest = 0.0;
    for (std::size_t n = 0; n < far.wave.time.size(); ++n) {
        const double t = far.wave.time[n];
        if (t < begin || t > end)
            continue;
        largest = std::max(largest, std::fabs(far.wave.value[n] - zeros - expected(t)));
    }
    return largest;
}

double pulse_value(const measure::Waveform& pulse, double t)
{
    return measure::covers(pulse, t) ? measure::value_at(pulse, t) : 0.0;
}

// ------------------------------------------------------------------------------
// Step and pulse
// ------------------------------------------------------------------------------

void test_step(Runner& runner)
{
    runner.run("step of the ideal channel", [&] {
        const Pulse pulse = make_pulse(testing::rectangle_pulse(0.2, delay, 10e-12), "rectangle");
        const StepResponse step = step_from_pulse(pulse, ui);
        runner.near(step_at(step, delay - 20e-12), 0.0, 1e-12, "step zero before the edge");
        runner.near(step_at(step, delay), 0.1, 1e-12, "step half way at the edge");
        runner.near(step_at(step, delay + 2.5 * ui), 0.2, 1e-12, "step settled, no ripple");
        runner.near(step.final_value, 0.2, 1e-12, "step final value");

        LinkInputs inputs = ideal_inputs();
        inputs.pulses[2].emplace(15, pulse);
        const std::vector<int> bits = {0, 0, 0, 1, 1, 1, 1, 1, 1, 1};
        const FarEnd far = far_end(inputs, only(2, 0, 15), bits, LinkOptions{});
        const double edge = far.start_time + 3 * ui + delay;
        runner.near(measure::value_at(far.wave, edge - 0.5 * ui), -0.1, 1e-9, "zeros at -A/2");
        runner.near(measure::value_at(far.wave, edge), 0.0, 1e-9, "step crosses at its edge");
        runner.near(measure::value_at(far.wave, edge + 0.5 * ui), 0.1, 1e-9, "ones at +A/2");
        runner.near(measure::value_at(far.wave, edge + 4.5 * ui), 0.1, 1e-9, "ones held");
    });
}

void test_pulse(Runner& runner)
{
    // asymmetric pulse with an undershoot, so a swapped time or sign shows
    const measure::Waveform shape = testing::corners(
        {-ui, delay, delay + 0.7 * ui, delay + 1.6 * ui, delay + 3 * ui, delay + 5 * ui},
        {0.0, 0.0, 0.3, 0.08, -0.02, 0.0});
    const Pulse pulse = make_pulse(shape, "shape");
    const std::vector<int> bits = lone_one(24, 9);

    runner.run("lone one reproduces its pulse", [&] {
        LinkInputs inputs = ideal_inputs();
        inputs.pulses[2].emplace(15, pulse);
        const FarEnd far = far_end(inputs, only(2, 0, 15), bits, LinkOptions{});
        const double launch = far.start_time + 9 * ui;
        const double zeros = measure::value_at(far.wave, launch);
        const double error = largest_error(far, zeros, launch - ui, launch + 8 * ui,
                                           [&](double t) { return pulse_value(shape, t - launch); });
        runner.near(error, 0.0, 1e-9, "lone one minus zeros level equals the pulse");
        runner.check(!far.taps[2].scaled, "full-scale pulse used as it is");
    });

    runner.run("lone one at magnitude 9 is scaled and negated", [&] {
        LinkInputs inputs = ideal_inputs();
        inputs.pulses[2].emplace(15, pulse);
        const FarEnd far = far_end(inputs, only(2, 1, 9), bits, LinkOptions{});
        const double launch = far.start_time + 9 * ui;
        const double zeros = measure::value_at(far.wave, launch);
        const double error =
            largest_error(far, zeros, launch - ui, launch + 8 * ui,
                          [&](double t) { return -0.6 * pulse_value(shape, t - launch); });
        runner.near(error, 0.0, 1e-9, "negative tap at 9/15 of full scale");
        runner.check(far.taps[2].scaled, "scaled pulse flagged");
    });

    runner.run("pulse at the code in use is preferred", [&] {
        LinkInputs inputs = ideal_inputs();
        inputs.pulses[2].emplace(15, pulse);
        inputs.pulses[2].emplace(9, make_pulse(testing::rectangle_pulse(0.1, delay, 10e-12), "nine"));
        const FarEnd far = far_end(inputs, only(2, 0, 9), bits, LinkOptions{});
        const double launch = far.start_time + 9 * ui;
        const double zeros = measure::value_at(far.wave, launch);
        runner.near(measure::value_at(far.wave, launch + delay + 0.5 * ui) - zeros, 0.1, 1e-9,
                    "own pulse of magnitude 9 at its height");
        runner.check(!far.taps[2].scaled && far.taps[2].pulse_magnitude == 9,
                     "own pulse not flagged as scaled");
    });

    runner.run("termination trim scales the launch", [&] {
        LinkInputs inputs = ideal_inputs();
        inputs.termination = termination_table("trim_code ohms\n3 45\n8 50\n");
        inputs.pulses[2].emplace(15, pulse);
        Codes codes = only(2, 0, 15);
        codes.trim = 3;
        const FarEnd far = far_end(inputs, codes, bits, LinkOptions{});
        const double expected = (45.0 * 50.0 / 95.0) / 25.0;
        runner.near(far.termination_scale, expected, 1e-12, "scale of 45 against 50 ohm");
        const double launch = far.start_time + 9 * ui;
        const double zeros = measure::value_at(far.wave, launch);
        runner.near(measure::value_at(far.wave, launch + delay + 0.35 * ui) - zeros,
                    0.15 * expected, 1e-9, "pulse rise at the trimmed launch");
    });
}

// ------------------------------------------------------------------------------
// Two taps half a UI apart
// ------------------------------------------------------------------------------

void test_half_ui_taps(Runner& runner)
{
    const double height = 0.3;
    const measure::Waveform shape = testing::triangle_pulse(height, delay);
    LinkInputs inputs = ideal_inputs();
    inputs.pulses[2].emplace(15, make_pulse(shape, "triangle"));
    inputs.pulses[3].emplace(15, make_pulse(shape, "triangle"));
    Codes codes = only(2, 0, 15);
    codes.taps[3] = TapCode{1, 5};

    runner.run("lone one through main and half-UI post tap", [&] {
        const FarEnd far = far_end(inputs, codes, lone_one(24, 9), LinkOptions{});
        const double peak = far.start_time + 9 * ui + delay + ui;
        const double zeros = measure::value_at(far.wave, peak - 3 * ui);
        auto at = [&](double offset) { return measure::value_at(far.wave, peak + offset * ui) - zeros; };
        runner.near(at(0.0), height * 5.0 / 6.0, 1e-9, "centre A - A/6");
        runner.near(at(-0.5), height / 2.0, 1e-9, "leading edge A/2");
        runner.near(at(0.5), height / 6.0, 1e-9, "trailing edge A/2 - A/3");
        runner.near(at(1.0), -height / 6.0, 1e-9, "next centre -A/6");
        runner.near(at(1.5), 0.0, 1e-9, "next edge clear");
    });

    runner.run("PRBS7 through both taps matches superposition", [&] {
        const std::vector<int> bits = measure::prbs7(0x7F, 60);
        const FarEnd far = far_end(inputs, codes, bits, LinkOptions{});
        const double main_weight = 1.0;
        const double post_weight = -5.0 / 15.0;
        auto expected = [&](double t) {
            double v = -0.5 * height * (main_weight + post_weight);
            for (std::size_t k = 0; k < bits.size(); ++k) {
                if (!bits[k])
                    continue;
                const double launch = far.start_time + static_cast<double>(k) * ui;
                v += main_weight * pulse_value(shape, t - launch) +
                     post_weight * pulse_value(shape, t - launch - 0.5 * ui);
            }
            return v;
        };
        double centre_error = 0.0;
        double edge_error = 0.0;
        for (std::size_t k = 10; k < 50; ++k) {
            const double centre = far.start_time + static_cast<double>(k) * ui + delay + ui;
            centre_error = std::max(centre_error,
                                    std::fabs(measure::value_at(far.wave, centre) - expected(centre)));
            const double edge = centre + 0.5 * ui;
            edge_error = std::max(edge_error,
                                  std::fabs(measure::value_at(far.wave, edge) - expected(edge)));
        }
        runner.near(centre_error, 0.0, 1e-9, "ISI at every centre");
        runner.near(edge_error, 0.0, 1e-9, "ISI at every edge");
    });
}

// ------------------------------------------------------------------------------
// Edges against the DCC code
// ------------------------------------------------------------------------------

// Tap zero with its odd edge at 80.4 + 0.6 code ps, 45% duty at code 16
const std::string slope_table =
    "tap dcc_code even_ps odd_ps\n"
    "zero 0 0 80.4\n"
    "zero 63 0 118.2\n";

void test_dcc(Runner& runner)
{
    runner.run("DCC slope moves the odd edge", [&] {
        const EdgeTable table = edge_table(slope_table);
        runner.near(edges_at(table, 2, 16).odd, 90e-12, 1e-16, "45% duty at code 16");
        runner.near(edges_at(table, 2, 33).odd, 100.2e-12, 1e-16, "odd edge at code 33");
        runner.near(edges_at(table, 2, 33).even, 0.0, 1e-16, "even edge held");
        const Balance balance = balanced_code(table, 2, ui);
        runner.check(balance.code == 33, "balanced code 33", std::to_string(balance.code));
        runner.near(balance.even_bit, 100.2e-12, 1e-16, "even bit at the balanced code");
    });

    runner.run("DCC slope seen in the far-end edges", [&] {
        LinkInputs inputs = ideal_inputs();
        inputs.edges = edge_table(slope_table);
        inputs.pulses[2].emplace(15, make_pulse(testing::rectangle_pulse(0.2, delay, 10e-12), "rect"));
        std::vector<int> bits(40);
        for (std::size_t k = 0; k < bits.size(); ++k)
            bits[k] = static_cast<int>(k % 2);
        Codes codes = only(2, 0, 15);
        codes.dcc_i = 16;
        const FarEnd far = far_end(inputs, codes, bits, LinkOptions{});
        // bit 21 (odd) rises at its odd edge, bit 22 (even) falls at the next even edge
        const double rise = far.start_time + 20 * ui + 90e-12 + delay;
        const double fall = far.start_time + 22 * ui + delay;
        runner.near(measure::value_at(far.wave, rise), 0.0, 1e-9, "odd bit starts at 90 ps");
        runner.near(measure::value_at(far.wave, rise - 3e-12), -0.06, 1e-9, "ramp before the odd edge");
        runner.near(measure::value_at(far.wave, fall), 0.0, 1e-9, "even bit starts on time");
        runner.near(measure::value_at(far.wave, rise + 50e-12), 0.1, 1e-9, "odd bit high");
    });

    runner.run("balanced code picks the nearer, lower on a tie", [&] {
        // errors 0.3 ps at code 10 and 0.1 ps at code 11, then the slope reversed
        const EdgeTable rising = edge_table("tap dcc_code even_ps odd_ps\n"
                                            "ph 10 50 149.7\nph 11 50 150.1\n");
        const EdgeTable falling = edge_table("tap dcc_code even_ps odd_ps\n"
                                             "ph 10 50 150.1\nph 11 50 149.7\n");
        const EdgeTable tie = edge_table("tap dcc_code even_ps odd_ps\n"
                                         "ph 10 50 149.5\nph 11 50 150.5\n");
        runner.check(balanced_code(rising, 3, ui).code == 11, "nearer code last");
        runner.check(balanced_code(falling, 3, ui).code == 10, "nearer code first");
        runner.check(balanced_code(tie, 3, ui).code == 10, "tie goes to the lower code");
    });

    runner.fails("DCC code outside the table", [&] {
        edges_at(edge_table(slope_table), 2, 64);
    });
    runner.fails("tap with no edge rows", [&] {
        edges_at(edge_table(slope_table), 3, 10);
    });
    runner.fails("single row used at another code", [&] {
        edges_at(edge_table("tap dcc_code even_ps odd_ps\nzero 20 0 100\n"), 2, 21);
    });
}

void test_spacing(Runner& runner)
{
    auto spacing_of = [&](const std::string& rows) {
        Codes codes;
        codes.dcc_i = 0;
        codes.dcc_q = 0;
        for (auto& tap : codes.taps)
            tap = TapCode{0, 15};
        const EdgeTable table = edge_table("tap dcc_code even_ps odd_ps\n" + rows);
        const auto spacing = adjacent_spacing(place_edges(table, codes, ui));
        if (!spacing)
            throw Error("no spacing");
        return *spacing;
    };

    runner.run("spacing worst picks in both orders", [&] {
        // m1 given modulo the 200 ps period, as a bench reads it
        const Spacing narrow_first = spacing_of(
            "m1 0 100 0\nmh 0 150 50\nzero 0 0 100\nph 0 44 144\np1 0 100 200\n");
        runner.near(narrow_first.smallest, 44e-12, 1e-16, "44 ps first, smallest");
        runner.near(narrow_first.largest, 56e-12, 1e-16, "44 ps first, largest");
        const Spacing narrow_last = spacing_of(
            "m1 0 100 0\nmh 0 150 50\nzero 0 0 100\nph 0 56 156\np1 0 100 200\n");
        runner.near(narrow_last.smallest, 44e-12, 1e-16, "44 ps last, smallest");
        runner.near(narrow_last.largest, 56e-12, 1e-16, "44 ps last, largest");
    });

    runner.run("uncorrected 45% duty gives 40 and 60 ps", [&] {
        // I falls at 90 ps, Q at 140 ps, so Ib and Qb rise there
        const Spacing spacing = spacing_of(
            "m1 0 90 200\nmh 0 140 50\nzero 0 0 90\nph 0 50 140\np1 0 90 200\n");
        runner.near(spacing.smallest, 40e-12, 1e-16, "short gap");
        runner.near(spacing.largest, 60e-12, 1e-16, "long gap");
        runner.check(spacing.pairs == 4, "four adjacent pairs");
    });

    runner.run("no adjacent taps in use, so no spacing", [&] {
        Codes codes;
        codes.taps[0] = TapCode{1, 10};
        codes.taps[2] = TapCode{0, 15};
        codes.taps[4] = TapCode{1, 15};
        runner.check(!adjacent_spacing(place_edges(edge_table(testing::ideal_edge_table()), codes, ui)),
                     "centre-first preset has no spacing");
    });
}

// ------------------------------------------------------------------------------
// Aggressor
// ------------------------------------------------------------------------------

void test_aggressor(Runner& runner)
{
    // far-end crosstalk as a doublet, no net area
    const measure::Waveform coupling = testing::corners(
        {-ui, delay, delay + 0.5 * ui, delay + ui, delay + 1.5 * ui, delay + 2 * ui, delay + 3 * ui},
        {0.0, 0.0, 0.02, 0.0, -0.02, 0.0, 0.0});

    for (double offset : {0.0, 0.5}) {
        runner.run("aggressor at offset " + std::to_string(offset) + " UI", [&] {
            LinkInputs inputs = ideal_inputs();
            inputs.pulses[2].emplace(15, make_pulse(testing::rectangle_pulse(0.2, delay, 10e-12), "rect"));
            inputs.aggressor = make_pulse(coupling, "coupling");
            LinkOptions options;
            options.aggressors = {Aggressor{0x35, offset}};
            const std::vector<int> quiet(60, 0);
            const FarEnd far = far_end(inputs, only(2, 0, 15), quiet, options);
            const std::vector<int> aggressor_bits = measure::prbs7(0x35, quiet.size());
            auto expected = [&](double t) {
                double v = 0.0;
                for (std::size_t k = 0; k < aggressor_bits.size(); ++k)
                    if (aggressor_bits[k])
                        v += pulse_value(coupling, t - far.start_time -
                                                       (static_cast<double>(k) + offset) * ui);
                return v;
            };
            const double error = largest_error(far, -0.1, far.start_time + 5 * ui,
                                               far.start_time + 55 * ui, expected);
            runner.near(error, 0.0, 1e-9, "quiet victim shows the aggressor's crosstalk alone");
        });
    }

    runner.fails("aggressor asked for without coupling", [&] {
        LinkInputs inputs = ideal_inputs();
        inputs.pulses[2].emplace(15, make_pulse(testing::rectangle_pulse(0.2, delay, 10e-12), "rect"));
        LinkOptions options;
        options.aggressors = {Aggressor{0x35, 0.0}};
        far_end(inputs, only(2, 0, 15), std::vector<int>(40, 1), options);
    });
}

// ------------------------------------------------------------------------------
// Estimates
// ------------------------------------------------------------------------------

void test_estimates(Runner& runner)
{
    runner.near(log10_tail(0.0), -0.30103, 1e-5, "Q(0) = 0.5");
    runner.near(log10_tail(3.0), -2.869699, 1e-5, "Q(3)");
    runner.near(log10_tail(7.034484), -12.0, 1e-5, "Q(7.03) = 1e-12");
    runner.near(log10_tail(20.0), -88.560095, 1e-5, "Q(20), series side");
    runner.near(log10_tail(19.9999999), -88.560095, 1e-4, "Q(20), erfc side");
    runner.near(log10_tail(40.0), -349.437006, 1e-5, "Q(40) past erfc underflow");

    // flat levels of +-7.03 mV give 1e-12 at 1 mV, whatever the jitter
    const std::vector<int> sent = {1, 0, 1, 1, 0, 0, 1, 0};
    measure::Waveform flat;
    for (std::size_t k = 0; k < sent.size(); ++k) {
        const double level = sent[k] ? 7.034484e-3 : -7.034484e-3;
        flat.time.push_back(static_cast<double>(k) * ui + 1e-12);
        flat.value.push_back(level);
        flat.time.push_back(static_cast<double>(k + 1) * ui - 1e-12);
        flat.value.push_back(level);
    }
    SamplePlan plan;
    plan.ui = ui;
    plan.first_bit = 1;
    plan.bits = 6;
    runner.run("flat eye", [&] {
        runner.near(log10_ber(flat, sent, plan, 0.5, Impairments{1e-3, 5e-12}), -12.0, 1e-5,
                    "BER 1e-12 at 7.03 sigma");
        runner.near(log10_ber(flat, sent, plan, 0.5, Impairments{2e-3, 0.0}), -3.661488, 1e-5,
                    "twice the noise");
    });

    runner.run("jitter through the slope", [&] {
        // 5 mV margin, 4 mV/ps slope, 1 mV and 1 ps: sigma = sqrt(17) mV
        const measure::Waveform ramp{{0.0, 100e-12}, {-0.195, 0.205}};
        SamplePlan one = plan;
        one.first_bit = 0;
        one.bits = 1;
        runner.near(log10_ber(ramp, {1}, one, 0.5, Impairments{1e-3, 1e-12}), -0.948360, 1e-5,
                    "margin over sqrt(17) mV");
        runner.near(log10_ber(ramp, {0}, one, 0.5, Impairments{1e-3, 1e-12}),
                    std::log10(1.0 - std::pow(10.0, -0.948360)), 1e-5, "sent zero above threshold");
    });

    runner.run("mean over bits, worst first and last", [&] {
        // one bit at 3 sigma among bits at 7 sigma, placed first and then last
        for (std::size_t weak : {std::size_t{0}, std::size_t{5}}) {
            std::vector<int> ones(6, 1);
            measure::Waveform wave;
            for (std::size_t k = 0; k < ones.size(); ++k) {
                const double level = k == weak ? 3e-3 : 7e-3;
                wave.time.push_back(static_cast<double>(k) * ui + 1e-12);
                wave.value.push_back(level);
                wave.time.push_back(static_cast<double>(k + 1) * ui - 1e-12);
                wave.value.push_back(level);
            }
            SamplePlan six = plan;
            six.first_bit = 0;
            six.bits = 6;
            const double expected = std::log10((std::pow(10.0, -2.869699) +
                                                5.0 * std::pow(10.0, log10_tail(7.0))) / 6.0);
            runner.near(log10_ber(wave, ones, six, 0.5, Impairments{1e-3, 0.0}), expected, 1e-5,
                        "weak bit " + std::to_string(weak));
        }
    });

    runner.run("bathtub of a trapezoid eye", [&] {
        // +-20 mV, edges 0.4 UI wide about each boundary: 1e-12 is reached
        // 0.2 * 7.0345 / 20 UI from each boundary, so the width is 0.85931 UI
        std::vector<int> bits(40);
        measure::Waveform wave;
        for (std::size_t k = 0; k < bits.size(); ++k) {
            bits[k] = static_cast<int>(k % 2);
            const double level = bits[k] ? 0.02 : -0.02;
            wave.time.push_back((static_cast<double>(k) + 0.2) * ui);
            wave.value.push_back(level);
            wave.time.push_back((static_cast<double>(k) + 0.8) * ui);
            wave.value.push_back(level);
        }
        SamplePlan tub_plan = plan;
        tub_plan.first_bit = 4;
        tub_plan.bits = 30;
        const Bathtub tub = bathtub(wave, bits, tub_plan, 0.5, Impairments{1e-3, 0.0});
        runner.near(tub.width_ui, 1.0 - 2.0 * 0.2 * 7.034484 / 20.0, 4e-3, "width at 1e-12");
        runner.near(tub.log10_ber[tub.log10_ber.size() / 2], log10_tail(20.0), 1e-6,
                    "centre at 20 sigma");
        const Bathtub shut = bathtub(wave, bits, tub_plan, 0.5, Impairments{5e-3, 0.0});
        runner.near(shut.width_ui, 0.0, 1e-12, "closed at 4 sigma");
    });

    runner.fails("no noise", [&] {
        log10_ber(flat, sent, plan, 0.5, Impairments{0.0, 1e-12});
    });
    runner.fails("bits past the sent list", [&] {
        SamplePlan late = plan;
        late.bits = 8;
        log10_ber(flat, sent, late, 0.5, Impairments{});
    });
}

// ------------------------------------------------------------------------------
// Inputs, good and garbled
// ------------------------------------------------------------------------------

void test_inputs(Runner& runner, const std::string& cases)
{
    runner.run("good edge table", [&] {
        const EdgeTable table = read_edge_table(cases + "/edges_good.txt");
        runner.near(edges_at(table, 0, 40).even, 101e-12, 1e-16, "m1 interpolated");
        runner.near(edges_at(table, 2, 20).odd, 95e-12, 1e-16, "zero given row");
    });
    runner.run("good termination table", [&] {
        const TerminationTable table = read_termination_table(cases + "/termination_good.txt");
        runner.near(termination_at(table, 15), 46.1, 1e-12, "trim code 15");
    });
    runner.run("good pulse", [&] {
        const Pulse pulse = read_pulse(cases + "/pulse_good.txt");
        runner.near(measure::value_at(pulse.wave, 400e-12), 0.25, 1e-12,
                    "height counted from the first sample");
    });

    for (const char* name : {"edges_no_header.txt", "edges_bad_tap.txt", "edges_code_64.txt",
                             "edges_text_time.txt", "edges_repeated.txt", "edges_short_row.txt",
                             "edges_header_only.txt", "empty.txt", "missing.txt"})
        runner.fails(std::string("edge table ") + name,
                     [&] { read_edge_table(cases + "/" + name); });
    for (const char* name : {"termination_negative.txt", "termination_repeated.txt",
                             "termination_code_16.txt", "termination_text.txt", "empty.txt",
                             "missing.txt"})
        runner.fails(std::string("termination table ") + name,
                     [&] { read_termination_table(cases + "/" + name); });
    for (const char* name : {"pulse_two_vectors.txt", "pulse_late_start.txt",
                             "pulse_unsettled.txt", "pulse_garbled.txt", "pulse_flat.txt",
                             "empty.txt", "missing.txt"})
        runner.fails(std::string("pulse ") + name, [&] { read_pulse(cases + "/" + name); });

    runner.fails("trim code without a row", [&] {
        termination_at(read_termination_table(cases + "/termination_good.txt"), 3);
    });
    runner.fails("tap with no pulse at its code nor full scale", [&] {
        LinkInputs inputs = ideal_inputs();
        inputs.pulses[2].emplace(9, make_pulse(testing::rectangle_pulse(0.1, delay, 10e-12), "nine"));
        far_end(inputs, only(2, 0, 5), std::vector<int>(40, 1), LinkOptions{});
    });
    runner.fails("every tap off", [&] {
        LinkInputs inputs = ideal_inputs();
        far_end(inputs, only(2, 0, 0), std::vector<int>(40, 1), LinkOptions{});
    });
    runner.check(tap_code_from_bits(0b11011).sign == 1 && tap_code_from_bits(0b11011).magnitude == 11,
                 "5-bit code 27 is sign 1, magnitude 11");
    runner.check(tap_code_from_bits(0b01001).sign == 0 && tap_code_from_bits(0b01001).magnitude == 9,
                 "5-bit code 9 is sign 0, magnitude 9");
    runner.fails("5-bit code 32", [&] { tap_code_from_bits(32); });
    runner.fails("magnitude 16", [&] { check_codes(only(2, 0, 16)); });
    runner.fails("DCC code 64", [&] {
        Codes codes = only(2, 0, 15);
        codes.dcc_q = 64;
        check_codes(codes);
    });
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: test_model CASES_DIR\n0 passed, 1 failed\n");
        return 1;
    }
    Runner runner;
    test_step(runner);
    test_pulse(runner);
    test_half_ui_taps(runner);
    test_dcc(runner);
    test_spacing(runner);
    test_aggressor(runner);
    test_estimates(runner);
    test_inputs(runner, argv[1]);
    return runner.finish();
}
