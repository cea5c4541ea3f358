// ==============================================================================
// test_duty_calibration.cpp : duty sweep, landing and settling figures
// ==============================================================================
#include <cmath>
#include <fstream>
#include <sstream>
#include <tuple>
#include <string>
#include <vector>

#include "measure/calibration.hpp"
#include "runner.hpp"
#include "tool.hpp"

using namespace measure;
using testing::Runner;

namespace {

const double ns = 1e-9;
const double ps = 1e-12;

std::vector<Segment> schedule(const std::string& text)
{
    std::istringstream input(text);
    return parse_schedule(input, "case");
}

std::vector<DutyRow> duty_table(const std::string& text)
{
    std::istringstream input(text);
    return parse_duty_table(input, "case");
}

// Duty 40 % at code 0 and 0.35 % a code. The sensor reads 6 mV a % and
// crosses 0 V at 50 + offset %, positive under it with swap low.
std::vector<DutyRow> linear_rows(const std::vector<int>& codes, double offset)
{
    std::vector<DutyRow> rows;
    for (int code : codes) {
        const double duty = 40.0 + 0.35 * code;
        rows.push_back({code, duty, 6.0 * (50.0 + offset - duty), -6.0 * (50.0 + offset - duty)});
    }
    return rows;
}

std::vector<int> every_code()
{
    std::vector<int> codes;
    for (int code = 0; code < 64; ++code)
        codes.push_back(code);
    return codes;
}

// ------------------------------------------------------------------------------
// Schedule and periods
// ------------------------------------------------------------------------------

void test_schedule(Runner& runner)
{
    const std::string header = "# comment\nsegment code swap begin_ns end_ns\n";
    runner.run("schedule of two segments", [&] {
        const auto segments = schedule(header + "0 5 0 0 1.2\n\n1 5 1 1.2 2.4  # swapped\n");
        runner.check(segments.size() == 2, "two segments");
        runner.check(segments[1].code == 5 && segments[1].swap == 1, "code and swap of the second");
        runner.near(segments[1].begin / ns, 1.2, 1e-9, "begin in ns");
        runner.near(segments[1].end / ns, 2.4, 1e-9, "end in ns");
    });
    runner.fails("schedule with another header", [&] { schedule("segment code begin_ns end_ns swap\n0 5 0 0 1\n"); });
    runner.fails("schedule with no rows", [&] { schedule(header); });
    runner.fails("schedule with a gap", [&] { schedule(header + "0 5 0 0 1.2\n1 5 1 1.3 2.4\n"); });
    runner.fails("schedule with code 64", [&] { schedule(header + "0 64 0 0 1.2\n"); });
    runner.fails("schedule with swap 2", [&] { schedule(header + "0 5 2 0 1.2\n"); });
    runner.fails("schedule with a missing column", [&] { schedule(header + "0 5 0 1.2\n"); });
    runner.fails("schedule with a garbled time", [&] { schedule(header + "0 5 0 0 1.2x\n"); });
    runner.fails("schedule with indices out of order", [&] { schedule(header + "1 5 0 0 1.2\n"); });
    runner.fails("missing schedule file", [&] { read_schedule("/nonexistent/schedule.txt"); });

    runner.run("periods of a 45 % clock", [&] {
        Edges edges;
        for (int k = 0; k < 6; ++k) {
            edges.rising.push_back(k * 200 * ps);
            edges.falling.push_back(k * 200 * ps + 90 * ps);
        }
        const auto periods = whole_periods(edges, 150 * ps, 900 * ps);
        runner.check(periods.size() == 3, "three whole periods from 200 to 800 ps",
                     std::to_string(periods.size()));
        runner.near(periods[0].duty_percent(), 45.0, 1e-9, "45 % duty");
        runner.near(periods[0].rise / ps, 200.0, 1e-6, "first period starts at 200 ps");
    });
    runner.fails("period with no falling crossing", [&] {
        whole_periods(Edges{{0.0, 200 * ps}, {}}, 0.0, 1 * ns);
    });
}

// ------------------------------------------------------------------------------
// Table, crossings and landing
// ------------------------------------------------------------------------------

void test_table(Runner& runner)
{
    const auto rows = linear_rows({0, 16, 32, 48, 63}, 0.0);
    runner.run("interpolation between rows", [&] {
        runner.near(interpolate(rows, DutyColumn::duty, 20), 47.0, 1e-9, "duty at code 20");
        runner.near(interpolate(rows, DutyColumn::straight, 63), 6.0 * (50 - 62.05), 1e-9, "last row");
    });
    runner.run("crossing code", [&] {
        runner.near(crossing_code(rows, DutyColumn::duty, 50.0), 10.0 / 0.35, 1e-9, "duty 50 % at 28.57");
        runner.near(crossing_code(rows, DutyColumn::straight, 0.0), 10.0 / 0.35, 1e-9, "straight 0 V there too");
        const auto late = linear_rows({0, 16, 32, 48, 63}, 0.7);
        runner.near(crossing_code(late, DutyColumn::swapped, 0.0), 10.7 / 0.35, 1e-9, "0.7 % later is 2 codes up");
    });
    runner.fails("column that never crosses", [&] { crossing_code(rows, DutyColumn::duty, 70.0); });
    runner.fails("column that crosses twice", [&] {
        auto bent = rows;
        bent[4].duty_pct = 45.0;
        crossing_code(bent, DutyColumn::duty, 50.0);
    });
    runner.fails("interpolation outside the rows", [&] { interpolate(rows, DutyColumn::duty, 64); });
    runner.fails("rows out of order", [&] {
        auto swapped = rows;
        std::swap(swapped[1], swapped[2]);
        check_duty_rows(swapped);
    });
    runner.fails("row that is not a number", [&] {
        auto bad = rows;
        bad[2].straight_mv = std::nan("");
        check_duty_rows(bad);
    });

    // Duty 49.8 % at code 28 and 50.15 % at 29, so 29 is nearest 50 %.
    runner.run("a search half ends below its crossing", [&] {
        const auto landing = duty_landing(linear_rows(every_code(), 0.0), 0.0);
        runner.check(landing.straight == 28 && landing.swapped == 28 && landing.mean == 28,
                     "both halves on code 28 with no offset",
                     std::to_string(landing.straight) + " " + std::to_string(landing.swapped));
    });
    runner.run("half a code of offset rounds to the nearest code", [&] {
        const auto landing = duty_landing(linear_rows(every_code(), 0.175), 0.0);
        runner.check(landing.straight == 29 && landing.swapped == 29 && landing.mean == 29,
                     "both halves on code 29", std::to_string(landing.straight) + " " +
                                                   std::to_string(landing.swapped));
    });
    runner.run("a comparator offset splits the halves, not their mean", [&] {
        // +3 mV moves the straight half down 1.43 codes and the swapped one up.
        const auto landing = duty_landing(linear_rows(every_code(), 0.175), 3.0);
        runner.check(landing.straight == 27, "straight half on 27", std::to_string(landing.straight));
        runner.check(landing.swapped == 30, "swapped half on 30", std::to_string(landing.swapped));
        runner.check(landing.mean == 29, "mean rounds up to 29", std::to_string(landing.mean));
        const auto other = duty_landing(linear_rows(every_code(), 0.175), -3.0);
        runner.check(other.straight == 30 && other.swapped == 27 && other.mean == 29,
                     "the other sign exchanges the halves");
    });
    runner.run("a sensor of the wrong sign runs to the ends", [&] {
        auto rows_wrong = linear_rows(every_code(), 0.175);
        for (auto& row : rows_wrong)
            std::swap(row.straight_mv, row.swapped_mv);
        const auto landing = duty_landing(rows_wrong, 0.0);
        runner.check(landing.straight == 63 && landing.swapped == 63, "both halves at 63",
                     std::to_string(landing.straight) + " " + std::to_string(landing.swapped));
    });
    runner.fails("landing on rows short of code 63", [&] { duty_landing(linear_rows({0, 16, 32}, 0.0), 0.0); });

    runner.run("duty table written and read back", [&] {
        std::ostringstream output;
        write_duty_table(output, rows);
        std::istringstream input("# written by the test\n" + output.str());
        const auto back = parse_duty_table(input, "round trip");
        runner.check(back.size() == rows.size(), "same row count");
        runner.near(back[2].duty_pct, rows[2].duty_pct, 1e-4, "duty kept");
        runner.near(back[4].swapped_mv, rows[4].swapped_mv, 1e-4, "swapped kept");
    });
    const std::string header = "dcc_code duty_pct straight_mv swapped_mv\n";
    const std::string last = "63 60 -60 60\n";
    runner.fails("duty table with another header", [&] { duty_table("dcc_code duty straight swapped\n0 40 60 -60\n" + last); });
    runner.fails("duty table with a short row", [&] { duty_table(header + "0 40 60\n" + last); });
    runner.fails("duty table with code 64", [&] { duty_table(header + "0 40 60 -60\n64 60 -60 60\n"); });
    runner.fails("duty table with a repeated code", [&] { duty_table(header + "0 40 60 -60\n0 40 60 -60\n" + last); });
    runner.fails("duty table out of order", [&] { duty_table(header + "32 50 0 0\n0 40 60 -60\n" + last); });
    runner.fails("duty table with nan", [&] { duty_table(header + "0 nan 60 -60\n" + last); });
    runner.fails("duty table without code 63", [&] { duty_table(header + "0 40 60 -60\n48 55 -30 30\n"); });
}

// ------------------------------------------------------------------------------
// Settling
// ------------------------------------------------------------------------------

Waveform exponential(double tau, double from, double to, double span)
{
    Waveform wave;
    for (double t = 0.0; t <= span + 1e-15; t += 0.05 * ns) {
        wave.time.push_back(t);
        wave.value.push_back(to + (from - to) * std::exp(-t / tau));
    }
    return wave;
}

void test_settling(Runner& runner)
{
    runner.run("settling of a 10 ns pole", [&] {
        const auto wave = exponential(10 * ns, 0.1, -0.1, 200 * ns);
        // 0.2 V to within 1 mV: ln(200) time constants
        runner.near(settle_time(wave, 0, 200 * ns, -0.1, 1e-3) / ns, 10 * std::log(200.0), 0.1,
                    "53 ns to 1 mV");
        runner.near(time_constant(wave, 0, 200 * ns, -0.1, 0.06, 4e-3) / ns, 10.0, 0.05, "time constant");
        const auto slow = exponential(20 * ns, -0.1, 0.1, 300 * ns);
        runner.near(time_constant(slow, 0, 300 * ns, 0.1, 0.06, 4e-3) / ns, 20.0, 0.1,
                    "twice as slow, rising");
    });
    runner.fails("settling not reached by the end", [&] {
        settle_time(exponential(10 * ns, 0.1, -0.1, 20 * ns), 0, 20 * ns, -0.1, 1e-3);
    });
    runner.fails("time constant of a flat wave", [&] {
        time_constant(constant_waveform(0.0, 0, 10 * ns), 0, 10 * ns, 0.0, 0.1, 0.01);
    });

    runner.run("hold time in either order", [&] {
        runner.near(hold_time({1, 2, 3, 4}, {5.0, 1.2, 1.0, 1.0}, 0.0, 1.0, 0.1), 2.0, 1e-12, "late sample off");
        runner.near(hold_time({1, 2, 3, 4}, {1.0, 1.0, 1.0, 1.2}, 0.0, 1.0, 0.1), 4.0, 1e-12, "last sample off");
        runner.near(hold_time({1, 2}, {1.0, 1.05}, 0.0, 1.0, 0.1), 0.0, 1e-12, "settled throughout");
    });
    runner.fails("hold time with a count mismatch", [&] { hold_time({1, 2}, {1.0}, 0.0, 1.0, 0.1); });
}

// ------------------------------------------------------------------------------
// The tool on a synthetic sweep
// ------------------------------------------------------------------------------

// Segments of 1 ns straight then 1 ns swapped at each code. The clock has
// 40 + 0.35 code % duty; the limiter reads it 0.4 ps short and inverted, and
// inverts again while swapped.
void synthetic_sweep(const std::string& folder, const std::vector<int>& codes)
{
    std::vector<double> time;
    std::vector<double> clock_p;
    std::vector<double> clock_n;
    std::vector<double> limiter_p;
    std::vector<double> limiter_n;
    std::string table = "segment code swap begin_ns end_ns\n";
    const double edge = 0.01 * ps;
    double start = 0.0;
    int index = 0;
    for (int code : codes) {
        for (int swap = 0; swap < 2; ++swap) {
            const double duty = (40.0 + 0.35 * code) / 100.0;
            for (int period = 0; period < 5; ++period) {
                const double rise = start + period * 200 * ps;
                const double fall = rise + duty * 200 * ps;
                const double sign = swap ? 1.0 : -1.0;
                for (auto [t, high, sensed] : std::vector<std::tuple<double, bool, bool>>{
                         {rise, false, false}, {rise + edge, true, false}, {rise + 0.2 * ps, true, false},
                         {rise + 0.2 * ps + edge, true, true}, {fall - 0.2 * ps, true, true},
                         {fall - 0.2 * ps + edge, true, false}, {fall, true, false}, {fall + edge, false, false}}) {
                    time.push_back(t);
                    clock_p.push_back(high ? 0.1 : -0.1);
                    clock_n.push_back(high ? -0.1 : 0.1);
                    const double out = (sensed ? 0.15 : -0.15) * sign;
                    limiter_p.push_back(out);
                    limiter_n.push_back(-out);
                }
            }
            table += std::to_string(index++) + " " + std::to_string(code) + " " + std::to_string(swap) + " " +
                     std::to_string(start / ns) + " " + std::to_string((start + 1 * ns) / ns) + "\n";
            start += 1 * ns;
        }
    }
    testing::write_wrdata(folder + "/sweep.dat", {"v(kp)", "v(kn)", "v(lp)", "v(ln)"}, time,
                          {clock_p, clock_n, limiter_p, limiter_n});
    std::ofstream(folder + "/schedule.txt") << table;
}

void test_tool(Runner& runner, const std::string& tool, const std::string& work)
{
    const std::string folder = testing::fresh_folder(work, "duty_tool");
    std::vector<int> codes = {0, 16, 28, 29, 30, 31, 48, 63};
    synthetic_sweep(folder, codes);
    const std::string common = "duty --file " + folder + "/sweep.dat --schedule " + folder +
                               "/schedule.txt --clock-p 'v(kp)' --clock-n 'v(kn)' --window 0.45e-9 --name d";
    runner.run("duty tool on a synthetic sweep", [&] {
        const auto outcome = testing::run_tool(tool, common + " --limiter-p 'v(lp)' --limiter-n 'v(ln)' --table " +
                                                         folder + "/duty_i.txt --subset few=0,16,48,63");
        runner.check(outcome.status == 0, "exit status 0", std::to_string(outcome.status));
        runner.near(outcome.figure("d_duty_pct_code28"), 49.8, 1e-3, "duty at code 28");
        runner.near(outcome.figure("d_straight_mv_code28"), 300 * (1 - 2 * 0.496), 0.05,
                    "straight reads the duty 0.2 % short");
        runner.near(outcome.figure("d_swapped_mv_code28"), -300 * (1 - 2 * 0.496), 0.05, "swapped inverted");
        runner.near(outcome.figure("d_sign"), 1, 0, "positive under 50 % with swap low");
        runner.near(outcome.figure("d_code_straight"), 29, 0, "straight half on 29");
        runner.near(outcome.figure("d_code_mean"), 29, 0, "mean on 29");
        runner.near(outcome.figure("d_duty_at_mean_pct"), 50.15, 1e-3, "duty at the mean code");
        runner.near(outcome.figure("d_residual_pct"), 0.2, 1e-3, "straight crosses 0 V at 50.2 %");
        runner.near(outcome.figure("d_code_best"), 29, 0, "nearest code");
        runner.near(outcome.figure("d_subset_few_error_code"), 0.0, 1e-6, "a linear sweep needs no more codes");
        std::ifstream written(folder + "/duty_i.txt");
        runner.check(static_cast<bool>(written), "table written");
        const auto rows = parse_duty_table(written, "written table");
        runner.check(rows.size() == codes.size(), "one row a code");
    });
    runner.run("duty tool with the limiter sides exchanged", [&] {
        const auto outcome = testing::run_tool(tool, common + " --limiter-p 'v(ln)' --limiter-n 'v(lp)'");
        runner.check(outcome.status == 0, "exit status 0", std::to_string(outcome.status));
        runner.near(outcome.figure("d_sign"), -1, 0, "the sign turns over");
        runner.near(outcome.figure("d_code_mean"), 63, 0, "the search runs to the top");
    });
    runner.run("duty tool with a missing vector", [&] {
        const auto outcome = testing::run_tool(tool, common + " --limiter-p 'v(lq)' --limiter-n 'v(ln)'");
        runner.check(outcome.status != 0 && outcome.figures.empty(), "fails and prints nothing");
    });
    runner.run("duty tool with a missing schedule", [&] {
        const auto outcome = testing::run_tool(
            tool, "duty --file " + folder + "/sweep.dat --schedule " + folder + "/none.txt --clock-p 'v(kp)' "
                  "--clock-n 'v(kn)' --limiter-p 'v(lp)' --limiter-n 'v(ln)' --window 0.45e-9");
        runner.check(outcome.status != 0 && outcome.figures.empty(), "fails and prints nothing");
    });
    runner.run("duty tool without the mean code in the sweep", [&] {
        const std::string other = testing::fresh_folder(work, "duty_tool_gap");
        synthetic_sweep(other, {0, 16, 28, 31, 48, 63});
        const auto outcome = testing::run_tool(
            tool, "duty --file " + other + "/sweep.dat --schedule " + other + "/schedule.txt --clock-p 'v(kp)' "
                  "--clock-n 'v(kn)' --limiter-p 'v(lp)' --limiter-n 'v(ln)' --window 0.45e-9");
        runner.check(outcome.status != 0 && outcome.figures.empty(), "fails and prints nothing");
    });
}

}  // namespace

int main(int argc, char** argv)
{
    Runner runner;
    test_schedule(runner);
    test_table(runner);
    test_settling(runner);
    if (argc < 3) {
        runner.check(false, "tool and work folder given");
        return runner.finish();
    }
    test_tool(runner, argv[1], argv[2]);
    return runner.finish();
}
