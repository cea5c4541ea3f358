// ==============================================================================
// test_model_inputs.cpp : launch edges, edge tables and pulse records
// ==============================================================================
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "measure/launch.hpp"
#include "model/inputs.hpp"
#include "runner.hpp"
#include "tool.hpp"

using measure::Edges;
using measure::EdgeWindow;
using measure::Waveform;
using testing::Outcome;
using testing::Runner;
using testing::fresh_folder;
using testing::quoted;
using testing::run_tool;

namespace {

const double ps = 1e-12;
const double ui = 100 * ps;

// Level from low to high over a 20 ps ramp centred on each crossing, rising
// first
double square(double t, const std::vector<double>& crossings, double low, double high)
{
    double level = low;
    for (std::size_t k = 0; k < crossings.size(); ++k) {
        const double to = k % 2 == 0 ? high : low;
        const double offset = t - crossings[k];
        if (offset <= -10 * ps)
            return level;
        if (offset < 10 * ps)
            return level + (to - level) * (offset + 10 * ps) / (20 * ps);
        level = to;
    }
    return level;
}

// Triangle of the height given, base from start to start + 2 widths
double triangle(double t, double start, double width, double height)
{
    const double x = std::fabs(t - start - width) / width;
    return x < 1.0 ? height * (1.0 - x) : 0.0;
}

std::vector<double> grid(double stop)
{
    std::vector<double> time;
    for (int k = 0; k * ps <= stop + 1e-18; ++k)
        time.push_back(k * ps);
    return time;
}

std::vector<double> sampled(const std::vector<double>& time, const std::function<double(double)>& f)
{
    std::vector<double> values;
    for (double t : time)
        values.push_back(f(t));
    return values;
}

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

bool exists(const std::string& path)
{
    return static_cast<bool>(std::ifstream(path));
}

// ------------------------------------------------------------------------------
// Library
// ------------------------------------------------------------------------------

void test_routines(Runner& runner)
{
    const EdgeWindow all{-1.0, 1.0};
    const std::vector<int> spacing{0, 0, 1, 1, 1, 0, 0};

    // ---- bit starts ----
    runner.run("bit starts of a positive tap", [&] {
        const measure::BitStarts starts =
            measure::bit_starts(Edges{{453 * ps}, {851.5 * ps}}, spacing, ui, all);
        runner.near(starts.even / ps, 253.0, 1e-9, "even edge, rise into bit 2 less 2 UI");
        runner.near(starts.odd / ps, 451.5, 1e-9, "odd edge, fall into bit 5 less 4 UI");
        runner.check(starts.transitions == 2, "two transitions");
    });
    runner.run("bit starts of a negative tap", [&] {
        const measure::BitStarts starts =
            measure::bit_starts(Edges{{851.5 * ps}, {453 * ps}}, spacing, ui, all);
        runner.near(starts.even / ps, 253.0, 1e-9, "even edge of a falling first crossing");
        runner.near(starts.odd / ps, 451.5, 1e-9, "odd edge of a rising second crossing");
    });
    runner.run("bit starts averaged over transitions", [&] {
        // transitions into bits 1, 2, 4 and 7
        const std::vector<int> pattern{0, 1, 0, 0, 1, 1, 1, 0};
        const measure::BitStarts starts = measure::bit_starts(
            Edges{{150 * ps, 452 * ps}, {250 * ps, 754 * ps}}, pattern, ui, all);
        runner.near(starts.even / ps, 51.0, 1e-9, "mean of 50 and 52 ps");
        runner.near(starts.odd / ps, 152.0, 1e-9, "mean of 150 and 154 ps");
    });
    runner.run("window leaves out earlier crossings", [&] {
        const measure::BitStarts starts = measure::bit_starts(
            Edges{{100 * ps, 453 * ps}, {200 * ps, 851.5 * ps}}, spacing, ui,
            EdgeWindow{300 * ps, 1.0});
        runner.near(starts.even / ps, 253.0, 1e-9, "crossings after the window start");
    });
    runner.fails("extra crossing pair", [&] {
        measure::bit_starts(Edges{{453 * ps, 600 * ps}, {590 * ps, 851.5 * ps}}, spacing, ui, all);
    });
    runner.fails("crossing missing", [&] {
        measure::bit_starts(Edges{{453 * ps}, {}}, spacing, ui, all);
    });
    runner.fails("pattern without an odd transition", [&] {
        measure::bit_starts(Edges{{453 * ps}, {}}, {0, 0, 1, 1}, ui, all);
    });
    runner.fails("pattern bit 2", [&] {
        measure::bit_starts(Edges{{453 * ps}, {851.5 * ps}}, {0, 0, 2, 1, 1, 0, 0}, ui, all);
    });
    runner.fails("zero UI", [&] {
        measure::bit_starts(Edges{{453 * ps}, {851.5 * ps}}, spacing, 0.0, all);
    });

    // ---- launch edge ----
    runner.near(measure::launch_edge(Edges{{1000 * ps}, {1100 * ps}}, all) / ps, 1000.0, 1e-9,
                "launch edge is the rise");
    runner.near(measure::launch_edge(Edges{{300 * ps, 1000 * ps}, {350 * ps, 1100 * ps}},
                                     EdgeWindow{500 * ps, 1.0}) / ps,
                1000.0, 1e-9, "launch edge inside the window");
    runner.fails("swapped pad falls first", [&] {
        measure::launch_edge(Edges{{1100 * ps}, {1000 * ps}}, all);
    });
    runner.fails("two lone ones", [&] {
        measure::launch_edge(Edges{{1000 * ps, 2000 * ps}, {1100 * ps, 2100 * ps}}, all);
    });
    runner.fails("no crossing", [&] { measure::launch_edge(Edges{}, all); });

    // ---- record ----
    runner.run("record from the launch edge", [&] {
        const Waveform wave{{0.0, 1 * ps, 1 * ps, 4 * ps, 8 * ps}, {0.0, 1.0, 1.5, 4.0, 8.0}};
        const Waveform record = measure::record_from(wave, EdgeWindow{0.5 * ps, 6 * ps}, 2 * ps);
        runner.check(record.time.size() == 4, "ends added, repeated stamp dropped",
                     std::to_string(record.time.size()));
        if (record.time.size() == 4) {
            runner.near(record.time.front() / ps, -1.5, 1e-9, "first sample 1.5 ps before launch");
            runner.near(record.value.front(), 0.5, 1e-12, "first sample interpolated");
            runner.near(record.value[1], 1.0, 1e-12, "first of a repeated stamp kept");
            runner.near(record.time.back() / ps, 4.0, 1e-9, "last sample 4 ps after launch");
            runner.near(record.value.back(), 6.0, 1e-12, "last sample interpolated");
        }
    });
    runner.fails("window outside the record", [&] {
        measure::record_from(Waveform{{0.0, 1e-9}, {0.0, 1.0}}, EdgeWindow{2e-9, 3e-9}, 2.5e-9);
    });
}

// ------------------------------------------------------------------------------
// Edge tables from a spacing run
// ------------------------------------------------------------------------------

// Tap edges of line bits 0 and 1 in the run, and the sign of each tap
struct TapRun {
    std::string name;
    double even;
    double odd;
    double weight;
};

// Base run of taps m1, zero and ph with the pattern 0011100, and one run for
// each with its sign flipped. Each tap rises into bit 2 at 2 UI + even and
// falls into bit 5 at 4 UI + odd.
void write_spacing(const std::string& folder, const std::string& label,
                   const std::vector<TapRun>& taps, bool glitch = false)
{
    const std::vector<double> time = grid(2e-9);
    auto contribution = [&](const TapRun& tap, double t) {
        return tap.weight * square(t, {2 * ui + tap.even, 4 * ui + tap.odd}, -1.0, 1.0);
    };
    auto base = [&](double t) {
        double sum = 0.0;
        for (const TapRun& tap : taps)
            sum += contribution(tap, t);
        return sum;
    };
    testing::write_wrdata(folder + "/" + label + "_base.dat", {"vd_" + label + "_base"}, time,
                          {sampled(time, base)});
    for (const TapRun& tap : taps) {
        auto flipped = [&](double t) {
            double value = base(t) - 2.0 * contribution(tap, t);
            // a dip of the flipped run through the base run after the ones
            if (glitch && tap.name == "zero")
                value -= triangle(t, 1500 * ps, 20 * ps, 2.5);
            return value;
        };
        testing::write_wrdata(folder + "/" + label + "_" + tap.name + ".dat",
                              {"vd_" + label + "_" + tap.name}, time, {sampled(time, flipped)});
    }
}

std::string spacing_arguments(const std::string& folder, const std::string& label,
                              const std::vector<std::string>& taps,
                              const std::string& pattern = "0011100")
{
    std::string arguments = " --file " + quoted(folder + "/" + label + "_base.dat");
    for (const auto& tap : taps)
        arguments += " --file " + quoted(folder + "/" + label + "_" + tap + ".dat") +
                     " --edges '" + tap + "=vd_" + label + "_base,vd_" + label + "_" + tap + "'";
    return arguments + " --after 0.35e-9 --pattern " + pattern;
}

void test_edge_table(Runner& runner, const std::string& tool, const std::string& cases,
                     const std::string& work)
{
    const std::string folder = fresh_folder(work, "edge_table");
    // duty away from 50 %, ph 3.5 ps late and m1 1.25 ps late on their nominal places
    const std::vector<TapRun> at_low{{"m1", 754.25 * ps, 852.0 * ps, -0.3},
                                     {"zero", 853.0 * ps, 951.5 * ps, 1.0},
                                     {"ph", 906.5 * ps, 1003.75 * ps, -0.7}};
    std::vector<TapRun> at_high = at_low;
    for (TapRun& tap : at_high)
        tap.odd += 8 * ps;
    write_spacing(folder, "low", at_low);
    write_spacing(folder, "high", at_high);
    write_spacing(folder, "glitch", at_low, true);
    const std::vector<std::string> names{"m1", "zero", "ph"};
    const std::string table = folder + "/edges.txt";

    const Outcome low = run_tool(tool, "edge-table" + spacing_arguments(folder, "low", names) +
                                           " --dcc-i 31 --dcc-q 33 --output " + quoted(table));
    runner.check(low.status == 0 && low.figures.size() == 6, "edge table written",
                 "status " + std::to_string(low.status));
    for (const TapRun& tap : at_low) {
        runner.near(low.figure("edge_table_" + tap.name + "_even_ps"), tap.even / ps, 1e-6,
                    tap.name + " even edge printed");
        runner.near(low.figure("edge_table_" + tap.name + "_odd_ps"), tap.odd / ps, 1e-6,
                    tap.name + " odd edge printed");
    }

    runner.run("edge table read by the model", [&] {
        const model::EdgeTable edges = model::read_edge_table(table);
        runner.check(edges.rows[1].empty() && edges.rows[4].empty(), "no rows for taps not in use");
        const model::TapEdges zero = model::edges_at(edges, 2, 31);
        runner.near(zero.even / ps, 853.0, 1e-4, "zero even edge at I code 31");
        runner.near(zero.odd / ps, 951.5, 1e-4, "zero odd edge at I code 31");
        runner.near(model::edges_at(edges, 0, 31).even / ps, 754.25, 1e-4, "m1 on the I code");
        runner.near(model::edges_at(edges, 3, 33).odd / ps, 1003.75, 1e-4, "ph on the Q code");
        runner.fails("ph has no row at the I code", [&] { model::edges_at(edges, 3, 31); });
    });

    const std::string before = read_text(table);
    const Outcome high = run_tool(tool, "edge-table" + spacing_arguments(folder, "high", names) +
                                            " --dcc-i 41 --dcc-q 43 --append " + quoted(table) +
                                            " --name high");
    runner.check(high.status == 0, "rows appended at other codes");
    runner.near(high.figure("high_zero_odd_ps"), 959.5, 1e-6, "odd edge 8 ps later");
    runner.run("appended table interpolates", [&] {
        const model::EdgeTable edges = model::read_edge_table(table);
        const model::TapEdges zero = model::edges_at(edges, 2, 36);
        runner.near(zero.even / ps, 853.0, 1e-4, "even edge between the codes");
        runner.near(zero.odd / ps, 955.5, 1e-4, "odd edge half way between the codes");
    });

    const std::string appended = read_text(table);
    const Outcome twice = run_tool(tool, "edge-table" + spacing_arguments(folder, "high", names) +
                                             " --dcc-i 41 --dcc-q 43 --append " + quoted(table));
    runner.check(twice.status == 1 && twice.figures.empty(), "codes appended twice fail");
    runner.check(read_text(table) == appended && appended.size() > before.size(),
                 "failed append leaves the table as it was");

    // ---- failures ----
    struct Failure {
        std::string name;
        std::string arguments;
        int status;
    };
    const std::string codes = " --dcc-i 31 --dcc-q 33";
    const std::string out = " --output " + quoted(folder + "/failed.txt");
    const std::string low_taps = spacing_arguments(folder, "low", names);
    const std::string garbled = folder + "/garbled.txt";
    std::ofstream(garbled) << "tap dcc_code even_ps odd_ps\nzero 20 3.1ps 93.4\n";
    const std::vector<Failure> failures{
        {"extra crossings of a flipped run",
         spacing_arguments(folder, "glitch", names) + codes + out, 1},
        {"window past the first transition", low_taps + " --before 1.2e-9" + codes + out, 1},
        {"pattern with the odd transition left out",
         spacing_arguments(folder, "low", names, "0011111") + codes + out, 1},
        {"missing flipped run",
         " --file " + quoted(folder + "/low_base.dat") + " --file " +
             quoted(folder + "/low_p1.dat") + " --edges 'p1=vd_low_base,vd_low_p1'" +
             " --pattern 0011100" + codes + out, 1},
        {"garbled wrdata", " --file " + quoted(cases + "/garbled_line.txt") +
                               " --edges 'zero=v(outp),v(outn)' --pattern 0011100" + codes + out, 1},
        {"append to a missing table", low_taps + codes + " --append " +
                                          quoted(folder + "/absent.txt"), 1},
        {"append to a garbled table", low_taps + codes + " --append " + quoted(garbled), 1},
        {"edge list not named for a tap", " --file " + quoted(folder + "/low_base.dat") +
                                              " --file " + quoted(folder + "/low_zero.dat") +
                                              " --edges 'z=vd_low_base,vd_low_zero'" +
                                              " --pattern 0011100" + codes + out, 2},
        {"pattern of other characters", low_taps + "2" + codes + out, 2},
        {"no pattern", " --file " + quoted(folder + "/low_base.dat") + codes + out, 2},
        {"no Q code", low_taps + " --dcc-i 31" + out, 2},
        {"code out of range", low_taps + " --dcc-i 64 --dcc-q 33" + out, 2},
        {"output and append", low_taps + codes + out + " --append " + quoted(table), 2},
        {"neither output nor append", low_taps + codes, 2},
    };
    for (const auto& failure : failures) {
        const Outcome outcome = run_tool(tool, "edge-table" + failure.arguments);
        runner.check(outcome.status == failure.status && outcome.figures.empty(),
                     "edge-table: " + failure.name,
                     "status " + std::to_string(outcome.status) + ", " +
                         std::to_string(outcome.figures.size()) + " figures");
    }
    runner.check(!exists(folder + "/failed.txt") && !exists(folder + "/failed.txt.part"),
                 "failed edge tables leave no file");
}

// ------------------------------------------------------------------------------
// Pulse and aggressor records
// ------------------------------------------------------------------------------

// A lone one launched at 1 ns: the pads swing +/-0.2 V and the far end rests
// at -0.1 V and peaks 50 mV above that 400 ps after launch. Tails of 0.4 and
// 0.6 mV stay after the pulse, 0.8 and 1.2 % of its peak. The victim's far
// end sees a doublet of +/-20 mV from the aggressor launched at 0.8 ns.
void write_lone_one(const std::string& path)
{
    const double launch = 1000 * ps;
    const std::vector<double> time = grid(3e-9);
    auto pad = [&](double t) { return square(t, {launch, launch + ui}, -0.1, 0.1); };
    auto far = [&](double t) { return -0.1 + triangle(t, launch + 300 * ps, ui, 0.05); };
    auto tail = [&](double level) {
        return [&, level](double t) { return far(t) + square(t, {launch + 700 * ps}, 0.0, level); };
    };
    auto twice = [&](double t) {
        return square(t, {launch, launch + ui, launch + 5 * ui, launch + 6 * ui}, -0.1, 0.1);
    };
    auto victim = [&](double t) {
        return triangle(t, 1100 * ps, 50 * ps, 0.02) - triangle(t, 1200 * ps, 50 * ps, 0.02);
    };
    testing::write_wrdata(path,
                          {"v(pad_p)", "v(pad_n)", "v(pad_twice)", "v(rx_p)", "v(rx_n)",
                           "v(rx_tail_small)", "v(rx_tail_large)", "v(victim)"},
                          time,
                          {sampled(time, [&](double t) { return 2.3 + pad(t); }),
                           sampled(time, [&](double t) { return 2.3 - pad(t); }),
                           sampled(time, twice),
                           sampled(time, [&](double t) { return 1.2 + far(t) / 2; }),
                           sampled(time, [&](double t) { return 1.2 - far(t) / 2; }),
                           sampled(time, tail(0.4e-3)), sampled(time, tail(0.6e-3)),
                           sampled(time, victim)});
}

void test_pulse(Runner& runner, const std::string& tool, const std::string& cases,
                const std::string& work)
{
    const std::string folder = fresh_folder(work, "pulse");
    const std::string run = folder + "/lone.dat";
    write_lone_one(run);
    const std::string file = " --file " + quoted(run);
    const std::string far = " --signal 'v(rx_p)' --minus 'v(rx_n)'";
    const std::string pad = " --pad 'v(pad_p),v(pad_n)'";
    const std::string pulse_path = folder + "/zero.dat";

    const Outcome pulse = run_tool(tool, "pulse" + file + far + pad + " --after 0.5e-9 --output " +
                                             quoted(pulse_path) + " --name pulse_zero");
    runner.check(pulse.status == 0 && pulse.figures.size() == 4, "pulse written",
                 "status " + std::to_string(pulse.status));
    runner.near(pulse.figure("pulse_zero_launch_ps"), 1000.0, 1e-6, "launch at the pad crossing");
    runner.near(pulse.figure("pulse_zero_peak_mv"), 50.0, 1e-6, "peak above the zeros level");
    runner.near(pulse.figure("pulse_zero_settled_pct"), 0.0, 1e-6, "settled back");
    runner.near(pulse.figure("pulse_zero_record_ps"), 2000.0, 1e-6, "record after launch");
    runner.run("pulse read by the model", [&] {
        const model::Pulse read = model::read_pulse(pulse_path);
        runner.near(read.wave.time.front() / ps, -500.0, 1e-6, "first sample at --after");
        runner.near(measure::value_at(read.wave, 0.0), 0.0, 1e-12, "zeros level at launch");
        runner.near(measure::value_at(read.wave, 400 * ps), 0.05, 1e-12, "peak 400 ps after launch");
        runner.near(measure::value_at(read.wave, 350 * ps), 0.025, 1e-12, "half peak 50 ps before");
    });

    const Outcome small = run_tool(tool, "pulse" + file + " --signal 'v(rx_tail_small)'" + pad +
                                             " --after 0.5e-9 --output " +
                                             quoted(folder + "/small.dat"));
    runner.check(small.status == 0, "tail of 0.8 % of the peak passes");
    runner.near(small.figure("pulse_settled_pct"), 0.8, 1e-6, "tail printed as a share of the peak");

    const Outcome aggressor = run_tool(tool, "aggressor" + file + " --signal 'v(victim)'"
                                                 " --launch 0.8e-9 --after 0.5e-9 --output " +
                                                 quoted(folder + "/aggressor.dat"));
    runner.check(aggressor.status == 0, "aggressor written",
                 "status " + std::to_string(aggressor.status));
    runner.near(aggressor.figure("aggressor_launch_ps"), 800.0, 1e-6, "launch as given");
    runner.near(aggressor.figure("aggressor_peak_mv"), 20.0, 1e-6, "first lobe is the peak");
    const Outcome from_pad = run_tool(tool, "aggressor" + file + " --signal 'v(victim)'" + pad +
                                                " --after 0.5e-9 --output " +
                                                quoted(folder + "/from_pad.dat"));
    runner.near(from_pad.figure("aggressor_launch_ps"), 1000.0, 1e-6, "launch from the pads");
    runner.run("aggressor timed from its pads", [&] {
        const model::Pulse read = model::read_pulse(folder + "/from_pad.dat");
        runner.near(measure::value_at(read.wave, 150 * ps), 0.02, 1e-12, "lobe 150 ps after the pads");
    });
    runner.run("aggressor read by the model", [&] {
        const model::Pulse read = model::read_pulse(folder + "/aggressor.dat");
        runner.near(measure::value_at(read.wave, 350 * ps), 0.02, 1e-12, "positive lobe 350 ps on");
        runner.near(measure::value_at(read.wave, 450 * ps), -0.02, 1e-12, "negative lobe 450 ps on");
    });

    // ---- failures ----
    struct Failure {
        std::string name;
        std::string arguments;
        int status;
    };
    const std::string out = " --output " + quoted(folder + "/failed.dat");
    const std::vector<Failure> failures{
        {"pulse: tail of 1.2 % of the peak",
         "pulse" + file + " --signal 'v(rx_tail_large)'" + pad + " --after 0.5e-9" + out, 1},
        {"pulse: record cut before it settles", "pulse" + file + far + pad +
                                                    " --after 0.5e-9 --before 1.45e-9" + out, 1},
        {"pulse: swapped pad pair", "pulse" + file + far + " --pad 'v(pad_n),v(pad_p)'" +
                                        " --after 0.5e-9" + out, 1},
        {"pulse: swapped far-end pair", "pulse" + file + " --signal 'v(rx_n)' --minus 'v(rx_p)'" +
                                            pad + " --after 0.5e-9" + out, 1},
        {"pulse: two lone ones", "pulse" + file + far + " --pad 'v(pad_twice)'" +
                                     " --after 0.5e-9" + out, 1},
        {"pulse: launch before the window", "pulse" + file + far + pad + " --after 1.05e-9" + out, 1},
        {"pulse: unknown vector", "pulse" + file + " --signal 'v(rx)'" + pad + out, 1},
        {"pulse: garbled wrdata", "pulse --file " + quoted(cases + "/garbled_line.txt") +
                                      " --signal 'v(outp)' --pad 'v(outp),v(outn)'" + out, 1},
        {"pulse: missing wrdata", "pulse --file " + quoted(folder + "/absent.dat") + far + pad + out, 1},
        {"pulse: no pad", "pulse" + file + far + out, 2},
        {"pulse: no output", "pulse" + file + far + pad, 2},
        {"pulse: launch option", "pulse" + file + far + pad + " --launch 1e-9" + out, 2},
        {"aggressor: launch before the record window",
         "aggressor" + file + " --signal 'v(victim)' --launch 0.4e-9 --after 0.5e-9" + out, 1},
        {"aggressor: launch after the record",
         "aggressor" + file + " --signal 'v(victim)' --launch 3.5e-9 --after 0.5e-9" + out, 1},
        {"aggressor: record cut in the doublet",
         "aggressor" + file + " --signal 'v(victim)' --launch 0.8e-9 --after 0.5e-9"
                              " --before 1.15e-9" + out, 1},
        {"aggressor: no launch", "aggressor" + file + " --signal 'v(victim)'" + out, 2},
        {"aggressor: garbled launch", "aggressor" + file + " --signal 'v(victim)' --launch 0.8n" + out, 2},
        {"aggressor: launch and pad", "aggressor" + file + " --signal 'v(victim)' --launch 0.8e-9" +
                                          pad + out, 2},
        {"aggressor: swapped pad pair", "aggressor" + file + " --signal 'v(victim)'" +
                                            " --pad 'v(pad_n),v(pad_p)' --after 0.5e-9" + out, 1},
    };
    for (const auto& failure : failures) {
        const Outcome outcome = run_tool(tool, failure.arguments);
        runner.check(outcome.status == failure.status && outcome.figures.empty(), failure.name,
                     "status " + std::to_string(outcome.status) + ", " +
                         std::to_string(outcome.figures.size()) + " figures");
    }
    runner.check(!exists(folder + "/failed.dat") && !exists(folder + "/failed.dat.part"),
                 "failed records leave no file");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::printf("usage: test_model_inputs TOOL CASES_DIR WORK_DIR\n0 passed, 1 failed\n");
        return 1;
    }
    Runner runner;
    test_routines(runner);
    test_edge_table(runner, argv[1], argv[2], argv[3]);
    test_pulse(runner, argv[1], argv[2], argv[3]);
    return runner.finish();
}
