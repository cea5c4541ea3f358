// ==============================================================================
// test_model_inputs.cpp : command-line tests of model_inputs
// ==============================================================================
#include <algorithm>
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

const double ps = 1e-12;
const double ui = 100 * ps;
const double tau = 40 * ps;        // channel of the synthetic far end
const double delay = 600 * ps;

// Response of a first-order lag to a unit step at t0
double lagged_step(double t, double t0)
{
    return t <= t0 ? 0.0 : 1.0 - std::exp(-(t - t0) / tau);
}

// A channel run: drive from -A to +A for N UI from launch (held when N is
// 0), the far end a first-order lag after the delay
void write_channel_run(const std::string& path, double launch, int bits, double amplitude,
                       double end, double far_zeros = 0.01)
{
    const double length = bits ? bits * ui : 1.0;
    std::vector<double> time, drive_p, drive_n, far_p, far_n;
    const auto count = static_cast<int>(std::lround(end / ps));
    for (int k = 0; k <= count; ++k) {
        const double t = k * ps;
        const bool high = t >= launch && t < launch + length;
        const double level = (high ? 1.0 : -1.0) * amplitude;
        time.push_back(t);
        drive_p.push_back(0.5 * level);
        drive_n.push_back(-0.5 * level);
        const double far = 2 * amplitude * 0.3 * (lagged_step(t, launch + delay) -
                                                  lagged_step(t, launch + delay + length));
        far_p.push_back(far_zeros + 0.5 * far);
        far_n.push_back(-0.5 * far);
    }
    write_wrdata(path, {"v(drive_p)", "v(drive_n)", "v(rx_p)", "v(rx_n)"}, time,
                 {drive_p, drive_n, far_p, far_n});
}

std::vector<std::pair<double, double>> read_pulse(const std::string& path)
{
    std::ifstream input(path);
    std::string line;
    std::getline(input, line);
    std::vector<std::pair<double, double>> points;
    double t = 0, v = 0;
    while (input >> t >> v)
        points.emplace_back(t, v);
    return points;
}

double pulse_at(const std::vector<std::pair<double, double>>& points, double t)
{
    for (std::size_t k = 1; k < points.size(); ++k)
        if (points[k].first >= t) {
            const auto [t0, v0] = points[k - 1];
            const auto [t1, v1] = points[k];
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
        }
    return std::nan("");
}

std::string pulse_arguments(const std::string& folder, int bits)
{
    return "pulse --file " + quoted(folder + "/run.dat") +
           " --far-p 'v(rx_p)' --far-n 'v(rx_n)' --drive-p 'v(drive_p)' --drive-n 'v(drive_n)'" +
           (bits ? " --record pulse --bits " + std::to_string(bits) : std::string(" --record step")) +
           " --ui 100e-12 --step 1e-12 --out " + quoted(folder + "/pulse.dat");
}

void pulse_cases(Runner& runner, const std::string& tool, const std::string& work)
{
    // A three-UI pulse must give the lone one of one UI: 0.6 A (1 - e^-2.25)
    // 90 ps after the launch edge plus the delay. The launch lies between
    // samples, where the drive crosses zero.
    const double launch = 300.5 * ps;
    std::string folder = fresh_folder(work, "pulse_three");
    write_channel_run(folder + "/run.dat", launch, 3, 0.1, 3000 * ps);
    Outcome outcome = run_tool(tool, pulse_arguments(folder, 3));
    runner.check(outcome.status == 0, "pulse: three-UI run passes");
    const auto points = read_pulse(folder + "/pulse.dat");
    const double top = 0.06 * (1.0 - std::exp(-90 * ps / tau));
    runner.near(pulse_at(points, delay + 90 * ps), top, 1e-4, "pulse: lone one near the end of its UI");
    runner.near(pulse_at(points, delay - 10 * ps), 0.0, 1e-6, "pulse: nothing before the delay");
    runner.near(pulse_at(points, delay + 190 * ps),
                0.06 * (std::exp(-90 * ps / tau) - std::exp(-190 * ps / tau)), 1e-4,
                "pulse: decay one UI later");
    runner.check(!points.empty() && points.front().first < 0, "pulse: time 0 at the launch edge");
    runner.near(outcome.figure("pulse_inverted"), 0, 0, "pulse: a rising drive is not inverted");

    folder = fresh_folder(work, "pulse_one");
    write_channel_run(folder + "/run.dat", launch, 1, 0.1, 3000 * ps);
    outcome = run_tool(tool, pulse_arguments(folder, 1));
    const auto single = read_pulse(folder + "/pulse.dat");
    runner.near(pulse_at(single, delay + 90 * ps), top, 1e-4, "pulse: one-UI run gives the same");

    folder = fresh_folder(work, "pulse_step");
    write_channel_run(folder + "/run.dat", launch, 0, 0.1, 3000 * ps);
    outcome = run_tool(tool, pulse_arguments(folder, 0));
    const auto stepped = read_pulse(folder + "/pulse.dat");
    runner.near(pulse_at(stepped, delay + 90 * ps), top, 1e-4, "pulse: a step record gives the same");
    runner.near(pulse_at(stepped, delay + 190 * ps),
                0.06 * (std::exp(-90 * ps / tau) - std::exp(-190 * ps / tau)), 1e-4,
                "pulse: step record, decay one UI later");

    folder = fresh_folder(work, "pulse_inverted");
    write_channel_run(folder + "/run.dat", launch, 3, -0.1, 3000 * ps);
    outcome = run_tool(tool, pulse_arguments(folder, 3));
    const auto inverted = read_pulse(folder + "/pulse.dat");
    runner.near(outcome.figure("pulse_inverted"), 1, 0, "pulse: a falling drive is inverted");
    runner.near(pulse_at(inverted, delay + 90 * ps), top, 1e-4, "pulse: inverted record made positive");

    folder = fresh_folder(work, "pulse_short");
    write_channel_run(folder + "/run.dat", launch, 3, 0.1, 1100 * ps);
    runner.check(run_tool(tool, pulse_arguments(folder, 3)).status == 1,
                 "pulse: a run cut before the pulse settles fails");

    folder = fresh_folder(work, "pulse_grid");
    write_channel_run(folder + "/run.dat", launch, 3, 0.1, 3000 * ps);
    std::string arguments = pulse_arguments(folder, 3);
    arguments.replace(arguments.find("--step 1e-12"), 12, "--step 3e-12");
    runner.check(run_tool(tool, arguments).status == 2, "pulse: a UI of no whole steps is refused");
    runner.check(run_tool(tool, "pulse --file /nonexistent.dat --far-p a --far-n b --launch 0"
                                " --bits 1 --ui 1e-10 --step 1e-12 --out /tmp/p")
                         .status == 1,
                 "pulse: a missing run fails");
}

// ------------------------------------------------------------------------------
// Drive: two runs on different grids, a tap of 0.2 V between them
// ------------------------------------------------------------------------------

// 0 to 1 over 20 ps centred on each edge
double ramp(double t, double edge)
{
    return std::clamp((t - edge) / (20 * ps) + 0.5, 0.0, 1.0);
}

void write_pads(const std::string& path, double step, double sign)
{
    std::vector<double> time, pad_p, pad_n;
    const auto count = static_cast<int>(std::lround(1000 * ps / step));
    for (int k = 0; k <= count; ++k) {
        const double t = k * step;
        const double tap = (-0.1 + 0.2 * (ramp(t, 400 * ps) - ramp(t, 700 * ps))) * sign;
        time.push_back(t);
        pad_p.push_back(2.0 + 0.5 * tap + 0.05);
        pad_n.push_back(2.0 - 0.5 * tap);
    }
    write_wrdata(path, {"v(pad_p)", "v(pad_n)"}, time, {pad_p, pad_n});
}

void drive_cases(Runner& runner, const std::string& tool, const std::string& work)
{
    const std::string folder = fresh_folder(work, "drive");
    write_pads(folder + "/base.dat", 1 * ps, 1);
    write_pads(folder + "/flipped.dat", 0.7 * ps, -1);
    write_pads(folder + "/same.dat", 0.7 * ps, 1);
    const std::string base = "drive --base " + quoted(folder + "/base.dat") +
                             " --pad-p 'v(pad_p)' --pad-n 'v(pad_n)' --step 1e-12 --after 200e-12"
                             " --ui 100e-12 --bits 3 --out " + quoted(folder + "/drive.inc");
    Outcome outcome = run_tool(tool, base + " --flipped " + quoted(folder + "/flipped.dat"));
    runner.check(outcome.status == 0, "drive: two runs pass");
    runner.near(outcome.figure("drive_swing_mv"), 200.0, 1.0, "drive: the tap's own swing");
    runner.near(outcome.figure("drive_launch_ps"), 400.0, 0.5, "drive: launch at the rising edge");
    std::ifstream input(folder + "/drive.inc");
    std::string text((std::istreambuf_iterator<char>(input)), std::istreambuf_iterator<char>());
    runner.check(text.find("b_drive_p drive_p 0 v = pwl(time") != std::string::npos &&
                     text.find("b_drive_n drive_n 0 v = pwl(time") != std::string::npos,
                 "drive: one source a pad");
    // The plateau is held from 0.6 UI before the falling edge at 700 ps
    const auto held = text.rfind(", ");
    runner.check(held != std::string::npos && std::strtod(text.c_str() + held + 2, nullptr) < -0.049,
                 "drive: the n side ends on its plateau");
    std::string late = base + " --flipped " + quoted(folder + "/flipped.dat");
    late.replace(late.find("--bits 3"), 8, "--bits 9");
    runner.check(run_tool(tool, late).status == 1, "drive: a plateau past the runs fails");
    runner.check(run_tool(tool, base + " --flipped " + quoted(folder + "/same.dat")).status == 1,
                 "drive: equal runs fail");
}

// ------------------------------------------------------------------------------
// Aggressor offset and model agreement from figure files
// ------------------------------------------------------------------------------

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

void comparison_cases(Runner& runner, const std::string& tool, const std::string& work)
{
    const std::string folder = fresh_folder(work, "comparison");
    write_text(folder + "/lane.figures",
               "latency_ui = 60\nslicer_phase_ui = 0.5\neye_height_mv = 100\neye_width_ui = 0.8\n");
    write_text(folder + "/model.figures",
               "latency_ui = 10\nslicer_phase_ui = 0.3\neye_height_mv = 110\neye_width_ui = 0.72\n"
               "ber_centre_estimate = 2.97e-656\n");
    write_text(folder + "/closed.figures",
               "latency_ui = 60\nslicer_phase_ui = 0.5\neye_height_mv = 0\neye_width_ui = 0\n");
    write_text(folder + "/garbled.figures", "latency_ui = 60\nslicer phase\n");

    // 10.3 UI against 1 ns + 60.5 UI: -60.2 UI, whatever the main tap's edge
    const std::string offset = "offset --model " + quoted(folder + "/model.figures") +
                               " --start 1e-9 --ui 1e-10 --out -";
    Outcome outcome = run_tool(tool, offset + " --lane " + quoted(folder + "/lane.figures"));
    runner.near(outcome.figure("aggressor_offset_ui"), -60.2, 1e-6, "offset: lane against model");
    runner.check(run_tool(tool, offset + " --lane " + quoted(folder + "/garbled.figures")).status == 1,
                 "offset: a garbled figure file fails");

    const std::string agree = "agreement --model " + quoted(folder + "/model.figures") + " --out -";
    outcome = run_tool(tool, agree + " --lane " + quoted(folder + "/lane.figures"));
    runner.near(outcome.figure("model_height_error_pct"), 10.0, 1e-9, "agreement: height error");
    runner.near(outcome.figure("model_width_error_pct"), 10.0, 1e-9, "agreement: width error");
    outcome = run_tool(tool, "agreement --lane " + quoted(folder + "/model.figures") + " --model " +
                                 quoted(folder + "/lane.figures") + " --out -");
    runner.near(outcome.figure("model_height_error_pct"), 100.0 / 11.0, 1e-6,
                "agreement: taken against the transistors, not the model");
    runner.check(run_tool(tool, agree + " --lane " + quoted(folder + "/closed.figures")).status == 1,
                 "agreement: a closed transistor eye fails");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_model_inputs TOOL WORK\n");
        return 2;
    }
    Runner runner;
    pulse_cases(runner, argv[1], argv[2]);
    drive_cases(runner, argv[1], argv[2]);
    comparison_cases(runner, argv[1], argv[2]);
    return runner.finish();
}
