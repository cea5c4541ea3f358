// ==============================================================================
// test_lane_figures.cpp : command-line tests of lane_figures
// ==============================================================================
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "measure/edges.hpp"
#include "runner.hpp"
#include "tool.hpp"

using testing::Outcome;
using testing::Runner;
using testing::fresh_folder;
using testing::quoted;
using testing::run_tool;

namespace {

const double ps = 1e-12;

// ------------------------------------------------------------------------------
// Synthetic lane nodes on a 1 ps grid
// ------------------------------------------------------------------------------

// Differential level of +/-0.3 V with 20 ps ramps centred on each crossing,
// rising first.
double square(double t, const std::vector<double>& crossings)
{
    double level = -0.3;
    for (std::size_t k = 0; k < crossings.size(); ++k) {
        const double from = level;
        const double to = k % 2 == 0 ? 0.3 : -0.3;
        const double offset = t - crossings[k];
        if (offset <= -10 * ps)
            return from;
        if (offset < 10 * ps)
            return from + (to - from) * (offset + 10 * ps) / (20 * ps);
        level = to;
    }
    return level;
}

// piecewise linear through points of (ns, value)
double pwl(double t, const std::vector<std::pair<double, double>>& points)
{
    const double x = t * 1e9;
    if (x <= points.front().first)
        return points.front().second;
    for (std::size_t k = 1; k < points.size(); ++k)
        if (x <= points[k].first) {
            const auto [x0, y0] = points[k - 1];
            const auto [x1, y1] = points[k];
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
        }
    return points.back().second;
}

std::vector<double> clock_crossings(double first_ps)
{
    std::vector<double> crossings;
    for (double t = first_ps; t < 4000; t += 100)
        crossings.push_back(t * ps);
    return crossings;
}

// Data crosses 70 ps after I falls, every other period, except one edge at
// 2350 ps, 150 ps after I falls and 50 ps after I rises.
const std::vector<double> data_edges{670 * ps,  1070 * ps, 1470 * ps, 1870 * ps,
                                     2350 * ps, 2670 * ps, 3070 * ps};

void write_lane(const std::string& path)
{
    const std::vector<double> clock_i = clock_crossings(100);
    const std::vector<double> clock_q = clock_crossings(153);
    std::vector<double> time;
    std::vector<std::vector<double>> columns(14);
    for (int k = 0; k <= 4000; ++k) {
        const double t = k * ps;
        time.push_back(t);
        const double i = square(t, clock_i);
        const double q = square(t, clock_q);
        const double data = square(t, data_edges);
        const std::vector<double> row{
            2.2 + i / 2, 2.2 - i / 2, 2.2 + q / 2, 2.2 - q / 2, 2.0 + data / 2, 2.0 - data / 2,
            pwl(t, {{0, 0.6}, {1.55, 0.6}, {1.6, 0.35}, {1.65, 0.6}, {4, 0.6}}),
            pwl(t, {{0, -0.1}, {1.0, -0.1}, {1.05, 0.3}, {1.5, 0.1}, {2.0, 0.1}, {2.05, -0.2},
                    {2.5, -0.1}, {4, -0.1}}),
            pwl(t, {{0, 1.9}, {0.9, 1.9}, {1.0, 2.1}, {1.1, 1.9}, {4, 1.9}}),
            0.9,
            pwl(t, {{0, 1.9}, {2.9, 1.9}, {3.0, 2.25}, {3.1, 1.9}, {4, 1.9}}),
            0.9,
            2.5,
            0.0,
        };
        for (std::size_t c = 0; c < row.size(); ++c)
            columns[c].push_back(row[c]);
    }
    testing::write_wrdata(path,
                          {"v(ki_p)", "v(ki_n)", "v(kq_p)", "v(kq_n)", "v(r_p)", "v(r_n)", "v(tail)",
                           "v(rx)", "v(c1)", "v(e1)", "v(c2)", "v(e2)", "v(vcc)", "v(zero)"},
                          time, columns);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::printf("usage: test_lane_figures TOOL CASES_DIR WORK_DIR\n0 passed, 1 failed\n");
        return 1;
    }
    const std::string tool = argv[1];
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Runner runner;

    const std::string inputs = fresh_folder(work, "inputs");
    write_lane(inputs + "/lane.txt");
    const std::string file = " --file " + quoted(inputs + "/lane.txt");
    const std::string clocks = file + " --edges 'ki=v(ki_p),v(ki_n)' --edges 'kq=v(kq_p),v(kq_n)'";
    const std::string lane = clocks + " --edges 'r=v(r_p),v(r_n)'";

    // ---- spacing and skew ----
    const std::string cycle = " --gap ki+:kq+ --gap kq+:ki- --gap ki-:kq- --gap kq-:ki+";
    const Outcome spacing = run_tool(tool, "spacing" + clocks + cycle + " --nominal 50e-12 --name tap");
    runner.check(spacing.status == 0 && spacing.figures.size() == 2, "spacing succeeds");
    runner.near(spacing.figure("tap_min_ps"), 47.0, 1e-6, "spacing minimum, Q 53 ps behind I");
    runner.near(spacing.figure("tap_max_ps"), 53.0, 1e-6, "spacing maximum, Q 53 ps behind I");

    const Outcome backwards = run_tool(tool, "spacing" + clocks + " --gap kq+:ki+ --nominal 50e-12");
    runner.near(backwards.figure("spacing_min_ps"), 147.0, 1e-6, "I after Q, default name");

    const Outcome skew = run_tool(tool, "skew" + clocks + " --gap ki+:kq+ --period 200e-12 --name iq");
    runner.near(skew.figure("iq_ps"), 3.0, 1e-6, "skew of Q 53 ps behind I");
    const Outcome skew_falling = run_tool(tool, "skew" + clocks + " --gap ki-:kq- --period 200e-12");
    runner.near(skew_falling.figure("skew_ps"), 3.0, 1e-6, "skew on the falling edges");

    // ---- handover ----
    const Outcome handover =
        run_tool(tool, "handover" + lane + " --handover late=r@ki- --handover early=r@ki+"
                                           " --handover late=r@ki-");
    runner.check(handover.status == 0 && handover.lines.size() == 6, "handover prints six lines");
    runner.check(!handover.lines.empty() && handover.lines.front().rfind("late_setup_ps", 0) == 0,
                 "groups in the order given");
    runner.near(handover.figure("late_setup_ps"), 50.0, 1e-6, "setup on I falling");
    runner.near(handover.figure("late_hold_ps"), 70.0, 1e-6, "hold on I falling");
    runner.near(handover.figure("early_setup_ps"), 30.0, 1e-6, "setup on I rising");
    runner.near(handover.figure("early_hold_ps"), 50.0, 1e-6, "hold on I rising");
    runner.near(handover.figure("handover_setup_min_ps"), 30.0, 1e-6, "smallest setup");
    runner.near(handover.figure("handover_hold_min_ps"), 50.0, 1e-6, "smallest hold");

    const Outcome window = run_tool(tool, "handover" + lane + " --handover late=r@ki- --before 2.2e-9"
                                                              " --name retime");
    runner.near(window.figure("late_setup_ps"), 130.0, 1e-6, "--before leaves out the late edge");
    runner.near(window.figure("retime_hold_min_ps"), 70.0, 1e-6, "hold inside --before");
    const Outcome after = run_tool(tool, "handover" + lane + " --handover late=r@ki- --after 2.4e-9");
    runner.near(after.figure("late_setup_ps"), 130.0, 1e-6, "--after leaves out the early edges");

    // ---- first latch, lead and drain ----
    const Outcome margin = run_tool(tool, "margin" + lane + " --latch r@ki-,ki+ --name first_latch");
    runner.near(margin.figure("first_latch_ps"), -50.0, 1e-6, "change in the transparent half");
    const Outcome opaque = run_tool(tool, "margin" + lane + " --latch r@ki-,ki+ --before 2.2e-9");
    runner.near(opaque.figure("latch_margin_ps"), 30.0, 1e-6, "changes in the opaque half");
    const Outcome other = run_tool(tool, "margin" + lane + " --latch r@ki+,ki- --before 2.2e-9");
    runner.near(other.figure("latch_margin_ps"), -30.0, 1e-6, "other phase sees them transparent");

    const Outcome lead = run_tool(tool, "lead" + lane + " --lead r@ki+ --period 200e-12");
    runner.near(lead.figure("data_lead_min_ps"), -50.0, 1e-6, "data 50 ps late reads -50 ps");
    const Outcome early = run_tool(tool, "lead" + lane + " --lead r@ki+ --period 200e-12 --before 2.2e-9");
    runner.near(early.figure("data_lead_min_ps"), 30.0, 1e-6, "data 30 ps ahead");

    const Outcome drain = run_tool(tool, "minimum" + lane + " --at 'v(tail)@ki' --name dac_drain");
    runner.near(drain.figure("dac_drain_min_v"), 0.35, 1e-9, "drain dip on an I crossing");
    const Outcome rising = run_tool(tool, "minimum" + lane + " --at 'v(tail)@ki+'");
    runner.near(rising.figure("minimum_min_v"), 0.6, 1e-9, "no dip on the rising crossings");
    const Outcome late = run_tool(tool, "minimum" + lane + " --at 'v(tail)@ki' --after 2e-9");
    runner.near(late.figure("minimum_min_v"), 0.6, 1e-9, "dip before --after");

    // ---- edges from a CSV file ----
    {
        const std::string folder = fresh_folder(work, "csv");
        std::vector<double> rising, falling;
        for (double t = 153; t < 4000; t += 200) {
            rising.push_back(t * ps);
            falling.push_back((t + 100) * ps);
        }
        std::ofstream good(folder + "/kq.csv");
        measure::write_edge_csv(good, measure::Edges{rising, falling});
        good.close();
        const Outcome from_csv = run_tool(tool, "spacing" + file + " --edges 'ki=v(ki_p),v(ki_n)'"
                                                " --edge-csv kq=" + quoted(folder + "/kq.csv") + cycle +
                                                " --nominal 50e-12");
        runner.near(from_csv.figure("spacing_min_ps"), 47.0, 1e-6, "spacing from an edge CSV");
        runner.near(from_csv.figure("spacing_max_ps"), 53.0, 1e-6, "spacing maximum from an edge CSV");
    }

    // ---- levels ----
    const Outcome worst = run_tool(tool, "deemphasis" + file + " --signal 'v(rx)'"
                                   " --run 1.05e-9,1.9e-9 --run 2.05e-9,2.9e-9 --name deemphasis_range");
    runner.near(worst.figure("deemphasis_range_db"), 20 * std::log10(2.0), 1e-6, "worst run");
    const Outcome mean = run_tool(tool, "deemphasis" + file + " --signal 'v(rx)' --statistic mean"
                                  " --run 2.05e-9,2.9e-9 --run 1.05e-9,1.9e-9");
    runner.near(mean.figure("deemphasis_db"), 10 * std::log10(6.0), 1e-5, "mean of the runs");
    const Outcome bits = run_tool(tool, "deemphasis" + file + " --signal 'v(rx)' --minus 'v(zero)'"
                                  " --start 1e-9 --ui 100e-12 --bit-run 10,18 --bit-run 0,8");
    runner.near(bits.figure("deemphasis_db"), 20 * std::log10(2.0), 1e-6, "runs given as bits");

    const std::string pairs = " --pair 'q1=v(c1),v(e1)' --pair 'q2=v(c2),v(e2)'";
    const Outcome vce = run_tool(tool, "difference" + file + pairs + " --name vce");
    runner.near(vce.figure("vce_max_v"), 1.35, 1e-9, "largest Vce");
    runner.near(vce.figure("vce_max_pair"), 2, 0, "second pair holds it");
    runner.near(vce.figure("vce_q1_max_v"), 1.2, 1e-9, "Vce of the first pair");
    const Outcome swapped = run_tool(tool, "difference" + file +
                                               " --pair 'q2=v(c2),v(e2)' --pair 'q1=v(c1),v(e1)'");
    runner.near(swapped.figure("difference_max_pair"), 1, 0, "first pair holds it when given first");
    const Outcome early_vce = run_tool(tool, "difference" + file + pairs + " --before 2e-9");
    runner.near(early_vce.figure("difference_max_v"), 1.2, 1e-9, "window before the second peak");
    runner.near(early_vce.figure("difference_max_pair"), 1, 0, "first pair inside the window");

    // ---- run cost ----
    const Outcome cost = run_tool(tool, "cpu --log " + quoted(cases + "/rusage_good.log") + " --bits 530");
    runner.near(cost.figure("cpu_seconds_per_bit"), 130.2 / 530, 1e-6, "process CPU seconds a bit");
    runner.check(cost.figures.size() == 1, "cpu prints one figure");
    const Outcome stop = run_tool(tool, "cpu --log " + quoted(cases + "/rusage_good.log") +
                                            " --stop 53e-9 --ui 100e-12");
    runner.near(stop.figure("cpu_seconds_per_bit"), 130.2 / 530, 1e-6, "bits from the stop time");

    // ---- failures: non-zero exit and no figure ----
    struct Failure {
        std::string name;
        std::string arguments;
        int status;
    };
    const std::string bad_csv = " --edge-csv kq=" + quoted(cases + "/edges_label.csv");
    const std::vector<Failure> failures{
        {"no command", "", 2},
        {"unknown command", "jitter" + clocks, 2},
        {"option of another command", "spacing" + clocks + cycle + " --period 200e-12", 2},
        {"spacing without a nominal", "spacing" + clocks + cycle, 2},
        {"gap without a colon", "spacing" + clocks + " --gap ki+ --nominal 50e-12", 2},
        {"undefined edge list", "spacing" + clocks + " --gap ki+:kx+ --nominal 50e-12", 2},
        {"edge list defined twice", "spacing" + clocks + " --edges 'ki=v(r_p)' --gap ki+:kq+"
                                                         " --nominal 50e-12", 2},
        {"bad label", "spacing" + file + " --edges 'k.i=v(ki_p)' --gap k.i+:k.i- --nominal 50e-12", 2},
        {"skew with two gaps", "skew" + clocks + " --gap ki+:kq+ --gap ki-:kq- --period 200e-12", 2},
        {"garbled window", "handover" + lane + " --handover a=r@ki- --after 2ns", 2},
        {"window that ends first", "handover" + lane + " --handover a=r@ki- --after 3e-9 --before 2e-9", 2},
        {"missing wrdata file", "spacing --file " + quoted(inputs + "/absent.txt") +
                                    " --edges 'ki=v(ki_p),v(ki_n)' --gap ki+:ki- --nominal 1e-10", 1},
        {"unknown vector", "minimum" + lane + " --at 'v(drain)@ki'", 1},
        {"edge CSV with a bad label", "spacing" + file + " --edges 'ki=v(ki_p),v(ki_n)'" + bad_csv +
                                          " --gap ki+:kq+ --nominal 50e-12", 1},
        {"out-of-order pairing", "spacing" + lane + " --gap ki+:r --nominal 50e-12", 1},
        {"no edges in the window", "lead" + lane + " --lead r@ki+ --period 200e-12 --after 3.9e-9", 1},
        {"settled level of the wrong sign", "deemphasis" + file + " --signal 'v(rx)' --run 1.05e-9,2.9e-9", 1},
        {"run past the data", "deemphasis" + file + " --signal 'v(rx)' --run 1.05e-9,4.5e-9", 1},
        {"deemphasis without runs", "deemphasis" + file + " --signal 'v(rx)'", 2},
        {"unknown statistic", "deemphasis" + file + " --signal 'v(rx)' --run 1.05e-9,1.9e-9"
                                                    " --statistic median", 2},
        {"pair of one vector", "difference" + file + " --pair 'q1=v(c1)'", 2},
        {"missing run log", "cpu --log " + quoted(cases + "/absent.log") + " --bits 530", 1},
        {"run log without rusage", "cpu --log " + quoted(cases + "/rusage_missing.log") + " --bits 530", 1},
        {"garbled run log", "cpu --log " + quoted(cases + "/rusage_garbled.log") + " --bits 530", 1},
        {"run log without process CPU time", "cpu --log " + quoted(cases + "/rusage_process_missing.log") +
                                                 " --bits 530", 1},
        {"garbled process CPU time", "cpu --log " + quoted(cases + "/rusage_process_garbled.log") +
                                         " --bits 530", 1},
        {"zero process CPU time", "cpu --log " + quoted(cases + "/rusage_process_zero.log") + " --bits 530", 1},
        {"zero bits", "cpu --log " + quoted(cases + "/rusage_good.log") + " --bits 0", 2},
        {"bits and stop", "cpu --log " + quoted(cases + "/rusage_good.log") + " --bits 5 --stop 1e-9", 2},
        {"cpu with a file", "cpu" + file + " --log " + quoted(cases + "/rusage_good.log") + " --bits 5", 2},
    };
    for (const auto& failure : failures) {
        const Outcome outcome = run_tool(tool, failure.arguments);
        runner.check(outcome.status == failure.status && outcome.figures.empty(), failure.name,
                     "status " + std::to_string(outcome.status) + ", " +
                         std::to_string(outcome.figures.size()) + " figures");
    }

    return runner.finish();
}
