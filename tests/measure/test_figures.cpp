// ==============================================================================
// test_figures.cpp : known-answer tests of the lane timing and level figures
// ==============================================================================
#include <cmath>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "measure/edges.hpp"
#include "measure/ghost.hpp"
#include "measure/levels.hpp"
#include "measure/printout.hpp"
#include "measure/runlog.hpp"
#include "measure/timing.hpp"
#include "runner.hpp"

using namespace measure;
using testing::Runner;

namespace {

const double ps = 1e-12;
const double period = 200 * ps;

// count edges from start, one a period, with per-edge offsets
std::vector<double> ticks(double start, std::size_t count, double step = period)
{
    std::vector<double> times;
    for (std::size_t k = 0; k < count; ++k)
        times.push_back(start + static_cast<double>(k) * step);
    return times;
}

std::vector<double> shifted(std::vector<double> times, std::size_t index, double by)
{
    times[index] += by;
    return times;
}

// ------------------------------------------------------------------------------
// Spacing and skew
// ------------------------------------------------------------------------------

void test_spacing(Runner& runner)
{
    const std::vector<double> i_rising = ticks(1000 * ps, 20);
    const std::vector<double> q_rising = ticks(1050 * ps, 20);
    const EdgeWindow all = whole_record();

    runner.run("spacing of Q 50 ps behind I", [&] {
        const Spread spread = spacing(i_rising, q_rising, 50 * ps, all);
        runner.near(spread.min / ps, 50.0, 1e-9, "quadrature spacing minimum");
        runner.near(spread.max / ps, 50.0, 1e-9, "quadrature spacing maximum");
        runner.check(spread.count == 20, "every Q edge paired", std::to_string(spread.count));
    });

    // Four gaps of one clock cycle: I up, Q up, I down, Q down, I up.
    auto cycle = [&](double duty_ps, double q_delay_ps) {
        const std::vector<double> i_up = ticks(1000 * ps, 20);
        const std::vector<double> i_down = ticks((1000 + duty_ps) * ps, 20);
        const std::vector<double> q_up = ticks((1000 + q_delay_ps) * ps, 20);
        const std::vector<double> q_down = ticks((1000 + q_delay_ps + duty_ps) * ps, 20);
        double lowest = INFINITY;
        double highest = -INFINITY;
        const std::vector<std::pair<const std::vector<double>*, const std::vector<double>*>> gaps{
            {&i_up, &q_up}, {&q_up, &i_down}, {&i_down, &q_down}, {&q_down, &i_up}};
        for (const auto& [first, second] : gaps) {
            const Spread spread = spacing(*first, *second, 50 * ps, all);
            lowest = std::min(lowest, spread.min);
            highest = std::max(highest, spread.max);
        }
        return std::pair<double, double>{lowest / ps, highest / ps};
    };
    runner.run("spacing of a 45% clock", [&] {
        const auto [lowest, highest] = cycle(90, 50);
        runner.near(lowest, 40.0, 1e-9, "45% duty gives 40 ps");
        runner.near(highest, 60.0, 1e-9, "45% duty gives 60 ps");
    });
    runner.run("spacing of a 45% clock with Q 95 ps behind I", [&] {
        const auto [lowest, highest] = cycle(90, 95);
        runner.near(lowest, -5.0, 1e-9, "I falls 5 ps before Q rises, read as -5 ps");
        runner.near(highest, 95.0, 1e-9, "Q 95 ps late gives 95 ps, 45% clock");
    });
    runner.run("spacing with Q 95 ps behind I", [&] {
        const auto [lowest, highest] = cycle(100, 95);
        runner.near(lowest, 5.0, 1e-9, "Q 95 ps late leaves 5 ps before I falls");
        runner.near(highest, 95.0, 1e-9, "Q 95 ps late gives 95 ps");
    });

    runner.run("spacing of Q ahead of I", [&] {
        const Spread spread = spacing(i_rising, ticks(995 * ps, 20), 50 * ps, all);
        runner.near(spread.min / ps, -5.0, 1e-9, "crossing out of order reads negative");
        runner.near(spread.max / ps, -5.0, 1e-9, "every gap negative");
    });

    for (const auto& [early, late] : {std::pair<double, double>{30, -20}, {-20, 30}}) {
        const std::string name = "spacing slips of " + std::to_string(int(early)) + " then " +
                                 std::to_string(int(late)) + " ps";
        runner.run(name, [&] {
            const std::vector<double> q = shifted(shifted(q_rising, 3, early * ps), 15, late * ps);
            const Spread spread = spacing(i_rising, q, 50 * ps, all);
            runner.near(spread.min / ps, 30.0, 1e-9, name + ": minimum");
            runner.near(spread.max / ps, 80.0, 1e-9, name + ": maximum");
        });
    }

    runner.run("spacing window", [&] {
        const std::vector<double> q = shifted(q_rising, 2, 30 * ps);
        const Spread spread = spacing(i_rising, q, 50 * ps, EdgeWindow{1500 * ps, INFINITY});
        runner.near(spread.max / ps, 50.0, 1e-9, "slip before the window is not measured");
        runner.check(spread.count == 17, "edges after the window start", std::to_string(spread.count));
        const Spread closed = spacing(i_rising, q, 50 * ps, EdgeWindow{1200 * ps, 1600 * ps});
        runner.near(closed.max / ps, 80.0, 1e-9, "slip inside a closed window");
        runner.check(closed.count == 2, "two edges in the closed window");
    });

    runner.fails("Q edge missing in the middle", [&] {
        std::vector<double> q = q_rising;
        q.erase(q.begin() + 8);
        spacing(i_rising, q, 50 * ps, all);
    });
    runner.fails("extra Q edge on one I edge", [&] {
        std::vector<double> q = q_rising;
        q.insert(q.begin() + 8, q[8] - 10 * ps);
        spacing(i_rising, q, 50 * ps, all);
    });
    runner.fails("I stops while Q runs on", [&] {
        const std::vector<double> i(i_rising.begin(), i_rising.begin() + 8);
        spacing(i, q_rising, 50 * ps, all);
    });
    runner.fails("edges out of time order", [&] {
        std::vector<double> q = q_rising;
        std::swap(q[4], q[5]);
        spacing(i_rising, q, 50 * ps, all);
    });
    runner.fails("one reference edge", [&] { spacing({1e-9}, q_rising, 50 * ps, all); });
    runner.fails("no edges in the window", [&] {
        spacing(i_rising, q_rising, 50 * ps, EdgeWindow{10e-9, INFINITY});
    });
    runner.fails("edge that is not a number", [&] {
        spacing(i_rising, shifted(q_rising, 4, std::nan("")), 50 * ps, all);
    });
}

void test_columns(Runner& runner)
{
    // clock period 200 ps: rising at 1000 + 200k ps, falling 100 ps later
    const std::vector<double> rising = ticks(1000 * ps, 20);
    const std::vector<double> falling = ticks(1100 * ps, 20);
    const EdgeWindow all = whole_record();

    // even column 30 ps, odd 32 ps, with selections that leave no pad edge
    std::vector<double> pad;
    for (std::size_t k = 0; k < 19; ++k) {
        if (k % 3 != 1)
            pad.push_back(rising[k] + 30 * ps);
        if (k % 4 != 2)
            pad.push_back(falling[k] + 32 * ps);
    }
    runner.run("column delays from each selecting edge", [&] {
        const ColumnDelays delays = column_delays(rising, falling, pad, 30 * ps, all);
        runner.near(delays.even / ps, 30.0, 1e-9, "even column 30 ps");
        runner.near(delays.odd / ps, 32.0, 1e-9, "odd column 32 ps");
        runner.check(delays.even_count == 13 && delays.odd_count == 14, "edges counted a column",
                     std::to_string(delays.even_count) + " " + std::to_string(delays.odd_count));
    });
    runner.run("column delays, uneven edges average", [&] {
        std::vector<double> uneven = pad;
        uneven[0] += 2 * ps;    // even edges of k = 0 and 2
        uneven[3] -= 2 * ps;
        const ColumnDelays delays = column_delays(rising, falling, uneven, 30 * ps, all);
        runner.near(delays.even / ps, 30.0, 1e-9, "even mean kept");
    });
    runner.fails("pad edge between selecting edges", [&] {
        std::vector<double> stray = pad;
        stray.insert(stray.begin() + 3, stray[2] + 50 * ps);
        column_delays(rising, falling, stray, 30 * ps, all);
    });
    runner.fails("odd column without pad edges", [&] {
        column_delays(rising, falling, ticks(1030 * ps, 19), 30 * ps, all);
    });
    runner.fails("one clock edge", [&] { column_delays({1e-9}, falling, pad, 30 * ps, all); });
    runner.fails("nominal that is not a number", [&] {
        column_delays(rising, falling, pad, std::nan(""), all);
    });
}

void test_skew(Runner& runner)
{
    const std::vector<double> i_rising = ticks(1000 * ps, 20);
    const EdgeWindow all = whole_record();

    runner.near(quadrature_skew(i_rising, ticks(1053 * ps, 20), period, all) / ps, 3.0, 1e-9,
                "Q 53 ps behind I is 3 ps late");
    runner.near(quadrature_skew(i_rising, ticks(1047 * ps, 20), period, all) / ps, -3.0, 1e-9,
                "Q 47 ps behind I is 3 ps early");
    runner.near(quadrature_skew(i_rising, ticks(998 * ps, 20), period, all) / ps, -52.0, 1e-9,
                "Q 2 ps ahead of I is 52 ps early, not 148 ps late");

    std::vector<double> alternating;
    for (std::size_t k = 0; k < 20; ++k)
        alternating.push_back(i_rising[k] + (k % 2 ? 56 : 48) * ps);
    runner.near(quadrature_skew(i_rising, alternating, period, all) / ps, 2.0, 1e-9,
                "skew is the mean of uneven gaps");
    runner.near(quadrature_skew(i_rising, ticks(1050 * ps, 20), 2 * period, all) / ps, -50.0, 1e-9,
                "skew follows the period given");

    runner.fails("zero period", [&] { quadrature_skew(i_rising, i_rising, 0.0, all); });
    runner.fails("no Q edges", [&] { quadrature_skew(i_rising, {}, period, all); });
}

// ------------------------------------------------------------------------------
// Handover, latch margin and data lead
// ------------------------------------------------------------------------------

void test_handover(Runner& runner)
{
    const double word = 800 * ps;
    const std::vector<double> capture = ticks(1000 * ps, 20, word);
    const EdgeWindow all = whole_record();

    runner.run("handover of data 300 ps after capture", [&] {
        const Handover window = handover_window(ticks(1300 * ps, 19, word), capture, all);
        runner.near(window.setup / ps, 500.0, 1e-9, "setup to the next capture edge");
        runner.near(window.hold / ps, 300.0, 1e-9, "hold from the capture edge");
        runner.check(window.count == 19, "every data edge measured");
    });

    runner.run("capture and data swapped", [&] {
        const Handover window = handover_window(capture, ticks(1300 * ps, 19, word), all);
        runner.near(window.setup / ps, 300.0, 1e-9, "swapped lists swap setup and hold");
        runner.near(window.hold / ps, 500.0, 1e-9, "swapped lists swap hold and setup");
    });

    for (const auto& [first, second] : {std::pair<double, double>{100, 650}, {650, 100}}) {
        const std::string name = "handover with data at +" + std::to_string(int(first)) + " then +" +
                                 std::to_string(int(second)) + " ps";
        runner.run(name, [&] {
            const std::vector<double> data{capture[3] + first * ps, capture[10] + second * ps};
            const Handover window = handover_window(data, capture, all);
            runner.near(window.setup / ps, 150.0, 1e-9, name + ": setup from the late edge");
            runner.near(window.hold / ps, 100.0, 1e-9, name + ": hold from the early edge");
        });
    }

    runner.run("data edge on a capture edge", [&] {
        const Handover window = handover_window({capture[5]}, capture, all);
        runner.near(window.hold, 0.0, 1e-18, "coincident edge has no hold");
        runner.near(window.setup / ps, 800.0, 1e-9, "and a whole period of setup");
    });

    runner.fails("capture clock stops", [&] {
        const std::vector<double> stopped(capture.begin(), capture.begin() + 5);
        handover_window(ticks(1300 * ps, 19, word), stopped, all);
    });
    runner.fails("no data edges", [&] { handover_window({}, capture, all); });
    runner.fails("no data edges in the window", [&] {
        handover_window(ticks(1300 * ps, 3, word), capture, EdgeWindow{5e-9, INFINITY});
    });
}

void test_latch_margin(Runner& runner)
{
    // Q rises at 50 ps and falls at 150 ps of every period, so a latch
    // closed by Q falling is opaque from 150 to 250 ps.
    const std::vector<double> q_rising = ticks(1050 * ps, 20);
    const std::vector<double> q_falling = ticks(1150 * ps, 20);
    const EdgeWindow all = whole_record();
    auto changes = [&](std::vector<double> offsets_ps) {
        std::vector<double> times;
        for (std::size_t k = 0; k < offsets_ps.size(); ++k)
            times.push_back(1000 * ps + static_cast<double>(2 * k + 1) * period + offsets_ps[k] * ps);
        return times;
    };

    runner.near(latch_margin(changes({200, 200, 200}), q_falling, q_rising, all) / ps, 50.0, 1e-9,
                "change in the middle of the opaque half");
    runner.near(latch_margin(changes({170, 200, 200}), q_falling, q_rising, all) / ps, 20.0, 1e-9,
                "change 20 ps after closing, first");
    runner.near(latch_margin(changes({200, 200, 230}), q_falling, q_rising, all) / ps, 20.0, 1e-9,
                "change 20 ps before opening, last");
    runner.near(latch_margin(changes({200, 60, 200}), q_falling, q_rising, all) / ps, -10.0, 1e-9,
                "change 10 ps after opening is negative");
    runner.near(latch_margin(changes({200, 200, 140}), q_falling, q_rising, all) / ps, -10.0, 1e-9,
                "change 10 ps before closing is negative");
    runner.near(latch_margin(changes({200, 200}), q_rising, q_falling, all) / ps, -50.0, 1e-9,
                "latch of the other phase sees the same change as transparent");
    runner.near(latch_margin(changes({150}), q_falling, q_rising, all), 0.0, 1e-18,
                "change on the closing edge has no margin");

    runner.fails("latch clock stops", [&] {
        latch_margin(ticks(4000 * ps, 3), {q_falling.begin(), q_falling.begin() + 4},
                     {q_rising.begin(), q_rising.begin() + 4}, all);
    });
    runner.fails("no changes", [&] { latch_margin({}, q_falling, q_rising, all); });
}

void test_data_lead(Runner& runner)
{
    const std::vector<double> select = ticks(1100 * ps, 20);
    const EdgeWindow all = whole_record();
    auto data = [&](std::vector<std::pair<std::size_t, double>> leads_ps) {
        std::vector<double> times;
        for (const auto& [index, lead] : leads_ps)
            times.push_back(select[index] - lead * ps);
        return times;
    };

    runner.near(data_lead(data({{2, 60}, {5, 60}, {9, 60}}), select, period, all) / ps, 60.0, 1e-9,
                "data 60 ps ahead");
    runner.near(data_lead(data({{2, -5}, {5, 60}, {9, 60}}), select, period, all) / ps, -5.0, 1e-9,
                "data 5 ps late reads -5 ps, first");
    runner.near(data_lead(data({{2, 60}, {5, 60}, {9, -5}}), select, period, all) / ps, -5.0, 1e-9,
                "data 5 ps late reads -5 ps, last");
    runner.near(data_lead(data({{2, 35}, {5, 60}, {9, 90}}), select, period, all) / ps, 35.0, 1e-9,
                "smallest of unequal leads");
    runner.near(data_lead(data({{2, 60}, {5, 99}}), select, period, all) / ps, 60.0, 1e-9,
                "lead just under half a period");
    runner.near(data_lead(data({{5, 60}, {8, -5}}), select, period, EdgeWindow{0.0, 2.2e-9}) / ps,
                60.0, 1e-9, "late data after the window end is not measured");

    runner.fails("no data edge near a selecting edge", [&] {
        data_lead({select[3] - 120 * ps}, {select[3]}, period, all);
    });
    runner.fails("no data edges", [&] { data_lead({}, select, period, all); });
    runner.fails("zero period", [&] { data_lead(data({{2, 60}}), select, 0.0, all); });
}

// ------------------------------------------------------------------------------
// Levels
// ------------------------------------------------------------------------------

void test_levels(Runner& runner)
{
    const Waveform tail{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.6, 0.4, 0.5, 0.3, 0.6}};
    runner.near(minimum_at(tail, {0.5, 2.5, 3.5}), 0.4, 1e-12, "minimum at interpolated times");
    runner.near(minimum_at(tail, {3.0, 0.5, 1.5}), 0.3, 1e-12, "lowest time first");
    runner.near(minimum_at(tail, {0.5, 1.5, 3.0}), 0.3, 1e-12, "lowest time last");
    runner.fails("minimum at a time outside", [&] { minimum_at(tail, {0.5, 4.5}); });
    runner.fails("minimum at no time", [&] { minimum_at(tail, {}); });

    // ---- de-emphasis ----
    // +0.3 V after the transition at 1, settling to +0.1 V; then -0.2 V
    // settling to -0.1 V after 11.
    const Waveform far{{0.0, 1.0, 2.0, 9.0, 10.0, 11.0, 12.0, 19.0, 20.0},
                       {-0.1, 0.3, 0.1, 0.1, 0.1, -0.2, -0.1, -0.1, -0.1}};
    const Run high{1.0, 9.0};
    const Run low{11.0, 19.0};
    const double high_db = 20.0 * std::log10(3.0);
    const double low_db = 20.0 * std::log10(2.0);
    runner.near(run_ratio_db(far, high), high_db, 1e-9, "positive run, 0.3 over 0.1");
    runner.near(run_ratio_db(far, low), low_db, 1e-9, "negative run, -0.2 over -0.1");
    runner.near(deemphasis_db(far, {high, low}, Statistic::mean), (high_db + low_db) / 2, 1e-9,
                "mean over the runs");
    runner.near(deemphasis_db(far, {high, low}, Statistic::worst), low_db, 1e-9,
                "worst run last");
    runner.near(deemphasis_db(far, {low, high}, Statistic::worst), low_db, 1e-9,
                "worst run first");
    runner.fails("settled level of the wrong sign", [&] { run_ratio_db(far, Run{1.0, 19.0}); });
    runner.fails("settled level of zero", [&] {
        run_ratio_db(Waveform{{0.0, 1.0, 2.0, 10.0}, {0.0, 0.3, 0.0, 0.0}}, Run{1.0, 9.0});
    });
    runner.fails("settled point before the transition", [&] { run_ratio_db(far, Run{9.0, 1.0}); });
    runner.fails("run outside the waveform", [&] { run_ratio_db(far, Run{11.0, 21.0}); });
    runner.fails("no runs", [&] { deemphasis_db(far, {}, Statistic::mean); });

    // A peak 0.4 V at 1.5, after the sample at the transition
    const Waveform late{{0.0, 1.0, 1.5, 2.0, 9.0, 10.0, 11.0, 11.5, 12.0, 19.0, 20.0},
                        {-0.1, 0.2, 0.4, 0.1, 0.1, 0.1, -0.1, -0.5, -0.1, -0.1, -0.1}};
    runner.near(run_ratio_db(late, Run{1.0, 9.0, 0.0}), 20.0 * std::log10(2.0), 1e-9,
                "no window takes the sample at the transition");
    runner.near(run_ratio_db(late, Run{1.0, 9.0, 1.0}), 20.0 * std::log10(4.0), 1e-9,
                "window finds the later peak");
    runner.near(run_ratio_db(late, Run{1.0, 9.0, 0.25}), 20.0 * std::log10(3.0), 1e-9,
                "window ending between samples interpolates");
    runner.near(run_ratio_db(late, Run{11.0, 19.0, 1.0}), 20.0 * std::log10(5.0), 1e-9,
                "negative run takes its most negative point");
    runner.fails("negative window", [&] { run_ratio_db(late, Run{1.0, 9.0, -0.1}); });
    runner.fails("window past the settled point", [&] { run_ratio_db(late, Run{1.0, 9.0, 8.5}); });

    // ---- largest difference ----
    const Waveform emitter{{0.0, 10.0}, {0.9, 0.9}};
    const Waveform first{{0.0, 2.0, 4.0, 10.0}, {1.9, 2.1, 1.9, 1.9}};
    const Waveform second{{0.0, 4.0, 5.0, 6.0, 10.0}, {1.9, 1.9, 2.25, 1.9, 1.9}};
    runner.run("largest difference", [&] {
        const Extreme one = largest_difference({{&first, &emitter}, {&second, &emitter}}, 0.0, 10.0);
        runner.near(one.value, 1.35, 1e-12, "largest over both pairs");
        runner.check(one.index == 1 && one.time == 5.0, "second pair holds it");
        const Extreme other = largest_difference({{&second, &emitter}, {&first, &emitter}}, 0.0, 10.0);
        runner.check(other.index == 0 && std::fabs(other.value - 1.35) < 1e-12,
                     "pair order given back");
        const Extreme early = largest_difference({{&first, &emitter}, {&second, &emitter}}, 0.0, 4.5);
        runner.near(early.value, 1.2, 1e-12, "window that leaves out the later peak");
        runner.check(early.index == 0, "first pair inside the short window");
        const Extreme edge = largest_difference({{&second, &emitter}}, 0.0, 4.8);
        runner.near(edge.value, 1.0 + 0.35 * 0.8, 1e-12, "window end taken on a ramp");
        const Extreme tie = largest_difference({{&first, &emitter}, {&first, &emitter}}, 0.0, 10.0);
        runner.check(tie.index == 0, "first of two equal pairs holds it");
        const Extreme reversed = largest_difference({{&emitter, &first}}, 0.0, 10.0);
        runner.near(reversed.value, -1.0, 1e-12, "difference keeps its sign");
    });
    runner.fails("window outside the waveforms", [&] {
        largest_difference({{&first, &emitter}}, 5.0, 12.0);
    });
    runner.fails("no pairs", [&] { largest_difference({}, 0.0, 1.0); });
}

// ------------------------------------------------------------------------------
// Run cost and edge CSV files
// ------------------------------------------------------------------------------

void test_run_times(Runner& runner, const std::string& cases)
{
    const std::string printout = "Total analysis time (seconds) = 20\nTransient analysis time = 18\n";

    runner.run("rusage printout and process CPU time", [&] {
        const RunTimes times = read_run_times(cases + "/rusage_good.log");
        runner.near(times.process_cpu_seconds, 130.2, 1e-12, "process CPU time");
        runner.near(times.total_elapsed_seconds, 262.4, 1e-12, "total analysis time");
        runner.near(times.transient_elapsed_seconds, 248.7, 1e-12, "transient analysis time");
        runner.near(cpu_seconds_per_bit(times, 530), 130.2 / 530, 1e-12, "CPU seconds a bit");
    });
    runner.run("last printout counts", [&] {
        std::istringstream text("Total analysis time (seconds) = 10\nTransient analysis time = 9\n"
                                "Total analysis time (seconds) = 40\nTransient analysis time = 38\n"
                                "Process CPU time (seconds) = 7.5\n");
        const RunTimes times = parse_run_times(text, "two");
        runner.near(times.total_elapsed_seconds, 40.0, 1e-12, "second printout");
        runner.near(times.process_cpu_seconds, 7.5, 1e-12, "process CPU time kept");
    });
    runner.run("process line with spaces around it", [&] {
        std::istringstream text(printout + "  Process CPU time (seconds) =   0.001 \r\n\n");
        runner.near(parse_run_times(text, "spaces").process_cpu_seconds, 0.001, 1e-15, "smallest bench value");
    });

    for (const char* name : {"rusage_missing.log", "rusage_garbled.log", "rusage_no_number.log",
                             "rusage_process_missing.log", "rusage_process_garbled.log",
                             "rusage_process_zero.log", "no_such_file.log"})
        runner.fails(std::string("run log case ") + name, [&] { read_run_times(cases + "/" + name); });
    runner.fails("zero total time", [] {
        std::istringstream text("Total analysis time (seconds) = 0\nTransient analysis time = 0\n"
                                "Process CPU time (seconds) = 5\n");
        parse_run_times(text, "zero");
    });
    runner.fails("negative time", [] {
        std::istringstream text("Total analysis time (seconds) = -3\nTransient analysis time = 1\n"
                                "Process CPU time (seconds) = 5\n");
        parse_run_times(text, "negative");
    });
    for (const char* value : {"-130.2", "nan", "inf", "1e999", "", "130.2 s", "0x"}) {
        runner.fails(std::string("process CPU time '") + value + "'", [&] {
            std::istringstream text(printout + "Process CPU time (seconds) = " + value + "\n");
            parse_run_times(text, "process");
        });
    }
    for (const auto& values : std::vector<std::pair<const char*, const char*>>{
             {"10", "10"}, {"10", "11"}, {"11", "10"}}) {
        const std::string name = std::string(values.first) + " then " + values.second;
        runner.fails("process CPU time twice, " + name, [&] {
            std::istringstream text(printout + "Process CPU time (seconds) = " + values.first +
                                    "\nProcess CPU time (seconds) = " + values.second + "\n");
            parse_run_times(text, "twice");
        });
    }
    runner.fails("printout after the process CPU time", [&] {
        std::istringstream text(printout + "Process CPU time (seconds) = 12\n" + printout);
        parse_run_times(text, "order");
    });
    runner.fails("process CPU time without a printout", [] {
        std::istringstream text("Process CPU time (seconds) = 12\n");
        parse_run_times(text, "alone");
    });
    runner.fails("zero bits", [] { cpu_seconds_per_bit(RunTimes{10.0, 20.0, 18.0}, 0.0); });
    runner.fails("zero process CPU time", [] { cpu_seconds_per_bit(RunTimes{0.0, 20.0, 18.0}, 100.0); });
}

void test_edge_csv(Runner& runner, const std::string& cases)
{
    runner.run("edge CSV round trip", [&] {
        std::ostringstream text;
        write_edge_csv(text, Edges{{1.25e-9, 3.5e-9}, {2.125e-9}});
        std::istringstream back(text.str());
        const Edges edges = parse_edge_csv(back, "round trip");
        runner.check(edges.rising == std::vector<double>{1.25e-9, 3.5e-9} &&
                         edges.falling == std::vector<double>{2.125e-9},
                     "rising and falling edges kept apart");
    });
    runner.run("edge CSV file", [&] {
        const Edges edges = read_edge_csv(cases + "/edges_good.csv");
        runner.check(edges.rising.size() == 2 && edges.falling.size() == 2 &&
                         edges.rising[1] == 3e-9 && edges.falling[0] == 2e-9,
                     "labels sort the edges");
    });
    for (const char* name : {"edges_label.csv", "edges_header.csv", "edges_time.csv",
                             "no_such_file.csv"})
        runner.fails(std::string("edge CSV case ") + name, [&] { read_edge_csv(cases + "/" + name); });
    for (const char* row : {"rise,1e-9", "Falling,1e-9", "falling ,1e-9", ",1e-9", "rising"}) {
        runner.fails(std::string("edge CSV row '") + row + "'", [&] {
            std::istringstream text(std::string("edge,time_s\n") + row + "\n");
            parse_edge_csv(text, "row");
        });
    }
    runner.fails("edge CSV times that go back", [] {
        std::istringstream text("edge,time_s\nrising,2e-9\nrising,1e-9\n");
        parse_edge_csv(text, "back");
    });
}

// ------------------------------------------------------------------------------
// Figures and device values read back, worst picks and the ghost current
// ------------------------------------------------------------------------------

double figure_in(const std::string& text, const std::string& name)
{
    std::istringstream input(text);
    return parse_figure(input, "text", name);
}

void test_printout(Runner& runner)
{
    const std::string log = "return_loss_one     =  1.148457e+01 at=  5.000000e+09\n"
                            "return_loss_db_one = 11.4846\n"
                            "  cae_min_ps = -3.25\r\n"
                            "cae_min_ps_extra = 7\n";
    runner.near(figure_in(log, "return_loss_db_one"), 11.4846, 1e-12, "echoed figure");
    runner.near(figure_in(log, "cae_min_ps"), -3.25, 1e-12, "indented figure, CR line end, longer name beside it");
    runner.fails("figure missing", [&] { figure_in(log, "return_loss_db_zero"); });
    runner.fails("figure followed by more than a number", [&] { figure_in(log, "return_loss_one"); });
    for (const char* value : {"", "nan", "inf", "12.5 dB", "1e999", "failed"})
        runner.fails(std::string("figure value '") + value + "'", [&] {
            figure_in(std::string("rl = ") + value + "\n", "rl");
        });
    runner.fails("figure printed twice, equal values", [] { figure_in("rl = 3\nrl = 3\n", "rl"); });
    runner.fails("figure file missing", [] { read_figure("/nonexistent/figures.txt", "rl"); });

    runner.run("device values", [&] {
        std::istringstream input("@q.xtaps.xc_0.xqep.qnpn13g2[ic] = 7.7274177e-05\n"
                                 "@q.xtaps.xc_0.xqen.qnpn13g2[ic] = 4.3538639e-08\n"
                                 "@m.x1.mn[gm] = 1e-3\n"
                                 "other text [ic] = 5\n");
        const auto values = parse_device_values(input, "log", "ic");
        runner.check(values.size() == 2, "two [ic] values", std::to_string(values.size()));
        runner.near(values.at("q.xtaps.xc_0.xqep.qnpn13g2"), 7.7274177e-05, 1e-15, "first current");
        runner.near(values.at("q.xtaps.xc_0.xqen.qnpn13g2"), 4.3538639e-08, 1e-18, "second current");
    });
    for (const char* line : {"@q.x.xqep.qnpn13g2[ic] 1e-6", "@q.x.xqep.qnpn13g2[ic] = ",
                             "@q.x.xqep.qnpn13g2[ic] = nan", "@q.x.xqep.qnpn13g2[ic] = 1e-6 A",
                             "@q.x.xqep.qnpn13g2[ic]x = 1e-6", "@[ic] = 1e-6", "@q x[ic] = 1e-6"})
        runner.fails(std::string("garbled device line '") + line + "'", [&] {
            std::istringstream input(std::string(line) + "\n");
            parse_device_values(input, "log", "ic");
        });
    runner.fails("device printed twice", [] {
        std::istringstream input("@q.a[ic] = 1e-6\n@q.a[ic] = 2e-6\n");
        parse_device_values(input, "log", "ic");
    });

    runner.check(pick({3.0, -1.0, 2.0}, Pick::lowest) == 1, "lowest in the middle");
    runner.check(pick({-1.0, 3.0}, Pick::lowest) == 0 && pick({3.0, -1.0}, Pick::lowest) == 1,
                 "lowest in both orders");
    runner.check(pick({-1.0, 3.0}, Pick::highest) == 1 && pick({3.0, -1.0}, Pick::highest) == 0,
                 "highest in both orders");
    runner.check(pick({2.0, 2.0}, Pick::highest) == 0, "first of equal values");
    runner.fails("pick from nothing", [] { pick({}, Pick::lowest); });
    runner.fails("pick over a value that is not a number", [] { pick({1.0, std::nan("")}, Pick::highest); });
}

// Collector currents of one tap cell, e and o pairs
void add_cell(std::map<std::string, double>& currents, const std::string& tap, double ep, double en,
              double op, double on)
{
    const std::string cell = "q.xtaps.xc_" + tap + ".";
    currents[cell + "xqep.qnpn13g2"] = ep;
    currents[cell + "xqen.qnpn13g2"] = en;
    currents[cell + "xqop.qnpn13g2"] = op;
    currents[cell + "xqon.qnpn13g2"] = on;
}

void test_ghost(Runner& runner)
{
    std::map<std::string, double> currents;
    add_cell(currents, "m1", 12e-6, 2e-6, 3e-6, 5e-6);       // 10 uA and -2 uA of 1 mA
    add_cell(currents, "0", 60e-6, 10e-6, 10e-6, 70e-6);     // 50 uA and -60 uA of 10 mA
    const std::vector<TapScale> taps{{"m1", 1e-3}, {"0", 10e-3}};

    runner.run("ghost current, worst first", [&] {
        const Ghost ghost = ghost_current(currents, taps);
        runner.check(ghost.columns.size() == 4, "two columns a tap");
        runner.near(ghost.columns[0].steered, 10e-6, 1e-15, "m1 e steers 10 uA");
        runner.near(ghost.columns[0].percent, 1.0, 1e-9, "10 uA of 1 mA is 1 %");
        runner.near(ghost.columns[1].percent, 0.2, 1e-9, "n above p reads as a magnitude");
        runner.near(ghost.columns[3].percent, 0.6, 1e-9, "60 uA of 10 mA is 0.6 %");
        runner.check(ghost.worst == 0 && ghost.columns[0].tap == "m1" && ghost.columns[0].column == 'e',
                     "worst is m1 e", std::to_string(ghost.worst));
    });
    runner.run("ghost current, worst last", [&] {
        const Ghost ghost = ghost_current(currents, {{"0", 1e-3}, {"m1", 1e-3}});
        runner.near(ghost.columns[1].percent, 6.0, 1e-9, "60 uA of 1 mA is 6 %");
        runner.check(ghost.worst == 1 && ghost.columns[1].tap == "0" && ghost.columns[1].column == 'o',
                     "worst is 0 o", std::to_string(ghost.worst));
    });

    runner.run("ghost current of a tap in a named cell", [&] {
        std::map<std::string, double> drawn;
        drawn["q.xtaps.xedge.xqep.qnpn13g2"] = 60e-6;
        drawn["q.xtaps.xedge.xqen.qnpn13g2"] = 10e-6;
        drawn["q.xtaps.xedge.xqop.qnpn13g2"] = 10e-6;
        drawn["q.xtaps.xedge.xqon.qnpn13g2"] = 70e-6;
        const Ghost ghost = ghost_current(drawn, {{"0", 10e-3, "xedge"}});
        runner.near(ghost.columns[0].percent, 0.5, 1e-9, "50 uA of 10 mA in xedge");
        runner.near(ghost.columns[1].percent, 0.6, 1e-9, "60 uA of 10 mA in xedge");
    });
    runner.fails("ghost of a tap whose named cell is not in the log",
                 [&] { ghost_current(currents, {{"0", 10e-3, "xedge"}}); });

    runner.fails("ghost with a pair device missing", [&] {
        std::map<std::string, double> missing = currents;
        missing.erase("q.xtaps.xc_0.xqon.qnpn13g2");
        ghost_current(missing, taps);
    });
    runner.fails("ghost of a tap not in the log", [&] { ghost_current(currents, {{"ph", 6e-3}}); });
    runner.fails("ghost with a device found twice", [&] {
        std::map<std::string, double> twice = currents;
        twice["q.xother.xc_0.xqep.qnpn13g2"] = 1e-6;
        ghost_current(twice, taps);
    });
    runner.fails("ghost with a current that is not a number", [&] {
        std::map<std::string, double> bad = currents;
        bad["q.xtaps.xc_m1.xqep.qnpn13g2"] = std::nan("");
        ghost_current(bad, taps);
    });
    runner.fails("ghost with a zero full scale", [&] { ghost_current(currents, {{"m1", 0.0}}); });
    runner.fails("ghost with a tap given twice", [&] { ghost_current(currents, {{"m1", 1e-3}, {"m1", 1e-3}}); });
    runner.fails("ghost of no taps", [&] { ghost_current(currents, {}); });
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: test_figures CASES_DIR\n0 passed, 1 failed\n");
        return 1;
    }
    Runner runner;
    test_spacing(runner);
    test_skew(runner);
    test_columns(runner);
    test_handover(runner);
    test_latch_margin(runner);
    test_data_lead(runner);
    test_levels(runner);
    test_run_times(runner, argv[1]);
    test_edge_csv(runner, argv[1]);
    test_printout(runner);
    test_ghost(runner);
    return runner.finish();
}
