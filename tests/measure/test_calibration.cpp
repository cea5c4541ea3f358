// ==============================================================================
// test_calibration.cpp : known-answer tests of the calibration figures
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "measure/calibration.hpp"
#include "runner.hpp"

using namespace measure;
using testing::Runner;

namespace {

const double ns = 1e-9;
const double mv = 1e-3;

// ------------------------------------------------------------------------------
// Synthetic comparator
// ------------------------------------------------------------------------------

// Strobes every 4 ns, high for 2 ns. The comparator trips at trip, and the
// winner rises delay after the clock edge, longer by slow_extra on one strobe.
struct Bench {
    Waveform clock;
    Waveform set;
    Waveform reset;
    Waveform input;
};

Bench bench(const std::vector<double>& inputs, double trip, double delay, std::size_t slow_index = 1000,
            double slow_extra = 0.0, std::size_t both_index = 1000)
{
    Bench made;
    const double edge = 0.01 * ns;
    for (std::size_t k = 0; k < inputs.size(); ++k) {
        const double rise = (4.0 * static_cast<double>(k) + 1.0) * ns;
        const double fall = rise + 2.0 * ns;
        const double win = rise + delay + (k == slow_index ? slow_extra : 0.0);
        const bool set_wins = inputs[k] > trip;
        const double start = 4.0 * static_cast<double>(k) * ns;
        for (double t : {start, rise, rise + edge, fall, fall + edge}) {
            made.clock.time.push_back(t);
            made.clock.value.push_back(t > rise && t <= fall ? 2.5 : 0.0);
        }
        for (double t : {start, win - edge, win, fall, fall + edge}) {
            const bool high = t >= win && t <= fall;
            const bool both = k == both_index;
            made.set.time.push_back(t);
            made.set.value.push_back(high && (set_wins || both) ? 1.2 : 0.0);
            made.reset.time.push_back(t);
            made.reset.value.push_back(high && (!set_wins || both) ? 1.2 : 0.0);
        }
        made.input.time.push_back(start);
        made.input.value.push_back(inputs[k]);
        made.input.time.push_back(start + 4.0 * ns - edge);
        made.input.value.push_back(inputs[k]);
    }
    return made;
}

std::vector<double> ramp(double from, double to, std::size_t count)
{
    std::vector<double> values;
    for (std::size_t k = 0; k < count; ++k)
        values.push_back(from + (to - from) * static_cast<double>(k) / static_cast<double>(count - 1));
    return values;
}

std::vector<Decision> decide(const Bench& made)
{
    return comparator_decisions(made.clock, 1.25, made.set, made.reset, 0.6, made.input);
}

void test_comparator(Runner& runner)
{
    // 21 strobes from -10 to +10 mV, 1 mV apart, trip at +2.3 mV
    const auto up = ramp(-10 * mv, 10 * mv, 21);
    runner.run("decisions of a ramp", [&] {
        const auto decisions = decide(bench(up, 2.3 * mv, 0.4 * ns));
        runner.check(decisions.size() == 21, "one decision a strobe", std::to_string(decisions.size()));
        runner.check(decisions[0].value == 0 && decisions[20].value == 1, "reset side low, set side high");
        runner.near(decisions[5].delay / ns, 0.39, 1e-6, "decision delay between 50 % points of 10 ps edges");
        runner.near(decisions[5].input / mv, -5.0, 1e-6, "input at the strobe");
        runner.near(trip_point(decisions, 0, 100 * ns) / mv, 2.5, 1e-6, "trip midway between 2 and 3 mV");
    });

    // A trip below zero, so a swapped sign would read +2.5 mV
    runner.run("trip below zero", [&] {
        const auto decisions = decide(bench(up, -2.7 * mv, 0.4 * ns));
        runner.near(trip_point(decisions, 0, 100 * ns) / mv, -2.5, 1e-6, "trip at -2.5 mV");
    });

    // Up from -10 to +10, then down: the falling trip lags one step lower
    std::vector<double> triangle = up;
    const auto down = ramp(10 * mv, -10 * mv, 21);
    triangle.insert(triangle.end(), down.begin(), down.end());
    runner.run("triangle with hysteresis", [&] {
        auto made = bench(triangle, 2.3 * mv, 0.4 * ns, 30, 0.5 * ns);
        // strobes 21 to 41 fall; the trip there is 1 mV lower
        for (std::size_t k = 21; k < 42; ++k) {
            const bool set_wins = triangle[k] > 1.3 * mv;
            const double rise = (4.0 * static_cast<double>(k) + 1.0) * ns;
            for (std::size_t j = 0; j < made.set.time.size(); ++j) {
                const double t = made.set.time[j];
                if (t < rise || t > rise + 2.0 * ns)
                    continue;
                const bool high = made.set.value[j] > 0.6 || made.reset.value[j] > 0.6;
                made.set.value[j] = high && set_wins ? 1.2 : 0.0;
                made.reset.value[j] = high && !set_wins ? 1.2 : 0.0;
            }
        }
        const auto decisions = decide(made);
        const Triangle trips = triangle_trips(decisions, 0, 84 * ns, 200 * ns, 1 * mv);
        runner.near(trips.rising / mv, 2.5, 1e-6, "rising trip");
        runner.near(trips.falling / mv, 1.5, 1e-6, "falling trip");
        runner.near(trips.mean / mv, 2.0, 1e-6, "mean trip");
        runner.near(trips.hysteresis / mv, 1.0, 1e-6, "hysteresis rising less falling");
        // strobe 30 is at +1 mV on the way down, 0.5 mV from its trip, so not counted
        runner.near(trips.slowest / ns, 0.39, 1e-6, "slow strobe under the overdrive left out");
        const Triangle tight = triangle_trips(decisions, 0, 84 * ns, 200 * ns, 0.1 * mv);
        runner.near(tight.slowest / ns, 0.89, 1e-6, "slow strobe counted at a small overdrive");
    });

    // The slowest strobe is found first or last
    runner.run("slowest strobe in either order", [&] {
        const auto first = triangle_trips(decide(bench(triangle, 2.3 * mv, 0.4 * ns, 0, 0.3 * ns)), 0, 84 * ns,
                                          200 * ns, 1 * mv);
        const auto last = triangle_trips(decide(bench(triangle, 2.3 * mv, 0.4 * ns, 41, 0.3 * ns)), 0, 84 * ns,
                                         200 * ns, 1 * mv);
        runner.near(first.slowest / ns, 0.69, 1e-6, "slow strobe first");
        runner.near(last.slowest / ns, 0.69, 1e-6, "slow strobe last");
    });

    runner.fails("trip outside the ramp", [&] {
        trip_point(decide(bench(up, 20 * mv, 0.4 * ns)), 0, 100 * ns);
    });
    runner.fails("decision flips twice", [&] {
        auto values = up;
        values[3] = 5 * mv;    // a stray high decision low in the ramp
        auto made = bench(values, 2.3 * mv, 0.4 * ns);
        made.input = bench(up, 2.3 * mv, 0.4 * ns).input;
        trip_point(decide(made), 0, 100 * ns);
    });
    runner.fails("input turns back inside a segment", [&] {
        trip_point(decide(bench(triangle, 2.3 * mv, 0.4 * ns)), 0, 200 * ns);
    });
    runner.fails("both latch sides high", [&] { decide(bench(up, 2.3 * mv, 0.4 * ns, 1000, 0, 4)); });
    runner.fails("no strobe", [&] {
        Bench made = bench(up, 2.3 * mv, 0.4 * ns);
        for (auto& v : made.clock.value)
            v = 0.0;
        decide(made);
    });
    runner.fails("empty input", [&] {
        Bench made = bench(up, 2.3 * mv, 0.4 * ns);
        made.input = Waveform{};
        decide(made);
    });
}

// ------------------------------------------------------------------------------
// Duty sensor
// ------------------------------------------------------------------------------

void test_sensor(Runner& runner)
{
    runner.run("duty of 45 and 55 %", [&] {
        Edges edges;
        for (int k = 0; k < 5; ++k) {
            edges.rising.push_back(k * 200e-12);
            edges.falling.push_back(k * 200e-12 + 90e-12);
        }
        runner.near(duty_percent(edges, 0, 1e-9), 45.0, 1e-9, "45 % duty");
        Edges other;
        for (int k = 0; k < 5; ++k) {
            other.rising.push_back(k * 200e-12);
            other.falling.push_back(k * 200e-12 + 110e-12);
        }
        runner.near(duty_percent(other, 0, 1e-9), 55.0, 1e-9, "55 % duty");
    });
    runner.fails("duty with no whole period", [&] {
        Edges edges{{0.0}, {90e-12}};
        duty_percent(edges, 0, 1e-9);
    });
    runner.fails("duty with a missing falling crossing", [&] {
        Edges edges{{0.0, 200e-12, 400e-12}, {90e-12}};
        duty_percent(edges, 0, 1e-9);
    });

    runner.run("mean of a triangle", [&] {
        const Waveform wave{{0, 1, 2}, {0, 2, 0}};
        runner.near(mean_value(wave, 0, 2), 1.0, 1e-12, "whole triangle");
        runner.near(mean_value(wave, 0.5, 1.5), 1.5, 1e-12, "middle of the triangle");
    });
    runner.fails("mean outside the record", [&] { mean_value(Waveform{{0, 1}, {0, 1}}, 0, 2); });

    runner.run("line through the duty points", [&] {
        const Line line = fit_line({45, 50, 55}, {-26, 1, 28});
        runner.near(line.slope, 5.4, 1e-12, "slope in mV per %");
        runner.near(line.at(50), 1.0, 1e-12, "residual at 50 %");
        const Line falling = fit_line({55, 45}, {-10, 10});
        runner.near(falling.slope, -2.0, 1e-12, "falling slope keeps its sign");
    });
    runner.fails("line through one point", [&] { fit_line({50}, {1}); });
    runner.fails("line through equal x", [&] { fit_line({50, 50}, {1, 2}); });
    runner.fails("line with a point missing", [&] { fit_line({45, 50}, {1}); });
}

// ------------------------------------------------------------------------------
// Replica search
// ------------------------------------------------------------------------------

void test_replica(Runner& runner)
{
    // Difference falls as the code rises, crossing zero between codes 9 and 10
    std::vector<double> difference;
    for (int code = 0; code < 16; ++code)
        difference.push_back((9.5 - code) * 6.25e-3);
    runner.run("search over 16 codes", [&] {
        runner.check(search_code(difference, 0.0) == 9, "largest code above the threshold",
                     std::to_string(search_code(difference, 0.0)));
        runner.check(search_code(difference, 10e-3) == 7, "an offset of 1.6 steps moves two codes",
                     std::to_string(search_code(difference, 10e-3)));
        runner.check(search_code(difference, -10e-3) == 11, "and the other way",
                     std::to_string(search_code(difference, -10e-3)));
        std::vector<double> low(16, -1.0);
        runner.check(search_code(low, 0.0) == 0, "clipped at code 0");
        std::vector<double> high(16, 1.0);
        runner.check(search_code(high, 0.0) == 15, "clipped at code 15");
    });
    runner.fails("search over 12 codes", [&] { search_code(std::vector<double>(12, 0.0), 0.0); });
    runner.fails("search with a value that is not a number", [&] {
        auto bad = difference;
        bad[8] = std::nan("");
        search_code(bad, 0.0);
    });

    runner.run("nearest value in either order", [&] {
        runner.check(nearest({47, 49.5, 51, 53}, 50) == 1, "below the target first");
        runner.check(nearest({53, 51, 49.5, 47}, 50) == 2, "below the target last");
        runner.check(nearest({49, 51}, 50) == 0, "the first of equal distances");
    });
    runner.fails("nearest of nothing", [&] { nearest({}, 50); });
}


// ------------------------------------------------------------------------------
// Termination trim
// ------------------------------------------------------------------------------

// 16 codes from 40 ohm, each 3 % above the one below
std::vector<double> geometric_trim()
{
    std::vector<double> ohms{40.0};
    for (int code = 1; code < 16; ++code)
        ohms.push_back(ohms.back() * 1.03);
    return ohms;
}

Waveform sweep(const std::vector<double>& values)
{
    Waveform made;
    for (std::size_t code = 0; code < values.size(); ++code) {
        made.time.push_back(static_cast<double>(code));
        made.value.push_back(values[code]);
    }
    return made;
}

void test_trim(Runner& runner)
{
    runner.run("pad resistance from a 1 mA step", [&] {
        // 50 ohm drops 50 mV more at 11 mA than at 10 mA
        const auto ohms = slope_ohms(code_sweep(sweep({2.0, 1.9}), 2), code_sweep(sweep({1.95, 1.8}), 2), 1e-3);
        runner.near(ohms[0], 50.0, 1e-9, "50 ohm");
        runner.near(ohms[1], 100.0, 1e-9, "twice the drop gives 100 ohm");
    });
    runner.fails("sweep with a point missing", [&] { code_sweep(sweep(std::vector<double>(15, 2.0)), 16); });
    runner.fails("sweep whose scale is not the code", [&] {
        Waveform shifted = sweep(std::vector<double>(16, 2.0));
        shifted.time[3] = 3.5;
        code_sweep(shifted, 16);
    });
    runner.fails("sweep holding a value that is not a number", [&] {
        std::vector<double> values(16, 2.0);
        values[7] = std::nan("");
        code_sweep(sweep(values), 16);
    });
    runner.fails("slope of sweeps of other lengths", [&] { slope_ohms({2.0, 1.9}, {1.95}, 1e-3); });
    runner.fails("slope with no current step", [&] { slope_ohms({2.0}, {1.95}, 0.0); });

    runner.run("steps of a geometric trim", [&] {
        const auto range = step_range(geometric_trim());
        runner.near(range.smallest, 3.0, 1e-9, "every step 3 %");
        runner.near(range.largest, 3.0, 1e-9, "largest step 3 %");
    });

    // One step of 6 % and one of 1.5 %, placed first and last in turn
    runner.run("smallest and largest step in either order", [&] {
        auto ohms = geometric_trim();
        for (std::size_t code = 1; code < 16; ++code)
            ohms[code] = ohms[code - 1] * (code == 1 ? 1.06 : code == 15 ? 1.015 : 1.03);
        auto range = step_range(ohms);
        runner.near(range.largest, 6.0, 1e-9, "large step at the bottom");
        runner.near(range.smallest, 1.5, 1e-9, "small step at the top");
        for (std::size_t code = 1; code < 16; ++code)
            ohms[code] = ohms[code - 1] * (code == 1 ? 1.015 : code == 15 ? 1.06 : 1.03);
        range = step_range(ohms);
        runner.near(range.largest, 6.0, 1e-9, "large step at the top");
        runner.near(range.smallest, 1.5, 1e-9, "small step at the bottom");
    });

    // Bit 1 and bit 2 legs exchanged: code 1 to 2 swaps two conductances of
    // 2 and 4 units, so it falls
    runner.run("exchanged legs give a falling step", [&] {
        std::vector<double> ohms;
        for (int code = 0; code < 16; ++code) {
            const int b1 = (code >> 1) & 1;
            const int b2 = (code >> 2) & 1;
            const int swapped = (code & 9) | (b1 << 2) | (b2 << 1);
            ohms.push_back(1.0 / (0.014 + 0.0006 * (15 - swapped)));
        }
        const auto range = step_range(ohms);
        runner.check(range.smallest < 0.0, "smallest step below zero", std::to_string(range.smallest));
        runner.check(trend_sign(ohms) == 0, "no single trend");
        runner.check(trend_sign(geometric_trim()) == 1, "a rising trim reads +1");
        auto falling = geometric_trim();
        std::reverse(falling.begin(), falling.end());
        runner.check(trend_sign(falling) == -1, "a falling trim reads -1");
    });
    runner.fails("steps of one code", [&] { step_range({50.0}); });
    runner.fails("steps with a resistance of zero", [&] {
        auto ohms = geometric_trim();
        ohms[4] = 0.0;
        step_range(ohms);
    });
    runner.fails("steps with a value that is not a number", [&] {
        auto ohms = geometric_trim();
        ohms[9] = std::nan("");
        step_range(ohms);
    });

    // The input is positive below 50 ohm as the lane wires it, and a swapped
    // comparator input reads the other sign
    runner.run("sign of the comparator input", [&] {
        const auto ohms = geometric_trim();
        std::vector<double> input;
        for (double r : ohms)
            input.push_back(0.5e-3 * (50.0 - r) * 10.0);
        runner.check(input_sign(ohms, input, 50.0) == 1, "positive below 50 ohm");
        for (auto& v : input)
            v = -v;
        runner.check(input_sign(ohms, input, 50.0) == -1, "negative below 50 ohm");
        auto reversed = ohms;
        std::reverse(reversed.begin(), reversed.end());
        std::reverse(input.begin(), input.end());
        runner.check(input_sign(reversed, input, 50.0) == -1, "same sign with the codes reversed");
    });
    runner.fails("input sign of a range under the target", [&] {
        input_sign(geometric_trim(), std::vector<double>(16, 1e-3), 80.0);
    });
    runner.fails("input sign with one sign throughout", [&] {
        input_sign(geometric_trim(), std::vector<double>(16, 1e-3), 50.0);
    });
    runner.fails("input sign of unequal lists", [&] {
        input_sign(geometric_trim(), std::vector<double>(15, 1e-3), 50.0);
    });

    runner.run("trim table", [&] {
        std::vector<TrimRow> rows;
        for (int code = 0; code < 16; ++code)
            rows.push_back({40.0 + code, (7.5 - code) * 1e-3, (code - 7.5) * 1e-3});
        std::ostringstream text;
        write_trim_table(text, rows);
        std::istringstream lines(text.str());
        std::string line;
        std::getline(lines, line);
        runner.check(line == "trim_code pad_ohm straight_mv swapped_mv", "header", line);
        std::getline(lines, line);
        runner.check(line == "0 40 7.5 -7.5", "code 0 in ohm and mV", line);
        int count = 1;
        std::string last = line;
        while (std::getline(lines, line)) {
            last = line;
            ++count;
        }
        runner.check(count == 16, "16 rows", std::to_string(count));
        runner.check(last == "15 55 -7.5 7.5", "code 15 last", last);
    });
    runner.fails("trim table of 15 rows", [&] {
        std::ostringstream text;
        write_trim_table(text, std::vector<TrimRow>(15, TrimRow{50.0, 0.0, 0.0}));
    });
    runner.fails("trim table with a value that is not a number", [&] {
        std::vector<TrimRow> rows(16, TrimRow{50.0, 0.0, 0.0});
        rows[5].swapped = std::nan("");
        std::ostringstream text;
        write_trim_table(text, rows);
    });
}

// ------------------------------------------------------------------------------
// Settling
// ------------------------------------------------------------------------------

// First-order step at 10 ns from 0 to height, tau 2 ns, on a 10 ps grid
Waveform exponential(double height, double tau, double delay = 0.0)
{
    Waveform made;
    for (int k = 0; k <= 6000; ++k) {
        const double t = k * 0.01 * ns;
        const double from = t - 10 * ns - delay;
        made.time.push_back(t);
        made.value.push_back(from <= 0 ? 0.0 : height * (1.0 - std::exp(-from / tau)));
    }
    return made;
}

void test_settling(Runner& runner)
{
    runner.run("first-order step", [&] {
        const auto result = step_settling(exponential(50 * mv, 2 * ns), 10 * ns, 60 * ns, 1 * mv);
        runner.near(result.tau / ns, 2.0, 0.01, "tau 2 ns");
        // within 1 mV of 50 mV after ln(50) tau
        runner.near(result.settle / ns, 2.0 * std::log(50.0), 0.02, "settles in ln(50) tau");
        runner.near(result.final / mv, 50.0, 1e-3, "final value");
    });
    runner.run("falling step with a delay", [&] {
        const auto result = step_settling(exponential(-50 * mv, 1 * ns, 0.5 * ns), 10 * ns, 60 * ns, 1 * mv);
        runner.near(result.tau / ns, 1.5, 0.01, "delay and tau");
        runner.near(result.settle / ns, 0.5 + std::log(50.0), 0.02, "delay and ln(50) tau");
    });
    runner.run("a later excursion counts", [&] {
        auto wave = exponential(50 * mv, 1 * ns);
        for (std::size_t k = 0; k < wave.time.size(); ++k)
            if (wave.time[k] > 30 * ns && wave.time[k] < 31 * ns)
                wave.value[k] += 5 * mv;
        const auto result = step_settling(wave, 10 * ns, 60 * ns, 1 * mv);
        runner.near(result.settle / ns, 21.0, 0.02, "settles after the excursion");
    });
    runner.fails("step smaller than the band", [&] {
        step_settling(exponential(0.5 * mv, 2 * ns), 10 * ns, 60 * ns, 1 * mv);
    });
    runner.fails("not settled at the end", [&] {
        step_settling(exponential(50 * mv, 20 * ns), 10 * ns, 60 * ns, 1 * mv);
    });
    runner.fails("window outside the record", [&] {
        step_settling(exponential(50 * mv, 2 * ns), 10 * ns, 80 * ns, 1 * mv);
    });
    runner.fails("empty record", [&] { step_settling(Waveform{}, 10 * ns, 60 * ns, 1 * mv); });
}

}  // namespace

int main()
{
    Runner runner;
    test_comparator(runner);
    test_sensor(runner);
    test_replica(runner);
    test_trim(runner);
    test_settling(runner);
    return runner.finish();
}
