// ==============================================================================
// test_calibration.cpp : known-answer tests of the calibration figures
// ==============================================================================
#include <cmath>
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

}  // namespace

int main()
{
    Runner runner;
    test_comparator(runner);
    test_sensor(runner);
    test_replica(runner);
    return runner.finish();
}
