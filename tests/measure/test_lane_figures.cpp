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

    // ---- ghost current and worst picks from printed text ----
    const std::string printed = fresh_folder(work, "printed");
    const std::string pad_log = printed + "/pad_one.log";
    const std::string cells = "m1 0 ph";
    {
        // m1 steers 10 uA and 2 uA of 1 mA, 0 50 uA and 60 uA of 10 mA, ph 30 uA and 0 of 6 mA
        std::ofstream log(pad_log);
        log << "return_loss_db_one = 11.4846\n"
            << "@q.xtaps.xc_m1.xqep.qnpn13g2[ic] = 1.2e-05\n@q.xtaps.xc_m1.xqen.qnpn13g2[ic] = 2.0e-06\n"
            << "@q.xtaps.xc_m1.xqop.qnpn13g2[ic] = 3.0e-06\n@q.xtaps.xc_m1.xqon.qnpn13g2[ic] = 5.0e-06\n"
            << "@q.xtaps.xc_0.xqep.qnpn13g2[ic] = 6.0e-05\n@q.xtaps.xc_0.xqen.qnpn13g2[ic] = 1.0e-05\n"
            << "@q.xtaps.xc_0.xqop.qnpn13g2[ic] = 1.0e-05\n@q.xtaps.xc_0.xqon.qnpn13g2[ic] = 7.0e-05\n"
            << "@q.xtaps.xc_ph.xqep.qnpn13g2[ic] = 4.0e-05\n@q.xtaps.xc_ph.xqen.qnpn13g2[ic] = 1.0e-05\n"
            << "@q.xtaps.xc_ph.xqop.qnpn13g2[ic] = 2.0e-05\n@q.xtaps.xc_ph.xqon.qnpn13g2[ic] = 2.0e-05\n";
    }
    const std::string log_option = " --log " + quoted(pad_log);
    const Outcome ghost = run_tool(tool, "ghost" + log_option +
                                             " --tap m1=1e-3 --tap 0=10e-3 --tap ph=6e-3 --name ghost_current");
    runner.check(ghost.status == 0 && ghost.figures.size() == 14, "ghost prints two lines a column and two more");
    runner.near(ghost.figure("ghost_current_m1_e_ua"), 10.0, 1e-9, "m1 e steers 10 uA");
    runner.near(ghost.figure("ghost_current_m1_o_pct"), 0.2, 1e-9, "m1 o, n above p, 0.2 %");
    runner.near(ghost.figure("ghost_current_0_o_pct"), 0.6, 1e-9, "0 o, 60 uA of 10 mA");
    runner.near(ghost.figure("ghost_current_pct"), 1.0, 1e-9, "worst share is m1 e");
    runner.near(ghost.figure("ghost_current_worst"), 1, 0, "m1 e is the first column");
    const Outcome ghost_swapped = run_tool(tool, "ghost" + log_option + " --tap ph=1e-3 --tap m1=1e-3");
    runner.near(ghost_swapped.figure("ghost_pct"), 3.0, 1e-9, "ph e at 1 mA full scale is the worst");
    runner.near(ghost_swapped.figure("ghost_worst"), 1, 0, "ph e is the first column given");
    {
        std::ofstream log(printed + "/pad_drawn.log");
        log << "@q.xtaps.xedge.xqep.qnpn13g2[ic] = 6.0e-05\n@q.xtaps.xedge.xqen.qnpn13g2[ic] = 1.0e-05\n"
            << "@q.xtaps.xedge.xqop.qnpn13g2[ic] = 1.0e-05\n@q.xtaps.xedge.xqon.qnpn13g2[ic] = 7.0e-05\n";
    }
    const Outcome ghost_drawn = run_tool(tool, "ghost --log " + quoted(printed + "/pad_drawn.log") +
                                                   " --tap 0=10e-3@xedge");
    runner.near(ghost_drawn.figure("ghost_pct"), 0.6, 1e-9, "main tap read from the cell named after @");
    const Outcome ghost_badcell = run_tool(tool, "ghost" + log_option + " --tap 0=10e-3@x.edge");
    runner.check(ghost_badcell.status != 0, "a cell name that is not a label fails");
    const Outcome ghost_last = run_tool(tool, "ghost" + log_option + " --tap m1=1e-3 --tap 0=1e-3");
    runner.near(ghost_last.figure("ghost_pct"), 6.0, 1e-9, "0 o at 1 mA full scale is the worst");
    runner.near(ghost_last.figure("ghost_worst"), 4, 0, "0 o is the last column given");

    const std::string low = printed + "/low.txt";
    const std::string high = printed + "/high.txt";
    std::ofstream(low) << "cae_min_ps = -3.5\ncae_max_ps = 52.25\n";
    std::ofstream(high) << "ef_min_ps = 4.75\nef_max_ps = 61\n";
    const std::string pair_min = " --figure cae_min_ps=" + quoted(low) + " --figure ef_min_ps=" + quoted(high);
    const std::string pair_min_swapped = " --figure ef_min_ps=" + quoted(high) + " --figure cae_min_ps=" + quoted(low);
    const Outcome lowest = run_tool(tool, "worst" + pair_min + " --pick lowest --name tap_spacing_min_ps");
    runner.check(lowest.status == 0 && lowest.lines.size() == 2, "worst prints the value and its source");
    runner.near(lowest.figure("tap_spacing_min_ps"), -3.5, 1e-12, "lowest, first given");
    runner.near(lowest.figure("tap_spacing_min_ps_from"), 1, 0, "lowest is the first figure");
    const Outcome lowest_last = run_tool(tool, "worst" + pair_min_swapped + " --pick lowest");
    runner.near(lowest_last.figure("worst"), -3.5, 1e-12, "lowest, last given");
    runner.near(lowest_last.figure("worst_from"), 2, 0, "lowest is the second figure");
    const Outcome highest_last = run_tool(tool, "worst" + pair_min + " --pick highest");
    runner.near(highest_last.figure("worst"), 4.75, 1e-12, "highest, last given");
    runner.near(highest_last.figure("worst_from"), 2, 0, "highest is the second figure");
    const Outcome highest_first = run_tool(tool, "worst" + pair_min_swapped + " --pick highest");
    runner.near(highest_first.figure("worst"), 4.75, 1e-12, "highest, first given");
    runner.near(highest_first.figure("worst_from"), 1, 0, "highest is the first figure");
    const Outcome from_log = run_tool(tool, "worst --figure return_loss_db_one=" + quoted(pad_log) +
                                                " --figure cae_max_ps=" + quoted(low) + " --pick lowest");
    runner.near(from_log.figure("worst"), 11.4846, 1e-12, "figure echoed into an ngspice log");

    const std::string garbled_log = printed + "/garbled.log";
    std::ofstream(garbled_log) << "@q.xtaps.xc_m1.xqep.qnpn13g2[ic] = 1.2e-05 A\n";
    const std::string not_number = printed + "/not_number.txt";
    std::ofstream(not_number) << "rl_one = nan\nrl_two = 12.5 dB\n";
    const std::string twice = printed + "/twice.txt";
    std::ofstream(twice) << "rl_one = 10\nrl_one = 10\n";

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
        {"ghost with a tap missing from the log", "ghost" + log_option + " --tap m1=1e-3 --tap p1=2e-3", 1},
        {"ghost of a missing log", "ghost --log " + quoted(printed + "/absent.log") + " --tap m1=1e-3", 1},
        {"ghost of a garbled log", "ghost --log " + quoted(garbled_log) + " --tap m1=1e-3", 1},
        {"ghost without a full scale", "ghost" + log_option + " --tap m1", 2},
        {"ghost with a zero full scale", "ghost" + log_option + " --tap m1=0", 2},
        {"ghost without taps", "ghost" + log_option, 2},
        {"ghost without a log", "ghost --tap m1=1e-3", 2},
        {"worst of a missing figure", "worst" + pair_min + " --figure cae_mid_ps=" + quoted(low) +
                                          " --pick lowest", 1},
        {"worst of a missing file", "worst --figure rl=" + quoted(printed + "/absent.txt") + " --pick lowest", 1},
        {"worst of nan", "worst --figure rl_one=" + quoted(not_number) + " --pick lowest", 1},
        {"worst of a number with a unit", "worst --figure rl_two=" + quoted(not_number) + " --pick highest", 1},
        {"worst of a figure printed twice", "worst --figure rl_one=" + quoted(twice) + " --pick lowest", 1},
        {"worst without a pick", "worst" + pair_min, 2},
        {"worst with an unknown pick", "worst" + pair_min + " --pick median", 2},
        {"worst without figures", "worst --pick lowest", 2},
        {"worst with a file option", "worst" + file + pair_min + " --pick lowest", 2},
    };
    for (const auto& failure : failures) {
        const Outcome outcome = run_tool(tool, failure.arguments);
        runner.check(outcome.status == failure.status && outcome.figures.empty(), failure.name,
                     "status " + std::to_string(outcome.status) + ", " +
                         std::to_string(outcome.figures.size()) + " figures");
    }

    return runner.finish();
}
