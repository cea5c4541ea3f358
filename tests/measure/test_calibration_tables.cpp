// ==============================================================================
// test_calibration_tables.cpp : command-line tests of calibration_tables
// ==============================================================================
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "runner.hpp"
#include "tool.hpp"

using testing::Outcome;
using testing::Runner;
using testing::fresh_folder;
using testing::quoted;
using testing::run_tool;
using testing::write_wrdata;

namespace {

const double ns = 1e-9;
const double ps = 1e-12;

std::vector<std::vector<std::string>> table_rows(const std::string& path)
{
    std::ifstream input(path);
    std::vector<std::vector<std::string>> rows;
    std::string line;
    while (std::getline(input, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::vector<std::string> row;
        for (std::string word; words >> word;)
            row.push_back(word);
        rows.push_back(row);
    }
    return rows;
}

double cell(const std::vector<std::vector<std::string>>& rows, std::size_t row, std::size_t column)
{
    if (row >= rows.size() || column >= rows[row].size())
        return std::nan("");
    return std::strtod(rows[row][column].c_str(), nullptr);
}

// ------------------------------------------------------------------------------
// Trim sweeps: R = 40 + 2 code ohm, comparator input (50 - R) mV straight
// ------------------------------------------------------------------------------

void write_trim(const std::string& folder, double slope, double compare_sign, int points = 16)
{
    std::vector<double> code, pad, pad_step, plus, minus, plus_swapped;
    for (int k = 0; k < points; ++k) {
        const double ohm = slope > 0 ? 40.5 + 2.0 * k : 70.5 - 2.0 * k;
        code.push_back(k);
        pad.push_back(2.5 - 10e-3 * ohm);
        pad_step.push_back(2.5 - 11e-3 * ohm);
        plus.push_back(2.25 + compare_sign * 1e-3 * (50.0 - ohm));
        minus.push_back(2.25);
        plus_swapped.push_back(2.25 - compare_sign * 1e-3 * (50.0 - ohm) + 2e-3);
    }
    write_wrdata(folder + "/straight.dat", {"v(pad)", "v(a)", "v(b)"}, code, {pad, plus, minus});
    write_wrdata(folder + "/swapped.dat", {"v(pad)", "v(a)", "v(b)"}, code,
                 {pad, plus_swapped, minus});
    write_wrdata(folder + "/step.dat", {"v(pad)", "v(a)", "v(b)"}, code, {pad_step, plus, minus});
}

std::string trim_arguments(const std::string& folder)
{
    return "trim --straight " + quoted(folder + "/straight.dat") + " --swapped " +
           quoted(folder + "/swapped.dat") + " --step " + quoted(folder + "/step.dat") +
           " --pad 'v(pad)' --plus 'v(a)' --minus 'v(b)' --step-current 1e-3 --out " +
           quoted(folder + "/trim.txt") + " --termination-out " + quoted(folder + "/ohms.txt");
}

void trim_cases(Runner& runner, const std::string& tool, const std::string& work)
{
    std::string folder = fresh_folder(work, "trim_good");
    write_trim(folder, 1, 1);
    Outcome outcome = run_tool(tool, trim_arguments(folder));
    runner.check(outcome.status == 0, "trim: good sweeps pass");
    const auto rows = table_rows(folder + "/trim.txt");
    runner.check(rows.size() == 17 && rows[0].size() == 4 && rows[0][0] == "trim_code" &&
                     rows[0][3] == "swapped_mv",
                 "trim: header and 16 rows");
    runner.near(cell(rows, 1, 1), 40.5, 1e-3, "trim: code 0 pad resistance");
    runner.near(cell(rows, 16, 1), 70.5, 1e-3, "trim: code 15 pad resistance");
    runner.near(cell(rows, 1, 2), 9.5, 1e-3, "trim: code 0 straight input");
    runner.near(cell(rows, 1, 3), -7.5, 1e-3, "trim: code 0 swapped input");
    const auto ohms = table_rows(folder + "/ohms.txt");
    runner.check(ohms.size() == 17 && ohms[0][0] == "trim_code" && ohms[0][1] == "ohms",
                 "trim: model termination table");
    runner.near(cell(ohms, 16, 1), 70.5, 1e-3, "trim: model table at code 15");
    runner.near(outcome.figure("term_code_sign"), 1, 0, "trim: a higher code raises the resistance");
    runner.near(outcome.figure("term_compare_sign"), 1, 0, "trim: input positive below 50 ohm");

    folder = fresh_folder(work, "trim_flipped");
    write_trim(folder, -1, -1);
    outcome = run_tool(tool, trim_arguments(folder));
    runner.near(outcome.figure("term_code_sign"), -1, 0, "trim: falling resistance is seen");
    runner.near(outcome.figure("term_compare_sign"), -1, 0, "trim: flipped comparator is seen");

    folder = fresh_folder(work, "trim_short");
    write_trim(folder, 1, 1, 15);
    runner.check(run_tool(tool, trim_arguments(folder)).status == 1, "trim: 15 codes fail");
    runner.check(run_tool(tool, "trim --straight /nonexistent/a.dat --swapped x --step y --pad p "
                                "--plus a --minus b --step-current 1e-3 --out /tmp/x")
                         .status == 1,
                 "trim: a missing file fails");
    folder = fresh_folder(work, "trim_zero_current");
    write_trim(folder, 1, 1);
    std::string arguments = trim_arguments(folder);
    arguments.replace(arguments.find("1e-3"), 4, "0");
    runner.check(run_tool(tool, arguments).status == 2, "trim: a zero step current is refused");
}

// ------------------------------------------------------------------------------
// Duty: a 200 ps clock whose duty moves by window, sensor mean known
// ------------------------------------------------------------------------------

struct Window {
    int code;
    int swap;
    double begin;
    double end;
    double duty;      // share of the period high
    double mv;        // sensor mean
};

std::vector<Window> duty_windows(const std::vector<int>& codes)
{
    std::vector<Window> windows;
    double t = 1 * ns;
    for (int code : codes) {
        const double duty = 0.40 + 0.2 * code / 63.0;
        for (int swap = 0; swap < 2; ++swap) {
            const double straight = 100.0 * (0.5 - duty);
            windows.push_back({code, swap, t, t + 1 * ns, duty, swap ? -straight + 1.0 : straight});
            t += 1.2 * ns;
        }
    }
    return windows;
}

std::vector<Window> duty_windows(bool with_top)
{
    return duty_windows(with_top ? std::vector<int>{0, 32, 63} : std::vector<int>{0, 32});
}

void write_duty(const std::string& path, const std::vector<Window>& windows)
{
    std::vector<double> time, clock_p, clock_n, plus, minus;
    const double end = windows.back().end + 0.2 * ns;
    for (double t = 0; t <= end + 1e-15; t += 1 * ps) {
        const Window* now = &windows.front();
        for (const auto& window : windows)
            if (t >= window.begin - 0.1 * ns)
                now = &window;
        const double phase = std::fmod(t, 200 * ps) / (200 * ps);
        const double high = phase > 0.05 && phase < 0.05 + now->duty ? 1.0 : -1.0;
        time.push_back(t);
        clock_p.push_back(1.5 + 0.1 * high);
        clock_n.push_back(1.5 - 0.1 * high);
        plus.push_back(2.2 + 1e-3 * now->mv);
        minus.push_back(2.2);
    }
    write_wrdata(path, {"v(kp)", "v(kn)", "v(sp)", "v(sn)"}, time, {clock_p, clock_n, plus, minus});
}

// A swap step at 5 ns: the limiter flips by 0.6 V, and the gates follow it
// through a first-order filter with the given gain
void write_path(const std::string& path, double gain)
{
    std::vector<double> time, limiter_p, limiter_n, gate_a, gate_b;
    for (double t = 0; t <= 100 * ns + 1e-15; t += 0.1 * ns) {
        const double level = t < 5 * ns ? 0.3 : -0.3;
        const double filtered = t < 5 * ns ? 0.3 : 0.3 - 0.6 * (1.0 - std::exp(-(t - 5 * ns) / (5 * ns)));
        time.push_back(t);
        limiter_p.push_back(2.2 + level / 2);
        limiter_n.push_back(2.2 - level / 2);
        gate_a.push_back(2.2 + gain * filtered / 2);
        gate_b.push_back(2.2 - gain * filtered / 2);
    }
    write_wrdata(path, {"v(lp)", "v(ln)", "v(ga)", "v(gb)"}, time,
                 {limiter_p, limiter_n, gate_a, gate_b});
}

std::string duty_arguments(const std::string& folder, const std::vector<Window>& windows,
                           bool drop_swap = false, double gain = 1.0)
{
    write_path(folder + "/path.dat", gain);
    std::string arguments = "duty --file " + quoted(folder + "/duty.dat") +
                            " --clock-p 'v(kp)' --clock-n 'v(kn)' --plus 'v(sp)' --minus 'v(sn)'"
                            " --path " + quoted(folder + "/path.dat,v(lp),v(ln),v(ga),v(gb),5e-9") +
                            " --name dcc_i --out " + quoted(folder + "/duty_i.txt");
    for (const auto& window : windows) {
        if (drop_swap && window.code == 32 && window.swap == 1)
            continue;
        char text[128];
        std::snprintf(text, sizeof text, " --window %d,%d,%.6e,%.6e", window.code, window.swap,
                      window.begin, window.end);
        arguments += text;
    }
    return arguments;
}

void duty_cases(Runner& runner, const std::string& tool, const std::string& work)
{
    std::string folder = fresh_folder(work, "duty_good");
    auto windows = duty_windows(true);
    write_duty(folder + "/duty.dat", windows);
    Outcome outcome = run_tool(tool, duty_arguments(folder, windows));
    runner.check(outcome.status == 0, "duty: good run passes");
    const auto rows = table_rows(folder + "/duty_i.txt");
    runner.check(rows.size() == 4 && rows[0][0] == "dcc_code", "duty: header and three rows");
    runner.near(cell(rows, 1, 1), 40.0, 0.6, "duty: code 0 duty");
    runner.near(cell(rows, 3, 1), 60.0, 0.6, "duty: code 63 duty");
    runner.near(cell(rows, 1, 2), 10.0, 1e-3, "duty: code 0 straight input");
    runner.near(cell(rows, 1, 3), -9.0, 1e-3, "duty: code 0 swapped input");
    runner.near(outcome.figure("dcc_i_code_sign"), 1, 0, "duty: a higher code lengthens the duty");
    runner.near(outcome.figure("dcc_i_compare_sign"), 1, 0, "duty: input positive below 50 %");

    outcome = run_tool(tool, "crossing --file " + quoted(folder + "/duty.dat") +
                                 " --pair " + quoted("i=v(kp),v(kn)") + " --after 1.2e-9 --out -");
    // From 1.2 ns the run holds code 0 (40 %) to 2.1 ns, then 50.2 % and 60 %
    runner.check(outcome.status == 0 && outcome.figure("landed_duty_i_pct") > 45 &&
                     outcome.figure("landed_duty_i_pct") < 55,
                 "crossing: mean duty of the run after a time");
    runner.near(outcome.figure("landed_duty_error_i_pct"),
                std::fabs(outcome.figure("landed_duty_i_pct") - 50.0), 1e-4,
                "crossing: error is the distance from 50 %");
    runner.check(run_tool(tool, "crossing --file " + quoted(folder + "/duty.dat") +
                                    " --pair " + quoted("i=v(kp),v(kn)") + " --pair " + quoted("i=v(kp),v(kn)") + " --after 0 --out -")
                         .status == 2,
                 "crossing: a pair named twice is refused");

    // A filter fed from the wrong sides reverses the comparator's input
    folder = fresh_folder(work, "duty_reversed_filter");
    windows = duty_windows(true);
    write_duty(folder + "/duty.dat", windows);
    outcome = run_tool(tool, duty_arguments(folder, windows, false, -0.98));
    runner.check(outcome.status == 0, "duty reversed: run passes");
    const auto reversed = table_rows(folder + "/duty_i.txt");
    if (reversed.size() == 4)
        runner.near(cell(reversed, 1, 2), -10.0, 1e-3, "duty reversed: code 0 straight input negated");
    runner.near(outcome.figure("dcc_i_filter_gain"), -0.98, 0.01, "duty reversed: gain printed");
    runner.near(outcome.figure("dcc_i_compare_sign"), -1, 0, "duty reversed: compare sign -1");

    folder = fresh_folder(work, "duty_open_filter");
    write_duty(folder + "/duty.dat", windows);
    runner.check(run_tool(tool, duty_arguments(folder, windows, false, 0.0)).status == 1,
                 "duty: gates that do not follow the limiter fail");

    folder = fresh_folder(work, "duty_no_top");
    windows = duty_windows(false);
    write_duty(folder + "/duty.dat", windows);
    runner.check(run_tool(tool, duty_arguments(folder, windows)).status == 2,
                 "duty: no window at code 63 is refused");

    folder = fresh_folder(work, "duty_one_state");
    windows = duty_windows(true);
    write_duty(folder + "/duty.dat", windows);
    runner.check(run_tool(tool, duty_arguments(folder, windows, true)).status == 2,
                 "duty: a code in one swap state is refused");
}

// ------------------------------------------------------------------------------
// Comparators: a ramp up and down, each side set above its own trip
// ------------------------------------------------------------------------------

void write_comparators(const std::string& path, const std::vector<double>& trips, bool inverted)
{
    const double period = 3.2 * ns;
    const double begin = 1 * ns;
    const double peak = begin + 32 * period;
    const double end = peak + 32 * period;
    std::vector<double> time, clock;
    std::vector<std::vector<double>> sides(2 * trips.size()), inputs(trips.size());
    double held_input = 0.0;
    for (double t = 0; t <= end + period; t += 20 * ps) {
        const double phase = std::fmod(t, period);
        const double strobe = phase < 1.6 * ns ? 2.5 : 0.0;
        const double step = std::floor(t / period);
        const double ramp_at = step * period;
        double ramp = ramp_at < peak ? -8e-3 + 16e-3 * (ramp_at - begin) / (peak - begin)
                                     : 8e-3 - 16e-3 * (ramp_at - peak) / (end - peak);
        if (ramp_at < begin)
            ramp = -8e-3;
        if (phase < 20 * ps)
            held_input = ramp;
        time.push_back(t);
        clock.push_back(strobe);
        for (std::size_t k = 0; k < trips.size(); ++k) {
            bool high = held_input > trips[k];
            if (inverted)
                high = !high;
            const bool deciding = strobe > 1.0 && phase > 0.2 * ns;
            sides[2 * k].push_back(deciding && high ? 1.2 : 0.0);
            sides[2 * k + 1].push_back(deciding && !high ? 1.2 : 0.0);
            inputs[k].push_back(2.0 + ramp);
        }
    }
    std::vector<std::string> names{"v(clk)"};
    std::vector<std::vector<double>> columns{clock};
    for (std::size_t k = 0; k < trips.size(); ++k) {
        names.push_back("v(set" + std::to_string(k) + ")");
        names.push_back("v(rst" + std::to_string(k) + ")");
        names.push_back("v(in" + std::to_string(k) + ")");
        columns.push_back(sides[2 * k]);
        columns.push_back(sides[2 * k + 1]);
        columns.push_back(inputs[k]);
    }
    names.push_back("v(ref)");
    columns.push_back(std::vector<double>(time.size(), 2.0));
    write_wrdata(path, names, time, columns);
}

std::string comparator_arguments(const std::string& folder)
{
    const double begin = 1 * ns, period = 3.2 * ns;
    char triangle[128];
    std::snprintf(triangle, sizeof triangle, "%.6e,%.6e,%.6e", begin, begin + 32 * period,
                  begin + 64 * period);
    std::string arguments = "comparators --file " + quoted(folder + "/cmp.dat") +
                            " --clock 'v(clk)' --clock-threshold 1.25 --logic-threshold 0.6"
                            " --triangle " + triangle + " --out " + quoted(folder + "/cmp.txt");
    const char* names[3] = {"term", "dcc_i", "dcc_q"};
    for (int k = 0; k < 3; ++k)
        arguments += " --comparator " + quoted(std::string(names[k]) + "=v(set" + std::to_string(k) +
                                               "),v(rst" + std::to_string(k) + "),v(in" +
                                               std::to_string(k) + "),v(ref)");
    return arguments;
}

void comparator_cases(Runner& runner, const std::string& tool, const std::string& work)
{
    std::string folder = fresh_folder(work, "comparators_good");
    write_comparators(folder + "/cmp.dat", {1.3e-3, -2.1e-3, 0.0}, false);
    Outcome outcome = run_tool(tool, comparator_arguments(folder));
    runner.check(outcome.status == 0, "comparators: good run passes");
    runner.near(outcome.figure("term_trip_mv"), 1.3, 0.3, "comparators: term trip");
    runner.near(outcome.figure("dcc_i_trip_mv"), -2.1, 0.3, "comparators: dcc_i trip, negative");
    const auto rows = table_rows(folder + "/cmp.txt");
    runner.check(rows.size() == 4 && rows[1][0] == "term" && rows[3][0] == "dcc_q",
                 "comparators: rows in the order term, dcc_i, dcc_q");

    folder = fresh_folder(work, "comparators_inverted");
    write_comparators(folder + "/cmp.dat", {1.3e-3, -2.1e-3, 0.0}, true);
    runner.check(run_tool(tool, comparator_arguments(folder)).status == 1,
                 "comparators: an output that falls with its input fails");
}

// ------------------------------------------------------------------------------
// Settling: exponential steps with known time constants
// ------------------------------------------------------------------------------

void settling_cases(Runner& runner, const std::string& tool, const std::string& work)
{
    const std::string folder = fresh_folder(work, "settling");
    write_trim(folder, 1, 1);
    run_tool(tool, trim_arguments(folder));

    // Step of 20 mV at 10 ns with tau 5 ns (term) and 30 ns (duty loops)
    std::vector<double> time, fast, slow, zero;
    for (double t = 0; t <= 400 * ns; t += 0.1 * ns) {
        time.push_back(t);
        const double after = t > 10 * ns ? t - 10 * ns : 0.0;
        fast.push_back(20e-3 * (1.0 - std::exp(-after / (5 * ns))));
        slow.push_back(20e-3 * (1.0 - std::exp(-after / (30 * ns))));
        zero.push_back(0.0);
    }
    write_wrdata(folder + "/step.dat", {"v(f)", "v(s)", "v(z)"}, time, {fast, slow, zero});
    const std::string table = quoted(folder + "/trim.txt");
    const std::string base = "settling --out " + quoted(folder + "/settling.txt") +
                             " --table term=" + table + " --table dcc_i=" + table +
                             " --table dcc_q=" + table;
    const std::string file = folder + "/step.dat";
    Outcome outcome = run_tool(tool, base + " --loop " + quoted("term=" + file + ",v(f),v(z),10e-9") +
                                         " --loop " + quoted("dcc_i=" + file + ",v(s),v(z),10e-9") +
                                         " --loop " + quoted("dcc_q=" + file + ",v(s),v(z),10e-9"));
    runner.check(outcome.status == 0, "settling: good steps pass");
    runner.near(outcome.figure("term_tau_ns"), 5.0, 0.1, "settling: term time constant");
    runner.near(outcome.figure("dcc_i_tau_ns"), 30.0, 0.3, "settling: duty time constant");
    // The trim table steps 2 mV a code, so the band is 0.5 mV: 5 ns ln(40)
    runner.near(outcome.figure("term_settle_ns"), 5.0 * std::log(40.0), 0.3,
                "settling: term settles to a quarter code");

    outcome = run_tool(tool, base + " --loop " + quoted("term=" + file + ",v(z),v(z),10e-9") +
                                 " --loop " + quoted("dcc_i=" + file + ",v(s),v(z),10e-9") +
                                 " --loop " + quoted("dcc_q=" + file + ",v(s),v(z),10e-9"));
    runner.check(outcome.status == 1, "settling: a flat record fails");
    outcome = run_tool(tool, base + " --loop " + quoted("term=" + file + ",v(f),v(z),10e-9") +
                                 " --loop " + quoted("dcc_i=" + file + ",v(s),v(z),10e-9"));
    runner.check(outcome.status == 2, "settling: a missing loop is refused");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_calibration_tables TOOL WORK\n");
        return 2;
    }
    Runner runner;
    trim_cases(runner, argv[1], argv[2]);
    duty_cases(runner, argv[1], argv[2]);
    comparator_cases(runner, argv[1], argv[2]);
    settling_cases(runner, argv[1], argv[2]);
    return runner.finish();
}
